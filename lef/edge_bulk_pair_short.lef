# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO edge_bulk_pair_short
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN edge_bulk_pair_short 0 0 ;
  SIZE 9.940 BY 7.730 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.415 2.140 4.705 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.800 4.415 9.940 4.705 ;
    END
  END DB
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 5.030 2.140 5.320 ;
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
    END
  END BA
  PIN BB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.180 2.950 6.990 3.310 ;
    END
  END BB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.780 1.780 8.160 2.140 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.240 9.700 0.600 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 3.020 3.810 3.180 3.915 ;
      RECT 2.955 3.915 3.245 4.205 ;
      RECT 3.020 4.205 3.180 4.705 ;
      RECT 3.530 3.810 3.690 4.415 ;
      RECT 3.465 4.415 3.755 4.705 ;
      RECT 6.250 3.810 6.410 3.915 ;
      RECT 6.185 3.915 6.475 4.205 ;
      RECT 6.250 4.205 6.410 4.705 ;
      RECT 6.760 3.810 6.920 4.415 ;
      RECT 6.695 4.415 6.985 4.705 ;
      RECT 3.195 5.030 3.515 5.320 ;
      RECT 6.425 5.030 6.745 5.320 ;
      RECT 1.780 2.140 2.140 5.590 ;
      RECT 4.790 2.140 5.150 5.590 ;
      RECT 7.800 2.140 8.160 5.590 ;
      RECT 1.780 5.590 8.160 5.950 ;
      RECT 0.240 0.600 0.600 7.130 ;
      RECT 9.340 0.600 9.700 7.130 ;
      RECT 0.240 7.130 9.700 7.490 ;
    LAYER Metal2 ;
      RECT 2.140 3.915 9.940 4.205 ;
      RECT 2.140 4.415 3.760 4.705 ;
      RECT 6.180 4.415 7.800 4.705 ;
      RECT 2.140 5.030 9.940 5.320 ;
  END
END edge_bulk_pair_short

END LIBRARY
