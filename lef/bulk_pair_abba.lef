# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO bulk_pair_abba
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN bulk_pair_abba 0 0 ;
  SIZE 22.680 BY 9.085 ;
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
        RECT 0.000 6.385 2.140 6.675 ;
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
        RECT 16.670 2.950 19.730 3.310 ;
    END
  END BA
  PIN BB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.430 2.950 14.250 3.310 ;
    END
  END BB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.780 1.780 20.900 2.140 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.240 22.440 0.600 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 3.020 3.810 3.180 3.915 ;
      RECT 2.955 3.915 3.245 4.205 ;
      RECT 3.020 4.205 3.180 6.060 ;
      RECT 4.400 3.810 4.560 4.915 ;
      RECT 4.335 4.915 4.625 5.205 ;
      RECT 4.400 5.205 4.560 6.060 ;
      RECT 5.780 3.810 5.940 3.915 ;
      RECT 5.715 3.915 6.005 4.205 ;
      RECT 5.780 4.205 5.940 6.060 ;
      RECT 8.500 3.810 8.660 3.915 ;
      RECT 8.435 3.915 8.725 4.205 ;
      RECT 8.500 4.205 8.660 6.060 ;
      RECT 9.880 3.810 10.040 4.415 ;
      RECT 9.815 4.415 10.105 4.705 ;
      RECT 9.880 4.705 10.040 6.060 ;
      RECT 11.260 3.810 11.420 3.915 ;
      RECT 11.195 3.915 11.485 4.205 ;
      RECT 11.260 4.205 11.420 6.060 ;
      RECT 12.640 3.810 12.800 4.415 ;
      RECT 12.575 4.415 12.865 4.705 ;
      RECT 12.640 4.705 12.800 6.060 ;
      RECT 14.020 3.810 14.180 3.915 ;
      RECT 13.955 3.915 14.245 4.205 ;
      RECT 14.020 4.205 14.180 6.060 ;
      RECT 16.740 3.810 16.900 3.915 ;
      RECT 16.675 3.915 16.965 4.205 ;
      RECT 16.740 4.205 16.900 6.060 ;
      RECT 18.120 3.810 18.280 4.915 ;
      RECT 18.055 4.915 18.345 5.205 ;
      RECT 18.120 5.205 18.280 6.060 ;
      RECT 19.500 3.810 19.660 3.915 ;
      RECT 19.435 3.915 19.725 4.205 ;
      RECT 19.500 4.205 19.660 6.060 ;
      RECT 3.290 6.385 5.670 6.675 ;
      RECT 8.770 6.385 13.910 6.675 ;
      RECT 17.010 6.385 19.390 6.675 ;
      RECT 1.780 2.140 2.140 6.945 ;
      RECT 7.040 2.140 7.400 6.945 ;
      RECT 15.280 2.140 15.640 6.945 ;
      RECT 20.540 2.140 20.900 6.945 ;
      RECT 1.780 6.945 20.900 7.305 ;
      RECT 0.240 0.600 0.600 8.485 ;
      RECT 22.080 0.600 22.440 8.485 ;
      RECT 0.240 8.485 22.440 8.845 ;
    LAYER Metal2 ;
      RECT 4.335 1.815 18.345 2.105 ;
      RECT 4.335 2.105 4.625 3.275 ;
      RECT 18.055 2.105 18.345 3.275 ;
      RECT 2.140 3.915 22.680 4.205 ;
      RECT 2.140 4.415 14.250 4.705 ;
      RECT 2.140 4.915 19.730 5.205 ;
      RECT 2.140 6.385 22.680 6.675 ;
  END
END bulk_pair_abba

END LIBRARY
