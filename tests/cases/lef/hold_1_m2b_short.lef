VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ratrim_hold_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ratrim_hold_1 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.385 1.31 1.545 1.57 ;
        RECT 1.225 1.33 1.385 1.54 ;
        RECT 1.545 1.33 1.655 1.54 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.44 0.55 0.6 1.33 ;
        RECT 0.265 1.33 0.695 1.54 ;
        RECT 0.38 1.54 0.54 2.27 ;
        RECT 0.38 2.27 0.6 2.43 ;
        RECT 0.44 2.43 0.6 3.21 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.37 0.915 2.53 3.56 ;
        RECT 1.08 2.325 1.24 3.56 ;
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
        RECT 1.08 0.22 1.24 0.76 ;
        RECT 2.02 0.22 2.03 1.905 ;
        RECT 2.03 0.22 2.18 1.695 ;
        RECT 2.03 1.695 2.19 1.955 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.76 0.5 2.92 1.68 ;
      RECT 2.735 1.68 2.945 1.97 ;
      RECT 0.72 1.72 1.15 1.93 ;
      RECT 2.76 1.97 2.92 3.265 ;
    LAYER Metal2 ;
      RECT 0.79 1.74 2.985 1.94 ;
  END
END ratrim_hold_1

END LIBRARY
