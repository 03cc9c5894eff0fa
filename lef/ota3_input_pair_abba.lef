# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ota3_input_pair_abba
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ota3_input_pair_abba 0 0 ;
  SIZE 19.120 BY 5.525 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.635 0.360 2.925 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 18.760 3.135 19.120 3.425 ;
    END
  END DB
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.605 0.360 4.895 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.135 0.360 2.425 ;
    END
  END S
  PIN BA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.170 1.170 4.230 1.530 ;
    END
  END BA
  PIN BB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.650 1.170 12.470 1.530 ;
    END
  END BB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 19.120 0.360 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 14.890 1.170 17.950 1.530 ;
      RECT 1.240 2.030 1.400 2.135 ;
      RECT 1.175 2.135 1.465 2.425 ;
      RECT 1.240 2.425 1.400 4.280 ;
      RECT 2.620 2.030 2.780 2.635 ;
      RECT 2.555 2.635 2.845 2.925 ;
      RECT 2.620 2.925 2.780 4.280 ;
      RECT 4.000 2.030 4.160 2.135 ;
      RECT 3.935 2.135 4.225 2.425 ;
      RECT 4.000 2.425 4.160 4.280 ;
      RECT 6.720 2.030 6.880 2.135 ;
      RECT 6.655 2.135 6.945 2.425 ;
      RECT 6.720 2.425 6.880 4.280 ;
      RECT 8.100 2.030 8.260 3.135 ;
      RECT 8.035 3.135 8.325 3.425 ;
      RECT 8.100 3.425 8.260 4.280 ;
      RECT 9.480 2.030 9.640 2.135 ;
      RECT 9.415 2.135 9.705 2.425 ;
      RECT 9.480 2.425 9.640 4.280 ;
      RECT 10.860 2.030 11.020 3.135 ;
      RECT 10.795 3.135 11.085 3.425 ;
      RECT 10.860 3.425 11.020 4.280 ;
      RECT 12.240 2.030 12.400 2.135 ;
      RECT 12.175 2.135 12.465 2.425 ;
      RECT 12.240 2.425 12.400 4.280 ;
      RECT 14.960 2.030 15.120 2.135 ;
      RECT 14.895 2.135 15.185 2.425 ;
      RECT 14.960 2.425 15.120 4.280 ;
      RECT 16.340 2.030 16.500 2.635 ;
      RECT 16.275 2.635 16.565 2.925 ;
      RECT 16.340 2.925 16.500 4.280 ;
      RECT 17.720 2.030 17.880 2.135 ;
      RECT 17.655 2.135 17.945 2.425 ;
      RECT 17.720 2.425 17.880 4.280 ;
      RECT 1.510 4.605 3.890 4.895 ;
      RECT 6.990 4.605 12.130 4.895 ;
      RECT 15.230 4.605 17.610 4.895 ;
      RECT 0.000 0.360 0.360 5.165 ;
      RECT 5.260 0.360 5.620 5.165 ;
      RECT 13.500 0.360 13.860 5.165 ;
      RECT 18.760 0.360 19.120 5.165 ;
      RECT 0.000 5.165 19.120 5.525 ;
    LAYER Metal2 ;
      RECT 2.555 0.035 16.565 0.325 ;
      RECT 2.555 0.325 2.845 1.495 ;
      RECT 16.275 0.325 16.565 1.495 ;
      RECT 0.360 2.135 19.120 2.425 ;
      RECT 0.360 2.635 19.120 2.925 ;
      RECT 6.650 3.135 18.760 3.425 ;
      RECT 0.360 4.605 19.120 4.895 ;
  END
END ota3_input_pair_abba

END LIBRARY
