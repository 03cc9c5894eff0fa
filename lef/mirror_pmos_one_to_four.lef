# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_pmos_one_to_four
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN mirror_pmos_one_to_four 0 0 ;
  SIZE 13.640 BY 3.810 ;
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.775 0.310 2.065 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.275 0.310 2.565 ;
    END
  END D2
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 3.495 0.310 3.785 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.275 0.310 1.565 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 13.330 0.670 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.380 1.170 0.540 1.275 ;
      RECT 0.315 1.275 0.605 1.565 ;
      RECT 0.380 1.565 0.540 3.170 ;
      RECT 1.760 1.170 1.920 1.275 ;
      RECT 1.695 1.275 1.985 1.565 ;
      RECT 1.760 1.565 1.920 3.170 ;
      RECT 2.270 1.170 2.430 1.275 ;
      RECT 2.205 1.275 2.495 1.565 ;
      RECT 2.270 1.565 2.430 3.170 ;
      RECT 3.650 1.170 3.810 2.275 ;
      RECT 3.585 2.275 3.875 2.565 ;
      RECT 3.650 2.565 3.810 3.170 ;
      RECT 4.160 1.170 4.320 1.275 ;
      RECT 4.095 1.275 4.385 1.565 ;
      RECT 4.160 1.565 4.320 3.170 ;
      RECT 5.540 1.170 5.700 2.275 ;
      RECT 5.475 2.275 5.765 2.565 ;
      RECT 5.540 2.565 5.700 3.170 ;
      RECT 6.050 1.170 6.210 1.275 ;
      RECT 5.985 1.275 6.275 1.565 ;
      RECT 6.050 1.565 6.210 3.170 ;
      RECT 7.430 1.170 7.590 1.775 ;
      RECT 7.365 1.775 7.655 2.065 ;
      RECT 7.430 2.065 7.590 3.170 ;
      RECT 7.940 1.170 8.100 1.275 ;
      RECT 7.875 1.275 8.165 1.565 ;
      RECT 7.940 1.565 8.100 3.170 ;
      RECT 9.320 1.170 9.480 2.275 ;
      RECT 9.255 2.275 9.545 2.565 ;
      RECT 9.320 2.565 9.480 3.170 ;
      RECT 9.830 1.170 9.990 1.275 ;
      RECT 9.765 1.275 10.055 1.565 ;
      RECT 9.830 1.565 9.990 3.170 ;
      RECT 11.210 1.170 11.370 2.275 ;
      RECT 11.145 2.275 11.435 2.565 ;
      RECT 11.210 2.565 11.370 3.170 ;
      RECT 11.720 1.170 11.880 1.275 ;
      RECT 11.655 1.275 11.945 1.565 ;
      RECT 11.720 1.565 11.880 3.170 ;
      RECT 13.100 1.170 13.260 1.275 ;
      RECT 13.035 1.275 13.325 1.565 ;
      RECT 13.100 1.565 13.260 3.170 ;
      RECT 0.650 3.495 12.990 3.785 ;
    LAYER Metal2 ;
      RECT 0.310 1.275 13.640 1.565 ;
      RECT 0.310 1.775 13.640 2.065 ;
      RECT 0.310 2.275 13.640 2.565 ;
      RECT 0.310 3.495 13.640 3.785 ;
  END
END mirror_pmos_one_to_four

END LIBRARY
