VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# Pin access at its limit (tests/test_pin_access.py::test_access_point_boundary): pin A on
# the met1 track x = 0.23 across the horizontal tracks y = 1.53 and 1.87; an mcon (0.17)
# centred on a crossing must lie wholly inside the pin's li1.
# TWOPOINTS: the pin reaches y 1.955, the top of the mcon at 1.87: two access points.
# ONEPOINT: the same pin 5 nm shorter (y 1.950): the mcon at 1.87 sticks out, one access point.
MACRO TWOPOINTS
  CLASS CORE ;
  SIZE 1.380 BY 4.080 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.445 0.315 1.955 ;
    END
  END A
  PIN VSS
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VSS
  PIN VDDH
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VDDH
END TWOPOINTS

MACRO ONEPOINT
  CLASS CORE ;
  SIZE 1.380 BY 4.080 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.445 0.315 1.950 ;
    END
  END A
  PIN VSS
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VSS
  PIN VDDH
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VDDH
END ONEPOINT

END LIBRARY
