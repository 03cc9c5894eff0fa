# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ota3_resistors
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ota3_resistors 0 0 ;
  SIZE 25.420 BY 22.130 ;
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
      RECT 0.180 0.540 0.540 21.590 ;
      RECT 24.880 0.540 25.240 21.590 ;
      RECT 0.180 21.590 25.240 21.950 ;
      RECT 21.660 20.630 22.800 20.890 ;
      RECT 12.820 20.630 13.280 20.890 ;
      RECT 14.860 20.630 15.320 20.890 ;
      RECT 12.920 20.890 13.180 21.070 ;
      RECT 14.960 20.890 15.220 21.070 ;
      RECT 12.920 21.070 15.220 21.330 ;
      RECT 15.540 20.630 16.000 20.890 ;
      RECT 17.580 20.630 18.040 20.890 ;
      RECT 15.640 20.890 15.900 21.070 ;
      RECT 17.680 20.890 17.940 21.070 ;
      RECT 15.640 21.070 17.940 21.330 ;
      RECT 18.260 20.630 18.720 20.890 ;
      RECT 20.300 20.630 20.760 20.890 ;
      RECT 18.360 20.890 18.620 21.070 ;
      RECT 20.400 20.890 20.660 21.070 ;
      RECT 18.360 21.070 20.660 21.330 ;
      RECT 20.980 20.630 21.440 20.890 ;
      RECT 23.020 20.630 23.480 20.890 ;
      RECT 21.080 20.890 21.340 21.070 ;
      RECT 23.120 20.890 23.380 21.070 ;
      RECT 21.080 21.070 23.380 21.330 ;
      RECT 23.700 20.630 24.160 20.890 ;
      RECT 13.500 20.630 14.640 20.890 ;
      RECT 23.800 20.890 24.060 21.590 ;
      RECT 16.220 20.630 17.360 20.890 ;
      RECT 18.940 20.630 20.080 20.890 ;
      RECT 5.340 20.630 6.480 20.890 ;
      RECT 8.060 20.630 9.200 20.890 ;
      RECT 10.780 20.630 11.920 20.890 ;
      RECT 1.940 20.630 2.400 20.890 ;
      RECT 3.980 20.630 4.440 20.890 ;
      RECT 2.040 20.890 2.300 21.070 ;
      RECT 4.080 20.890 4.340 21.070 ;
      RECT 2.040 21.070 4.340 21.330 ;
      RECT 4.660 20.630 5.120 20.890 ;
      RECT 6.700 20.630 7.160 20.890 ;
      RECT 4.760 20.890 5.020 21.070 ;
      RECT 6.800 20.890 7.060 21.070 ;
      RECT 4.760 21.070 7.060 21.330 ;
      RECT 7.380 20.630 7.840 20.890 ;
      RECT 9.420 20.630 9.880 20.890 ;
      RECT 7.480 20.890 7.740 21.070 ;
      RECT 9.520 20.890 9.780 21.070 ;
      RECT 7.480 21.070 9.780 21.330 ;
      RECT 10.100 20.630 10.560 20.890 ;
      RECT 1.260 20.630 1.720 20.890 ;
      RECT 12.140 20.630 12.600 20.890 ;
      RECT 10.200 20.890 10.460 21.070 ;
      RECT 1.360 20.890 1.620 21.590 ;
      RECT 12.240 20.890 12.500 21.070 ;
      RECT 10.200 21.070 12.500 21.330 ;
      RECT 2.620 20.630 3.760 20.890 ;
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
