# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ota3_compensation
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ota3_compensation 0 0 ;
  SIZE 48.040 BY 42.005 ;
  PIN T1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 1.005 1.005 4.785 4.785 ;
    END
  END T1
  PIN B1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 0.000 5.795 5.795 ;
    END
  END B1
  PIN T2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 19.110 37.215 22.890 40.995 ;
    END
  END T2
  PIN B2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 18.105 36.210 23.900 42.005 ;
    END
  END B2
  OBS
    LAYER Metal5 ;
      RECT 0.000 20.000 17.865 22.000 ;
      RECT 18.105 1.895 42.005 3.895 ;
      RECT 18.105 7.930 48.040 9.930 ;
      RECT 18.105 13.965 48.040 15.965 ;
      RECT 18.105 20.000 48.040 22.000 ;
      RECT 18.105 26.035 48.040 28.035 ;
      RECT 18.105 32.070 48.040 34.070 ;
      RECT 23.900 38.105 48.040 40.105 ;
      RECT 42.245 22.000 48.040 23.900 ;
      RECT 26.035 23.900 28.035 24.140 ;
      RECT 32.070 23.900 34.070 24.140 ;
      RECT 38.105 23.900 40.105 24.140 ;
      RECT 44.140 23.900 46.140 24.140 ;
      RECT 24.140 24.140 29.935 26.035 ;
      RECT 30.175 24.140 35.970 26.035 ;
      RECT 36.210 24.140 42.005 26.035 ;
      RECT 42.245 24.140 48.040 26.035 ;
      RECT 24.140 22.000 29.935 23.900 ;
      RECT 24.140 28.035 29.935 29.935 ;
      RECT 30.175 28.035 35.970 29.935 ;
      RECT 36.210 28.035 42.005 29.935 ;
      RECT 42.245 28.035 48.040 29.935 ;
      RECT 26.035 29.935 28.035 30.175 ;
      RECT 32.070 29.935 34.070 30.175 ;
      RECT 38.105 29.935 40.105 30.175 ;
      RECT 44.140 29.935 46.140 30.175 ;
      RECT 24.140 30.175 29.935 32.070 ;
      RECT 30.175 30.175 35.970 32.070 ;
      RECT 36.210 30.175 42.005 32.070 ;
      RECT 42.245 30.175 48.040 32.070 ;
      RECT 30.175 22.000 35.970 23.900 ;
      RECT 24.140 34.070 29.935 35.970 ;
      RECT 30.175 34.070 35.970 35.970 ;
      RECT 36.210 34.070 42.005 35.970 ;
      RECT 42.245 34.070 48.040 35.970 ;
      RECT 26.035 35.970 28.035 36.210 ;
      RECT 32.070 35.970 34.070 36.210 ;
      RECT 38.105 35.970 40.105 36.210 ;
      RECT 44.140 35.970 46.140 36.210 ;
      RECT 24.140 36.210 29.935 38.105 ;
      RECT 30.175 36.210 35.970 38.105 ;
      RECT 36.210 36.210 42.005 38.105 ;
      RECT 42.245 36.210 48.040 38.105 ;
      RECT 36.210 22.000 42.005 23.900 ;
      RECT 24.140 40.105 29.935 42.005 ;
      RECT 30.175 40.105 35.970 42.005 ;
      RECT 36.210 40.105 42.005 42.005 ;
      RECT 42.245 40.105 48.040 42.005 ;
      RECT 18.105 24.140 23.900 26.035 ;
      RECT 12.070 28.035 17.865 29.935 ;
      RECT 1.895 29.935 3.895 30.175 ;
      RECT 7.930 29.935 9.930 30.175 ;
      RECT 13.965 29.935 15.965 30.175 ;
      RECT 0.000 30.175 5.795 32.070 ;
      RECT 18.105 28.035 23.900 29.935 ;
      RECT 6.035 30.175 11.830 32.070 ;
      RECT 12.070 30.175 17.865 32.070 ;
      RECT 0.000 32.070 17.865 34.070 ;
      RECT 0.000 34.070 5.795 35.970 ;
      RECT 20.000 29.935 22.000 30.175 ;
      RECT 6.035 34.070 11.830 35.970 ;
      RECT 12.070 34.070 17.865 35.970 ;
      RECT 1.895 35.970 3.895 36.210 ;
      RECT 7.930 35.970 9.930 36.210 ;
      RECT 18.105 30.175 23.900 32.070 ;
      RECT 13.965 35.970 15.965 36.210 ;
      RECT 0.000 36.210 5.795 38.105 ;
      RECT 6.035 36.210 11.830 38.105 ;
      RECT 12.070 36.210 17.865 38.105 ;
      RECT 0.000 38.105 17.865 40.105 ;
      RECT 18.105 34.070 23.900 35.970 ;
      RECT 0.000 40.105 5.795 42.005 ;
      RECT 6.035 40.105 11.830 42.005 ;
      RECT 12.070 40.105 17.865 42.005 ;
      RECT 0.000 22.000 5.795 23.900 ;
      RECT 20.000 35.970 22.000 36.210 ;
      RECT 6.035 22.000 11.830 23.900 ;
      RECT 12.070 22.000 17.865 23.900 ;
      RECT 1.895 23.900 3.895 24.140 ;
      RECT 18.105 22.000 23.900 23.900 ;
      RECT 7.930 23.900 9.930 24.140 ;
      RECT 13.965 23.900 15.965 24.140 ;
      RECT 0.000 24.140 5.795 26.035 ;
      RECT 6.035 24.140 11.830 26.035 ;
      RECT 20.000 23.900 22.000 24.140 ;
      RECT 12.070 24.140 17.865 26.035 ;
      RECT 0.000 26.035 17.865 28.035 ;
      RECT 0.000 28.035 5.795 29.935 ;
      RECT 6.035 28.035 11.830 29.935 ;
      RECT 13.965 11.830 15.965 12.070 ;
      RECT 0.000 12.070 5.795 13.965 ;
      RECT 6.035 12.070 11.830 13.965 ;
      RECT 12.070 12.070 17.865 13.965 ;
      RECT 0.000 13.965 17.865 15.965 ;
      RECT 0.000 15.965 5.795 17.865 ;
      RECT 6.035 15.965 11.830 17.865 ;
      RECT 12.070 15.965 17.865 17.865 ;
      RECT 1.895 17.865 3.895 18.105 ;
      RECT 7.930 17.865 9.930 18.105 ;
      RECT 13.965 17.865 15.965 18.105 ;
      RECT 0.000 18.105 5.795 20.000 ;
      RECT 6.035 18.105 11.830 20.000 ;
      RECT 12.070 18.105 17.865 20.000 ;
      RECT 6.035 0.000 11.830 1.895 ;
      RECT 12.070 0.000 17.865 1.895 ;
      RECT 5.795 1.895 17.865 3.895 ;
      RECT 18.105 0.000 23.900 1.895 ;
      RECT 6.035 3.895 11.830 5.795 ;
      RECT 18.105 3.895 23.900 5.795 ;
      RECT 20.000 5.795 22.000 6.035 ;
      RECT 18.105 6.035 23.900 7.930 ;
      RECT 12.070 3.895 17.865 5.795 ;
      RECT 18.105 9.930 23.900 11.830 ;
      RECT 20.000 11.830 22.000 12.070 ;
      RECT 18.105 12.070 23.900 13.965 ;
      RECT 1.895 5.795 3.895 6.035 ;
      RECT 18.105 15.965 23.900 17.865 ;
      RECT 20.000 17.865 22.000 18.105 ;
      RECT 18.105 18.105 23.900 20.000 ;
      RECT 7.930 5.795 9.930 6.035 ;
      RECT 13.965 5.795 15.965 6.035 ;
      RECT 0.000 6.035 5.795 7.930 ;
      RECT 6.035 6.035 11.830 7.930 ;
      RECT 12.070 6.035 17.865 7.930 ;
      RECT 0.000 7.930 17.865 9.930 ;
      RECT 0.000 9.930 5.795 11.830 ;
      RECT 6.035 9.930 11.830 11.830 ;
      RECT 12.070 9.930 17.865 11.830 ;
      RECT 1.895 11.830 3.895 12.070 ;
      RECT 7.930 11.830 9.930 12.070 ;
      RECT 44.140 11.830 46.140 12.070 ;
      RECT 36.210 3.895 42.005 5.795 ;
      RECT 24.140 12.070 29.935 13.965 ;
      RECT 30.175 12.070 35.970 13.965 ;
      RECT 36.210 12.070 42.005 13.965 ;
      RECT 42.245 12.070 48.040 13.965 ;
      RECT 36.210 0.000 42.005 1.895 ;
      RECT 26.035 5.795 28.035 6.035 ;
      RECT 24.140 15.965 29.935 17.865 ;
      RECT 30.175 15.965 35.970 17.865 ;
      RECT 36.210 15.965 42.005 17.865 ;
      RECT 42.245 15.965 48.040 17.865 ;
      RECT 32.070 5.795 34.070 6.035 ;
      RECT 26.035 17.865 28.035 18.105 ;
      RECT 32.070 17.865 34.070 18.105 ;
      RECT 38.105 17.865 40.105 18.105 ;
      RECT 44.140 17.865 46.140 18.105 ;
      RECT 38.105 5.795 40.105 6.035 ;
      RECT 24.140 18.105 29.935 20.000 ;
      RECT 30.175 18.105 35.970 20.000 ;
      RECT 36.210 18.105 42.005 20.000 ;
      RECT 42.245 18.105 48.040 20.000 ;
      RECT 24.140 0.000 29.935 1.895 ;
      RECT 24.140 6.035 29.935 7.930 ;
      RECT 30.175 6.035 35.970 7.930 ;
      RECT 36.210 6.035 42.005 7.930 ;
      RECT 42.245 6.035 48.040 7.930 ;
      RECT 30.175 0.000 35.970 1.895 ;
      RECT 24.140 3.895 29.935 5.795 ;
      RECT 24.140 9.930 29.935 11.830 ;
      RECT 30.175 9.930 35.970 11.830 ;
      RECT 36.210 9.930 42.005 11.830 ;
      RECT 42.245 9.930 48.040 11.830 ;
      RECT 30.175 3.895 35.970 5.795 ;
      RECT 26.035 11.830 28.035 12.070 ;
      RECT 32.070 11.830 34.070 12.070 ;
      RECT 38.105 11.830 40.105 12.070 ;
    LAYER TopMetal1 ;
      RECT 1.005 20.000 16.855 22.000 ;
      RECT 19.110 1.895 40.995 3.895 ;
      RECT 19.110 7.930 47.030 9.930 ;
      RECT 19.110 13.965 47.030 15.965 ;
      RECT 19.110 20.000 47.030 22.000 ;
      RECT 19.110 26.035 47.030 28.035 ;
      RECT 19.110 32.070 47.030 34.070 ;
      RECT 22.890 38.105 47.030 40.105 ;
      RECT 43.250 22.000 47.030 22.890 ;
      RECT 26.035 22.890 28.035 25.145 ;
      RECT 32.070 22.890 34.070 25.145 ;
      RECT 38.105 22.890 40.105 25.145 ;
      RECT 44.140 22.890 46.140 25.145 ;
      RECT 25.145 25.145 28.925 26.035 ;
      RECT 31.180 25.145 34.960 26.035 ;
      RECT 37.215 25.145 40.995 26.035 ;
      RECT 43.250 25.145 47.030 26.035 ;
      RECT 25.145 22.000 28.925 22.890 ;
      RECT 25.145 28.035 28.925 28.925 ;
      RECT 31.180 28.035 34.960 28.925 ;
      RECT 37.215 28.035 40.995 28.925 ;
      RECT 43.250 28.035 47.030 28.925 ;
      RECT 26.035 28.925 28.035 31.180 ;
      RECT 32.070 28.925 34.070 31.180 ;
      RECT 38.105 28.925 40.105 31.180 ;
      RECT 44.140 28.925 46.140 31.180 ;
      RECT 25.145 31.180 28.925 32.070 ;
      RECT 31.180 31.180 34.960 32.070 ;
      RECT 37.215 31.180 40.995 32.070 ;
      RECT 43.250 31.180 47.030 32.070 ;
      RECT 31.180 22.000 34.960 22.890 ;
      RECT 25.145 34.070 28.925 34.960 ;
      RECT 31.180 34.070 34.960 34.960 ;
      RECT 37.215 34.070 40.995 34.960 ;
      RECT 43.250 34.070 47.030 34.960 ;
      RECT 26.035 34.960 28.035 37.215 ;
      RECT 32.070 34.960 34.070 37.215 ;
      RECT 38.105 34.960 40.105 37.215 ;
      RECT 44.140 34.960 46.140 37.215 ;
      RECT 25.145 37.215 28.925 38.105 ;
      RECT 31.180 37.215 34.960 38.105 ;
      RECT 37.215 37.215 40.995 38.105 ;
      RECT 43.250 37.215 47.030 38.105 ;
      RECT 37.215 22.000 40.995 22.890 ;
      RECT 25.145 40.105 28.925 40.995 ;
      RECT 31.180 40.105 34.960 40.995 ;
      RECT 37.215 40.105 40.995 40.995 ;
      RECT 43.250 40.105 47.030 40.995 ;
      RECT 19.110 25.145 22.890 26.035 ;
      RECT 13.075 28.035 16.855 28.925 ;
      RECT 1.895 28.925 3.895 31.180 ;
      RECT 7.930 28.925 9.930 31.180 ;
      RECT 13.965 28.925 15.965 31.180 ;
      RECT 1.005 31.180 4.785 32.070 ;
      RECT 19.110 28.035 22.890 28.925 ;
      RECT 7.040 31.180 10.820 32.070 ;
      RECT 13.075 31.180 16.855 32.070 ;
      RECT 1.005 32.070 16.855 34.070 ;
      RECT 1.005 34.070 4.785 34.960 ;
      RECT 20.000 28.925 22.000 31.180 ;
      RECT 7.040 34.070 10.820 34.960 ;
      RECT 13.075 34.070 16.855 34.960 ;
      RECT 1.895 34.960 3.895 37.215 ;
      RECT 7.930 34.960 9.930 37.215 ;
      RECT 19.110 31.180 22.890 32.070 ;
      RECT 13.965 34.960 15.965 37.215 ;
      RECT 1.005 37.215 4.785 38.105 ;
      RECT 7.040 37.215 10.820 38.105 ;
      RECT 13.075 37.215 16.855 38.105 ;
      RECT 1.005 38.105 16.855 40.105 ;
      RECT 19.110 34.070 22.890 34.960 ;
      RECT 1.005 40.105 4.785 40.995 ;
      RECT 7.040 40.105 10.820 40.995 ;
      RECT 13.075 40.105 16.855 40.995 ;
      RECT 1.005 22.000 4.785 22.890 ;
      RECT 20.000 34.960 22.000 37.215 ;
      RECT 7.040 22.000 10.820 22.890 ;
      RECT 13.075 22.000 16.855 22.890 ;
      RECT 1.895 22.890 3.895 25.145 ;
      RECT 19.110 22.000 22.890 22.890 ;
      RECT 7.930 22.890 9.930 25.145 ;
      RECT 13.965 22.890 15.965 25.145 ;
      RECT 1.005 25.145 4.785 26.035 ;
      RECT 7.040 25.145 10.820 26.035 ;
      RECT 20.000 22.890 22.000 25.145 ;
      RECT 13.075 25.145 16.855 26.035 ;
      RECT 1.005 26.035 16.855 28.035 ;
      RECT 1.005 28.035 4.785 28.925 ;
      RECT 7.040 28.035 10.820 28.925 ;
      RECT 13.965 10.820 15.965 13.075 ;
      RECT 1.005 13.075 4.785 13.965 ;
      RECT 7.040 13.075 10.820 13.965 ;
      RECT 13.075 13.075 16.855 13.965 ;
      RECT 1.005 13.965 16.855 15.965 ;
      RECT 1.005 15.965 4.785 16.855 ;
      RECT 7.040 15.965 10.820 16.855 ;
      RECT 13.075 15.965 16.855 16.855 ;
      RECT 1.895 16.855 3.895 19.110 ;
      RECT 7.930 16.855 9.930 19.110 ;
      RECT 13.965 16.855 15.965 19.110 ;
      RECT 1.005 19.110 4.785 20.000 ;
      RECT 7.040 19.110 10.820 20.000 ;
      RECT 13.075 19.110 16.855 20.000 ;
      RECT 7.040 1.005 10.820 1.895 ;
      RECT 13.075 1.005 16.855 1.895 ;
      RECT 4.785 1.895 16.855 3.895 ;
      RECT 19.110 1.005 22.890 1.895 ;
      RECT 7.040 3.895 10.820 4.785 ;
      RECT 19.110 3.895 22.890 4.785 ;
      RECT 20.000 4.785 22.000 7.040 ;
      RECT 19.110 7.040 22.890 7.930 ;
      RECT 13.075 3.895 16.855 4.785 ;
      RECT 19.110 9.930 22.890 10.820 ;
      RECT 20.000 10.820 22.000 13.075 ;
      RECT 19.110 13.075 22.890 13.965 ;
      RECT 1.895 4.785 3.895 7.040 ;
      RECT 19.110 15.965 22.890 16.855 ;
      RECT 20.000 16.855 22.000 19.110 ;
      RECT 19.110 19.110 22.890 20.000 ;
      RECT 7.930 4.785 9.930 7.040 ;
      RECT 13.965 4.785 15.965 7.040 ;
      RECT 1.005 7.040 4.785 7.930 ;
      RECT 7.040 7.040 10.820 7.930 ;
      RECT 13.075 7.040 16.855 7.930 ;
      RECT 1.005 7.930 16.855 9.930 ;
      RECT 1.005 9.930 4.785 10.820 ;
      RECT 7.040 9.930 10.820 10.820 ;
      RECT 13.075 9.930 16.855 10.820 ;
      RECT 1.895 10.820 3.895 13.075 ;
      RECT 7.930 10.820 9.930 13.075 ;
      RECT 44.140 10.820 46.140 13.075 ;
      RECT 37.215 3.895 40.995 4.785 ;
      RECT 25.145 13.075 28.925 13.965 ;
      RECT 31.180 13.075 34.960 13.965 ;
      RECT 37.215 13.075 40.995 13.965 ;
      RECT 43.250 13.075 47.030 13.965 ;
      RECT 37.215 1.005 40.995 1.895 ;
      RECT 26.035 4.785 28.035 7.040 ;
      RECT 25.145 15.965 28.925 16.855 ;
      RECT 31.180 15.965 34.960 16.855 ;
      RECT 37.215 15.965 40.995 16.855 ;
      RECT 43.250 15.965 47.030 16.855 ;
      RECT 32.070 4.785 34.070 7.040 ;
      RECT 26.035 16.855 28.035 19.110 ;
      RECT 32.070 16.855 34.070 19.110 ;
      RECT 38.105 16.855 40.105 19.110 ;
      RECT 44.140 16.855 46.140 19.110 ;
      RECT 38.105 4.785 40.105 7.040 ;
      RECT 25.145 19.110 28.925 20.000 ;
      RECT 31.180 19.110 34.960 20.000 ;
      RECT 37.215 19.110 40.995 20.000 ;
      RECT 43.250 19.110 47.030 20.000 ;
      RECT 25.145 1.005 28.925 1.895 ;
      RECT 25.145 7.040 28.925 7.930 ;
      RECT 31.180 7.040 34.960 7.930 ;
      RECT 37.215 7.040 40.995 7.930 ;
      RECT 43.250 7.040 47.030 7.930 ;
      RECT 31.180 1.005 34.960 1.895 ;
      RECT 25.145 3.895 28.925 4.785 ;
      RECT 25.145 9.930 28.925 10.820 ;
      RECT 31.180 9.930 34.960 10.820 ;
      RECT 37.215 9.930 40.995 10.820 ;
      RECT 43.250 9.930 47.030 10.820 ;
      RECT 31.180 3.895 34.960 4.785 ;
      RECT 26.035 10.820 28.035 13.075 ;
      RECT 32.070 10.820 34.070 13.075 ;
      RECT 38.105 10.820 40.105 13.075 ;
  END
END ota3_compensation

END LIBRARY
