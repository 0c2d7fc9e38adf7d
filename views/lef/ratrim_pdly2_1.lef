VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ratrim_pdly2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ratrim_pdly2_1 0 0 ;
  SIZE 15.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.405 1.695 7.565 1.955 ;
        RECT 6.985 1.72 7.405 1.93 ;
    END
  END A
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.665 0.94 15.095 1.15 ;
        RECT 14.405 0.965 14.665 1.125 ;
        RECT 15.095 0.965 15.19 1.125 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.79 1.305 8.95 1.565 ;
        RECT 8.95 1.33 9.335 1.54 ;
        RECT 9.335 1.355 9.6 1.515 ;
    END
  END S1
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.315 0.55 0.475 1.72 ;
        RECT 0.265 1.72 0.695 1.93 ;
        RECT 0.315 1.93 0.475 3.21 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 4.655 1.7 4.915 1.86 ;
        RECT 4.42 1.745 4.655 1.905 ;
        RECT 4.655 1.86 4.865 1.905 ;
        RECT 4.42 1.905 4.58 2.325 ;
        RECT 0.825 2.27 0.985 3.56 ;
        RECT 4.3 2.325 4.58 2.485 ;
        RECT 4.3 2.485 4.46 3.56 ;
        RECT 8.985 2.945 9.145 3.56 ;
        RECT 14.795 2.945 14.955 3.56 ;
        RECT 0 3.56 15.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 15.84 0.22 ;
        RECT 1.085 0.22 1.245 0.76 ;
        RECT 4.245 0.22 4.405 0.415 ;
        RECT 8.985 0.22 9.145 0.76 ;
        RECT 14.795 0.22 14.955 0.76 ;
        RECT 4.22 0.415 4.43 0.845 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 7.18 0.415 7.39 0.845 ;
      RECT 11.865 0.415 12.075 0.845 ;
      RECT 7.78 0.5 7.94 3.265 ;
      RECT 8.415 0.5 8.575 1.68 ;
      RECT 15.37 0.5 15.53 3.205 ;
      RECT 2.285 1.305 2.445 1.355 ;
      RECT 0.705 1.355 7.78 1.36 ;
      RECT 0.655 1.36 7.78 1.515 ;
      RECT 0.655 1.515 0.915 1.52 ;
      RECT 2.285 1.515 2.445 1.565 ;
      RECT 9.865 1.61 10.075 2.04 ;
      RECT 8.39 1.68 8.6 1.97 ;
      RECT 14.395 1.695 14.555 1.745 ;
      RECT 3.765 1.72 4.195 1.93 ;
      RECT 5.9 1.72 6.33 1.93 ;
      RECT 14.395 1.745 15.37 1.905 ;
      RECT 14.395 1.905 14.555 1.955 ;
      RECT 8.415 1.97 8.575 3.205 ;
      RECT 1.46 2.325 1.62 2.86 ;
      RECT 7.205 2.325 7.365 2.86 ;
      RECT 11.89 2.325 12.05 2.86 ;
      RECT 1.435 2.86 1.645 3.29 ;
      RECT 7.18 2.86 7.39 3.29 ;
      RECT 11.865 2.86 12.075 3.29 ;
    LAYER Metal2 ;
      RECT 4.225 0.485 4.425 1.725 ;
      RECT 7.185 0.485 7.385 0.53 ;
      RECT 11.87 0.485 12.07 0.775 ;
      RECT 7.185 0.53 11.87 0.73 ;
      RECT 7.185 0.73 7.385 0.775 ;
      RECT 3.835 1.725 4.425 1.925 ;
      RECT 5.97 1.725 10.115 1.925 ;
      RECT 1.44 2.93 1.64 2.975 ;
      RECT 7.185 2.93 7.385 2.975 ;
      RECT 11.87 2.93 12.07 3.22 ;
      RECT 1.44 2.975 11.87 3.175 ;
      RECT 1.44 3.175 1.64 3.22 ;
      RECT 7.185 3.175 7.385 3.22 ;
  END
END ratrim_pdly2_1

END LIBRARY
