# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ota3_compensation
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ota3_compensation 0 0 ;
  SIZE 60.110 BY 54.075 ;
  PIN T1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 7.040 7.040 10.820 10.820 ;
    END
  END T1
  PIN B1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 6.035 6.035 11.830 11.830 ;
    END
  END B1
  PIN T2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 25.145 43.250 28.925 47.030 ;
    END
  END T2
  PIN B2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 24.140 42.245 29.935 48.040 ;
    END
  END B2
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 0.000 5.795 5.795 ;
      LAYER TopMetal1 ;
        RECT 1.005 1.005 4.785 4.785 ;
    END
  END VSS
  OBS
    LAYER Metal5 ;
      RECT 6.035 26.035 23.900 28.035 ;
      RECT 24.140 7.930 48.040 9.930 ;
      RECT 24.140 13.965 54.075 15.965 ;
      RECT 24.140 20.000 54.075 22.000 ;
      RECT 24.140 26.035 54.075 28.035 ;
      RECT 24.140 32.070 54.075 34.070 ;
      RECT 24.140 38.105 54.075 40.105 ;
      RECT 29.935 44.140 54.075 46.140 ;
      RECT 5.795 1.895 60.110 3.895 ;
      RECT 0.000 24.140 5.795 29.935 ;
      RECT 54.315 24.140 60.110 29.935 ;
      RECT 0.000 50.175 60.110 52.175 ;
      RECT 50.175 29.935 52.175 30.175 ;
      RECT 30.175 30.175 35.970 32.070 ;
      RECT 36.210 30.175 42.005 32.070 ;
      RECT 42.245 30.175 48.040 32.070 ;
      RECT 48.280 30.175 54.075 32.070 ;
      RECT 30.175 28.035 35.970 29.935 ;
      RECT 30.175 34.070 35.970 35.970 ;
      RECT 36.210 34.070 42.005 35.970 ;
      RECT 42.245 34.070 48.040 35.970 ;
      RECT 48.280 34.070 54.075 35.970 ;
      RECT 32.070 35.970 34.070 36.210 ;
      RECT 38.105 35.970 40.105 36.210 ;
      RECT 44.140 35.970 46.140 36.210 ;
      RECT 50.175 35.970 52.175 36.210 ;
      RECT 30.175 36.210 35.970 38.105 ;
      RECT 36.210 36.210 42.005 38.105 ;
      RECT 42.245 36.210 48.040 38.105 ;
      RECT 48.280 36.210 54.075 38.105 ;
      RECT 36.210 28.035 42.005 29.935 ;
      RECT 30.175 40.105 35.970 42.005 ;
      RECT 36.210 40.105 42.005 42.005 ;
      RECT 42.245 40.105 48.040 42.005 ;
      RECT 48.280 40.105 54.075 42.005 ;
      RECT 32.070 42.005 34.070 42.245 ;
      RECT 38.105 42.005 40.105 42.245 ;
      RECT 44.140 42.005 46.140 42.245 ;
      RECT 50.175 42.005 52.175 42.245 ;
      RECT 30.175 42.245 35.970 44.140 ;
      RECT 36.210 42.245 42.005 44.140 ;
      RECT 42.245 42.245 48.040 44.140 ;
      RECT 48.280 42.245 54.075 44.140 ;
      RECT 42.245 28.035 48.040 29.935 ;
      RECT 30.175 46.140 35.970 48.040 ;
      RECT 36.210 46.140 42.005 48.040 ;
      RECT 42.245 46.140 48.040 48.040 ;
      RECT 48.280 46.140 54.075 48.040 ;
      RECT 48.280 28.035 54.075 29.935 ;
      RECT 32.070 29.935 34.070 30.175 ;
      RECT 38.105 29.935 40.105 30.175 ;
      RECT 56.210 29.935 58.210 30.175 ;
      RECT 54.315 30.175 60.110 35.970 ;
      RECT 56.210 35.970 58.210 36.210 ;
      RECT 54.315 36.210 60.110 42.005 ;
      RECT 56.210 42.005 58.210 42.245 ;
      RECT 54.315 42.245 60.110 48.040 ;
      RECT 56.210 48.040 58.210 48.280 ;
      RECT 30.175 48.280 35.970 50.175 ;
      RECT 36.210 48.280 42.005 50.175 ;
      RECT 42.245 48.280 48.040 50.175 ;
      RECT 48.280 48.280 54.075 50.175 ;
      RECT 54.315 48.280 60.110 50.175 ;
      RECT 44.140 29.935 46.140 30.175 ;
      RECT 30.175 52.175 35.970 54.075 ;
      RECT 36.210 52.175 42.005 54.075 ;
      RECT 42.245 52.175 48.040 54.075 ;
      RECT 48.280 52.175 54.075 54.075 ;
      RECT 54.315 52.175 60.110 54.075 ;
      RECT 6.035 44.140 23.900 46.140 ;
      RECT 24.140 40.105 29.935 42.005 ;
      RECT 6.035 46.140 11.830 48.040 ;
      RECT 12.070 46.140 17.865 48.040 ;
      RECT 18.105 46.140 23.900 48.040 ;
      RECT 6.035 28.035 11.830 29.935 ;
      RECT 26.035 42.005 28.035 42.245 ;
      RECT 12.070 28.035 17.865 29.935 ;
      RECT 18.105 28.035 23.900 29.935 ;
      RECT 7.930 29.935 9.930 30.175 ;
      RECT 24.140 28.035 29.935 29.935 ;
      RECT 13.965 29.935 15.965 30.175 ;
      RECT 20.000 29.935 22.000 30.175 ;
      RECT 6.035 30.175 11.830 32.070 ;
      RECT 12.070 30.175 17.865 32.070 ;
      RECT 26.035 29.935 28.035 30.175 ;
      RECT 18.105 30.175 23.900 32.070 ;
      RECT 6.035 32.070 23.900 34.070 ;
      RECT 6.035 34.070 11.830 35.970 ;
      RECT 12.070 34.070 17.865 35.970 ;
      RECT 24.140 30.175 29.935 32.070 ;
      RECT 18.105 34.070 23.900 35.970 ;
      RECT 7.930 35.970 9.930 36.210 ;
      RECT 1.895 29.935 3.895 30.175 ;
      RECT 13.965 35.970 15.965 36.210 ;
      RECT 0.000 30.175 5.795 35.970 ;
      RECT 20.000 35.970 22.000 36.210 ;
      RECT 1.895 35.970 3.895 36.210 ;
      RECT 6.035 36.210 11.830 38.105 ;
      RECT 0.000 36.210 5.795 42.005 ;
      RECT 24.140 34.070 29.935 35.970 ;
      RECT 1.895 42.005 3.895 42.245 ;
      RECT 12.070 36.210 17.865 38.105 ;
      RECT 0.000 42.245 5.795 48.040 ;
      RECT 18.105 36.210 23.900 38.105 ;
      RECT 1.895 48.040 3.895 48.280 ;
      RECT 6.035 38.105 23.900 40.105 ;
      RECT 0.000 48.280 5.795 50.175 ;
      RECT 6.035 48.280 11.830 50.175 ;
      RECT 12.070 48.280 17.865 50.175 ;
      RECT 18.105 48.280 23.900 50.175 ;
      RECT 24.140 48.280 29.935 50.175 ;
      RECT 6.035 40.105 11.830 42.005 ;
      RECT 26.035 35.970 28.035 36.210 ;
      RECT 12.070 40.105 17.865 42.005 ;
      RECT 18.105 40.105 23.900 42.005 ;
      RECT 7.930 42.005 9.930 42.245 ;
      RECT 13.965 42.005 15.965 42.245 ;
      RECT 0.000 52.175 5.795 54.075 ;
      RECT 6.035 52.175 11.830 54.075 ;
      RECT 12.070 52.175 17.865 54.075 ;
      RECT 18.105 52.175 23.900 54.075 ;
      RECT 24.140 52.175 29.935 54.075 ;
      RECT 24.140 36.210 29.935 38.105 ;
      RECT 20.000 42.005 22.000 42.245 ;
      RECT 6.035 42.245 11.830 44.140 ;
      RECT 12.070 42.245 17.865 44.140 ;
      RECT 18.105 42.245 23.900 44.140 ;
      RECT 18.105 15.965 23.900 17.865 ;
      RECT 7.930 17.865 9.930 18.105 ;
      RECT 13.965 17.865 15.965 18.105 ;
      RECT 6.035 0.000 11.830 1.895 ;
      RECT 12.070 0.000 17.865 1.895 ;
      RECT 18.105 0.000 23.900 1.895 ;
      RECT 24.140 0.000 29.935 1.895 ;
      RECT 20.000 17.865 22.000 18.105 ;
      RECT 6.035 3.895 11.830 5.795 ;
      RECT 12.070 3.895 17.865 5.795 ;
      RECT 18.105 3.895 23.900 5.795 ;
      RECT 24.140 3.895 29.935 5.795 ;
      RECT 1.895 5.795 3.895 6.035 ;
      RECT 0.000 6.035 5.795 11.830 ;
      RECT 1.895 11.830 3.895 12.070 ;
      RECT 0.000 12.070 5.795 17.865 ;
      RECT 1.895 17.865 3.895 18.105 ;
      RECT 0.000 18.105 5.795 23.900 ;
      RECT 1.895 23.900 3.895 24.140 ;
      RECT 6.035 18.105 11.830 20.000 ;
      RECT 12.070 18.105 17.865 20.000 ;
      RECT 18.105 18.105 23.900 20.000 ;
      RECT 6.035 20.000 23.900 22.000 ;
      RECT 6.035 22.000 11.830 23.900 ;
      RECT 12.070 22.000 17.865 23.900 ;
      RECT 18.105 22.000 23.900 23.900 ;
      RECT 7.930 23.900 9.930 24.140 ;
      RECT 13.965 23.900 15.965 24.140 ;
      RECT 20.000 23.900 22.000 24.140 ;
      RECT 6.035 24.140 11.830 26.035 ;
      RECT 12.070 24.140 17.865 26.035 ;
      RECT 18.105 24.140 23.900 26.035 ;
      RECT 12.070 6.035 17.865 7.930 ;
      RECT 18.105 6.035 23.900 7.930 ;
      RECT 11.830 7.930 23.900 9.930 ;
      RECT 24.140 6.035 29.935 7.930 ;
      RECT 12.070 9.930 17.865 11.830 ;
      RECT 24.140 9.930 29.935 11.830 ;
      RECT 26.035 11.830 28.035 12.070 ;
      RECT 24.140 12.070 29.935 13.965 ;
      RECT 18.105 9.930 23.900 11.830 ;
      RECT 24.140 15.965 29.935 17.865 ;
      RECT 26.035 17.865 28.035 18.105 ;
      RECT 24.140 18.105 29.935 20.000 ;
      RECT 7.930 11.830 9.930 12.070 ;
      RECT 24.140 22.000 29.935 23.900 ;
      RECT 26.035 23.900 28.035 24.140 ;
      RECT 24.140 24.140 29.935 26.035 ;
      RECT 13.965 11.830 15.965 12.070 ;
      RECT 20.000 11.830 22.000 12.070 ;
      RECT 6.035 12.070 11.830 13.965 ;
      RECT 12.070 12.070 17.865 13.965 ;
      RECT 18.105 12.070 23.900 13.965 ;
      RECT 6.035 13.965 23.900 15.965 ;
      RECT 6.035 15.965 11.830 17.865 ;
      RECT 12.070 15.965 17.865 17.865 ;
      RECT 42.245 3.895 48.040 5.795 ;
      RECT 48.280 3.895 54.075 5.795 ;
      RECT 54.315 3.895 60.110 5.795 ;
      RECT 36.210 22.000 42.005 23.900 ;
      RECT 50.175 5.795 52.175 6.035 ;
      RECT 56.210 5.795 58.210 6.035 ;
      RECT 48.280 6.035 54.075 7.930 ;
      RECT 54.315 6.035 60.110 7.930 ;
      RECT 48.280 7.930 60.110 9.930 ;
      RECT 42.245 22.000 48.040 23.900 ;
      RECT 48.280 9.930 54.075 11.830 ;
      RECT 54.315 9.930 60.110 11.830 ;
      RECT 48.280 22.000 54.075 23.900 ;
      RECT 56.210 11.830 58.210 12.070 ;
      RECT 38.105 11.830 40.105 12.070 ;
      RECT 54.315 12.070 60.110 17.865 ;
      RECT 32.070 23.900 34.070 24.140 ;
      RECT 56.210 17.865 58.210 18.105 ;
      RECT 38.105 23.900 40.105 24.140 ;
      RECT 54.315 18.105 60.110 23.900 ;
      RECT 44.140 23.900 46.140 24.140 ;
      RECT 56.210 23.900 58.210 24.140 ;
      RECT 50.175 23.900 52.175 24.140 ;
      RECT 44.140 11.830 46.140 12.070 ;
      RECT 30.175 24.140 35.970 26.035 ;
      RECT 36.210 24.140 42.005 26.035 ;
      RECT 42.245 24.140 48.040 26.035 ;
      RECT 48.280 24.140 54.075 26.035 ;
      RECT 30.175 6.035 35.970 7.930 ;
      RECT 30.175 12.070 35.970 13.965 ;
      RECT 36.210 12.070 42.005 13.965 ;
      RECT 42.245 12.070 48.040 13.965 ;
      RECT 48.280 12.070 54.075 13.965 ;
      RECT 36.210 6.035 42.005 7.930 ;
      RECT 30.175 9.930 35.970 11.830 ;
      RECT 30.175 15.965 35.970 17.865 ;
      RECT 36.210 15.965 42.005 17.865 ;
      RECT 42.245 15.965 48.040 17.865 ;
      RECT 48.280 15.965 54.075 17.865 ;
      RECT 36.210 9.930 42.005 11.830 ;
      RECT 32.070 17.865 34.070 18.105 ;
      RECT 38.105 17.865 40.105 18.105 ;
      RECT 44.140 17.865 46.140 18.105 ;
      RECT 50.175 17.865 52.175 18.105 ;
      RECT 42.245 9.930 48.040 11.830 ;
      RECT 30.175 18.105 35.970 20.000 ;
      RECT 36.210 18.105 42.005 20.000 ;
      RECT 30.175 0.000 35.970 1.895 ;
      RECT 36.210 0.000 42.005 1.895 ;
      RECT 42.245 0.000 48.040 1.895 ;
      RECT 48.280 0.000 54.075 1.895 ;
      RECT 54.315 0.000 60.110 1.895 ;
      RECT 42.245 18.105 48.040 20.000 ;
      RECT 48.280 18.105 54.075 20.000 ;
      RECT 42.245 6.035 48.040 7.930 ;
      RECT 32.070 11.830 34.070 12.070 ;
      RECT 30.175 22.000 35.970 23.900 ;
      RECT 30.175 3.895 35.970 5.795 ;
      RECT 36.210 3.895 42.005 5.795 ;
    LAYER TopMetal1 ;
      RECT 7.040 26.035 22.890 28.035 ;
      RECT 25.145 7.930 47.030 9.930 ;
      RECT 25.145 13.965 53.065 15.965 ;
      RECT 25.145 20.000 53.065 22.000 ;
      RECT 25.145 26.035 53.065 28.035 ;
      RECT 25.145 32.070 53.065 34.070 ;
      RECT 25.145 38.105 53.065 40.105 ;
      RECT 28.925 44.140 53.065 46.140 ;
      RECT 4.785 1.895 59.100 3.895 ;
      RECT 1.005 25.145 4.785 28.925 ;
      RECT 55.320 25.145 59.100 28.925 ;
      RECT 1.005 50.175 59.100 52.175 ;
      RECT 50.175 28.925 52.175 31.180 ;
      RECT 31.180 31.180 34.960 32.070 ;
      RECT 37.215 31.180 40.995 32.070 ;
      RECT 43.250 31.180 47.030 32.070 ;
      RECT 49.285 31.180 53.065 32.070 ;
      RECT 31.180 28.035 34.960 28.925 ;
      RECT 31.180 34.070 34.960 34.960 ;
      RECT 37.215 34.070 40.995 34.960 ;
      RECT 43.250 34.070 47.030 34.960 ;
      RECT 49.285 34.070 53.065 34.960 ;
      RECT 32.070 34.960 34.070 37.215 ;
      RECT 38.105 34.960 40.105 37.215 ;
      RECT 44.140 34.960 46.140 37.215 ;
      RECT 50.175 34.960 52.175 37.215 ;
      RECT 31.180 37.215 34.960 38.105 ;
      RECT 37.215 37.215 40.995 38.105 ;
      RECT 43.250 37.215 47.030 38.105 ;
      RECT 49.285 37.215 53.065 38.105 ;
      RECT 37.215 28.035 40.995 28.925 ;
      RECT 31.180 40.105 34.960 40.995 ;
      RECT 37.215 40.105 40.995 40.995 ;
      RECT 43.250 40.105 47.030 40.995 ;
      RECT 49.285 40.105 53.065 40.995 ;
      RECT 32.070 40.995 34.070 43.250 ;
      RECT 38.105 40.995 40.105 43.250 ;
      RECT 44.140 40.995 46.140 43.250 ;
      RECT 50.175 40.995 52.175 43.250 ;
      RECT 31.180 43.250 34.960 44.140 ;
      RECT 37.215 43.250 40.995 44.140 ;
      RECT 43.250 43.250 47.030 44.140 ;
      RECT 49.285 43.250 53.065 44.140 ;
      RECT 43.250 28.035 47.030 28.925 ;
      RECT 31.180 46.140 34.960 47.030 ;
      RECT 37.215 46.140 40.995 47.030 ;
      RECT 43.250 46.140 47.030 47.030 ;
      RECT 49.285 46.140 53.065 47.030 ;
      RECT 49.285 28.035 53.065 28.925 ;
      RECT 32.070 28.925 34.070 31.180 ;
      RECT 38.105 28.925 40.105 31.180 ;
      RECT 56.210 28.925 58.210 31.180 ;
      RECT 55.320 31.180 59.100 34.960 ;
      RECT 56.210 34.960 58.210 37.215 ;
      RECT 55.320 37.215 59.100 40.995 ;
      RECT 56.210 40.995 58.210 43.250 ;
      RECT 55.320 43.250 59.100 47.030 ;
      RECT 56.210 47.030 58.210 49.285 ;
      RECT 31.180 49.285 34.960 50.175 ;
      RECT 37.215 49.285 40.995 50.175 ;
      RECT 43.250 49.285 47.030 50.175 ;
      RECT 49.285 49.285 53.065 50.175 ;
      RECT 55.320 49.285 59.100 50.175 ;
      RECT 44.140 28.925 46.140 31.180 ;
      RECT 31.180 52.175 34.960 53.065 ;
      RECT 37.215 52.175 40.995 53.065 ;
      RECT 43.250 52.175 47.030 53.065 ;
      RECT 49.285 52.175 53.065 53.065 ;
      RECT 55.320 52.175 59.100 53.065 ;
      RECT 7.040 44.140 22.890 46.140 ;
      RECT 25.145 40.105 28.925 40.995 ;
      RECT 7.040 46.140 10.820 47.030 ;
      RECT 13.075 46.140 16.855 47.030 ;
      RECT 19.110 46.140 22.890 47.030 ;
      RECT 7.040 28.035 10.820 28.925 ;
      RECT 26.035 40.995 28.035 43.250 ;
      RECT 13.075 28.035 16.855 28.925 ;
      RECT 19.110 28.035 22.890 28.925 ;
      RECT 7.930 28.925 9.930 31.180 ;
      RECT 25.145 28.035 28.925 28.925 ;
      RECT 13.965 28.925 15.965 31.180 ;
      RECT 20.000 28.925 22.000 31.180 ;
      RECT 7.040 31.180 10.820 32.070 ;
      RECT 13.075 31.180 16.855 32.070 ;
      RECT 26.035 28.925 28.035 31.180 ;
      RECT 19.110 31.180 22.890 32.070 ;
      RECT 7.040 32.070 22.890 34.070 ;
      RECT 7.040 34.070 10.820 34.960 ;
      RECT 13.075 34.070 16.855 34.960 ;
      RECT 25.145 31.180 28.925 32.070 ;
      RECT 19.110 34.070 22.890 34.960 ;
      RECT 7.930 34.960 9.930 37.215 ;
      RECT 1.895 28.925 3.895 31.180 ;
      RECT 13.965 34.960 15.965 37.215 ;
      RECT 1.005 31.180 4.785 34.960 ;
      RECT 20.000 34.960 22.000 37.215 ;
      RECT 1.895 34.960 3.895 37.215 ;
      RECT 7.040 37.215 10.820 38.105 ;
      RECT 1.005 37.215 4.785 40.995 ;
      RECT 25.145 34.070 28.925 34.960 ;
      RECT 1.895 40.995 3.895 43.250 ;
      RECT 13.075 37.215 16.855 38.105 ;
      RECT 1.005 43.250 4.785 47.030 ;
      RECT 19.110 37.215 22.890 38.105 ;
      RECT 1.895 47.030 3.895 49.285 ;
      RECT 7.040 38.105 22.890 40.105 ;
      RECT 1.005 49.285 4.785 50.175 ;
      RECT 7.040 49.285 10.820 50.175 ;
      RECT 13.075 49.285 16.855 50.175 ;
      RECT 19.110 49.285 22.890 50.175 ;
      RECT 25.145 49.285 28.925 50.175 ;
      RECT 7.040 40.105 10.820 40.995 ;
      RECT 26.035 34.960 28.035 37.215 ;
      RECT 13.075 40.105 16.855 40.995 ;
      RECT 19.110 40.105 22.890 40.995 ;
      RECT 7.930 40.995 9.930 43.250 ;
      RECT 13.965 40.995 15.965 43.250 ;
      RECT 1.005 52.175 4.785 53.065 ;
      RECT 7.040 52.175 10.820 53.065 ;
      RECT 13.075 52.175 16.855 53.065 ;
      RECT 19.110 52.175 22.890 53.065 ;
      RECT 25.145 52.175 28.925 53.065 ;
      RECT 25.145 37.215 28.925 38.105 ;
      RECT 20.000 40.995 22.000 43.250 ;
      RECT 7.040 43.250 10.820 44.140 ;
      RECT 13.075 43.250 16.855 44.140 ;
      RECT 19.110 43.250 22.890 44.140 ;
      RECT 19.110 15.965 22.890 16.855 ;
      RECT 7.930 16.855 9.930 19.110 ;
      RECT 13.965 16.855 15.965 19.110 ;
      RECT 7.040 1.005 10.820 1.895 ;
      RECT 13.075 1.005 16.855 1.895 ;
      RECT 19.110 1.005 22.890 1.895 ;
      RECT 25.145 1.005 28.925 1.895 ;
      RECT 20.000 16.855 22.000 19.110 ;
      RECT 7.040 3.895 10.820 4.785 ;
      RECT 13.075 3.895 16.855 4.785 ;
      RECT 19.110 3.895 22.890 4.785 ;
      RECT 25.145 3.895 28.925 4.785 ;
      RECT 1.895 4.785 3.895 7.040 ;
      RECT 1.005 7.040 4.785 10.820 ;
      RECT 1.895 10.820 3.895 13.075 ;
      RECT 1.005 13.075 4.785 16.855 ;
      RECT 1.895 16.855 3.895 19.110 ;
      RECT 1.005 19.110 4.785 22.890 ;
      RECT 1.895 22.890 3.895 25.145 ;
      RECT 7.040 19.110 10.820 20.000 ;
      RECT 13.075 19.110 16.855 20.000 ;
      RECT 19.110 19.110 22.890 20.000 ;
      RECT 7.040 20.000 22.890 22.000 ;
      RECT 7.040 22.000 10.820 22.890 ;
      RECT 13.075 22.000 16.855 22.890 ;
      RECT 19.110 22.000 22.890 22.890 ;
      RECT 7.930 22.890 9.930 25.145 ;
      RECT 13.965 22.890 15.965 25.145 ;
      RECT 20.000 22.890 22.000 25.145 ;
      RECT 7.040 25.145 10.820 26.035 ;
      RECT 13.075 25.145 16.855 26.035 ;
      RECT 19.110 25.145 22.890 26.035 ;
      RECT 13.075 7.040 16.855 7.930 ;
      RECT 19.110 7.040 22.890 7.930 ;
      RECT 10.820 7.930 22.890 9.930 ;
      RECT 25.145 7.040 28.925 7.930 ;
      RECT 13.075 9.930 16.855 10.820 ;
      RECT 25.145 9.930 28.925 10.820 ;
      RECT 26.035 10.820 28.035 13.075 ;
      RECT 25.145 13.075 28.925 13.965 ;
      RECT 19.110 9.930 22.890 10.820 ;
      RECT 25.145 15.965 28.925 16.855 ;
      RECT 26.035 16.855 28.035 19.110 ;
      RECT 25.145 19.110 28.925 20.000 ;
      RECT 7.930 10.820 9.930 13.075 ;
      RECT 25.145 22.000 28.925 22.890 ;
      RECT 26.035 22.890 28.035 25.145 ;
      RECT 25.145 25.145 28.925 26.035 ;
      RECT 13.965 10.820 15.965 13.075 ;
      RECT 20.000 10.820 22.000 13.075 ;
      RECT 7.040 13.075 10.820 13.965 ;
      RECT 13.075 13.075 16.855 13.965 ;
      RECT 19.110 13.075 22.890 13.965 ;
      RECT 7.040 13.965 22.890 15.965 ;
      RECT 7.040 15.965 10.820 16.855 ;
      RECT 13.075 15.965 16.855 16.855 ;
      RECT 43.250 3.895 47.030 4.785 ;
      RECT 49.285 3.895 53.065 4.785 ;
      RECT 55.320 3.895 59.100 4.785 ;
      RECT 37.215 22.000 40.995 22.890 ;
      RECT 50.175 4.785 52.175 7.040 ;
      RECT 56.210 4.785 58.210 7.040 ;
      RECT 49.285 7.040 53.065 7.930 ;
      RECT 55.320 7.040 59.100 7.930 ;
      RECT 49.285 7.930 59.100 9.930 ;
      RECT 43.250 22.000 47.030 22.890 ;
      RECT 49.285 9.930 53.065 10.820 ;
      RECT 55.320 9.930 59.100 10.820 ;
      RECT 49.285 22.000 53.065 22.890 ;
      RECT 56.210 10.820 58.210 13.075 ;
      RECT 38.105 10.820 40.105 13.075 ;
      RECT 55.320 13.075 59.100 16.855 ;
      RECT 32.070 22.890 34.070 25.145 ;
      RECT 56.210 16.855 58.210 19.110 ;
      RECT 38.105 22.890 40.105 25.145 ;
      RECT 55.320 19.110 59.100 22.890 ;
      RECT 44.140 22.890 46.140 25.145 ;
      RECT 56.210 22.890 58.210 25.145 ;
      RECT 50.175 22.890 52.175 25.145 ;
      RECT 44.140 10.820 46.140 13.075 ;
      RECT 31.180 25.145 34.960 26.035 ;
      RECT 37.215 25.145 40.995 26.035 ;
      RECT 43.250 25.145 47.030 26.035 ;
      RECT 49.285 25.145 53.065 26.035 ;
      RECT 31.180 7.040 34.960 7.930 ;
      RECT 31.180 13.075 34.960 13.965 ;
      RECT 37.215 13.075 40.995 13.965 ;
      RECT 43.250 13.075 47.030 13.965 ;
      RECT 49.285 13.075 53.065 13.965 ;
      RECT 37.215 7.040 40.995 7.930 ;
      RECT 31.180 9.930 34.960 10.820 ;
      RECT 31.180 15.965 34.960 16.855 ;
      RECT 37.215 15.965 40.995 16.855 ;
      RECT 43.250 15.965 47.030 16.855 ;
      RECT 49.285 15.965 53.065 16.855 ;
      RECT 37.215 9.930 40.995 10.820 ;
      RECT 32.070 16.855 34.070 19.110 ;
      RECT 38.105 16.855 40.105 19.110 ;
      RECT 44.140 16.855 46.140 19.110 ;
      RECT 50.175 16.855 52.175 19.110 ;
      RECT 43.250 9.930 47.030 10.820 ;
      RECT 31.180 19.110 34.960 20.000 ;
      RECT 37.215 19.110 40.995 20.000 ;
      RECT 31.180 1.005 34.960 1.895 ;
      RECT 37.215 1.005 40.995 1.895 ;
      RECT 43.250 1.005 47.030 1.895 ;
      RECT 49.285 1.005 53.065 1.895 ;
      RECT 55.320 1.005 59.100 1.895 ;
      RECT 43.250 19.110 47.030 20.000 ;
      RECT 49.285 19.110 53.065 20.000 ;
      RECT 43.250 7.040 47.030 7.930 ;
      RECT 32.070 10.820 34.070 13.075 ;
      RECT 31.180 22.000 34.960 22.890 ;
      RECT 31.180 3.895 34.960 4.785 ;
      RECT 37.215 3.895 40.995 4.785 ;
  END
END ota3_compensation

END LIBRARY
