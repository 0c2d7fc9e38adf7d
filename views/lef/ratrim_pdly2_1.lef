VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ratrim_pdly2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ratrim_pdly2_1 0 0 ;
  SIZE 14.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0832 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.145 1.72 3.575 1.93 ;
        RECT 3.575 1.745 3.775 1.905 ;
    END
  END A
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.8175 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.03 0.915 1.19 1.175 ;
        RECT 0.745 0.94 1.03 1.15 ;
        RECT 0.465 0.965 0.745 1.125 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.5375 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.025 1.305 14.185 1.565 ;
        RECT 13.705 1.33 14.025 1.54 ;
        RECT 13.46 1.355 13.705 1.515 ;
    END
  END S1
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.49 0.55 4.65 1.355 ;
        RECT 6.025 1.33 6.455 1.54 ;
        RECT 4.49 1.355 6.025 1.515 ;
        RECT 5.06 1.515 5.22 2.27 ;
        RECT 5 2.27 5.22 2.43 ;
        RECT 5 2.43 5.16 3.21 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 8.29 1.745 8.73 1.905 ;
        RECT 8.29 1.905 8.45 3.56 ;
        RECT 4.49 2.27 4.65 3.56 ;
        RECT 0.69 2.945 0.85 3.56 ;
        RECT 13.85 2.945 14.01 3.56 ;
        RECT 0 3.56 14.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 14.88 0.22 ;
        RECT 0.69 0.22 0.85 0.76 ;
        RECT 5 0.22 5.16 0.76 ;
        RECT 7.78 0.22 7.94 1.355 ;
        RECT 13.85 0.22 14.01 0.76 ;
        RECT 7.78 1.355 8.16 1.515 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.445 0.415 3.655 0.845 ;
      RECT 10.79 0.415 11 0.845 ;
      RECT 0.18 0.5 0.34 0.76 ;
      RECT 3.98 0.5 4.14 1.68 ;
      RECT 14.36 0.5 14.52 0.6 ;
      RECT 0.12 0.6 0.18 1.745 ;
      RECT 14.36 0.6 14.58 0.76 ;
      RECT 0.18 0.76 0.28 1.745 ;
      RECT 14.42 0.76 14.58 1.905 ;
      RECT 3.955 1.68 4.165 1.97 ;
      RECT 0.83 1.695 0.99 1.955 ;
      RECT 10.73 1.695 10.89 1.745 ;
      RECT 4.45 1.72 4.88 1.93 ;
      RECT 5.405 1.72 5.835 1.93 ;
      RECT 0.12 1.745 0.83 1.905 ;
      RECT 10.73 1.745 14.42 1.905 ;
      RECT 0.18 1.905 0.34 3.205 ;
      RECT 10.73 1.905 10.89 1.955 ;
      RECT 14.36 1.905 14.52 3.205 ;
      RECT 3.98 1.97 4.14 3.26 ;
      RECT 5.51 2.675 5.67 2.915 ;
      RECT 11.07 2.675 11.23 2.915 ;
      RECT 3.445 2.915 3.655 3.345 ;
      RECT 5.485 2.915 5.695 3.345 ;
      RECT 11.045 2.915 11.255 3.345 ;
    LAYER Metal2 ;
      RECT 3.45 0.485 3.65 0.53 ;
      RECT 10.795 0.485 10.995 0.775 ;
      RECT 3.45 0.53 10.795 0.73 ;
      RECT 3.45 0.73 3.65 0.775 ;
      RECT 3.915 1.725 5.765 1.925 ;
      RECT 3.45 2.985 3.65 3.03 ;
      RECT 5.49 2.985 5.69 3.03 ;
      RECT 11.05 2.985 11.25 3.275 ;
      RECT 3.45 3.03 11.05 3.23 ;
      RECT 3.45 3.23 3.65 3.275 ;
      RECT 5.49 3.23 5.69 3.275 ;
  END
END ratrim_pdly2_1

END LIBRARY
