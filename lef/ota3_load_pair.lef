# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ota3_load_pair
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ota3_load_pair 0 0 ;
  SIZE 15.775 BY 6.840 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.745 0.290 2.035 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.245 0.290 2.535 ;
    END
  END DB
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.965 0.290 3.255 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.245 0.290 1.535 ;
    END
  END S
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 2.325 0.180 15.595 0.540 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 5.735 1.140 5.895 1.245 ;
      RECT 5.670 1.245 5.960 1.535 ;
      RECT 5.735 1.535 5.895 2.640 ;
      RECT 6.245 1.140 6.405 1.245 ;
      RECT 6.180 1.245 6.470 1.535 ;
      RECT 6.245 1.535 6.405 2.640 ;
      RECT 8.625 1.140 8.785 1.745 ;
      RECT 8.560 1.745 8.850 2.035 ;
      RECT 8.625 2.035 8.785 2.640 ;
      RECT 9.135 1.140 9.295 1.245 ;
      RECT 9.070 1.245 9.360 1.535 ;
      RECT 9.135 1.535 9.295 2.640 ;
      RECT 11.515 1.140 11.675 2.245 ;
      RECT 11.450 2.245 11.740 2.535 ;
      RECT 11.515 2.535 11.675 2.640 ;
      RECT 14.405 1.140 14.565 1.245 ;
      RECT 14.340 1.245 14.630 1.535 ;
      RECT 14.405 1.535 14.565 2.640 ;
      RECT 3.355 1.140 3.515 1.245 ;
      RECT 3.290 1.245 3.580 1.535 ;
      RECT 3.355 1.535 3.515 2.965 ;
      RECT 3.355 2.965 5.625 3.255 ;
      RECT 6.515 2.965 8.515 3.255 ;
      RECT 9.405 2.965 11.405 3.255 ;
      RECT 12.025 1.140 12.185 1.245 ;
      RECT 11.960 1.245 12.250 1.535 ;
      RECT 12.025 1.535 12.185 2.965 ;
      RECT 12.025 2.965 14.295 3.255 ;
      RECT 5.735 3.940 5.895 4.045 ;
      RECT 5.670 4.045 5.960 4.335 ;
      RECT 5.735 4.335 5.895 5.440 ;
      RECT 6.245 3.940 6.405 4.045 ;
      RECT 6.180 4.045 6.470 4.335 ;
      RECT 6.245 4.335 6.405 5.440 ;
      RECT 8.625 3.940 8.785 5.045 ;
      RECT 8.560 5.045 8.850 5.335 ;
      RECT 8.625 5.335 8.785 5.440 ;
      RECT 9.135 3.940 9.295 4.045 ;
      RECT 9.070 4.045 9.360 4.335 ;
      RECT 9.135 4.335 9.295 5.440 ;
      RECT 11.515 3.940 11.675 4.545 ;
      RECT 11.450 4.545 11.740 4.835 ;
      RECT 11.515 4.835 11.675 5.440 ;
      RECT 14.405 3.940 14.565 4.045 ;
      RECT 14.340 4.045 14.630 4.335 ;
      RECT 14.405 4.335 14.565 5.440 ;
      RECT 3.355 3.940 3.515 4.045 ;
      RECT 3.290 4.045 3.580 4.335 ;
      RECT 3.355 4.335 3.515 5.765 ;
      RECT 3.355 5.765 5.625 6.055 ;
      RECT 6.515 5.765 8.515 6.055 ;
      RECT 9.405 5.765 11.405 6.055 ;
      RECT 12.025 3.940 12.185 4.045 ;
      RECT 11.960 4.045 12.250 4.335 ;
      RECT 12.025 4.335 12.185 5.765 ;
      RECT 12.025 5.765 14.295 6.055 ;
      RECT 2.325 0.540 2.685 6.300 ;
      RECT 15.235 0.540 15.595 6.300 ;
      RECT 2.325 6.300 15.595 6.660 ;
    LAYER Metal2 ;
      RECT 0.290 1.245 15.775 1.535 ;
      RECT 0.290 1.745 15.775 2.035 ;
      RECT 0.290 2.245 15.775 2.535 ;
      RECT 0.290 2.965 15.775 3.255 ;
      RECT 0.000 4.045 15.775 4.335 ;
      RECT 0.000 4.545 15.775 4.835 ;
      RECT 0.000 5.045 15.775 5.335 ;
      RECT 0.000 5.765 15.775 6.055 ;
    LAYER Metal3 ;
      RECT 1.500 1.245 1.790 4.335 ;
      RECT 1.000 1.745 1.290 4.835 ;
      RECT 0.500 2.245 0.790 5.335 ;
      RECT 0.000 2.965 0.290 6.055 ;
  END
END ota3_load_pair

END LIBRARY
