# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ota3_second
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ota3_second 0 0 ;
  SIZE 15.630 BY 4.040 ;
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
        RECT 0.180 0.180 15.450 0.540 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.210 1.140 1.370 1.245 ;
      RECT 1.145 1.245 1.435 1.535 ;
      RECT 1.210 1.535 1.370 2.640 ;
      RECT 4.090 1.140 4.250 1.245 ;
      RECT 4.025 1.245 4.315 1.535 ;
      RECT 4.090 1.535 4.250 2.640 ;
      RECT 4.600 1.140 4.760 1.245 ;
      RECT 4.535 1.245 4.825 1.535 ;
      RECT 4.600 1.535 4.760 2.640 ;
      RECT 7.480 1.140 7.640 1.745 ;
      RECT 7.415 1.745 7.705 2.035 ;
      RECT 7.480 2.035 7.640 2.640 ;
      RECT 7.990 1.140 8.150 1.245 ;
      RECT 7.925 1.245 8.215 1.535 ;
      RECT 7.990 1.535 8.150 2.640 ;
      RECT 10.870 1.140 11.030 2.245 ;
      RECT 10.805 2.245 11.095 2.535 ;
      RECT 10.870 2.535 11.030 2.640 ;
      RECT 11.380 1.140 11.540 1.245 ;
      RECT 11.315 1.245 11.605 1.535 ;
      RECT 11.380 1.535 11.540 2.640 ;
      RECT 14.260 1.140 14.420 1.245 ;
      RECT 14.195 1.245 14.485 1.535 ;
      RECT 14.260 1.535 14.420 2.640 ;
      RECT 1.480 2.965 14.150 3.255 ;
      RECT 0.180 0.540 0.540 3.500 ;
      RECT 15.090 0.540 15.450 3.500 ;
      RECT 0.180 3.500 15.450 3.860 ;
    LAYER Metal2 ;
      RECT 0.540 1.245 15.630 1.535 ;
      RECT 0.540 1.745 15.630 2.035 ;
      RECT 0.540 2.245 15.630 2.535 ;
      RECT 0.540 2.965 15.630 3.255 ;
  END
END ota3_second

END LIBRARY
