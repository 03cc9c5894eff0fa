# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO edge_capacitor_small
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN edge_capacitor_small 0 0 ;
  SIZE 3.600 BY 3.600 ;
  PIN T1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.540 0.540 3.060 3.060 ;
    END
  END T1
  PIN B1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 0.000 3.600 3.600 ;
    END
  END B1
  OBS
  END
END edge_capacitor_small

END LIBRARY
