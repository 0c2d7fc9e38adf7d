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
      ANTENNAGATEAREA 0.1703 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.145 1.33 3.575 1.54 ;
        RECT 3.575 1.355 3.775 1.515 ;
    END
  END A
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.8175 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.745 0.94 1.175 1.15 ;
        RECT 0.465 0.965 0.745 1.125 ;
        RECT 1.175 0.965 1.24 1.125 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.5375 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.705 1.33 14.135 1.54 ;
        RECT 13.46 1.355 13.705 1.515 ;
        RECT 14.135 1.355 14.235 1.515 ;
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
        RECT 8.38 1.7 8.64 1.86 ;
        RECT 8.29 1.745 8.38 1.905 ;
        RECT 8.38 1.86 8.59 1.905 ;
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
      RECT 10.73 1.695 10.89 1.745 ;
      RECT 5.49 1.7 5.75 1.72 ;
      RECT 4.45 1.72 4.88 1.93 ;
      RECT 5.405 1.72 5.835 1.93 ;
      RECT 0.12 1.745 1.04 1.905 ;
      RECT 10.73 1.745 14.42 1.905 ;
      RECT 0.18 1.905 0.34 3.205 ;
      RECT 10.73 1.905 10.89 1.955 ;
      RECT 14.36 1.905 14.52 3.205 ;
      RECT 3.98 1.97 4.14 3.265 ;
      RECT 3.47 2.325 3.63 2.86 ;
      RECT 5.51 2.325 5.67 2.86 ;
      RECT 11.07 2.325 11.23 2.86 ;
      RECT 3.445 2.86 3.655 3.29 ;
      RECT 5.485 2.86 5.695 3.29 ;
      RECT 11.045 2.86 11.255 3.29 ;
    LAYER Metal2 ;
      RECT 3.45 0.485 3.65 0.53 ;
      RECT 10.795 0.485 10.995 0.775 ;
      RECT 3.45 0.53 10.795 0.73 ;
      RECT 3.45 0.73 3.65 0.775 ;
      RECT 3.915 1.725 5.765 1.925 ;
      RECT 3.45 2.93 3.65 2.975 ;
      RECT 5.49 2.93 5.69 2.975 ;
      RECT 11.05 2.93 11.25 3.22 ;
      RECT 3.45 2.975 11.05 3.175 ;
      RECT 3.45 3.175 3.65 3.22 ;
      RECT 5.49 3.175 5.69 3.22 ;
  END
END ratrim_pdly2_1

END LIBRARY
