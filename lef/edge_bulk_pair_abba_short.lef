# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO edge_bulk_pair_abba_short
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN edge_bulk_pair_abba_short 0 0 ;
  SIZE 13.680 BY 8.230 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.915 2.140 5.205 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.415 2.140 4.705 ;
    END
  END DB
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 5.530 2.140 5.820 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 3.915 2.140 4.205 ;
    END
  END S
  PIN BA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.950 2.950 3.760 3.310 ;
        RECT 9.920 2.950 10.730 3.310 ;
    END
  END BA
  PIN BB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.180 2.950 7.500 3.310 ;
    END
  END BB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.780 1.780 11.900 2.140 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.240 13.440 0.600 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 3.020 3.810 3.180 3.915 ;
      RECT 2.955 3.915 3.245 4.205 ;
      RECT 3.020 4.205 3.180 5.205 ;
      RECT 3.530 3.810 3.690 4.915 ;
      RECT 3.465 4.915 3.755 5.205 ;
      RECT 6.250 3.810 6.410 3.915 ;
      RECT 6.185 3.915 6.475 4.205 ;
      RECT 6.250 4.205 6.410 5.205 ;
      RECT 6.760 3.810 6.920 4.415 ;
      RECT 6.695 4.415 6.985 4.705 ;
      RECT 6.760 4.705 6.920 5.205 ;
      RECT 7.270 3.810 7.430 3.915 ;
      RECT 7.205 3.915 7.495 4.205 ;
      RECT 7.270 4.205 7.430 5.205 ;
      RECT 9.990 3.810 10.150 3.915 ;
      RECT 9.925 3.915 10.215 4.205 ;
      RECT 9.990 4.205 10.150 5.205 ;
      RECT 10.500 3.810 10.660 4.915 ;
      RECT 10.435 4.915 10.725 5.205 ;
      RECT 3.195 5.530 3.515 5.820 ;
      RECT 6.520 5.530 7.160 5.820 ;
      RECT 10.165 5.530 10.485 5.820 ;
      RECT 1.780 2.140 2.140 6.090 ;
      RECT 4.790 2.140 5.150 6.090 ;
      RECT 8.530 2.140 8.890 6.090 ;
      RECT 11.540 2.140 11.900 6.090 ;
      RECT 1.780 6.090 11.900 6.450 ;
      RECT 0.240 0.600 0.600 7.630 ;
      RECT 13.080 0.600 13.440 7.630 ;
      RECT 0.240 7.630 13.440 7.990 ;
    LAYER Metal2 ;
      RECT 3.210 1.815 10.470 2.105 ;
      RECT 3.210 2.105 3.500 3.275 ;
      RECT 10.180 2.105 10.470 3.275 ;
      RECT 2.140 3.915 13.680 4.205 ;
      RECT 2.140 4.415 7.500 4.705 ;
      RECT 2.140 4.915 10.730 5.205 ;
      RECT 2.140 5.530 13.680 5.820 ;
  END
END edge_bulk_pair_abba_short

END LIBRARY
