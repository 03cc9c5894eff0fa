# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO bulk_pair_two_fingers
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN bulk_pair_two_fingers 0 0 ;
  SIZE 14.440 BY 11.335 ;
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
        RECT 12.300 4.415 14.440 4.705 ;
    END
  END DB
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 8.635 2.140 8.925 ;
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
        RECT 2.950 2.950 6.010 3.310 ;
    END
  END BA
  PIN BB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.430 2.950 11.490 3.310 ;
    END
  END BB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.780 1.780 12.660 2.140 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.240 14.200 0.600 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 3.020 3.810 3.180 3.915 ;
      RECT 2.955 3.915 3.245 4.205 ;
      RECT 3.020 4.205 3.180 8.310 ;
      RECT 4.400 3.810 4.560 4.415 ;
      RECT 4.335 4.415 4.625 4.705 ;
      RECT 4.400 4.705 4.560 8.310 ;
      RECT 5.780 3.810 5.940 3.915 ;
      RECT 5.715 3.915 6.005 4.205 ;
      RECT 5.780 4.205 5.940 8.310 ;
      RECT 8.500 3.810 8.660 3.915 ;
      RECT 8.435 3.915 8.725 4.205 ;
      RECT 8.500 4.205 8.660 8.310 ;
      RECT 9.880 3.810 10.040 4.415 ;
      RECT 9.815 4.415 10.105 4.705 ;
      RECT 9.880 4.705 10.040 8.310 ;
      RECT 11.260 3.810 11.420 3.915 ;
      RECT 11.195 3.915 11.485 4.205 ;
      RECT 11.260 4.205 11.420 8.310 ;
      RECT 3.290 8.635 5.670 8.925 ;
      RECT 8.770 8.635 11.150 8.925 ;
      RECT 1.780 2.140 2.140 9.195 ;
      RECT 7.040 2.140 7.400 9.195 ;
      RECT 12.300 2.140 12.660 9.195 ;
      RECT 1.780 9.195 12.660 9.555 ;
      RECT 0.240 0.600 0.600 10.735 ;
      RECT 13.840 0.600 14.200 10.735 ;
      RECT 0.240 10.735 14.200 11.095 ;
    LAYER Metal2 ;
      RECT 2.140 3.915 14.440 4.205 ;
      RECT 2.140 4.415 6.010 4.705 ;
      RECT 8.430 4.415 12.300 4.705 ;
      RECT 2.140 8.635 14.440 8.925 ;
  END
END bulk_pair_two_fingers

END LIBRARY
