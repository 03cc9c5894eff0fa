# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ota3_resistors
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ota3_resistors 0 0 ;
  SIZE 25.420 BY 25.990 ;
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
      RECT 0.180 0.540 0.540 25.450 ;
      RECT 24.880 0.540 25.240 25.450 ;
      RECT 0.180 25.450 25.240 25.810 ;
      RECT 21.660 24.490 22.800 24.750 ;
      RECT 12.820 24.490 13.280 24.750 ;
      RECT 14.860 24.490 15.320 24.750 ;
      RECT 12.920 24.750 13.180 24.930 ;
      RECT 14.960 24.750 15.220 24.930 ;
      RECT 12.920 24.930 15.220 25.190 ;
      RECT 15.540 24.490 16.000 24.750 ;
      RECT 17.580 24.490 18.040 24.750 ;
      RECT 15.640 24.750 15.900 24.930 ;
      RECT 17.680 24.750 17.940 24.930 ;
      RECT 15.640 24.930 17.940 25.190 ;
      RECT 18.260 24.490 18.720 24.750 ;
      RECT 20.300 24.490 20.760 24.750 ;
      RECT 18.360 24.750 18.620 24.930 ;
      RECT 20.400 24.750 20.660 24.930 ;
      RECT 18.360 24.930 20.660 25.190 ;
      RECT 20.980 24.490 21.440 24.750 ;
      RECT 23.020 24.490 23.480 24.750 ;
      RECT 21.080 24.750 21.340 24.930 ;
      RECT 23.120 24.750 23.380 24.930 ;
      RECT 21.080 24.930 23.380 25.190 ;
      RECT 23.700 24.490 24.160 24.750 ;
      RECT 13.500 24.490 14.640 24.750 ;
      RECT 23.800 24.750 24.060 25.450 ;
      RECT 16.220 24.490 17.360 24.750 ;
      RECT 18.940 24.490 20.080 24.750 ;
      RECT 5.340 24.490 6.480 24.750 ;
      RECT 8.060 24.490 9.200 24.750 ;
      RECT 10.780 24.490 11.920 24.750 ;
      RECT 1.940 24.490 2.400 24.750 ;
      RECT 3.980 24.490 4.440 24.750 ;
      RECT 2.040 24.750 2.300 24.930 ;
      RECT 4.080 24.750 4.340 24.930 ;
      RECT 2.040 24.930 4.340 25.190 ;
      RECT 4.660 24.490 5.120 24.750 ;
      RECT 6.700 24.490 7.160 24.750 ;
      RECT 4.760 24.750 5.020 24.930 ;
      RECT 6.800 24.750 7.060 24.930 ;
      RECT 4.760 24.930 7.060 25.190 ;
      RECT 7.380 24.490 7.840 24.750 ;
      RECT 9.420 24.490 9.880 24.750 ;
      RECT 7.480 24.750 7.740 24.930 ;
      RECT 9.520 24.750 9.780 24.930 ;
      RECT 7.480 24.930 9.780 25.190 ;
      RECT 10.100 24.490 10.560 24.750 ;
      RECT 1.260 24.490 1.720 24.750 ;
      RECT 12.140 24.490 12.600 24.750 ;
      RECT 10.200 24.750 10.460 24.930 ;
      RECT 1.360 24.750 1.620 25.450 ;
      RECT 12.240 24.750 12.500 24.930 ;
      RECT 10.200 24.930 12.500 25.190 ;
      RECT 2.620 24.490 3.760 24.750 ;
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
