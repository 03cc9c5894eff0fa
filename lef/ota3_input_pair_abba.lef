# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ota3_input_pair_abba
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ota3_input_pair_abba 0 0 ;
  SIZE 19.480 BY 5.885 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.815 0.540 3.105 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.940 3.315 19.480 3.605 ;
    END
  END DB
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.785 0.540 5.075 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.315 0.540 2.605 ;
    END
  END S
  PIN BA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.350 1.350 4.410 1.710 ;
    END
  END BA
  PIN BB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.830 1.350 12.650 1.710 ;
    END
  END BB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.180 0.180 19.300 0.540 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 15.070 1.350 18.130 1.710 ;
      RECT 1.420 2.210 1.580 2.315 ;
      RECT 1.355 2.315 1.645 2.605 ;
      RECT 1.420 2.605 1.580 4.460 ;
      RECT 2.800 2.210 2.960 2.815 ;
      RECT 2.735 2.815 3.025 3.105 ;
      RECT 2.800 3.105 2.960 4.460 ;
      RECT 4.180 2.210 4.340 2.315 ;
      RECT 4.115 2.315 4.405 2.605 ;
      RECT 4.180 2.605 4.340 4.460 ;
      RECT 6.900 2.210 7.060 2.315 ;
      RECT 6.835 2.315 7.125 2.605 ;
      RECT 6.900 2.605 7.060 4.460 ;
      RECT 8.280 2.210 8.440 3.315 ;
      RECT 8.215 3.315 8.505 3.605 ;
      RECT 8.280 3.605 8.440 4.460 ;
      RECT 9.660 2.210 9.820 2.315 ;
      RECT 9.595 2.315 9.885 2.605 ;
      RECT 9.660 2.605 9.820 4.460 ;
      RECT 11.040 2.210 11.200 3.315 ;
      RECT 10.975 3.315 11.265 3.605 ;
      RECT 11.040 3.605 11.200 4.460 ;
      RECT 12.420 2.210 12.580 2.315 ;
      RECT 12.355 2.315 12.645 2.605 ;
      RECT 12.420 2.605 12.580 4.460 ;
      RECT 15.140 2.210 15.300 2.315 ;
      RECT 15.075 2.315 15.365 2.605 ;
      RECT 15.140 2.605 15.300 4.460 ;
      RECT 16.520 2.210 16.680 2.815 ;
      RECT 16.455 2.815 16.745 3.105 ;
      RECT 16.520 3.105 16.680 4.460 ;
      RECT 17.900 2.210 18.060 2.315 ;
      RECT 17.835 2.315 18.125 2.605 ;
      RECT 17.900 2.605 18.060 4.460 ;
      RECT 1.690 4.785 4.070 5.075 ;
      RECT 7.170 4.785 12.310 5.075 ;
      RECT 15.410 4.785 17.790 5.075 ;
      RECT 0.180 0.540 0.540 5.345 ;
      RECT 5.440 0.540 5.800 5.345 ;
      RECT 13.680 0.540 14.040 5.345 ;
      RECT 18.940 0.540 19.300 5.345 ;
      RECT 0.180 5.345 19.300 5.705 ;
    LAYER Metal2 ;
      RECT 2.735 0.215 16.745 0.505 ;
      RECT 2.735 0.505 3.025 1.675 ;
      RECT 16.455 0.505 16.745 1.675 ;
      RECT 0.540 2.315 19.480 2.605 ;
      RECT 0.540 2.815 19.480 3.105 ;
      RECT 6.830 3.315 18.940 3.605 ;
      RECT 0.540 4.785 19.480 5.075 ;
  END
END ota3_input_pair_abba

END LIBRARY
