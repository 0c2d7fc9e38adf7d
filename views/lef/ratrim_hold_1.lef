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
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1703 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.705 1.33 2.135 1.54 ;
        RECT 1.305 1.355 1.705 1.515 ;
        RECT 1.255 1.36 1.305 1.515 ;
        RECT 1.255 1.515 1.515 1.52 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.44 0.55 0.6 1.33 ;
        RECT 0.265 1.33 0.695 1.54 ;
        RECT 0.44 1.54 0.6 3.21 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.08 2.325 1.24 2.58 ;
        RECT 1.055 2.58 1.265 3.01 ;
        RECT 1.08 3.01 1.24 3.56 ;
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
        RECT 2.37 0.22 2.53 1.355 ;
        RECT 2.37 1.355 2.83 1.515 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.735 0.415 2.945 0.845 ;
      RECT 1.015 0.94 1.305 1.15 ;
      RECT 1.305 0.965 2.07 1.125 ;
      RECT 0.815 1.695 0.975 1.745 ;
      RECT 2.695 1.72 2.985 1.93 ;
      RECT 0.815 1.745 2.695 1.905 ;
      RECT 0.815 1.905 0.975 1.955 ;
      RECT 2.76 1.93 2.92 3.265 ;
    LAYER Metal2 ;
      RECT 2.74 0.485 2.94 1.97 ;
      RECT 1.06 0.9 1.26 2.94 ;
  END
END ratrim_hold_1

END LIBRARY
