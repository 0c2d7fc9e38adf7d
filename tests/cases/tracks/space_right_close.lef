VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO probe
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN probe 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.2 1.33 0.4 1.54 ;
    END
  END A
  OBS
    LAYER Metal1 ;
      RECT 1.5 0.5 1.66 1.2 ;
    LAYER Metal2 ;
      RECT 0.79 1.7 1.135 1.9 ;
  END
END probe

END LIBRARY
