VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ratrim_dly_s4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ratrim_dly_s4_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0858 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.265 0.94 0.695 1.15 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.21 0.55 3.37 1.33 ;
        RECT 3.145 1.33 3.575 1.54 ;
        RECT 3.21 1.54 3.37 3.21 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 1.305 0.99 1.565 ;
        RECT 0.18 1.355 0.83 1.515 ;
        RECT 0.18 1.515 0.34 3.56 ;
        RECT 2.7 2.27 2.86 3.56 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.18 0.22 0.34 0.76 ;
        RECT 1.52 0.22 1.68 1.565 ;
        RECT 2.7 0.22 2.86 1.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.07 0.5 2.23 1.745 ;
      RECT 2.835 1.695 2.995 1.955 ;
      RECT 2.07 1.745 2.835 1.905 ;
      RECT 2.19 1.905 2.35 3.21 ;
  END
END ratrim_dly_s4_1

END LIBRARY
