VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO probe
  CLASS CORE ;
  ORIGIN 0.48 0 ;
  FOREIGN probe 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.86 1.33 1.06 1.54 ;
    END
  END A
  OBS
    LAYER Metal1 ;
      RECT 0.2 0.5 0.36 1.2 ;
    LAYER Metal2 ;
      RECT 0.4 1.7 1.5 1.9 ;
  END
END probe

END LIBRARY
