# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO edge_mirror_pmos_short
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN edge_mirror_pmos_short 0 0 ;
  SIZE 1.430 BY 2.705 ;
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.775 0.310 2.065 ;
    END
  END D1
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.390 0.310 2.680 ;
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
        RECT 0.310 0.310 1.120 0.670 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.380 1.170 0.540 1.275 ;
      RECT 0.315 1.275 0.605 1.565 ;
      RECT 0.380 1.565 0.540 2.065 ;
      RECT 0.890 1.170 1.050 1.775 ;
      RECT 0.825 1.775 1.115 2.065 ;
      RECT 0.555 2.390 0.875 2.680 ;
    LAYER Metal2 ;
      RECT 0.310 1.275 1.430 1.565 ;
      RECT 0.310 1.775 1.430 2.065 ;
      RECT 0.310 2.390 1.430 2.680 ;
  END
END edge_mirror_pmos_short

END LIBRARY
