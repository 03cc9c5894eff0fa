# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ota3_input
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ota3_input 0 0 ;
  SIZE 27.800 BY 11.335 ;
  PIN O1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.415 2.140 4.705 ;
    END
  END O1
  PIN O2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.915 2.140 5.205 ;
    END
  END O2
  PIN N2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 25.660 4.415 27.800 4.705 ;
    END
  END N2
  PIN IB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 8.635 2.140 8.925 ;
    END
  END IB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.240 27.560 0.600 ;
      LAYER Metal2 ;
        RECT 0.000 3.915 2.140 4.205 ;
    END
  END VDD
  PIN INP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.950 2.950 7.900 3.310 ;
    END
  END INP
  PIN INN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.320 2.950 13.380 3.310 ;
    END
  END INN
  PIN VCM
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.800 2.950 18.860 3.310 ;
        RECT 21.280 2.950 24.850 3.310 ;
    END
  END VCM
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.780 1.780 26.020 2.140 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.400 3.310 4.560 8.310 ;
      RECT 4.910 3.810 5.070 3.915 ;
      RECT 4.845 3.915 5.135 4.205 ;
      RECT 4.910 4.205 5.070 8.310 ;
      RECT 6.290 3.810 6.450 4.415 ;
      RECT 6.225 4.415 6.515 4.705 ;
      RECT 6.290 4.705 6.450 8.310 ;
      RECT 7.670 3.810 7.830 3.915 ;
      RECT 7.605 3.915 7.895 4.205 ;
      RECT 7.670 4.205 7.830 8.310 ;
      RECT 10.390 3.810 10.550 3.915 ;
      RECT 10.325 3.915 10.615 4.205 ;
      RECT 10.390 4.205 10.550 8.310 ;
      RECT 11.770 3.810 11.930 4.915 ;
      RECT 11.705 4.915 11.995 5.205 ;
      RECT 11.770 5.205 11.930 8.310 ;
      RECT 13.150 3.810 13.310 3.915 ;
      RECT 13.085 3.915 13.375 4.205 ;
      RECT 13.150 4.205 13.310 8.310 ;
      RECT 15.870 3.810 16.030 3.915 ;
      RECT 15.805 3.915 16.095 4.205 ;
      RECT 15.870 4.205 16.030 8.310 ;
      RECT 17.250 3.810 17.410 4.415 ;
      RECT 17.185 4.415 17.475 4.705 ;
      RECT 17.250 4.705 17.410 8.310 ;
      RECT 18.630 3.810 18.790 3.915 ;
      RECT 18.565 3.915 18.855 4.205 ;
      RECT 18.630 4.205 18.790 8.310 ;
      RECT 21.350 3.810 21.510 3.915 ;
      RECT 21.285 3.915 21.575 4.205 ;
      RECT 21.350 4.205 21.510 8.310 ;
      RECT 22.730 3.810 22.890 4.415 ;
      RECT 22.665 4.415 22.955 4.705 ;
      RECT 22.730 4.705 22.890 8.310 ;
      RECT 23.240 3.310 23.400 8.310 ;
      RECT 3.020 3.310 3.180 8.635 ;
      RECT 3.020 8.635 4.290 8.925 ;
      RECT 5.180 8.635 7.560 8.925 ;
      RECT 10.660 8.635 13.040 8.925 ;
      RECT 16.140 8.635 18.520 8.925 ;
      RECT 21.620 8.635 22.620 8.925 ;
      RECT 24.620 3.310 24.780 8.635 ;
      RECT 23.510 8.635 24.780 8.925 ;
      RECT 1.780 2.140 2.140 9.195 ;
      RECT 8.930 2.140 9.290 9.195 ;
      RECT 14.410 2.140 14.770 9.195 ;
      RECT 19.890 2.140 20.250 9.195 ;
      RECT 25.660 2.140 26.020 9.195 ;
      RECT 1.780 9.195 26.020 9.555 ;
      RECT 0.240 0.600 0.600 10.735 ;
      RECT 27.200 0.600 27.560 10.735 ;
      RECT 0.240 10.735 27.560 11.095 ;
    LAYER Metal2 ;
      RECT 17.185 1.815 22.265 2.105 ;
      RECT 17.185 2.105 17.475 3.275 ;
      RECT 21.975 2.105 22.265 3.275 ;
      RECT 2.140 3.915 27.800 4.205 ;
      RECT 2.140 4.415 7.900 4.705 ;
      RECT 21.280 4.415 25.660 4.705 ;
      RECT 2.140 4.915 13.380 5.205 ;
      RECT 15.800 4.415 18.860 4.705 ;
      RECT 17.185 4.705 17.475 8.635 ;
      RECT 2.140 8.635 27.800 8.925 ;
  END
END ota3_input

END LIBRARY
