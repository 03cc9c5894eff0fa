# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ota3_sink
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ota3_sink 0 0 ;
  SIZE 22.410 BY 4.040 ;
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
        RECT 0.180 0.180 22.230 0.540 ;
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
      RECT 10.870 1.140 11.030 1.745 ;
      RECT 10.805 1.745 11.095 2.035 ;
      RECT 10.870 2.035 11.030 2.640 ;
      RECT 11.380 1.140 11.540 1.245 ;
      RECT 11.315 1.245 11.605 1.535 ;
      RECT 11.380 1.535 11.540 2.640 ;
      RECT 14.260 1.140 14.420 1.745 ;
      RECT 14.195 1.745 14.485 2.035 ;
      RECT 14.260 2.035 14.420 2.640 ;
      RECT 14.770 1.140 14.930 1.245 ;
      RECT 14.705 1.245 14.995 1.535 ;
      RECT 14.770 1.535 14.930 2.640 ;
      RECT 17.650 1.140 17.810 1.745 ;
      RECT 17.585 1.745 17.875 2.035 ;
      RECT 17.650 2.035 17.810 2.640 ;
      RECT 18.160 1.140 18.320 1.245 ;
      RECT 18.095 1.245 18.385 1.535 ;
      RECT 18.160 1.535 18.320 2.640 ;
      RECT 21.040 1.140 21.200 1.245 ;
      RECT 20.975 1.245 21.265 1.535 ;
      RECT 21.040 1.535 21.200 2.640 ;
      RECT 1.480 2.965 20.930 3.255 ;
      RECT 0.180 0.540 0.540 3.500 ;
      RECT 21.870 0.540 22.230 3.500 ;
      RECT 0.180 3.500 22.230 3.860 ;
    LAYER Metal2 ;
      RECT 0.540 1.245 22.410 1.535 ;
      RECT 0.540 1.745 22.410 2.035 ;
      RECT 0.540 2.965 22.410 3.255 ;
  END
END ota3_sink

END LIBRARY
