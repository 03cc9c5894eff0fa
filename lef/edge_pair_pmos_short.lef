# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO edge_pair_pmos_short
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN edge_pair_pmos_short 0 0 ;
  SIZE 6.635 BY 5.900 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.775 0.290 2.065 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.275 0.290 2.565 ;
    END
  END DB
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.890 0.290 3.180 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.275 0.290 1.565 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 2.455 0.310 6.325 0.670 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 3.035 1.170 3.195 1.275 ;
      RECT 2.970 1.275 3.260 1.565 ;
      RECT 3.035 1.565 3.195 2.565 ;
      RECT 3.545 1.170 3.705 1.275 ;
      RECT 3.480 1.275 3.770 1.565 ;
      RECT 3.545 1.565 3.705 2.565 ;
      RECT 4.055 1.170 4.215 1.775 ;
      RECT 3.990 1.775 4.280 2.065 ;
      RECT 4.055 2.065 4.215 2.565 ;
      RECT 4.565 1.170 4.725 1.275 ;
      RECT 4.500 1.275 4.790 1.565 ;
      RECT 4.565 1.565 4.725 2.565 ;
      RECT 5.075 1.170 5.235 2.275 ;
      RECT 5.010 2.275 5.300 2.565 ;
      RECT 6.095 1.170 6.255 1.275 ;
      RECT 6.030 1.275 6.320 1.565 ;
      RECT 6.095 1.565 6.255 2.565 ;
      RECT 2.525 1.170 2.685 1.275 ;
      RECT 2.460 1.275 2.750 1.565 ;
      RECT 2.525 1.565 2.685 2.890 ;
      RECT 2.525 2.890 3.020 3.180 ;
      RECT 3.720 2.890 4.040 3.180 ;
      RECT 4.740 2.890 5.060 3.180 ;
      RECT 5.585 1.170 5.745 1.275 ;
      RECT 5.520 1.275 5.810 1.565 ;
      RECT 5.585 1.565 5.745 2.890 ;
      RECT 5.585 2.890 6.080 3.180 ;
      RECT 3.035 3.865 3.195 3.970 ;
      RECT 2.970 3.970 3.260 4.260 ;
      RECT 3.035 4.260 3.195 5.260 ;
      RECT 3.545 3.865 3.705 3.970 ;
      RECT 3.480 3.970 3.770 4.260 ;
      RECT 3.545 4.260 3.705 5.260 ;
      RECT 4.055 3.865 4.215 4.970 ;
      RECT 3.990 4.970 4.280 5.260 ;
      RECT 4.565 3.865 4.725 3.970 ;
      RECT 4.500 3.970 4.790 4.260 ;
      RECT 4.565 4.260 4.725 5.260 ;
      RECT 5.075 3.865 5.235 4.470 ;
      RECT 5.010 4.470 5.300 4.760 ;
      RECT 5.075 4.760 5.235 5.260 ;
      RECT 6.095 3.865 6.255 3.970 ;
      RECT 6.030 3.970 6.320 4.260 ;
      RECT 6.095 4.260 6.255 5.260 ;
      RECT 2.525 3.865 2.685 3.970 ;
      RECT 2.460 3.970 2.750 4.260 ;
      RECT 2.525 4.260 2.685 5.585 ;
      RECT 2.525 5.585 3.020 5.875 ;
      RECT 3.720 5.585 4.040 5.875 ;
      RECT 4.740 5.585 5.060 5.875 ;
      RECT 5.585 3.865 5.745 3.970 ;
      RECT 5.520 3.970 5.810 4.260 ;
      RECT 5.585 4.260 5.745 5.585 ;
      RECT 5.585 5.585 6.080 5.875 ;
    LAYER Metal2 ;
      RECT 0.290 1.275 6.635 1.565 ;
      RECT 0.290 1.775 6.635 2.065 ;
      RECT 0.290 2.275 6.635 2.565 ;
      RECT 0.290 2.890 6.635 3.180 ;
      RECT 0.000 3.970 6.635 4.260 ;
      RECT 0.000 4.470 6.635 4.760 ;
      RECT 0.000 4.970 6.635 5.260 ;
      RECT 0.000 5.585 6.635 5.875 ;
    LAYER Metal3 ;
      RECT 1.500 1.275 1.790 4.260 ;
      RECT 1.000 1.775 1.290 4.760 ;
      RECT 0.500 2.275 0.790 5.260 ;
      RECT 0.000 2.890 0.290 5.875 ;
  END
END edge_pair_pmos_short

END LIBRARY
