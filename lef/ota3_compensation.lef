# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ota3_compensation
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ota3_compensation 0 0 ;
  SIZE 46.940 BY 40.200 ;
  PIN T1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.730 0.730 5.770 5.770 ;
    END
  END T1
  PIN B1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 0.000 6.500 6.500 ;
    END
  END B1
  PIN T2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 20.950 14.210 25.990 19.250 ;
    END
  END T2
  PIN B2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 20.220 13.480 26.720 19.980 ;
    END
  END B2
  OBS
    LAYER Metal5 ;
      RECT 2.250 19.980 4.250 20.220 ;
      RECT 8.990 19.980 10.990 20.220 ;
      RECT 15.730 19.980 17.730 20.220 ;
      RECT 20.220 20.220 26.720 22.470 ;
      RECT 0.000 22.470 26.720 24.470 ;
      RECT 20.220 24.470 26.720 26.720 ;
      RECT 22.470 26.720 24.470 26.960 ;
      RECT 20.220 26.960 26.720 29.210 ;
      RECT 0.000 29.210 26.720 31.210 ;
      RECT 20.220 31.210 26.720 33.460 ;
      RECT 22.470 33.460 24.470 33.700 ;
      RECT 20.220 33.700 26.720 35.950 ;
      RECT 0.000 35.950 26.720 37.950 ;
      RECT 20.220 37.950 26.720 40.200 ;
      RECT 20.220 0.000 26.720 2.250 ;
      RECT 20.220 2.250 46.940 4.250 ;
      RECT 20.220 4.250 26.720 6.500 ;
      RECT 22.470 6.500 24.470 6.740 ;
      RECT 20.220 6.740 26.720 8.990 ;
      RECT 20.220 8.990 46.940 10.990 ;
      RECT 20.220 10.990 26.720 13.240 ;
      RECT 22.470 13.240 24.470 13.480 ;
      RECT 29.210 19.980 31.210 20.220 ;
      RECT 35.950 19.980 37.950 20.220 ;
      RECT 42.690 19.980 44.690 20.220 ;
      RECT 26.960 20.220 33.460 22.470 ;
      RECT 33.700 20.220 40.200 22.470 ;
      RECT 40.440 20.220 46.940 22.470 ;
      RECT 26.960 22.470 46.940 24.470 ;
      RECT 26.960 24.470 33.460 26.720 ;
      RECT 33.700 24.470 40.200 26.720 ;
      RECT 40.440 24.470 46.940 26.720 ;
      RECT 29.210 26.720 31.210 26.960 ;
      RECT 35.950 26.720 37.950 26.960 ;
      RECT 26.960 26.960 33.460 29.210 ;
      RECT 33.700 26.960 40.200 29.210 ;
      RECT 26.960 29.210 40.200 31.210 ;
      RECT 26.960 31.210 33.460 33.460 ;
      RECT 33.700 31.210 40.200 33.460 ;
      RECT 29.210 33.460 31.210 33.700 ;
      RECT 35.950 33.460 37.950 33.700 ;
      RECT 26.960 33.700 33.460 35.950 ;
      RECT 33.700 33.700 40.200 35.950 ;
      RECT 26.960 35.950 40.200 37.950 ;
      RECT 26.960 37.950 33.460 40.200 ;
      RECT 33.700 37.950 40.200 40.200 ;
      RECT 6.740 31.210 13.240 33.460 ;
      RECT 13.480 31.210 19.980 33.460 ;
      RECT 6.740 24.470 13.240 26.720 ;
      RECT 2.250 33.460 4.250 33.700 ;
      RECT 8.990 33.460 10.990 33.700 ;
      RECT 15.730 33.460 17.730 33.700 ;
      RECT 13.480 24.470 19.980 26.720 ;
      RECT 0.000 33.700 6.500 35.950 ;
      RECT 6.740 33.700 13.240 35.950 ;
      RECT 13.480 33.700 19.980 35.950 ;
      RECT 13.480 20.220 19.980 22.470 ;
      RECT 2.250 26.720 4.250 26.960 ;
      RECT 0.000 37.950 6.500 40.200 ;
      RECT 6.740 37.950 13.240 40.200 ;
      RECT 13.480 37.950 19.980 40.200 ;
      RECT 8.990 26.720 10.990 26.960 ;
      RECT 15.730 26.720 17.730 26.960 ;
      RECT 0.000 20.220 6.500 22.470 ;
      RECT 0.000 26.960 6.500 29.210 ;
      RECT 6.740 26.960 13.240 29.210 ;
      RECT 13.480 26.960 19.980 29.210 ;
      RECT 6.740 20.220 13.240 22.470 ;
      RECT 0.000 24.470 6.500 26.720 ;
      RECT 0.000 31.210 6.500 33.460 ;
      RECT 13.480 13.480 19.980 15.730 ;
      RECT 0.000 15.730 19.980 17.730 ;
      RECT 0.000 17.730 6.500 19.980 ;
      RECT 6.740 17.730 13.240 19.980 ;
      RECT 13.480 17.730 19.980 19.980 ;
      RECT 6.740 0.000 13.240 2.250 ;
      RECT 13.480 0.000 19.980 2.250 ;
      RECT 6.500 2.250 19.980 4.250 ;
      RECT 6.740 4.250 13.240 6.500 ;
      RECT 13.480 4.250 19.980 6.500 ;
      RECT 2.250 6.500 4.250 6.740 ;
      RECT 8.990 6.500 10.990 6.740 ;
      RECT 15.730 6.500 17.730 6.740 ;
      RECT 0.000 6.740 6.500 8.990 ;
      RECT 6.740 6.740 13.240 8.990 ;
      RECT 13.480 6.740 19.980 8.990 ;
      RECT 0.000 8.990 19.980 10.990 ;
      RECT 0.000 10.990 6.500 13.240 ;
      RECT 6.740 10.990 13.240 13.240 ;
      RECT 13.480 10.990 19.980 13.240 ;
      RECT 2.250 13.240 4.250 13.480 ;
      RECT 8.990 13.240 10.990 13.480 ;
      RECT 15.730 13.240 17.730 13.480 ;
      RECT 0.000 13.480 6.500 15.730 ;
      RECT 6.740 13.480 13.240 15.730 ;
      RECT 40.440 17.730 46.940 19.980 ;
      RECT 40.440 4.250 46.940 6.500 ;
      RECT 40.440 0.000 46.940 2.250 ;
      RECT 29.210 6.500 31.210 6.740 ;
      RECT 35.950 6.500 37.950 6.740 ;
      RECT 42.690 6.500 44.690 6.740 ;
      RECT 26.960 0.000 33.460 2.250 ;
      RECT 26.960 6.740 33.460 8.990 ;
      RECT 33.700 6.740 40.200 8.990 ;
      RECT 40.440 6.740 46.940 8.990 ;
      RECT 33.700 0.000 40.200 2.250 ;
      RECT 26.960 4.250 33.460 6.500 ;
      RECT 26.960 10.990 33.460 13.240 ;
      RECT 33.700 10.990 40.200 13.240 ;
      RECT 40.440 10.990 46.940 13.240 ;
      RECT 33.700 4.250 40.200 6.500 ;
      RECT 29.210 13.240 31.210 13.480 ;
      RECT 35.950 13.240 37.950 13.480 ;
      RECT 42.690 13.240 44.690 13.480 ;
      RECT 26.960 13.480 33.460 15.730 ;
      RECT 33.700 13.480 40.200 15.730 ;
      RECT 40.440 13.480 46.940 15.730 ;
      RECT 26.720 15.730 46.940 17.730 ;
      RECT 26.960 17.730 33.460 19.980 ;
      RECT 33.700 17.730 40.200 19.980 ;
    LAYER TopMetal1 ;
      RECT 2.250 19.250 4.250 20.950 ;
      RECT 8.990 19.250 10.990 20.950 ;
      RECT 15.730 19.250 17.730 20.950 ;
      RECT 20.950 20.950 25.990 22.470 ;
      RECT 0.730 22.470 25.990 24.470 ;
      RECT 20.950 24.470 25.990 25.990 ;
      RECT 22.470 25.990 24.470 27.690 ;
      RECT 20.950 27.690 25.990 29.210 ;
      RECT 0.730 29.210 25.990 31.210 ;
      RECT 20.950 31.210 25.990 32.730 ;
      RECT 22.470 32.730 24.470 34.430 ;
      RECT 20.950 34.430 25.990 35.950 ;
      RECT 0.730 35.950 25.990 37.950 ;
      RECT 20.950 37.950 25.990 39.470 ;
      RECT 20.950 0.730 25.990 2.250 ;
      RECT 20.950 2.250 46.210 4.250 ;
      RECT 20.950 4.250 25.990 5.770 ;
      RECT 22.470 5.770 24.470 7.470 ;
      RECT 20.950 7.470 25.990 8.990 ;
      RECT 20.950 8.990 46.210 10.990 ;
      RECT 20.950 10.990 25.990 12.510 ;
      RECT 22.470 12.510 24.470 14.210 ;
      RECT 29.210 19.250 31.210 20.950 ;
      RECT 35.950 19.250 37.950 20.950 ;
      RECT 42.690 19.250 44.690 20.950 ;
      RECT 27.690 20.950 32.730 22.470 ;
      RECT 34.430 20.950 39.470 22.470 ;
      RECT 41.170 20.950 46.210 22.470 ;
      RECT 27.690 22.470 46.210 24.470 ;
      RECT 27.690 24.470 32.730 25.990 ;
      RECT 34.430 24.470 39.470 25.990 ;
      RECT 41.170 24.470 46.210 25.990 ;
      RECT 29.210 25.990 31.210 27.690 ;
      RECT 35.950 25.990 37.950 27.690 ;
      RECT 27.690 27.690 32.730 29.210 ;
      RECT 34.430 27.690 39.470 29.210 ;
      RECT 27.690 29.210 39.470 31.210 ;
      RECT 27.690 31.210 32.730 32.730 ;
      RECT 34.430 31.210 39.470 32.730 ;
      RECT 29.210 32.730 31.210 34.430 ;
      RECT 35.950 32.730 37.950 34.430 ;
      RECT 27.690 34.430 32.730 35.950 ;
      RECT 34.430 34.430 39.470 35.950 ;
      RECT 27.690 35.950 39.470 37.950 ;
      RECT 27.690 37.950 32.730 39.470 ;
      RECT 34.430 37.950 39.470 39.470 ;
      RECT 7.470 31.210 12.510 32.730 ;
      RECT 14.210 31.210 19.250 32.730 ;
      RECT 7.470 24.470 12.510 25.990 ;
      RECT 2.250 32.730 4.250 34.430 ;
      RECT 8.990 32.730 10.990 34.430 ;
      RECT 15.730 32.730 17.730 34.430 ;
      RECT 14.210 24.470 19.250 25.990 ;
      RECT 0.730 34.430 5.770 35.950 ;
      RECT 7.470 34.430 12.510 35.950 ;
      RECT 14.210 34.430 19.250 35.950 ;
      RECT 14.210 20.950 19.250 22.470 ;
      RECT 2.250 25.990 4.250 27.690 ;
      RECT 0.730 37.950 5.770 39.470 ;
      RECT 7.470 37.950 12.510 39.470 ;
      RECT 14.210 37.950 19.250 39.470 ;
      RECT 8.990 25.990 10.990 27.690 ;
      RECT 15.730 25.990 17.730 27.690 ;
      RECT 0.730 20.950 5.770 22.470 ;
      RECT 0.730 27.690 5.770 29.210 ;
      RECT 7.470 27.690 12.510 29.210 ;
      RECT 14.210 27.690 19.250 29.210 ;
      RECT 7.470 20.950 12.510 22.470 ;
      RECT 0.730 24.470 5.770 25.990 ;
      RECT 0.730 31.210 5.770 32.730 ;
      RECT 14.210 14.210 19.250 15.730 ;
      RECT 0.730 15.730 19.250 17.730 ;
      RECT 0.730 17.730 5.770 19.250 ;
      RECT 7.470 17.730 12.510 19.250 ;
      RECT 14.210 17.730 19.250 19.250 ;
      RECT 7.470 0.730 12.510 2.250 ;
      RECT 14.210 0.730 19.250 2.250 ;
      RECT 5.770 2.250 19.250 4.250 ;
      RECT 7.470 4.250 12.510 5.770 ;
      RECT 14.210 4.250 19.250 5.770 ;
      RECT 2.250 5.770 4.250 7.470 ;
      RECT 8.990 5.770 10.990 7.470 ;
      RECT 15.730 5.770 17.730 7.470 ;
      RECT 0.730 7.470 5.770 8.990 ;
      RECT 7.470 7.470 12.510 8.990 ;
      RECT 14.210 7.470 19.250 8.990 ;
      RECT 0.730 8.990 19.250 10.990 ;
      RECT 0.730 10.990 5.770 12.510 ;
      RECT 7.470 10.990 12.510 12.510 ;
      RECT 14.210 10.990 19.250 12.510 ;
      RECT 2.250 12.510 4.250 14.210 ;
      RECT 8.990 12.510 10.990 14.210 ;
      RECT 15.730 12.510 17.730 14.210 ;
      RECT 0.730 14.210 5.770 15.730 ;
      RECT 7.470 14.210 12.510 15.730 ;
      RECT 41.170 17.730 46.210 19.250 ;
      RECT 41.170 4.250 46.210 5.770 ;
      RECT 41.170 0.730 46.210 2.250 ;
      RECT 29.210 5.770 31.210 7.470 ;
      RECT 35.950 5.770 37.950 7.470 ;
      RECT 42.690 5.770 44.690 7.470 ;
      RECT 27.690 0.730 32.730 2.250 ;
      RECT 27.690 7.470 32.730 8.990 ;
      RECT 34.430 7.470 39.470 8.990 ;
      RECT 41.170 7.470 46.210 8.990 ;
      RECT 34.430 0.730 39.470 2.250 ;
      RECT 27.690 4.250 32.730 5.770 ;
      RECT 27.690 10.990 32.730 12.510 ;
      RECT 34.430 10.990 39.470 12.510 ;
      RECT 41.170 10.990 46.210 12.510 ;
      RECT 34.430 4.250 39.470 5.770 ;
      RECT 29.210 12.510 31.210 14.210 ;
      RECT 35.950 12.510 37.950 14.210 ;
      RECT 42.690 12.510 44.690 14.210 ;
      RECT 27.690 14.210 32.730 15.730 ;
      RECT 34.430 14.210 39.470 15.730 ;
      RECT 41.170 14.210 46.210 15.730 ;
      RECT 25.990 15.730 46.210 17.730 ;
      RECT 27.690 17.730 32.730 19.250 ;
      RECT 34.430 17.730 39.470 19.250 ;
  END
END ota3_compensation

END LIBRARY
