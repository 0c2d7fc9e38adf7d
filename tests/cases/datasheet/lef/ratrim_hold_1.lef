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
      ANTENNAGATEAREA 0.0858 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.315 2.085 0.475 2.345 ;
        RECT 0.265 2.11 0.315 2.32 ;
        RECT 0.475 2.11 0.695 2.32 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.61 0.55 2.77 3.21 ;
        RECT 2.77 1.72 3.095 1.93 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.18 0.915 1.34 1.175 ;
        RECT 1.17 0.965 1.18 3.56 ;
        RECT 1.18 1.175 1.33 3.56 ;
        RECT 2.1 2.27 2.26 3.56 ;
        RECT 0.18 2.99 0.34 3.56 ;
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
        RECT 0.18 0.22 0.34 1.745 ;
        RECT 2.1 0.22 2.26 1.15 ;
        RECT 0.83 1.695 0.99 1.955 ;
        RECT 0.18 1.745 0.83 1.905 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.47 0.5 1.63 0.6 ;
      RECT 1.47 0.6 1.69 0.76 ;
      RECT 1.53 0.76 1.69 1.745 ;
      RECT 2.235 1.695 2.395 1.955 ;
      RECT 1.53 1.745 2.235 1.905 ;
      RECT 1.59 1.905 1.75 3.21 ;
  END
END ratrim_hold_1

END LIBRARY
