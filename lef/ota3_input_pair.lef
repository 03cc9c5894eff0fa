# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ota3_input_pair
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ota3_input_pair 0 0 ;
  SIZE 10.880 BY 7.775 ;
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
        RECT 10.520 2.635 10.880 2.925 ;
    END
  END DB
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 6.855 0.360 7.145 ;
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
        RECT 6.650 1.170 9.710 1.530 ;
    END
  END BB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 10.880 0.360 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.240 2.030 1.400 2.135 ;
      RECT 1.175 2.135 1.465 2.425 ;
      RECT 1.240 2.425 1.400 6.530 ;
      RECT 2.620 2.030 2.780 2.635 ;
      RECT 2.555 2.635 2.845 2.925 ;
      RECT 2.620 2.925 2.780 6.530 ;
      RECT 4.000 2.030 4.160 2.135 ;
      RECT 3.935 2.135 4.225 2.425 ;
      RECT 4.000 2.425 4.160 6.530 ;
      RECT 6.720 2.030 6.880 2.135 ;
      RECT 6.655 2.135 6.945 2.425 ;
      RECT 6.720 2.425 6.880 6.530 ;
      RECT 8.100 2.030 8.260 2.635 ;
      RECT 8.035 2.635 8.325 2.925 ;
      RECT 8.100 2.925 8.260 6.530 ;
      RECT 9.480 2.030 9.640 2.135 ;
      RECT 9.415 2.135 9.705 2.425 ;
      RECT 9.480 2.425 9.640 6.530 ;
      RECT 1.510 6.855 3.890 7.145 ;
      RECT 6.990 6.855 9.370 7.145 ;
      RECT 0.000 0.360 0.360 7.415 ;
      RECT 5.260 0.360 5.620 7.415 ;
      RECT 10.520 0.360 10.880 7.415 ;
      RECT 0.000 7.415 10.880 7.775 ;
    LAYER Metal2 ;
      RECT 0.360 2.135 10.880 2.425 ;
      RECT 0.360 2.635 4.230 2.925 ;
      RECT 6.650 2.635 10.520 2.925 ;
      RECT 0.360 6.855 10.880 7.145 ;
  END
END ota3_input_pair

END LIBRARY
