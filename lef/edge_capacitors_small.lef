# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO edge_capacitors_small
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN edge_capacitors_small 0 0 ;
  SIZE 16.080 BY 16.080 ;
  PIN T1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 4.700 4.700 7.220 7.220 ;
    END
  END T1
  PIN B1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 4.160 4.160 7.760 7.760 ;
    END
  END B1
  PIN T2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 8.860 8.860 11.380 11.380 ;
    END
  END T2
  PIN B2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 8.320 8.320 11.920 11.920 ;
    END
  END B2
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 0.000 3.600 3.600 ;
      LAYER TopMetal1 ;
        RECT 0.540 0.540 3.060 3.060 ;
    END
  END VSS
  OBS
    LAYER Metal5 ;
      RECT 4.960 7.760 6.960 8.320 ;
      RECT 4.160 8.320 7.760 11.920 ;
      RECT 4.160 0.000 7.760 0.800 ;
      RECT 8.320 0.000 11.920 0.800 ;
      RECT 12.480 0.000 16.080 0.800 ;
      RECT 3.600 0.800 16.080 2.800 ;
      RECT 4.160 2.800 7.760 3.600 ;
      RECT 8.320 2.800 11.920 3.600 ;
      RECT 12.480 2.800 16.080 3.600 ;
      RECT 0.800 3.600 2.800 4.160 ;
      RECT 9.120 3.600 11.120 4.160 ;
      RECT 13.280 3.600 15.280 4.160 ;
      RECT 8.320 4.160 11.920 4.960 ;
      RECT 12.480 4.160 16.080 4.960 ;
      RECT 8.320 4.960 16.080 6.960 ;
      RECT 0.000 4.160 3.600 7.760 ;
      RECT 8.320 6.960 11.920 7.760 ;
      RECT 12.480 6.960 16.080 7.760 ;
      RECT 0.800 7.760 2.800 8.320 ;
      RECT 13.280 7.760 15.280 8.320 ;
      RECT 0.000 8.320 3.600 11.920 ;
      RECT 12.480 8.320 16.080 11.920 ;
      RECT 0.800 11.920 2.800 12.480 ;
      RECT 13.280 11.920 15.280 12.480 ;
      RECT 0.000 12.480 3.600 13.280 ;
      RECT 4.160 12.480 7.760 13.280 ;
      RECT 8.320 12.480 11.920 13.280 ;
      RECT 12.480 12.480 16.080 13.280 ;
      RECT 0.000 13.280 16.080 15.280 ;
      RECT 0.000 15.280 3.600 16.080 ;
      RECT 4.160 15.280 7.760 16.080 ;
      RECT 8.320 15.280 11.920 16.080 ;
      RECT 12.480 15.280 16.080 16.080 ;
    LAYER TopMetal1 ;
      RECT 4.960 7.220 6.960 8.860 ;
      RECT 4.700 8.860 7.220 11.380 ;
      RECT 4.700 0.540 7.220 0.800 ;
      RECT 8.860 0.540 11.380 0.800 ;
      RECT 13.020 0.540 15.540 0.800 ;
      RECT 3.060 0.800 15.540 2.800 ;
      RECT 4.700 2.800 7.220 3.060 ;
      RECT 8.860 2.800 11.380 3.060 ;
      RECT 13.020 2.800 15.540 3.060 ;
      RECT 0.800 3.060 2.800 4.700 ;
      RECT 9.120 3.060 11.120 4.700 ;
      RECT 13.280 3.060 15.280 4.700 ;
      RECT 8.860 4.700 11.380 4.960 ;
      RECT 13.020 4.700 15.540 4.960 ;
      RECT 8.860 4.960 15.540 6.960 ;
      RECT 0.540 4.700 3.060 7.220 ;
      RECT 8.860 6.960 11.380 7.220 ;
      RECT 13.020 6.960 15.540 7.220 ;
      RECT 0.800 7.220 2.800 8.860 ;
      RECT 13.280 7.220 15.280 8.860 ;
      RECT 0.540 8.860 3.060 11.380 ;
      RECT 13.020 8.860 15.540 11.380 ;
      RECT 0.800 11.380 2.800 13.020 ;
      RECT 13.280 11.380 15.280 13.020 ;
      RECT 0.540 13.020 3.060 13.280 ;
      RECT 4.700 13.020 7.220 13.280 ;
      RECT 8.860 13.020 11.380 13.280 ;
      RECT 13.020 13.020 15.540 13.280 ;
      RECT 0.540 13.280 15.540 15.280 ;
      RECT 0.540 15.280 3.060 15.540 ;
      RECT 4.700 15.280 7.220 15.540 ;
      RECT 8.860 15.280 11.380 15.540 ;
      RECT 13.020 15.280 15.540 15.540 ;
  END
END edge_capacitors_small

END LIBRARY
