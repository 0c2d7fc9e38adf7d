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
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1703 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.225 1.33 1.655 1.54 ;
        RECT 1.655 1.355 1.905 1.515 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.58 0.55 2.74 3.21 ;
        RECT 2.74 1.72 3.095 1.93 ;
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
        RECT 0.52 0.22 0.68 1.565 ;
        RECT 2.07 0.22 2.23 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.5 0.34 1.745 ;
      RECT 2.005 0.94 2.295 1.15 ;
      RECT 1.17 0.965 2.005 1.125 ;
      RECT 2.21 1.695 2.37 1.955 ;
      RECT 0.18 1.745 2.21 1.905 ;
      RECT 0.18 1.905 0.34 3.265 ;
    LAYER Metal2 ;
      RECT 2.05 0.9 2.25 2.94 ;
  END
END ratrim_dly_s4_1

END LIBRARY
