# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO edge_resistor_short
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN edge_resistor_short 0 0 ;
  SIZE 4.340 BY 4.440 ;
  PIN A1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.785 0.540 1.075 ;
    END
  END A1
  PIN B1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.800 3.365 4.340 3.655 ;
    END
  END B1
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.180 0.180 4.160 0.540 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.360 0.540 1.620 1.330 ;
      RECT 1.260 1.330 1.720 1.590 ;
      RECT 2.025 0.785 2.315 1.075 ;
      RECT 2.040 1.075 2.300 1.330 ;
      RECT 1.940 1.330 2.400 1.590 ;
      RECT 2.720 0.540 2.980 1.330 ;
      RECT 2.620 1.330 3.080 1.590 ;
      RECT 1.940 2.850 2.400 3.110 ;
      RECT 2.040 3.110 2.300 3.365 ;
      RECT 2.025 3.365 2.315 3.655 ;
      RECT 1.260 2.850 1.720 3.110 ;
      RECT 2.620 2.850 3.080 3.110 ;
      RECT 0.180 0.540 0.540 3.900 ;
      RECT 1.360 3.110 1.620 3.900 ;
      RECT 2.720 3.110 2.980 3.900 ;
      RECT 3.800 0.540 4.160 3.900 ;
      RECT 0.180 3.900 4.160 4.260 ;
    LAYER Metal2 ;
      RECT 0.540 0.785 2.315 1.075 ;
      RECT 2.025 3.365 3.800 3.655 ;
  END
END edge_resistor_short

END LIBRARY
