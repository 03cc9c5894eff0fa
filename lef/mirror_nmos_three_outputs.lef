# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_nmos_three_outputs
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN mirror_nmos_three_outputs 0 0 ;
  SIZE 13.410 BY 4.540 ;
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
  PIN D3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.745 0.540 3.035 ;
    END
  END D3
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 3.465 0.540 3.755 ;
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
        RECT 0.180 0.180 13.230 0.540 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.210 1.140 1.370 1.245 ;
      RECT 1.145 1.245 1.435 1.535 ;
      RECT 1.210 1.535 1.370 3.140 ;
      RECT 2.590 1.140 2.750 1.245 ;
      RECT 2.525 1.245 2.815 1.535 ;
      RECT 2.590 1.535 2.750 3.140 ;
      RECT 3.100 1.140 3.260 1.245 ;
      RECT 3.035 1.245 3.325 1.535 ;
      RECT 3.100 1.535 3.260 3.140 ;
      RECT 4.480 1.140 4.640 2.745 ;
      RECT 4.415 2.745 4.705 3.035 ;
      RECT 4.480 3.035 4.640 3.140 ;
      RECT 4.990 1.140 5.150 1.245 ;
      RECT 4.925 1.245 5.215 1.535 ;
      RECT 4.990 1.535 5.150 3.140 ;
      RECT 6.370 1.140 6.530 1.745 ;
      RECT 6.305 1.745 6.595 2.035 ;
      RECT 6.370 2.035 6.530 3.140 ;
      RECT 6.880 1.140 7.040 1.245 ;
      RECT 6.815 1.245 7.105 1.535 ;
      RECT 6.880 1.535 7.040 3.140 ;
      RECT 8.260 1.140 8.420 2.245 ;
      RECT 8.195 2.245 8.485 2.535 ;
      RECT 8.260 2.535 8.420 3.140 ;
      RECT 8.770 1.140 8.930 1.245 ;
      RECT 8.705 1.245 8.995 1.535 ;
      RECT 8.770 1.535 8.930 3.140 ;
      RECT 10.150 1.140 10.310 2.745 ;
      RECT 10.085 2.745 10.375 3.035 ;
      RECT 10.150 3.035 10.310 3.140 ;
      RECT 10.660 1.140 10.820 1.245 ;
      RECT 10.595 1.245 10.885 1.535 ;
      RECT 10.660 1.535 10.820 3.140 ;
      RECT 12.040 1.140 12.200 1.245 ;
      RECT 11.975 1.245 12.265 1.535 ;
      RECT 12.040 1.535 12.200 3.140 ;
      RECT 1.480 3.465 11.930 3.755 ;
      RECT 0.180 0.540 0.540 4.000 ;
      RECT 12.870 0.540 13.230 4.000 ;
      RECT 0.180 4.000 13.230 4.360 ;
    LAYER Metal2 ;
      RECT 0.540 1.245 13.410 1.535 ;
      RECT 0.540 1.745 13.410 2.035 ;
      RECT 0.540 2.245 13.410 2.535 ;
      RECT 0.540 2.745 13.410 3.035 ;
      RECT 0.540 3.465 13.410 3.755 ;
  END
END mirror_nmos_three_outputs

END LIBRARY
