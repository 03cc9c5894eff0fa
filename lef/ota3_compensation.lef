# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ota3_compensation
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ota3_compensation 0 0 ;
  SIZE 56.595 BY 56.595 ;
  PIN T1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 7.460 7.460 11.240 11.240 ;
    END
  END T1
  PIN B1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 6.315 6.315 12.390 12.390 ;
    END
  END B1
  PIN T2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 39.035 45.350 42.815 49.130 ;
    END
  END T2
  PIN B2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 37.890 44.205 43.965 50.280 ;
    END
  END B2
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 0.000 6.075 6.075 ;
      LAYER TopMetal1 ;
        RECT 1.145 1.145 4.925 4.925 ;
    END
  END VSS
  OBS
    LAYER Metal5 ;
      RECT 25.260 6.315 31.335 8.350 ;
      RECT 12.390 8.350 37.650 10.350 ;
      RECT 25.260 10.350 31.335 12.390 ;
      RECT 27.295 12.390 29.295 12.630 ;
      RECT 25.260 12.630 31.335 14.665 ;
      RECT 6.315 14.665 37.650 16.665 ;
      RECT 25.260 16.665 31.335 18.705 ;
      RECT 27.295 18.705 29.295 18.945 ;
      RECT 25.260 18.945 31.335 20.980 ;
      RECT 6.315 20.980 37.650 22.980 ;
      RECT 25.260 22.980 31.335 25.020 ;
      RECT 27.295 25.020 29.295 25.260 ;
      RECT 25.260 25.260 31.335 27.295 ;
      RECT 6.315 27.295 37.650 29.295 ;
      RECT 25.260 29.295 31.335 31.335 ;
      RECT 27.295 31.335 29.295 31.575 ;
      RECT 25.260 31.575 31.335 33.610 ;
      RECT 6.315 33.610 37.650 35.610 ;
      RECT 25.260 35.610 31.335 37.650 ;
      RECT 27.295 37.650 29.295 37.890 ;
      RECT 25.260 37.890 31.335 39.925 ;
      RECT 6.315 39.925 37.650 41.925 ;
      RECT 25.260 41.925 31.335 43.965 ;
      RECT 27.295 43.965 29.295 44.205 ;
      RECT 25.260 44.205 31.335 46.240 ;
      RECT 6.315 46.240 37.650 48.240 ;
      RECT 25.260 48.240 31.335 50.280 ;
      RECT 37.890 27.295 50.280 29.295 ;
      RECT 25.260 0.000 31.335 2.035 ;
      RECT 6.075 2.035 56.595 4.035 ;
      RECT 25.260 4.035 31.335 6.075 ;
      RECT 0.000 25.260 6.075 31.335 ;
      RECT 50.520 25.260 56.595 31.335 ;
      RECT 25.260 50.520 31.335 52.555 ;
      RECT 0.000 52.555 56.595 54.555 ;
      RECT 25.260 54.555 31.335 56.595 ;
      RECT 31.575 48.240 37.650 50.280 ;
      RECT 31.575 29.295 37.650 31.335 ;
      RECT 37.890 29.295 43.965 31.335 ;
      RECT 44.205 29.295 50.280 31.335 ;
      RECT 39.925 31.335 41.925 31.575 ;
      RECT 46.240 31.335 48.240 31.575 ;
      RECT 37.890 31.575 43.965 33.610 ;
      RECT 44.205 31.575 50.280 33.610 ;
      RECT 37.890 33.610 50.280 35.610 ;
      RECT 37.890 35.610 43.965 37.650 ;
      RECT 44.205 35.610 50.280 37.650 ;
      RECT 39.925 37.650 41.925 37.890 ;
      RECT 46.240 37.650 48.240 37.890 ;
      RECT 37.890 37.890 43.965 39.925 ;
      RECT 44.205 37.890 50.280 39.925 ;
      RECT 37.890 39.925 50.280 41.925 ;
      RECT 37.890 41.925 43.965 43.965 ;
      RECT 44.205 41.925 50.280 43.965 ;
      RECT 39.925 43.965 41.925 44.205 ;
      RECT 46.240 43.965 48.240 44.205 ;
      RECT 44.205 44.205 50.280 46.240 ;
      RECT 43.965 46.240 50.280 48.240 ;
      RECT 44.205 48.240 50.280 50.280 ;
      RECT 31.575 35.610 37.650 37.650 ;
      RECT 31.575 41.925 37.650 43.965 ;
      RECT 31.575 31.575 37.650 33.610 ;
      RECT 33.610 43.965 35.610 44.205 ;
      RECT 33.610 37.650 35.610 37.890 ;
      RECT 52.555 31.335 54.555 31.575 ;
      RECT 50.520 31.575 56.595 37.650 ;
      RECT 52.555 37.650 54.555 37.890 ;
      RECT 50.520 37.890 56.595 43.965 ;
      RECT 52.555 43.965 54.555 44.205 ;
      RECT 50.520 44.205 56.595 50.280 ;
      RECT 52.555 50.280 54.555 50.520 ;
      RECT 31.575 44.205 37.650 46.240 ;
      RECT 31.575 50.520 37.650 52.555 ;
      RECT 37.890 50.520 43.965 52.555 ;
      RECT 44.205 50.520 50.280 52.555 ;
      RECT 50.520 50.520 56.595 52.555 ;
      RECT 33.610 31.335 35.610 31.575 ;
      RECT 31.575 37.890 37.650 39.925 ;
      RECT 31.575 54.555 37.650 56.595 ;
      RECT 37.890 54.555 43.965 56.595 ;
      RECT 44.205 54.555 50.280 56.595 ;
      RECT 50.520 54.555 56.595 56.595 ;
      RECT 14.665 43.965 16.665 44.205 ;
      RECT 20.980 43.965 22.980 44.205 ;
      RECT 6.315 35.610 12.390 37.650 ;
      RECT 12.630 35.610 18.705 37.650 ;
      RECT 6.315 44.205 12.390 46.240 ;
      RECT 12.630 44.205 18.705 46.240 ;
      RECT 18.945 44.205 25.020 46.240 ;
      RECT 18.945 35.610 25.020 37.650 ;
      RECT 20.980 31.335 22.980 31.575 ;
      RECT 18.945 29.295 25.020 31.335 ;
      RECT 6.315 48.240 12.390 50.280 ;
      RECT 12.630 48.240 18.705 50.280 ;
      RECT 2.035 31.335 4.035 31.575 ;
      RECT 18.945 48.240 25.020 50.280 ;
      RECT 0.000 31.575 6.075 37.650 ;
      RECT 8.350 37.650 10.350 37.890 ;
      RECT 2.035 37.650 4.035 37.890 ;
      RECT 14.665 37.650 16.665 37.890 ;
      RECT 0.000 37.890 6.075 43.965 ;
      RECT 20.980 37.650 22.980 37.890 ;
      RECT 2.035 43.965 4.035 44.205 ;
      RECT 6.315 29.295 12.390 31.335 ;
      RECT 0.000 44.205 6.075 50.280 ;
      RECT 6.315 31.575 12.390 33.610 ;
      RECT 2.035 50.280 4.035 50.520 ;
      RECT 6.315 37.890 12.390 39.925 ;
      RECT 0.000 50.520 6.075 52.555 ;
      RECT 6.315 50.520 12.390 52.555 ;
      RECT 12.630 50.520 18.705 52.555 ;
      RECT 18.945 50.520 25.020 52.555 ;
      RECT 12.630 37.890 18.705 39.925 ;
      RECT 18.945 37.890 25.020 39.925 ;
      RECT 12.630 31.575 18.705 33.610 ;
      RECT 18.945 31.575 25.020 33.610 ;
      RECT 12.630 29.295 18.705 31.335 ;
      RECT 6.315 41.925 12.390 43.965 ;
      RECT 0.000 54.555 6.075 56.595 ;
      RECT 6.315 54.555 12.390 56.595 ;
      RECT 12.630 54.555 18.705 56.595 ;
      RECT 18.945 54.555 25.020 56.595 ;
      RECT 12.630 41.925 18.705 43.965 ;
      RECT 18.945 41.925 25.020 43.965 ;
      RECT 8.350 31.335 10.350 31.575 ;
      RECT 14.665 31.335 16.665 31.575 ;
      RECT 8.350 43.965 10.350 44.205 ;
      RECT 0.000 6.315 6.075 12.390 ;
      RECT 2.035 12.390 4.035 12.630 ;
      RECT 0.000 12.630 6.075 18.705 ;
      RECT 2.035 18.705 4.035 18.945 ;
      RECT 0.000 18.945 6.075 25.020 ;
      RECT 2.035 25.020 4.035 25.260 ;
      RECT 6.315 12.630 12.390 14.665 ;
      RECT 6.315 25.260 12.390 27.295 ;
      RECT 12.630 25.260 18.705 27.295 ;
      RECT 18.945 25.260 25.020 27.295 ;
      RECT 12.630 12.630 18.705 14.665 ;
      RECT 18.945 12.630 25.020 14.665 ;
      RECT 12.630 10.350 18.705 12.390 ;
      RECT 18.945 10.350 25.020 12.390 ;
      RECT 6.315 16.665 12.390 18.705 ;
      RECT 12.630 16.665 18.705 18.705 ;
      RECT 18.945 16.665 25.020 18.705 ;
      RECT 12.630 6.315 18.705 8.350 ;
      RECT 8.350 18.705 10.350 18.945 ;
      RECT 14.665 18.705 16.665 18.945 ;
      RECT 20.980 18.705 22.980 18.945 ;
      RECT 8.350 12.390 10.350 12.630 ;
      RECT 6.315 18.945 12.390 20.980 ;
      RECT 12.630 18.945 18.705 20.980 ;
      RECT 18.945 18.945 25.020 20.980 ;
      RECT 14.665 12.390 16.665 12.630 ;
      RECT 20.980 12.390 22.980 12.630 ;
      RECT 6.315 22.980 12.390 25.020 ;
      RECT 12.630 22.980 18.705 25.020 ;
      RECT 18.945 22.980 25.020 25.020 ;
      RECT 18.945 6.315 25.020 8.350 ;
      RECT 6.315 0.000 12.390 2.035 ;
      RECT 12.630 0.000 18.705 2.035 ;
      RECT 18.945 0.000 25.020 2.035 ;
      RECT 8.350 25.020 10.350 25.260 ;
      RECT 14.665 25.020 16.665 25.260 ;
      RECT 6.315 4.035 12.390 6.075 ;
      RECT 12.630 4.035 18.705 6.075 ;
      RECT 18.945 4.035 25.020 6.075 ;
      RECT 20.980 25.020 22.980 25.260 ;
      RECT 2.035 6.075 4.035 6.315 ;
      RECT 52.555 6.075 54.555 6.315 ;
      RECT 44.205 25.260 50.280 27.295 ;
      RECT 50.520 6.315 56.595 12.390 ;
      RECT 33.610 25.020 35.610 25.260 ;
      RECT 52.555 12.390 54.555 12.630 ;
      RECT 31.575 16.665 37.650 18.705 ;
      RECT 50.520 12.630 56.595 18.705 ;
      RECT 33.610 12.390 35.610 12.630 ;
      RECT 52.555 18.705 54.555 18.945 ;
      RECT 31.575 6.315 37.650 8.350 ;
      RECT 50.520 18.945 56.595 25.020 ;
      RECT 31.575 22.980 37.650 25.020 ;
      RECT 52.555 25.020 54.555 25.260 ;
      RECT 31.575 25.260 37.650 27.295 ;
      RECT 31.575 12.630 37.650 14.665 ;
      RECT 31.575 18.945 37.650 20.980 ;
      RECT 31.575 10.350 37.650 12.390 ;
      RECT 33.610 18.705 35.610 18.945 ;
      RECT 37.890 6.315 43.965 8.350 ;
      RECT 44.205 6.315 50.280 8.350 ;
      RECT 37.890 8.350 50.280 10.350 ;
      RECT 37.890 10.350 43.965 12.390 ;
      RECT 44.205 10.350 50.280 12.390 ;
      RECT 39.925 12.390 41.925 12.630 ;
      RECT 46.240 12.390 48.240 12.630 ;
      RECT 37.890 12.630 43.965 14.665 ;
      RECT 44.205 12.630 50.280 14.665 ;
      RECT 37.890 14.665 50.280 16.665 ;
      RECT 37.890 16.665 43.965 18.705 ;
      RECT 44.205 16.665 50.280 18.705 ;
      RECT 39.925 18.705 41.925 18.945 ;
      RECT 46.240 18.705 48.240 18.945 ;
      RECT 37.890 18.945 43.965 20.980 ;
      RECT 44.205 18.945 50.280 20.980 ;
      RECT 31.575 0.000 37.650 2.035 ;
      RECT 37.890 0.000 43.965 2.035 ;
      RECT 44.205 0.000 50.280 2.035 ;
      RECT 50.520 0.000 56.595 2.035 ;
      RECT 37.890 20.980 50.280 22.980 ;
      RECT 37.890 22.980 43.965 25.020 ;
      RECT 44.205 22.980 50.280 25.020 ;
      RECT 39.925 25.020 41.925 25.260 ;
      RECT 46.240 25.020 48.240 25.260 ;
      RECT 31.575 4.035 37.650 6.075 ;
      RECT 37.890 4.035 43.965 6.075 ;
      RECT 44.205 4.035 50.280 6.075 ;
      RECT 50.520 4.035 56.595 6.075 ;
      RECT 37.890 25.260 43.965 27.295 ;
    LAYER TopMetal1 ;
      RECT 26.405 7.460 30.185 8.350 ;
      RECT 11.240 8.350 36.500 10.350 ;
      RECT 26.405 10.350 30.185 11.240 ;
      RECT 27.295 11.240 29.295 13.775 ;
      RECT 26.405 13.775 30.185 14.665 ;
      RECT 7.460 14.665 36.500 16.665 ;
      RECT 26.405 16.665 30.185 17.555 ;
      RECT 27.295 17.555 29.295 20.090 ;
      RECT 26.405 20.090 30.185 20.980 ;
      RECT 7.460 20.980 36.500 22.980 ;
      RECT 26.405 22.980 30.185 23.870 ;
      RECT 27.295 23.870 29.295 26.405 ;
      RECT 26.405 26.405 30.185 27.295 ;
      RECT 7.460 27.295 36.500 29.295 ;
      RECT 26.405 29.295 30.185 30.185 ;
      RECT 27.295 30.185 29.295 32.720 ;
      RECT 26.405 32.720 30.185 33.610 ;
      RECT 7.460 33.610 36.500 35.610 ;
      RECT 26.405 35.610 30.185 36.500 ;
      RECT 27.295 36.500 29.295 39.035 ;
      RECT 26.405 39.035 30.185 39.925 ;
      RECT 7.460 39.925 36.500 41.925 ;
      RECT 26.405 41.925 30.185 42.815 ;
      RECT 27.295 42.815 29.295 45.350 ;
      RECT 26.405 45.350 30.185 46.240 ;
      RECT 7.460 46.240 36.500 48.240 ;
      RECT 26.405 48.240 30.185 49.130 ;
      RECT 39.035 27.295 49.130 29.295 ;
      RECT 26.405 1.145 30.185 2.035 ;
      RECT 4.925 2.035 55.445 4.035 ;
      RECT 26.405 4.035 30.185 4.925 ;
      RECT 1.145 26.405 4.925 30.185 ;
      RECT 51.665 26.405 55.445 30.185 ;
      RECT 26.405 51.665 30.185 52.555 ;
      RECT 1.145 52.555 55.445 54.555 ;
      RECT 26.405 54.555 30.185 55.445 ;
      RECT 32.720 48.240 36.500 49.130 ;
      RECT 32.720 29.295 36.500 30.185 ;
      RECT 39.035 29.295 42.815 30.185 ;
      RECT 45.350 29.295 49.130 30.185 ;
      RECT 39.925 30.185 41.925 32.720 ;
      RECT 46.240 30.185 48.240 32.720 ;
      RECT 39.035 32.720 42.815 33.610 ;
      RECT 45.350 32.720 49.130 33.610 ;
      RECT 39.035 33.610 49.130 35.610 ;
      RECT 39.035 35.610 42.815 36.500 ;
      RECT 45.350 35.610 49.130 36.500 ;
      RECT 39.925 36.500 41.925 39.035 ;
      RECT 46.240 36.500 48.240 39.035 ;
      RECT 39.035 39.035 42.815 39.925 ;
      RECT 45.350 39.035 49.130 39.925 ;
      RECT 39.035 39.925 49.130 41.925 ;
      RECT 39.035 41.925 42.815 42.815 ;
      RECT 45.350 41.925 49.130 42.815 ;
      RECT 39.925 42.815 41.925 45.350 ;
      RECT 46.240 42.815 48.240 45.350 ;
      RECT 45.350 45.350 49.130 46.240 ;
      RECT 42.815 46.240 49.130 48.240 ;
      RECT 45.350 48.240 49.130 49.130 ;
      RECT 32.720 35.610 36.500 36.500 ;
      RECT 32.720 41.925 36.500 42.815 ;
      RECT 32.720 32.720 36.500 33.610 ;
      RECT 33.610 42.815 35.610 45.350 ;
      RECT 33.610 36.500 35.610 39.035 ;
      RECT 52.555 30.185 54.555 32.720 ;
      RECT 51.665 32.720 55.445 36.500 ;
      RECT 52.555 36.500 54.555 39.035 ;
      RECT 51.665 39.035 55.445 42.815 ;
      RECT 52.555 42.815 54.555 45.350 ;
      RECT 51.665 45.350 55.445 49.130 ;
      RECT 52.555 49.130 54.555 51.665 ;
      RECT 32.720 45.350 36.500 46.240 ;
      RECT 32.720 51.665 36.500 52.555 ;
      RECT 39.035 51.665 42.815 52.555 ;
      RECT 45.350 51.665 49.130 52.555 ;
      RECT 51.665 51.665 55.445 52.555 ;
      RECT 33.610 30.185 35.610 32.720 ;
      RECT 32.720 39.035 36.500 39.925 ;
      RECT 32.720 54.555 36.500 55.445 ;
      RECT 39.035 54.555 42.815 55.445 ;
      RECT 45.350 54.555 49.130 55.445 ;
      RECT 51.665 54.555 55.445 55.445 ;
      RECT 14.665 42.815 16.665 45.350 ;
      RECT 20.980 42.815 22.980 45.350 ;
      RECT 7.460 35.610 11.240 36.500 ;
      RECT 13.775 35.610 17.555 36.500 ;
      RECT 7.460 45.350 11.240 46.240 ;
      RECT 13.775 45.350 17.555 46.240 ;
      RECT 20.090 45.350 23.870 46.240 ;
      RECT 20.090 35.610 23.870 36.500 ;
      RECT 20.980 30.185 22.980 32.720 ;
      RECT 20.090 29.295 23.870 30.185 ;
      RECT 7.460 48.240 11.240 49.130 ;
      RECT 13.775 48.240 17.555 49.130 ;
      RECT 2.035 30.185 4.035 32.720 ;
      RECT 20.090 48.240 23.870 49.130 ;
      RECT 1.145 32.720 4.925 36.500 ;
      RECT 8.350 36.500 10.350 39.035 ;
      RECT 2.035 36.500 4.035 39.035 ;
      RECT 14.665 36.500 16.665 39.035 ;
      RECT 1.145 39.035 4.925 42.815 ;
      RECT 20.980 36.500 22.980 39.035 ;
      RECT 2.035 42.815 4.035 45.350 ;
      RECT 7.460 29.295 11.240 30.185 ;
      RECT 1.145 45.350 4.925 49.130 ;
      RECT 7.460 32.720 11.240 33.610 ;
      RECT 2.035 49.130 4.035 51.665 ;
      RECT 7.460 39.035 11.240 39.925 ;
      RECT 1.145 51.665 4.925 52.555 ;
      RECT 7.460 51.665 11.240 52.555 ;
      RECT 13.775 51.665 17.555 52.555 ;
      RECT 20.090 51.665 23.870 52.555 ;
      RECT 13.775 39.035 17.555 39.925 ;
      RECT 20.090 39.035 23.870 39.925 ;
      RECT 13.775 32.720 17.555 33.610 ;
      RECT 20.090 32.720 23.870 33.610 ;
      RECT 13.775 29.295 17.555 30.185 ;
      RECT 7.460 41.925 11.240 42.815 ;
      RECT 1.145 54.555 4.925 55.445 ;
      RECT 7.460 54.555 11.240 55.445 ;
      RECT 13.775 54.555 17.555 55.445 ;
      RECT 20.090 54.555 23.870 55.445 ;
      RECT 13.775 41.925 17.555 42.815 ;
      RECT 20.090 41.925 23.870 42.815 ;
      RECT 8.350 30.185 10.350 32.720 ;
      RECT 14.665 30.185 16.665 32.720 ;
      RECT 8.350 42.815 10.350 45.350 ;
      RECT 1.145 7.460 4.925 11.240 ;
      RECT 2.035 11.240 4.035 13.775 ;
      RECT 1.145 13.775 4.925 17.555 ;
      RECT 2.035 17.555 4.035 20.090 ;
      RECT 1.145 20.090 4.925 23.870 ;
      RECT 2.035 23.870 4.035 26.405 ;
      RECT 7.460 13.775 11.240 14.665 ;
      RECT 7.460 26.405 11.240 27.295 ;
      RECT 13.775 26.405 17.555 27.295 ;
      RECT 20.090 26.405 23.870 27.295 ;
      RECT 13.775 13.775 17.555 14.665 ;
      RECT 20.090 13.775 23.870 14.665 ;
      RECT 13.775 10.350 17.555 11.240 ;
      RECT 20.090 10.350 23.870 11.240 ;
      RECT 7.460 16.665 11.240 17.555 ;
      RECT 13.775 16.665 17.555 17.555 ;
      RECT 20.090 16.665 23.870 17.555 ;
      RECT 13.775 7.460 17.555 8.350 ;
      RECT 8.350 17.555 10.350 20.090 ;
      RECT 14.665 17.555 16.665 20.090 ;
      RECT 20.980 17.555 22.980 20.090 ;
      RECT 8.350 11.240 10.350 13.775 ;
      RECT 7.460 20.090 11.240 20.980 ;
      RECT 13.775 20.090 17.555 20.980 ;
      RECT 20.090 20.090 23.870 20.980 ;
      RECT 14.665 11.240 16.665 13.775 ;
      RECT 20.980 11.240 22.980 13.775 ;
      RECT 7.460 22.980 11.240 23.870 ;
      RECT 13.775 22.980 17.555 23.870 ;
      RECT 20.090 22.980 23.870 23.870 ;
      RECT 20.090 7.460 23.870 8.350 ;
      RECT 7.460 1.145 11.240 2.035 ;
      RECT 13.775 1.145 17.555 2.035 ;
      RECT 20.090 1.145 23.870 2.035 ;
      RECT 8.350 23.870 10.350 26.405 ;
      RECT 14.665 23.870 16.665 26.405 ;
      RECT 7.460 4.035 11.240 4.925 ;
      RECT 13.775 4.035 17.555 4.925 ;
      RECT 20.090 4.035 23.870 4.925 ;
      RECT 20.980 23.870 22.980 26.405 ;
      RECT 2.035 4.925 4.035 7.460 ;
      RECT 52.555 4.925 54.555 7.460 ;
      RECT 45.350 26.405 49.130 27.295 ;
      RECT 51.665 7.460 55.445 11.240 ;
      RECT 33.610 23.870 35.610 26.405 ;
      RECT 52.555 11.240 54.555 13.775 ;
      RECT 32.720 16.665 36.500 17.555 ;
      RECT 51.665 13.775 55.445 17.555 ;
      RECT 33.610 11.240 35.610 13.775 ;
      RECT 52.555 17.555 54.555 20.090 ;
      RECT 32.720 7.460 36.500 8.350 ;
      RECT 51.665 20.090 55.445 23.870 ;
      RECT 32.720 22.980 36.500 23.870 ;
      RECT 52.555 23.870 54.555 26.405 ;
      RECT 32.720 26.405 36.500 27.295 ;
      RECT 32.720 13.775 36.500 14.665 ;
      RECT 32.720 20.090 36.500 20.980 ;
      RECT 32.720 10.350 36.500 11.240 ;
      RECT 33.610 17.555 35.610 20.090 ;
      RECT 39.035 7.460 42.815 8.350 ;
      RECT 45.350 7.460 49.130 8.350 ;
      RECT 39.035 8.350 49.130 10.350 ;
      RECT 39.035 10.350 42.815 11.240 ;
      RECT 45.350 10.350 49.130 11.240 ;
      RECT 39.925 11.240 41.925 13.775 ;
      RECT 46.240 11.240 48.240 13.775 ;
      RECT 39.035 13.775 42.815 14.665 ;
      RECT 45.350 13.775 49.130 14.665 ;
      RECT 39.035 14.665 49.130 16.665 ;
      RECT 39.035 16.665 42.815 17.555 ;
      RECT 45.350 16.665 49.130 17.555 ;
      RECT 39.925 17.555 41.925 20.090 ;
      RECT 46.240 17.555 48.240 20.090 ;
      RECT 39.035 20.090 42.815 20.980 ;
      RECT 45.350 20.090 49.130 20.980 ;
      RECT 32.720 1.145 36.500 2.035 ;
      RECT 39.035 1.145 42.815 2.035 ;
      RECT 45.350 1.145 49.130 2.035 ;
      RECT 51.665 1.145 55.445 2.035 ;
      RECT 39.035 20.980 49.130 22.980 ;
      RECT 39.035 22.980 42.815 23.870 ;
      RECT 45.350 22.980 49.130 23.870 ;
      RECT 39.925 23.870 41.925 26.405 ;
      RECT 46.240 23.870 48.240 26.405 ;
      RECT 32.720 4.035 36.500 4.925 ;
      RECT 39.035 4.035 42.815 4.925 ;
      RECT 45.350 4.035 49.130 4.925 ;
      RECT 51.665 4.035 55.445 4.925 ;
      RECT 39.035 26.405 42.815 27.295 ;
  END
END ota3_compensation

END LIBRARY
