VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE udvolt12t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 4.080 ;
END udvolt12t

MACRO udvolt_inv_1
  CLASS CORE ;
  FOREIGN udvolt_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE udvolt12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.445 0.315 2.295 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.445 1.235 2.295 ;
        RECT 0.835 1.785 1.235 1.955 ;
    END
  END Y
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.000 3.995 1.380 4.165 ;
      RECT 0.155 1.705 0.325 2.035 ;
      RECT 0.375 0.000 0.545 1.200 ;
      RECT 0.375 2.545 0.545 4.080 ;
      RECT 0.835 0.530 1.005 3.555 ;
      RECT 0.835 1.445 1.235 2.295 ;
  END
END udvolt_inv_1

MACRO udvolt_inv_2
  CLASS CORE ;
  FOREIGN udvolt_inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE udvolt12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.445 0.315 2.295 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.445 1.235 2.295 ;
        RECT 0.835 1.785 1.235 1.955 ;
    END
  END Y
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.000 3.995 1.840 4.165 ;
      RECT 0.155 1.705 0.325 2.035 ;
      RECT 0.375 0.000 0.545 1.200 ;
      RECT 0.375 2.545 0.545 4.080 ;
      RECT 0.835 0.530 1.005 3.555 ;
      RECT 0.835 1.445 1.235 2.295 ;
      RECT 1.295 0.000 1.465 1.200 ;
      RECT 1.295 2.545 1.465 4.080 ;
  END
END udvolt_inv_2

MACRO udvolt_inv_4
  CLASS CORE ;
  FOREIGN udvolt_inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 4.080 ;
  SYMMETRY X Y ;
  SITE udvolt12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.445 0.315 2.295 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.835 1.785 1.925 1.955 ;
    END
  END Y
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 2.760 4.320 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.760 0.085 ;
      RECT 0.000 3.995 2.760 4.165 ;
      RECT 0.155 1.705 0.325 2.035 ;
      RECT 0.375 0.000 0.545 1.200 ;
      RECT 0.375 2.545 0.545 4.080 ;
      RECT 0.835 0.530 1.005 3.555 ;
      RECT 1.295 0.000 1.465 1.200 ;
      RECT 1.295 2.545 1.465 4.080 ;
      RECT 1.755 0.530 1.925 3.555 ;
      RECT 2.215 0.000 2.385 1.200 ;
      RECT 2.215 2.545 2.385 4.080 ;
  END
END udvolt_inv_4

MACRO udvolt_buf_1
  CLASS CORE ;
  FOREIGN udvolt_buf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 4.080 ;
  SYMMETRY X Y ;
  SITE udvolt12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.445 0.315 2.295 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.445 2.615 2.295 ;
        RECT 2.215 1.785 2.615 1.955 ;
    END
  END X
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 2.760 4.320 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.760 0.085 ;
      RECT 0.000 3.995 2.760 4.165 ;
      RECT 0.155 1.705 0.325 2.035 ;
      RECT 0.375 0.000 0.545 1.145 ;
      RECT 0.375 2.535 0.545 4.080 ;
      RECT 0.835 0.815 1.005 3.205 ;
      RECT 0.835 1.785 1.695 1.955 ;
      RECT 1.525 1.705 1.695 2.035 ;
      RECT 1.755 0.000 1.925 1.200 ;
      RECT 1.755 2.545 1.925 4.080 ;
      RECT 2.215 0.530 2.385 3.555 ;
      RECT 2.215 1.445 2.615 2.295 ;
  END
END udvolt_buf_1

MACRO udvolt_buf_2
  CLASS CORE ;
  FOREIGN udvolt_buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 4.080 ;
  SYMMETRY X Y ;
  SITE udvolt12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.445 0.315 2.295 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.445 2.615 2.295 ;
        RECT 2.215 1.785 2.615 1.955 ;
    END
  END X
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 3.220 4.320 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.220 0.085 ;
      RECT 0.000 3.995 3.220 4.165 ;
      RECT 0.155 1.705 0.325 2.035 ;
      RECT 0.375 0.000 0.545 1.145 ;
      RECT 0.375 2.535 0.545 4.080 ;
      RECT 0.835 0.815 1.005 3.205 ;
      RECT 0.835 1.785 1.695 1.955 ;
      RECT 1.525 1.705 1.695 2.035 ;
      RECT 1.755 0.000 1.925 1.200 ;
      RECT 1.755 2.545 1.925 4.080 ;
      RECT 2.215 0.530 2.385 3.555 ;
      RECT 2.215 1.445 2.615 2.295 ;
      RECT 2.675 0.000 2.845 1.200 ;
      RECT 2.675 2.545 2.845 4.080 ;
  END
END udvolt_buf_2

MACRO udvolt_buf_4
  CLASS CORE ;
  FOREIGN udvolt_buf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 4.080 ;
  SYMMETRY X Y ;
  SITE udvolt12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.445 0.315 2.295 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.215 1.785 3.305 1.955 ;
    END
  END X
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 4.140 4.320 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 4.140 0.085 ;
      RECT 0.000 3.995 4.140 4.165 ;
      RECT 0.155 1.705 0.325 2.035 ;
      RECT 0.375 0.000 0.545 1.200 ;
      RECT 0.375 2.545 0.545 4.080 ;
      RECT 0.835 0.530 1.005 3.555 ;
      RECT 0.835 1.785 1.695 1.955 ;
      RECT 1.525 1.705 1.695 2.035 ;
      RECT 1.755 0.000 1.925 1.200 ;
      RECT 1.755 2.545 1.925 4.080 ;
      RECT 2.215 0.530 2.385 3.555 ;
      RECT 2.675 0.000 2.845 1.200 ;
      RECT 2.675 2.545 2.845 4.080 ;
      RECT 3.135 0.530 3.305 3.555 ;
      RECT 3.595 0.000 3.765 1.200 ;
      RECT 3.595 2.545 3.765 4.080 ;
  END
END udvolt_buf_4

MACRO udvolt_tiehi
  CLASS CORE ;
  FOREIGN udvolt_tiehi ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE udvolt12t ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.785 1.235 2.295 ;
    END
  END HI
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.000 3.995 1.380 4.165 ;
      RECT 0.155 1.365 0.325 1.695 ;
      RECT 0.155 1.445 1.005 1.615 ;
      RECT 0.375 0.000 0.545 1.145 ;
      RECT 0.375 2.595 0.545 4.080 ;
      RECT 0.835 0.815 1.005 1.615 ;
      RECT 0.835 2.125 1.005 2.925 ;
      RECT 0.835 2.125 1.235 2.295 ;
  END
END udvolt_tiehi

MACRO udvolt_tielo
  CLASS CORE ;
  FOREIGN udvolt_tielo ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE udvolt12t ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.445 1.235 1.955 ;
    END
  END LO
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.000 3.995 1.380 4.165 ;
      RECT 0.155 2.045 0.325 2.375 ;
      RECT 0.155 2.125 1.005 2.295 ;
      RECT 0.375 0.000 0.545 1.145 ;
      RECT 0.375 2.595 0.545 4.080 ;
      RECT 0.835 0.815 1.005 1.615 ;
      RECT 0.835 1.445 1.235 1.615 ;
      RECT 0.835 2.125 1.005 2.925 ;
  END
END udvolt_tielo

MACRO udvolt_tap
  CLASS CORE WELLTAP ;
  FOREIGN udvolt_tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  SITE udvolt12t ;
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.920 4.320 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.920 0.085 ;
      RECT 0.000 3.995 0.920 4.165 ;
      RECT 0.375 0.000 0.545 1.015 ;
      RECT 0.375 3.065 0.545 4.080 ;
  END
END udvolt_tap

MACRO udvolt_fill_1
  CLASS CORE SPACER ;
  FOREIGN udvolt_fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE udvolt12t ;
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.460 0.085 ;
      RECT 0.000 3.995 0.460 4.165 ;
  END
END udvolt_fill_1

MACRO udvolt_fill_2
  CLASS CORE SPACER ;
  FOREIGN udvolt_fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  SITE udvolt12t ;
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.920 4.320 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.920 0.085 ;
      RECT 0.000 3.995 0.920 4.165 ;
  END
END udvolt_fill_2

MACRO udvolt_fill_4
  CLASS CORE SPACER ;
  FOREIGN udvolt_fill_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE udvolt12t ;
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.000 3.995 1.840 4.165 ;
  END
END udvolt_fill_4

END LIBRARY
