VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# Pin-access cases written for the tests on the 12-track template (tests/test_pin_access.py).
# OPEN: pin A spans two horizontal met1 tracks (y 1.53, 1.87) on the track x = 0.23.
# BLOCKED: the same pin with an unrelated met1 wire over it (OBS), and pin B whose
#   only crossing (y 0.17) puts its met1 pad on the VSS rail.
# OWNNET: pin A's own met1 (part of its PORT) over it does not block it.
MACRO OPEN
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
END OPEN

MACRO BLOCKED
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
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.000 0.775 0.255 ;
    END
  END B
  PIN VSS
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VSS
  OBS
    LAYER met1 ;
      RECT 0.300 1.000 0.440 3.000 ;
  END
END BLOCKED

MACRO OWNNET
  CLASS CORE ;
  SIZE 1.380 BY 4.080 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.445 0.315 1.955 ;
      LAYER met1 ;
        RECT 0.300 1.000 0.440 3.000 ;
    END
  END A
END OWNNET

END LIBRARY
