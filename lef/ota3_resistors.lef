# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ota3_resistors
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ota3_resistors 0 0 ;
  SIZE 25.420 BY 20.195 ;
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
      RECT 0.180 0.540 0.540 19.655 ;
      RECT 24.880 0.540 25.240 19.655 ;
      RECT 0.180 19.655 25.240 20.015 ;
      RECT 21.660 18.695 22.800 18.955 ;
      RECT 12.820 18.695 13.280 18.955 ;
      RECT 14.860 18.695 15.320 18.955 ;
      RECT 12.920 18.955 13.180 19.135 ;
      RECT 14.960 18.955 15.220 19.135 ;
      RECT 12.920 19.135 15.220 19.395 ;
      RECT 15.540 18.695 16.000 18.955 ;
      RECT 17.580 18.695 18.040 18.955 ;
      RECT 15.640 18.955 15.900 19.135 ;
      RECT 17.680 18.955 17.940 19.135 ;
      RECT 15.640 19.135 17.940 19.395 ;
      RECT 18.260 18.695 18.720 18.955 ;
      RECT 20.300 18.695 20.760 18.955 ;
      RECT 18.360 18.955 18.620 19.135 ;
      RECT 20.400 18.955 20.660 19.135 ;
      RECT 18.360 19.135 20.660 19.395 ;
      RECT 20.980 18.695 21.440 18.955 ;
      RECT 23.020 18.695 23.480 18.955 ;
      RECT 21.080 18.955 21.340 19.135 ;
      RECT 23.120 18.955 23.380 19.135 ;
      RECT 21.080 19.135 23.380 19.395 ;
      RECT 23.700 18.695 24.160 18.955 ;
      RECT 13.500 18.695 14.640 18.955 ;
      RECT 23.800 18.955 24.060 19.655 ;
      RECT 16.220 18.695 17.360 18.955 ;
      RECT 18.940 18.695 20.080 18.955 ;
      RECT 5.340 18.695 6.480 18.955 ;
      RECT 8.060 18.695 9.200 18.955 ;
      RECT 10.780 18.695 11.920 18.955 ;
      RECT 1.940 18.695 2.400 18.955 ;
      RECT 3.980 18.695 4.440 18.955 ;
      RECT 2.040 18.955 2.300 19.135 ;
      RECT 4.080 18.955 4.340 19.135 ;
      RECT 2.040 19.135 4.340 19.395 ;
      RECT 4.660 18.695 5.120 18.955 ;
      RECT 6.700 18.695 7.160 18.955 ;
      RECT 4.760 18.955 5.020 19.135 ;
      RECT 6.800 18.955 7.060 19.135 ;
      RECT 4.760 19.135 7.060 19.395 ;
      RECT 7.380 18.695 7.840 18.955 ;
      RECT 9.420 18.695 9.880 18.955 ;
      RECT 7.480 18.955 7.740 19.135 ;
      RECT 9.520 18.955 9.780 19.135 ;
      RECT 7.480 19.135 9.780 19.395 ;
      RECT 10.100 18.695 10.560 18.955 ;
      RECT 1.260 18.695 1.720 18.955 ;
      RECT 12.140 18.695 12.600 18.955 ;
      RECT 10.200 18.955 10.460 19.135 ;
      RECT 1.360 18.955 1.620 19.655 ;
      RECT 12.240 18.955 12.500 19.135 ;
      RECT 10.200 19.135 12.500 19.395 ;
      RECT 2.620 18.695 3.760 18.955 ;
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
