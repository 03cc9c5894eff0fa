# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO edge_pair_nmos_short
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN edge_pair_nmos_short 0 0 ;
  SIZE 7.170 BY 4.435 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.745 0.540 2.035 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.245 0.540 2.535 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.860 0.540 3.150 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 3.360 0.540 3.650 ;
    END
  END GB
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.245 0.540 1.535 ;
    END
  END S
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.180 0.180 6.990 0.540 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.720 1.140 1.880 1.245 ;
      RECT 1.655 1.245 1.945 1.535 ;
      RECT 1.720 1.535 1.880 2.535 ;
      RECT 2.230 1.140 2.390 1.245 ;
      RECT 2.165 1.245 2.455 1.535 ;
      RECT 2.230 1.535 2.390 2.535 ;
      RECT 2.740 1.140 2.900 1.745 ;
      RECT 2.675 1.745 2.965 2.035 ;
      RECT 2.740 2.035 2.900 2.535 ;
      RECT 3.250 1.140 3.410 1.245 ;
      RECT 3.185 1.245 3.475 1.535 ;
      RECT 3.250 1.535 3.410 2.535 ;
      RECT 3.760 1.140 3.920 2.245 ;
      RECT 3.695 2.245 3.985 2.535 ;
      RECT 4.270 1.140 4.430 1.245 ;
      RECT 4.205 1.245 4.495 1.535 ;
      RECT 4.270 1.535 4.430 2.535 ;
      RECT 4.780 1.140 4.940 1.745 ;
      RECT 4.715 1.745 5.005 2.035 ;
      RECT 4.780 2.035 4.940 2.535 ;
      RECT 5.800 1.140 5.960 1.245 ;
      RECT 5.735 1.245 6.025 1.535 ;
      RECT 5.800 1.535 5.960 2.535 ;
      RECT 1.210 1.140 1.370 1.245 ;
      RECT 1.145 1.245 1.435 1.535 ;
      RECT 1.210 1.535 1.370 2.860 ;
      RECT 1.210 2.860 1.705 3.150 ;
      RECT 2.405 2.860 2.725 3.150 ;
      RECT 4.445 2.860 4.765 3.150 ;
      RECT 5.290 1.140 5.450 1.245 ;
      RECT 5.225 1.245 5.515 1.535 ;
      RECT 5.290 1.535 5.450 2.860 ;
      RECT 5.290 2.860 5.785 3.150 ;
      RECT 3.425 2.860 3.745 3.150 ;
      RECT 3.440 3.150 3.730 3.650 ;
      RECT 0.180 0.540 0.540 3.895 ;
      RECT 6.630 0.540 6.990 3.895 ;
      RECT 0.180 3.895 6.990 4.255 ;
    LAYER Metal2 ;
      RECT 0.540 1.245 7.170 1.535 ;
      RECT 0.540 1.745 7.170 2.035 ;
      RECT 0.540 2.245 7.170 2.535 ;
      RECT 0.540 2.860 7.170 3.150 ;
      RECT 0.540 3.360 7.170 3.650 ;
  END
END edge_pair_nmos_short

END LIBRARY
