# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ota3_resistors
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ota3_resistors 0 0 ;
  SIZE 25.420 BY 21.160 ;
  PIN A1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.285 0.540 1.575 ;
    END
  END A1
  PIN B1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 24.880 1.285 25.420 1.575 ;
    END
  END B1
  PIN A2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.785 0.540 1.075 ;
    END
  END A2
  PIN B2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 24.880 0.785 25.420 1.075 ;
    END
  END B2
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.180 0.180 25.240 0.540 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 12.140 1.830 13.280 2.090 ;
      RECT 11.560 1.390 13.860 1.650 ;
      RECT 0.180 0.540 0.540 20.620 ;
      RECT 24.880 0.540 25.240 20.620 ;
      RECT 0.180 20.620 25.240 20.980 ;
      RECT 21.660 19.660 22.800 19.920 ;
      RECT 12.820 19.660 13.280 19.920 ;
      RECT 14.860 19.660 15.320 19.920 ;
      RECT 12.920 19.920 13.180 20.100 ;
      RECT 14.960 19.920 15.220 20.100 ;
      RECT 12.920 20.100 15.220 20.360 ;
      RECT 15.540 19.660 16.000 19.920 ;
      RECT 17.580 19.660 18.040 19.920 ;
      RECT 15.640 19.920 15.900 20.100 ;
      RECT 17.680 19.920 17.940 20.100 ;
      RECT 15.640 20.100 17.940 20.360 ;
      RECT 18.260 19.660 18.720 19.920 ;
      RECT 20.300 19.660 20.760 19.920 ;
      RECT 18.360 19.920 18.620 20.100 ;
      RECT 20.400 19.920 20.660 20.100 ;
      RECT 18.360 20.100 20.660 20.360 ;
      RECT 20.980 19.660 21.440 19.920 ;
      RECT 23.020 19.660 23.480 19.920 ;
      RECT 21.080 19.920 21.340 20.100 ;
      RECT 23.120 19.920 23.380 20.100 ;
      RECT 21.080 20.100 23.380 20.360 ;
      RECT 23.700 19.660 24.160 19.920 ;
      RECT 13.500 19.660 14.640 19.920 ;
      RECT 23.800 19.920 24.060 20.620 ;
      RECT 16.220 19.660 17.360 19.920 ;
      RECT 18.940 19.660 20.080 19.920 ;
      RECT 5.340 19.660 6.480 19.920 ;
      RECT 8.060 19.660 9.200 19.920 ;
      RECT 10.780 19.660 11.920 19.920 ;
      RECT 1.940 19.660 2.400 19.920 ;
      RECT 3.980 19.660 4.440 19.920 ;
      RECT 2.040 19.920 2.300 20.100 ;
      RECT 4.080 19.920 4.340 20.100 ;
      RECT 2.040 20.100 4.340 20.360 ;
      RECT 4.660 19.660 5.120 19.920 ;
      RECT 6.700 19.660 7.160 19.920 ;
      RECT 4.760 19.920 5.020 20.100 ;
      RECT 6.800 19.920 7.060 20.100 ;
      RECT 4.760 20.100 7.060 20.360 ;
      RECT 7.380 19.660 7.840 19.920 ;
      RECT 9.420 19.660 9.880 19.920 ;
      RECT 7.480 19.920 7.740 20.100 ;
      RECT 9.520 19.920 9.780 20.100 ;
      RECT 7.480 20.100 9.780 20.360 ;
      RECT 10.100 19.660 10.560 19.920 ;
      RECT 1.260 19.660 1.720 19.920 ;
      RECT 12.140 19.660 12.600 19.920 ;
      RECT 10.200 19.920 10.460 20.100 ;
      RECT 1.360 19.920 1.620 20.620 ;
      RECT 12.240 19.920 12.500 20.100 ;
      RECT 10.200 20.100 12.500 20.360 ;
      RECT 2.620 19.660 3.760 19.920 ;
      RECT 11.460 1.830 11.920 2.090 ;
      RECT 2.025 1.285 2.315 1.575 ;
      RECT 2.040 1.575 2.300 1.830 ;
      RECT 1.940 1.830 2.400 2.090 ;
      RECT 2.705 0.785 2.995 1.075 ;
      RECT 2.720 1.075 2.980 1.830 ;
      RECT 2.620 1.830 3.080 2.090 ;
      RECT 3.980 1.830 5.120 2.090 ;
      RECT 3.400 1.390 5.700 1.650 ;
      RECT 3.400 1.650 3.660 1.830 ;
      RECT 5.440 1.650 5.700 1.830 ;
      RECT 3.300 1.830 3.760 2.090 ;
      RECT 5.340 1.830 5.800 2.090 ;
      RECT 6.700 1.830 7.840 2.090 ;
      RECT 6.120 1.390 8.420 1.650 ;
      RECT 6.120 1.650 6.380 1.830 ;
      RECT 8.160 1.650 8.420 1.830 ;
      RECT 6.020 1.830 6.480 2.090 ;
      RECT 8.060 1.830 8.520 2.090 ;
      RECT 9.420 1.830 10.560 2.090 ;
      RECT 8.840 1.390 11.140 1.650 ;
      RECT 8.840 1.650 9.100 1.830 ;
      RECT 10.880 1.650 11.140 1.830 ;
      RECT 8.740 1.830 9.200 2.090 ;
      RECT 10.780 1.830 11.240 2.090 ;
      RECT 1.360 0.540 1.620 1.830 ;
      RECT 1.260 1.830 1.720 2.090 ;
      RECT 11.560 1.650 11.820 1.830 ;
      RECT 23.700 1.830 24.160 2.090 ;
      RECT 13.600 1.650 13.860 1.830 ;
      RECT 13.500 1.830 13.960 2.090 ;
      RECT 14.860 1.830 16.000 2.090 ;
      RECT 14.280 1.390 16.580 1.650 ;
      RECT 14.280 1.650 14.540 1.830 ;
      RECT 16.320 1.650 16.580 1.830 ;
      RECT 14.180 1.830 14.640 2.090 ;
      RECT 16.220 1.830 16.680 2.090 ;
      RECT 17.580 1.830 18.720 2.090 ;
      RECT 17.000 1.390 19.300 1.650 ;
      RECT 17.000 1.650 17.260 1.830 ;
      RECT 19.040 1.650 19.300 1.830 ;
      RECT 16.900 1.830 17.360 2.090 ;
      RECT 18.940 1.830 19.400 2.090 ;
      RECT 20.300 1.830 21.440 2.090 ;
      RECT 19.720 1.390 22.020 1.650 ;
      RECT 19.720 1.650 19.980 1.830 ;
      RECT 21.760 1.650 22.020 1.830 ;
      RECT 19.620 1.830 20.080 2.090 ;
      RECT 21.660 1.830 22.120 2.090 ;
      RECT 22.425 0.785 22.715 1.075 ;
      RECT 22.440 1.075 22.700 1.830 ;
      RECT 22.340 1.830 22.800 2.090 ;
      RECT 23.105 1.285 23.395 1.575 ;
      RECT 23.120 1.575 23.380 1.830 ;
      RECT 23.020 1.830 23.480 2.090 ;
      RECT 23.800 0.540 24.060 1.830 ;
    LAYER Metal2 ;
      RECT 0.540 0.785 2.995 1.075 ;
      RECT 22.425 0.785 24.880 1.075 ;
      RECT 0.540 1.285 2.315 1.575 ;
      RECT 23.105 1.285 24.880 1.575 ;
  END
END ota3_resistors

END LIBRARY
