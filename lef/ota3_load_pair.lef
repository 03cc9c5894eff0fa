# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ota3_load_pair
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ota3_load_pair 0 0 ;
  SIZE 17.775 BY 6.840 ;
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
        RECT 2.325 0.180 17.595 0.540 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 6.235 1.140 6.395 1.245 ;
      RECT 6.170 1.245 6.460 1.535 ;
      RECT 6.235 1.535 6.395 2.640 ;
      RECT 6.745 1.140 6.905 1.245 ;
      RECT 6.680 1.245 6.970 1.535 ;
      RECT 6.745 1.535 6.905 2.640 ;
      RECT 9.625 1.140 9.785 1.745 ;
      RECT 9.560 1.745 9.850 2.035 ;
      RECT 9.625 2.035 9.785 2.640 ;
      RECT 10.135 1.140 10.295 1.245 ;
      RECT 10.070 1.245 10.360 1.535 ;
      RECT 10.135 1.535 10.295 2.640 ;
      RECT 13.015 1.140 13.175 2.245 ;
      RECT 12.950 2.245 13.240 2.535 ;
      RECT 13.015 2.535 13.175 2.640 ;
      RECT 16.405 1.140 16.565 1.245 ;
      RECT 16.340 1.245 16.630 1.535 ;
      RECT 16.405 1.535 16.565 2.640 ;
      RECT 3.355 1.140 3.515 1.245 ;
      RECT 3.290 1.245 3.580 1.535 ;
      RECT 3.355 1.535 3.515 2.965 ;
      RECT 3.355 2.965 6.125 3.255 ;
      RECT 7.015 2.965 9.515 3.255 ;
      RECT 10.405 2.965 12.905 3.255 ;
      RECT 13.525 1.140 13.685 1.245 ;
      RECT 13.460 1.245 13.750 1.535 ;
      RECT 13.525 1.535 13.685 2.965 ;
      RECT 13.525 2.965 16.295 3.255 ;
      RECT 6.235 3.940 6.395 4.045 ;
      RECT 6.170 4.045 6.460 4.335 ;
      RECT 6.235 4.335 6.395 5.440 ;
      RECT 6.745 3.940 6.905 4.045 ;
      RECT 6.680 4.045 6.970 4.335 ;
      RECT 6.745 4.335 6.905 5.440 ;
      RECT 9.625 3.940 9.785 5.045 ;
      RECT 9.560 5.045 9.850 5.335 ;
      RECT 9.625 5.335 9.785 5.440 ;
      RECT 10.135 3.940 10.295 4.045 ;
      RECT 10.070 4.045 10.360 4.335 ;
      RECT 10.135 4.335 10.295 5.440 ;
      RECT 13.015 3.940 13.175 4.545 ;
      RECT 12.950 4.545 13.240 4.835 ;
      RECT 13.015 4.835 13.175 5.440 ;
      RECT 16.405 3.940 16.565 4.045 ;
      RECT 16.340 4.045 16.630 4.335 ;
      RECT 16.405 4.335 16.565 5.440 ;
      RECT 3.355 3.940 3.515 4.045 ;
      RECT 3.290 4.045 3.580 4.335 ;
      RECT 3.355 4.335 3.515 5.765 ;
      RECT 3.355 5.765 6.125 6.055 ;
      RECT 7.015 5.765 9.515 6.055 ;
      RECT 10.405 5.765 12.905 6.055 ;
      RECT 13.525 3.940 13.685 4.045 ;
      RECT 13.460 4.045 13.750 4.335 ;
      RECT 13.525 4.335 13.685 5.765 ;
      RECT 13.525 5.765 16.295 6.055 ;
      RECT 2.325 0.540 2.685 6.300 ;
      RECT 17.235 0.540 17.595 6.300 ;
      RECT 2.325 6.300 17.595 6.660 ;
    LAYER Metal2 ;
      RECT 0.290 1.245 17.775 1.535 ;
      RECT 0.290 1.745 17.775 2.035 ;
      RECT 0.290 2.245 17.775 2.535 ;
      RECT 0.290 2.965 17.775 3.255 ;
      RECT 0.000 4.045 17.775 4.335 ;
      RECT 0.000 4.545 17.775 4.835 ;
      RECT 0.000 5.045 17.775 5.335 ;
      RECT 0.000 5.765 17.775 6.055 ;
    LAYER Metal3 ;
      RECT 1.500 1.245 1.790 4.335 ;
      RECT 1.000 1.745 1.290 4.835 ;
      RECT 0.500 2.245 0.790 5.335 ;
      RECT 0.000 2.965 0.290 6.055 ;
  END
END ota3_load_pair

END LIBRARY
