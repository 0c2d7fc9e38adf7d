VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ratrim_dly_s4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ratrim_dly_s4_1 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.705 1.33 2.135 1.54 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.58 0.55 2.74 1.33 ;
        RECT 2.58 1.33 2.8 1.515 ;
        RECT 2.8 1.33 3.095 1.54 ;
        RECT 2.64 1.515 2.8 2.27 ;
        RECT 2.58 2.27 2.8 2.43 ;
        RECT 2.58 2.43 2.74 3.21 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.07 2.325 2.23 2.58 ;
        RECT 2.045 2.58 2.255 3.01 ;
        RECT 2.07 3.01 2.23 3.56 ;
        RECT 0 3.56 3.36 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.72 0.22 0.88 1.565 ;
        RECT 2.07 0.22 2.23 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.5 0.34 1.745 ;
      RECT 1.085 1.33 1.515 1.54 ;
      RECT 2.285 1.695 2.445 1.955 ;
      RECT 0.18 1.745 2.285 1.905 ;
      RECT 0.18 1.905 0.34 3.265 ;
    LAYER Metal2 ;
      RECT 1.155 1.335 2.25 1.535 ;
      RECT 2.05 1.535 2.25 2.94 ;
  END
END ratrim_dly_s4_1

END LIBRARY
