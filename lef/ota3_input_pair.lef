# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ota3_input_pair
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ota3_input_pair 0 0 ;
  SIZE 11.240 BY 8.135 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.815 0.540 3.105 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.700 2.815 11.240 3.105 ;
    END
  END DB
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 7.035 0.540 7.325 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.315 0.540 2.605 ;
    END
  END S
  PIN BA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.350 1.350 4.410 1.710 ;
    END
  END BA
  PIN BB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.830 1.350 9.890 1.710 ;
    END
  END BB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.180 0.180 11.060 0.540 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.420 2.210 1.580 2.315 ;
      RECT 1.355 2.315 1.645 2.605 ;
      RECT 1.420 2.605 1.580 6.710 ;
      RECT 2.800 2.210 2.960 2.815 ;
      RECT 2.735 2.815 3.025 3.105 ;
      RECT 2.800 3.105 2.960 6.710 ;
      RECT 4.180 2.210 4.340 2.315 ;
      RECT 4.115 2.315 4.405 2.605 ;
      RECT 4.180 2.605 4.340 6.710 ;
      RECT 6.900 2.210 7.060 2.315 ;
      RECT 6.835 2.315 7.125 2.605 ;
      RECT 6.900 2.605 7.060 6.710 ;
      RECT 8.280 2.210 8.440 2.815 ;
      RECT 8.215 2.815 8.505 3.105 ;
      RECT 8.280 3.105 8.440 6.710 ;
      RECT 9.660 2.210 9.820 2.315 ;
      RECT 9.595 2.315 9.885 2.605 ;
      RECT 9.660 2.605 9.820 6.710 ;
      RECT 1.690 7.035 4.070 7.325 ;
      RECT 7.170 7.035 9.550 7.325 ;
      RECT 0.180 0.540 0.540 7.595 ;
      RECT 5.440 0.540 5.800 7.595 ;
      RECT 10.700 0.540 11.060 7.595 ;
      RECT 0.180 7.595 11.060 7.955 ;
    LAYER Metal2 ;
      RECT 0.540 2.315 11.240 2.605 ;
      RECT 0.540 2.815 4.410 3.105 ;
      RECT 6.830 2.815 10.700 3.105 ;
      RECT 0.540 7.035 11.240 7.325 ;
  END
END ota3_input_pair

END LIBRARY
