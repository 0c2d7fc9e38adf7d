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
        RECT 0.86 1.33 0.96 1.54 ;
        RECT 0.96 1.2 1.06 2.2 ;
    END
  END A
END probe

END LIBRARY
