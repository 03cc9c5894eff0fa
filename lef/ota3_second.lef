# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ota3_second
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ota3_second 0 0 ;
  SIZE 13.630 BY 4.040 ;
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.745 0.540 2.035 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.245 0.540 2.535 ;
    END
  END D2
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.965 0.540 3.255 ;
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
        RECT 0.180 0.180 13.450 0.540 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.210 1.140 1.370 1.245 ;
      RECT 1.145 1.245 1.435 1.535 ;
      RECT 1.210 1.535 1.370 2.640 ;
      RECT 3.590 1.140 3.750 1.245 ;
      RECT 3.525 1.245 3.815 1.535 ;
      RECT 3.590 1.535 3.750 2.640 ;
      RECT 4.100 1.140 4.260 1.245 ;
      RECT 4.035 1.245 4.325 1.535 ;
      RECT 4.100 1.535 4.260 2.640 ;
      RECT 6.480 1.140 6.640 1.745 ;
      RECT 6.415 1.745 6.705 2.035 ;
      RECT 6.480 2.035 6.640 2.640 ;
      RECT 6.990 1.140 7.150 1.245 ;
      RECT 6.925 1.245 7.215 1.535 ;
      RECT 6.990 1.535 7.150 2.640 ;
      RECT 9.370 1.140 9.530 2.245 ;
      RECT 9.305 2.245 9.595 2.535 ;
      RECT 9.370 2.535 9.530 2.640 ;
      RECT 9.880 1.140 10.040 1.245 ;
      RECT 9.815 1.245 10.105 1.535 ;
      RECT 9.880 1.535 10.040 2.640 ;
      RECT 12.260 1.140 12.420 1.245 ;
      RECT 12.195 1.245 12.485 1.535 ;
      RECT 12.260 1.535 12.420 2.640 ;
      RECT 1.480 2.965 12.150 3.255 ;
      RECT 0.180 0.540 0.540 3.500 ;
      RECT 13.090 0.540 13.450 3.500 ;
      RECT 0.180 3.500 13.450 3.860 ;
    LAYER Metal2 ;
      RECT 0.540 1.245 13.630 1.535 ;
      RECT 0.540 1.745 13.630 2.035 ;
      RECT 0.540 2.245 13.630 2.535 ;
      RECT 0.540 2.965 13.630 3.255 ;
  END
END ota3_second

END LIBRARY
