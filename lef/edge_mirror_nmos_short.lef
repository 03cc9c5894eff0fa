# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO edge_mirror_nmos_short
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN edge_mirror_nmos_short 0 0 ;
  SIZE 3.090 BY 3.435 ;
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.745 0.540 2.035 ;
    END
  END D1
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.360 0.540 2.650 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.245 0.540 1.535 ;
    END
  END S
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.180 0.180 2.910 0.540 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.210 1.140 1.370 1.245 ;
      RECT 1.145 1.245 1.435 1.535 ;
      RECT 1.210 1.535 1.370 2.035 ;
      RECT 1.720 1.140 1.880 1.745 ;
      RECT 1.655 1.745 1.945 2.035 ;
      RECT 1.385 2.360 1.705 2.650 ;
      RECT 0.180 0.540 0.540 2.895 ;
      RECT 2.550 0.540 2.910 2.895 ;
      RECT 0.180 2.895 2.910 3.255 ;
    LAYER Metal2 ;
      RECT 0.540 1.245 3.090 1.535 ;
      RECT 0.540 1.745 3.090 2.035 ;
      RECT 0.540 2.360 3.090 2.650 ;
  END
END edge_mirror_nmos_short

END LIBRARY
