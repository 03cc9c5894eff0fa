# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ota3_nmos_mirror
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ota3_nmos_mirror 0 0 ;
  SIZE 13.050 BY 4.180 ;
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.565 0.360 1.855 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.065 0.360 2.355 ;
    END
  END D2
  PIN D3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.565 0.360 2.855 ;
    END
  END D3
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 3.285 0.360 3.575 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.065 0.360 1.355 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 13.050 0.360 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT 1.030 0.960 1.190 1.065 ;
      RECT 0.965 1.065 1.255 1.355 ;
      RECT 1.030 1.355 1.190 2.960 ;
      RECT 2.410 0.960 2.570 1.065 ;
      RECT 2.345 1.065 2.635 1.355 ;
      RECT 2.410 1.355 2.570 2.960 ;
      RECT 2.920 0.960 3.080 1.065 ;
      RECT 2.855 1.065 3.145 1.355 ;
      RECT 2.920 1.355 3.080 2.960 ;
      RECT 4.300 0.960 4.460 2.565 ;
      RECT 4.235 2.565 4.525 2.855 ;
      RECT 4.300 2.855 4.460 2.960 ;
      RECT 4.810 0.960 4.970 1.065 ;
      RECT 4.745 1.065 5.035 1.355 ;
      RECT 4.810 1.355 4.970 2.960 ;
      RECT 6.190 0.960 6.350 1.565 ;
      RECT 6.125 1.565 6.415 1.855 ;
      RECT 6.190 1.855 6.350 2.960 ;
      RECT 6.700 0.960 6.860 1.065 ;
      RECT 6.635 1.065 6.925 1.355 ;
      RECT 6.700 1.355 6.860 2.960 ;
      RECT 8.080 0.960 8.240 2.065 ;
      RECT 8.015 2.065 8.305 2.355 ;
      RECT 8.080 2.355 8.240 2.960 ;
      RECT 8.590 0.960 8.750 1.065 ;
      RECT 8.525 1.065 8.815 1.355 ;
      RECT 8.590 1.355 8.750 2.960 ;
      RECT 9.970 0.960 10.130 2.565 ;
      RECT 9.905 2.565 10.195 2.855 ;
      RECT 9.970 2.855 10.130 2.960 ;
      RECT 10.480 0.960 10.640 1.065 ;
      RECT 10.415 1.065 10.705 1.355 ;
      RECT 10.480 1.355 10.640 2.960 ;
      RECT 11.860 0.960 12.020 1.065 ;
      RECT 11.795 1.065 12.085 1.355 ;
      RECT 11.860 1.355 12.020 2.960 ;
      RECT 1.300 3.285 11.750 3.575 ;
      RECT 0.000 0.360 0.360 3.820 ;
      RECT 12.690 0.360 13.050 3.820 ;
      RECT 0.000 3.820 13.050 4.180 ;
    LAYER Metal2 ;
      RECT 0.360 1.065 13.050 1.355 ;
      RECT 0.360 1.565 13.050 1.855 ;
      RECT 0.360 2.065 13.050 2.355 ;
      RECT 0.360 2.565 13.050 2.855 ;
      RECT 0.360 3.285 13.050 3.575 ;
  END
END ota3_nmos_mirror

END LIBRARY
