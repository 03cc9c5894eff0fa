# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO edge_resistors_short
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN edge_resistors_short 0 0 ;
  SIZE 6.380 BY 4.850 ;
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
        RECT 5.840 1.285 6.380 1.575 ;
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
        RECT 5.840 0.785 6.380 1.075 ;
    END
  END B2
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.180 0.180 6.200 0.540 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.360 0.540 1.620 1.830 ;
      RECT 1.260 1.830 1.720 2.090 ;
      RECT 2.025 1.285 2.315 1.575 ;
      RECT 2.040 1.575 2.300 1.830 ;
      RECT 1.940 1.830 2.400 2.090 ;
      RECT 2.705 0.785 2.995 1.075 ;
      RECT 2.720 1.075 2.980 1.830 ;
      RECT 2.620 1.830 3.080 2.090 ;
      RECT 3.385 0.785 3.675 1.075 ;
      RECT 3.400 1.075 3.660 1.830 ;
      RECT 3.300 1.830 3.760 2.090 ;
      RECT 4.065 1.285 4.355 1.575 ;
      RECT 4.080 1.575 4.340 1.830 ;
      RECT 3.980 1.830 4.440 2.090 ;
      RECT 4.760 0.540 5.020 1.830 ;
      RECT 4.660 1.830 5.120 2.090 ;
      RECT 2.620 3.350 3.760 3.610 ;
      RECT 1.940 3.350 2.400 3.610 ;
      RECT 3.980 3.350 4.440 3.610 ;
      RECT 2.040 3.610 2.300 3.790 ;
      RECT 4.080 3.610 4.340 3.790 ;
      RECT 2.040 3.790 4.340 4.050 ;
      RECT 1.260 3.350 1.720 3.610 ;
      RECT 4.660 3.350 5.120 3.610 ;
      RECT 0.180 0.540 0.540 4.310 ;
      RECT 1.360 3.610 1.620 4.310 ;
      RECT 4.760 3.610 5.020 4.310 ;
      RECT 5.840 0.540 6.200 4.310 ;
      RECT 0.180 4.310 6.200 4.670 ;
    LAYER Metal2 ;
      RECT 0.540 0.785 2.995 1.075 ;
      RECT 3.385 0.785 5.840 1.075 ;
      RECT 0.540 1.285 2.315 1.575 ;
      RECT 4.065 1.285 5.840 1.575 ;
  END
END edge_resistors_short

END LIBRARY
