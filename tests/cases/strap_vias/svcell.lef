# ----------------------------------------------------------------------------
# svcell.lef  test cell with Metal2 and Metal3 shapes
# ----------------------------------------------------------------------------
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO svcell
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 4 BY 3 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.0 2.2 3.6 2.6 ;
    END
  END A
  OBS
    LAYER Metal2 ;
      RECT 0.4 0.3 0.6 0.7 ;
      RECT 0.2 2.4 1.8 2.8 ;
  END
END svcell

END LIBRARY
