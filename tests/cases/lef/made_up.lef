# A made-up two-macro LEF: the output pin's name says nothing about its direction.
VERSION 5.7 ;
MACRO made_up__inv_3
  CLASS CORE ;
  SIZE 1.840 BY 2.720 ;
  SITE onesite ;
  PIN X
    DIRECTION INPUT ;
    USE SIGNAL ;
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
  PIN A
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END A
END made_up__inv_3
MACRO made_up__two_outs
  CLASS CORE ;
  SIZE 0.920 BY 2.720 ;
  SITE onesite ;
  PIN Q
    DIRECTION OUTPUT ;
  END Q
  PIN QN
    DIRECTION OUTPUT ;
  END QN
END made_up__two_outs
END LIBRARY
