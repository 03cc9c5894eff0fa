# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ota3
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ota3 0 0 ;
  SIZE 50.000 BY 40.200 ;
  PIN INP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 21.385 39.620 21.585 40.200 ;
    END
  END INP
  PIN INN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 27.810 39.620 28.010 40.200 ;
    END
  END INN
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 19.950 0.580 20.250 ;
    END
  END OUT
  PIN VCM
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 33.290 39.620 33.490 40.200 ;
    END
  END VCM
  PIN IB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.710 39.620 14.910 40.200 ;
    END
  END IB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 25.480 0.580 25.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 26.080 0.580 26.380 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 29.300 18.260 29.560 20.040 ;
      RECT 29.740 19.940 30.000 20.040 ;
      RECT 47.570 19.940 47.830 21.080 ;
      RECT 48.010 19.620 48.270 21.400 ;
      RECT 28.090 2.620 28.450 24.800 ;
      RECT 48.530 2.620 48.890 24.800 ;
      RECT 17.840 29.900 42.080 30.260 ;
      RECT 17.840 37.315 42.080 37.675 ;
      RECT 16.300 28.360 43.620 28.720 ;
      RECT 16.300 38.855 43.620 39.215 ;
      RECT 29.740 24.700 30.000 24.800 ;
      RECT 47.570 24.700 47.830 24.800 ;
      RECT 47.570 21.300 47.830 21.400 ;
      RECT 28.090 24.800 30.000 25.060 ;
      RECT 47.570 24.800 48.890 25.060 ;
      RECT 29.740 25.060 30.000 25.160 ;
      RECT 47.570 25.060 47.830 25.160 ;
      RECT 28.090 25.060 28.450 25.880 ;
      RECT 48.530 25.060 48.890 25.880 ;
      RECT 28.090 25.880 48.890 26.240 ;
      RECT 29.740 20.300 30.000 20.400 ;
      RECT 24.990 30.260 25.350 37.315 ;
      RECT 30.470 30.260 30.830 37.315 ;
      RECT 35.950 30.260 36.310 37.315 ;
      RECT 41.720 30.260 42.080 37.315 ;
      RECT 47.570 21.400 48.270 21.660 ;
      RECT 47.570 21.660 47.830 21.760 ;
      RECT 43.260 28.720 43.620 38.855 ;
      RECT 29.300 20.040 30.000 20.300 ;
      RECT 47.570 22.660 47.830 23.800 ;
      RECT 29.195 24.105 29.485 24.120 ;
      RECT 29.740 24.020 30.000 24.120 ;
      RECT 29.195 24.120 30.000 24.380 ;
      RECT 29.195 24.380 29.485 24.395 ;
      RECT 29.740 24.380 30.000 24.480 ;
      RECT 47.570 21.980 47.830 22.080 ;
      RECT 47.570 22.080 48.270 22.340 ;
      RECT 47.570 22.340 47.830 22.440 ;
      RECT 47.570 24.020 47.830 24.120 ;
      RECT 48.010 22.340 48.270 24.120 ;
      RECT 47.570 24.120 48.270 24.380 ;
      RECT 47.570 24.380 47.830 24.480 ;
      RECT 29.740 21.300 30.000 22.440 ;
      RECT 26.380 31.070 29.440 31.430 ;
      RECT 31.860 31.070 34.920 31.430 ;
      RECT 26.450 31.930 26.610 32.035 ;
      RECT 26.385 32.035 26.675 32.325 ;
      RECT 26.450 32.325 26.610 36.430 ;
      RECT 27.830 31.930 27.990 33.035 ;
      RECT 27.765 33.035 28.055 33.325 ;
      RECT 27.830 33.325 27.990 36.430 ;
      RECT 29.210 31.930 29.370 32.035 ;
      RECT 29.145 32.035 29.435 32.325 ;
      RECT 29.210 32.325 29.370 36.430 ;
      RECT 31.930 31.930 32.090 32.035 ;
      RECT 31.865 32.035 32.155 32.325 ;
      RECT 31.930 32.325 32.090 36.430 ;
      RECT 33.310 31.930 33.470 32.535 ;
      RECT 33.245 32.535 33.535 32.825 ;
      RECT 33.310 32.825 33.470 36.430 ;
      RECT 34.690 31.930 34.850 32.035 ;
      RECT 34.625 32.035 34.915 32.325 ;
      RECT 34.690 32.325 34.850 36.430 ;
      RECT 37.410 31.930 37.570 32.035 ;
      RECT 37.345 32.035 37.635 32.325 ;
      RECT 37.410 32.325 37.570 36.430 ;
      RECT 38.790 31.930 38.950 32.535 ;
      RECT 38.725 32.535 39.015 32.825 ;
      RECT 38.790 32.825 38.950 36.430 ;
      RECT 26.720 36.755 29.100 37.045 ;
      RECT 32.200 36.755 34.580 37.045 ;
      RECT 37.680 36.755 38.680 37.045 ;
      RECT 37.340 31.070 40.910 31.430 ;
      RECT 39.300 31.430 39.460 36.430 ;
      RECT 40.680 31.430 40.840 36.755 ;
      RECT 39.570 36.755 40.840 37.045 ;
      RECT 29.740 20.620 30.000 20.720 ;
      RECT 29.300 20.720 30.000 20.980 ;
      RECT 29.740 20.980 30.000 21.080 ;
      RECT 29.300 20.980 29.560 22.760 ;
      RECT 29.740 22.660 30.000 22.760 ;
      RECT 29.300 22.760 30.000 23.020 ;
      RECT 29.740 23.020 30.000 23.120 ;
      RECT 28.695 23.425 28.985 23.440 ;
      RECT 29.740 23.340 30.000 23.440 ;
      RECT 28.695 23.440 30.000 23.700 ;
      RECT 28.695 23.700 28.985 23.715 ;
      RECT 29.740 23.700 30.000 23.800 ;
      RECT 16.300 28.720 16.660 38.855 ;
      RECT 17.840 30.260 18.200 37.315 ;
      RECT 11.540 21.090 11.700 21.695 ;
      RECT 11.475 21.695 11.765 21.985 ;
      RECT 11.540 21.985 11.700 23.090 ;
      RECT 12.920 21.090 13.080 21.195 ;
      RECT 12.855 21.195 13.145 21.485 ;
      RECT 12.920 21.485 13.080 23.090 ;
      RECT 13.430 21.090 13.590 21.695 ;
      RECT 13.365 21.695 13.655 21.985 ;
      RECT 13.430 21.985 13.590 23.090 ;
      RECT 14.810 21.090 14.970 21.195 ;
      RECT 14.745 21.195 15.035 21.485 ;
      RECT 14.810 21.485 14.970 23.090 ;
      RECT 15.320 21.090 15.480 22.195 ;
      RECT 15.255 22.195 15.545 22.485 ;
      RECT 15.320 22.485 15.480 23.090 ;
      RECT 16.700 21.090 16.860 21.195 ;
      RECT 16.635 21.195 16.925 21.485 ;
      RECT 16.700 21.485 16.860 23.090 ;
      RECT 20.970 31.930 21.130 32.035 ;
      RECT 20.905 32.035 21.195 32.325 ;
      RECT 20.970 32.325 21.130 36.430 ;
      RECT 22.350 31.930 22.510 32.535 ;
      RECT 22.285 32.535 22.575 32.825 ;
      RECT 22.350 32.825 22.510 36.430 ;
      RECT 23.730 31.930 23.890 32.035 ;
      RECT 23.665 32.035 23.955 32.325 ;
      RECT 23.730 32.325 23.890 36.430 ;
      RECT 17.210 21.090 17.370 21.695 ;
      RECT 17.145 21.695 17.435 21.985 ;
      RECT 17.210 21.985 17.370 23.090 ;
      RECT 18.590 21.090 18.750 21.195 ;
      RECT 18.525 21.195 18.815 21.485 ;
      RECT 18.590 21.485 18.750 23.090 ;
      RECT 19.100 21.090 19.260 21.695 ;
      RECT 19.035 21.695 19.325 21.985 ;
      RECT 19.100 21.985 19.260 23.090 ;
      RECT 20.480 21.090 20.640 21.195 ;
      RECT 20.415 21.195 20.705 21.485 ;
      RECT 20.480 21.485 20.640 23.090 ;
      RECT 20.990 21.090 21.150 21.195 ;
      RECT 20.925 21.195 21.215 21.485 ;
      RECT 20.990 21.485 21.150 23.090 ;
      RECT 9.580 20.230 22.600 20.590 ;
      RECT 11.030 21.090 11.190 21.195 ;
      RECT 10.965 21.195 11.255 21.485 ;
      RECT 11.030 21.485 11.190 23.415 ;
      RECT 9.920 23.415 11.190 23.705 ;
      RECT 11.810 23.415 12.810 23.705 ;
      RECT 19.010 31.070 23.960 31.430 ;
      RECT 20.460 31.430 20.620 36.430 ;
      RECT 19.080 31.430 19.240 36.755 ;
      RECT 19.080 36.755 20.350 37.045 ;
      RECT 21.240 36.755 23.620 37.045 ;
      RECT 13.700 23.415 14.700 23.705 ;
      RECT 15.590 23.415 16.590 23.705 ;
      RECT 17.480 23.415 18.480 23.705 ;
      RECT 19.370 23.415 20.370 23.705 ;
      RECT 22.370 21.090 22.530 21.195 ;
      RECT 22.305 21.195 22.595 21.485 ;
      RECT 22.370 21.485 22.530 23.415 ;
      RECT 21.260 23.415 22.530 23.705 ;
      RECT 9.650 21.090 9.810 21.195 ;
      RECT 9.585 21.195 9.875 21.485 ;
      RECT 9.650 21.485 9.810 23.090 ;
      RECT 12.615 4.440 12.775 4.545 ;
      RECT 12.550 4.545 12.840 4.835 ;
      RECT 12.615 4.835 12.775 5.940 ;
      RECT 5.315 0.680 20.585 1.040 ;
      RECT 5.315 6.800 20.585 7.160 ;
      RECT 8.425 10.085 8.715 10.375 ;
      RECT 11.305 10.085 11.595 10.375 ;
      RECT 11.880 9.980 12.040 11.085 ;
      RECT 14.695 10.085 14.985 10.375 ;
      RECT 15.270 9.980 15.430 10.585 ;
      RECT 18.085 10.085 18.375 10.375 ;
      RECT 18.595 10.085 18.885 10.375 ;
      RECT 21.475 10.085 21.765 10.375 ;
      RECT 8.760 11.805 21.430 12.095 ;
      RECT 7.460 9.020 22.730 9.380 ;
      RECT 7.460 9.380 7.820 12.340 ;
      RECT 22.370 9.380 22.730 12.340 ;
      RECT 7.460 12.340 22.730 12.700 ;
      RECT 1.980 17.345 21.430 17.635 ;
      RECT 0.680 14.560 22.730 14.920 ;
      RECT 0.680 17.880 22.730 18.240 ;
      RECT 12.615 1.640 12.775 1.745 ;
      RECT 12.550 1.745 12.840 2.035 ;
      RECT 12.615 2.035 12.775 3.140 ;
      RECT 14.760 15.520 14.920 15.625 ;
      RECT 14.695 15.625 14.985 15.915 ;
      RECT 14.760 15.915 14.920 17.020 ;
      RECT 15.270 15.520 15.430 16.125 ;
      RECT 15.205 16.125 15.495 16.415 ;
      RECT 15.270 16.415 15.430 17.020 ;
      RECT 18.150 15.520 18.310 15.625 ;
      RECT 18.085 15.625 18.375 15.915 ;
      RECT 18.150 15.915 18.310 17.020 ;
      RECT 18.660 15.520 18.820 15.625 ;
      RECT 18.595 15.625 18.885 15.915 ;
      RECT 18.660 15.915 18.820 17.020 ;
      RECT 21.540 15.520 21.700 15.625 ;
      RECT 21.475 15.625 21.765 15.915 ;
      RECT 21.540 15.915 21.700 17.020 ;
      RECT 21.540 10.375 21.700 11.480 ;
      RECT 14.760 10.375 14.920 11.480 ;
      RECT 22.370 14.920 22.730 17.880 ;
      RECT 18.150 10.375 18.310 11.480 ;
      RECT 15.205 10.585 15.495 10.875 ;
      RECT 18.660 10.375 18.820 11.480 ;
      RECT 15.270 10.875 15.430 11.480 ;
      RECT 11.880 15.520 12.040 16.125 ;
      RECT 11.815 16.125 12.105 16.415 ;
      RECT 11.880 16.415 12.040 17.020 ;
      RECT 11.370 10.375 11.530 11.480 ;
      RECT 8.490 10.375 8.650 11.480 ;
      RECT 11.815 11.085 12.105 11.375 ;
      RECT 11.880 11.375 12.040 11.480 ;
      RECT 1.710 15.520 1.870 15.625 ;
      RECT 1.645 15.625 1.935 15.915 ;
      RECT 1.710 15.915 1.870 17.020 ;
      RECT 4.590 15.520 4.750 15.625 ;
      RECT 4.525 15.625 4.815 15.915 ;
      RECT 4.590 15.915 4.750 17.020 ;
      RECT 5.100 15.520 5.260 16.125 ;
      RECT 5.035 16.125 5.325 16.415 ;
      RECT 5.100 16.415 5.260 17.020 ;
      RECT 7.980 15.520 8.140 15.625 ;
      RECT 7.915 15.625 8.205 15.915 ;
      RECT 7.980 15.915 8.140 17.020 ;
      RECT 8.490 15.520 8.650 16.125 ;
      RECT 0.680 14.920 1.040 17.880 ;
      RECT 8.425 16.125 8.715 16.415 ;
      RECT 8.490 16.415 8.650 17.020 ;
      RECT 11.370 15.520 11.530 15.625 ;
      RECT 11.305 15.625 11.595 15.915 ;
      RECT 11.370 15.915 11.530 17.020 ;
      RECT 9.160 4.545 9.450 4.835 ;
      RECT 9.225 4.835 9.385 6.265 ;
      RECT 6.615 6.265 9.385 6.555 ;
      RECT 10.005 6.265 12.505 6.555 ;
      RECT 6.615 3.465 9.385 3.755 ;
      RECT 5.315 1.040 5.675 6.800 ;
      RECT 10.005 3.465 12.505 3.755 ;
      RECT 8.490 9.980 8.650 10.085 ;
      RECT 6.345 4.440 6.505 4.545 ;
      RECT 6.280 4.545 6.570 4.835 ;
      RECT 11.370 9.980 11.530 10.085 ;
      RECT 6.345 4.835 6.505 5.940 ;
      RECT 9.735 4.440 9.895 5.045 ;
      RECT 9.670 5.045 9.960 5.335 ;
      RECT 9.735 5.335 9.895 5.940 ;
      RECT 9.225 1.640 9.385 1.745 ;
      RECT 6.345 1.640 6.505 1.745 ;
      RECT 6.280 1.745 6.570 2.035 ;
      RECT 6.345 2.035 6.505 3.140 ;
      RECT 9.735 1.640 9.895 2.745 ;
      RECT 9.670 2.745 9.960 3.035 ;
      RECT 9.735 3.035 9.895 3.140 ;
      RECT 9.160 1.745 9.450 2.035 ;
      RECT 9.225 2.035 9.385 3.465 ;
      RECT 9.225 4.440 9.385 4.545 ;
      RECT 13.395 3.465 15.895 3.755 ;
      RECT 19.395 1.640 19.555 1.745 ;
      RECT 14.760 9.980 14.920 10.085 ;
      RECT 19.330 1.745 19.620 2.035 ;
      RECT 19.395 2.035 19.555 3.465 ;
      RECT 13.395 6.265 15.895 6.555 ;
      RECT 19.395 4.440 19.555 4.545 ;
      RECT 19.330 4.545 19.620 4.835 ;
      RECT 18.150 9.980 18.310 10.085 ;
      RECT 19.395 4.835 19.555 6.265 ;
      RECT 16.785 6.265 19.555 6.555 ;
      RECT 18.660 9.980 18.820 10.085 ;
      RECT 13.125 4.440 13.285 5.545 ;
      RECT 13.060 5.545 13.350 5.835 ;
      RECT 21.540 9.980 21.700 10.085 ;
      RECT 20.225 1.040 20.585 6.800 ;
      RECT 13.125 5.835 13.285 5.940 ;
      RECT 16.005 4.440 16.165 4.545 ;
      RECT 15.940 4.545 16.230 4.835 ;
      RECT 16.005 4.835 16.165 5.940 ;
      RECT 16.515 4.440 16.675 4.545 ;
      RECT 16.450 4.545 16.740 4.835 ;
      RECT 16.515 4.835 16.675 5.940 ;
      RECT 16.785 3.465 19.555 3.755 ;
      RECT 13.125 1.640 13.285 2.245 ;
      RECT 13.060 2.245 13.350 2.535 ;
      RECT 13.125 2.535 13.285 3.140 ;
      RECT 16.005 1.640 16.165 1.745 ;
      RECT 15.940 1.745 16.230 2.035 ;
      RECT 16.005 2.035 16.165 3.140 ;
      RECT 16.515 1.640 16.675 1.745 ;
      RECT 16.450 1.745 16.740 2.035 ;
      RECT 16.515 2.035 16.675 3.140 ;
      RECT 28.090 1.180 48.890 1.540 ;
      RECT 48.010 8.740 48.270 10.520 ;
      RECT 29.300 10.100 29.560 11.880 ;
      RECT 47.570 19.620 47.830 19.720 ;
      RECT 47.570 11.100 47.830 11.200 ;
      RECT 47.570 11.200 48.270 11.460 ;
      RECT 47.570 11.460 47.830 11.560 ;
      RECT 47.570 13.140 47.830 13.240 ;
      RECT 48.010 11.460 48.270 13.240 ;
      RECT 47.570 13.240 48.270 13.500 ;
      RECT 47.570 13.500 47.830 13.600 ;
      RECT 47.570 14.500 47.830 15.640 ;
      RECT 47.570 13.820 47.830 13.920 ;
      RECT 47.570 13.920 48.270 14.180 ;
      RECT 47.570 14.180 47.830 14.280 ;
      RECT 47.570 15.860 47.830 15.960 ;
      RECT 48.010 14.180 48.270 15.960 ;
      RECT 47.570 15.960 48.270 16.220 ;
      RECT 47.570 16.220 47.830 16.320 ;
      RECT 47.570 10.420 47.830 10.520 ;
      RECT 47.570 19.260 47.830 19.360 ;
      RECT 47.570 10.520 48.270 10.780 ;
      RECT 47.570 10.780 47.830 10.880 ;
      RECT 47.570 19.360 48.270 19.620 ;
      RECT 47.570 17.220 47.830 18.360 ;
      RECT 47.570 16.540 47.830 16.640 ;
      RECT 47.570 16.640 48.270 16.900 ;
      RECT 47.570 16.900 47.830 17.000 ;
      RECT 47.570 18.580 47.830 18.680 ;
      RECT 48.010 16.900 48.270 18.680 ;
      RECT 47.570 18.680 48.270 18.940 ;
      RECT 47.570 18.940 47.830 19.040 ;
      RECT 47.570 11.780 47.830 12.920 ;
      RECT 29.740 14.860 30.000 14.960 ;
      RECT 29.740 17.900 30.000 18.000 ;
      RECT 29.740 10.420 30.000 11.560 ;
      RECT 29.300 18.000 30.000 18.260 ;
      RECT 29.740 11.780 30.000 11.880 ;
      RECT 29.300 11.880 30.000 12.140 ;
      RECT 29.740 12.140 30.000 12.240 ;
      RECT 29.740 15.180 30.000 15.280 ;
      RECT 29.300 15.280 30.000 15.540 ;
      RECT 29.740 15.540 30.000 15.640 ;
      RECT 29.300 15.540 29.560 17.320 ;
      RECT 29.740 17.220 30.000 17.320 ;
      RECT 29.300 17.320 30.000 17.580 ;
      RECT 29.740 17.580 30.000 17.680 ;
      RECT 29.740 18.260 30.000 18.360 ;
      RECT 29.740 13.140 30.000 14.280 ;
      RECT 29.740 12.460 30.000 12.560 ;
      RECT 29.300 12.560 30.000 12.820 ;
      RECT 29.740 12.820 30.000 12.920 ;
      RECT 29.300 12.820 29.560 14.600 ;
      RECT 29.740 15.860 30.000 17.000 ;
      RECT 29.740 14.500 30.000 14.600 ;
      RECT 29.740 18.580 30.000 19.720 ;
      RECT 29.300 14.600 30.000 14.860 ;
      RECT 29.740 2.260 30.000 2.360 ;
      RECT 29.740 7.700 30.000 8.840 ;
      RECT 29.740 9.740 30.000 9.840 ;
      RECT 29.300 9.840 30.000 10.100 ;
      RECT 29.740 10.100 30.000 10.200 ;
      RECT 28.090 2.360 30.000 2.620 ;
      RECT 29.740 2.620 30.000 2.720 ;
      RECT 28.090 1.540 28.450 2.360 ;
      RECT 29.195 3.025 29.485 3.040 ;
      RECT 29.740 2.940 30.000 3.040 ;
      RECT 29.195 3.040 30.000 3.300 ;
      RECT 29.195 3.300 29.485 3.315 ;
      RECT 29.740 3.300 30.000 3.400 ;
      RECT 28.695 3.705 28.985 3.720 ;
      RECT 29.740 3.620 30.000 3.720 ;
      RECT 28.695 3.720 30.000 3.980 ;
      RECT 29.740 7.020 30.000 7.120 ;
      RECT 29.300 7.120 30.000 7.380 ;
      RECT 29.740 7.380 30.000 7.480 ;
      RECT 29.300 7.380 29.560 9.160 ;
      RECT 29.740 9.060 30.000 9.160 ;
      RECT 29.300 9.160 30.000 9.420 ;
      RECT 29.740 9.420 30.000 9.520 ;
      RECT 28.695 3.980 28.985 3.995 ;
      RECT 29.740 3.980 30.000 4.080 ;
      RECT 29.740 4.300 30.000 4.400 ;
      RECT 29.300 4.400 30.000 4.660 ;
      RECT 29.740 4.660 30.000 4.760 ;
      RECT 29.300 4.660 29.560 6.440 ;
      RECT 29.740 6.340 30.000 6.440 ;
      RECT 29.300 6.440 30.000 6.700 ;
      RECT 29.740 6.700 30.000 6.800 ;
      RECT 29.740 4.980 30.000 6.120 ;
      RECT 47.570 3.300 47.830 3.400 ;
      RECT 47.570 4.980 47.830 5.080 ;
      RECT 48.010 3.300 48.270 5.080 ;
      RECT 47.570 5.080 48.270 5.340 ;
      RECT 47.570 5.340 47.830 5.440 ;
      RECT 47.570 9.060 47.830 10.200 ;
      RECT 47.570 8.380 47.830 8.480 ;
      RECT 47.570 6.340 47.830 7.480 ;
      RECT 47.570 5.660 47.830 5.760 ;
      RECT 47.570 5.760 48.270 6.020 ;
      RECT 47.570 6.020 47.830 6.120 ;
      RECT 47.570 7.700 47.830 7.800 ;
      RECT 48.010 6.020 48.270 7.800 ;
      RECT 47.570 7.800 48.270 8.060 ;
      RECT 47.570 8.060 47.830 8.160 ;
      RECT 47.570 8.480 48.270 8.740 ;
      RECT 47.570 8.740 47.830 8.840 ;
      RECT 47.570 2.360 48.890 2.620 ;
      RECT 48.530 1.540 48.890 2.360 ;
      RECT 47.570 2.620 47.830 2.720 ;
      RECT 47.570 2.260 47.830 2.360 ;
      RECT 47.570 3.620 47.830 4.760 ;
      RECT 47.570 2.940 47.830 3.040 ;
      RECT 47.570 3.040 48.270 3.300 ;
    LAYER Metal2 ;
      RECT 20.295 0.715 24.305 1.005 ;
      RECT 5.135 1.745 24.305 2.035 ;
      RECT 5.135 2.245 23.805 2.535 ;
      RECT 5.135 2.745 24.805 3.035 ;
      RECT 5.135 3.465 27.305 3.755 ;
      RECT 27.015 0.355 29.485 0.645 ;
      RECT 29.195 0.645 29.485 3.315 ;
      RECT 28.695 0.645 28.985 3.995 ;
      RECT 5.135 4.545 22.910 4.835 ;
      RECT 5.135 5.045 22.910 5.335 ;
      RECT 5.135 5.545 22.910 5.835 ;
      RECT 5.135 6.265 22.910 6.555 ;
      RECT 24.015 7.945 28.415 8.235 ;
      RECT 22.440 9.055 24.305 9.345 ;
      RECT 7.280 10.085 24.305 10.375 ;
      RECT 7.280 10.585 26.805 10.875 ;
      RECT 7.280 11.085 26.305 11.375 ;
      RECT 7.280 11.805 24.805 12.095 ;
      RECT 22.440 14.595 24.305 14.885 ;
      RECT 0.500 15.625 24.305 15.915 ;
      RECT 0.500 16.125 25.805 16.415 ;
      RECT 0.500 17.345 26.805 17.635 ;
      RECT 22.310 20.265 25.305 20.555 ;
      RECT 9.270 21.195 25.305 21.485 ;
      RECT 9.270 21.695 25.805 21.985 ;
      RECT 9.270 22.195 26.305 22.485 ;
      RECT 9.270 23.415 26.305 23.705 ;
      RECT 28.695 23.425 28.985 26.775 ;
      RECT 24.515 26.775 28.985 27.065 ;
      RECT 29.195 24.105 29.485 27.275 ;
      RECT 23.515 27.275 29.485 27.565 ;
      RECT 17.875 29.825 18.165 30.335 ;
      RECT 21.340 30.995 21.630 31.505 ;
      RECT 27.765 30.995 28.055 31.505 ;
      RECT 33.245 29.935 38.325 30.225 ;
      RECT 38.035 30.225 38.325 31.395 ;
      RECT 33.245 30.225 33.535 31.505 ;
      RECT 15.165 32.035 43.860 32.325 ;
      RECT 16.060 32.535 23.960 32.825 ;
      RECT 37.340 32.535 44.755 32.825 ;
      RECT 16.060 33.035 29.440 33.325 ;
      RECT 31.860 32.535 34.920 32.825 ;
      RECT 33.245 32.825 33.535 36.755 ;
      RECT 14.665 36.755 43.860 37.045 ;
    LAYER Metal3 ;
      RECT 27.015 0.355 27.305 0.645 ;
      RECT 27.060 0.645 27.260 3.465 ;
      RECT 27.015 3.465 27.305 3.755 ;
      RECT 21.120 1.745 21.410 4.835 ;
      RECT 21.620 2.245 21.910 5.335 ;
      RECT 22.120 2.745 22.410 5.835 ;
      RECT 22.620 3.465 22.910 6.555 ;
      RECT 25.515 16.125 25.805 16.415 ;
      RECT 25.560 16.415 25.760 19.955 ;
      RECT 25.515 19.955 25.805 20.245 ;
      RECT 25.560 20.245 25.760 21.695 ;
      RECT 25.515 21.695 25.805 21.985 ;
      RECT 26.015 11.085 26.305 11.375 ;
      RECT 26.060 11.375 26.260 22.195 ;
      RECT 26.015 22.195 26.305 22.485 ;
      RECT 26.060 22.485 26.260 23.415 ;
      RECT 26.015 23.415 26.305 23.705 ;
      RECT 26.515 10.585 26.805 10.875 ;
      RECT 26.560 10.875 26.760 17.345 ;
      RECT 26.515 17.345 26.805 17.635 ;
      RECT 26.560 17.635 26.760 24.885 ;
      RECT 26.515 24.885 26.805 25.175 ;
      RECT 25.015 20.265 25.305 20.555 ;
      RECT 25.060 20.555 25.260 21.195 ;
      RECT 25.015 21.195 25.305 21.485 ;
      RECT 25.060 21.485 25.260 25.485 ;
      RECT 25.015 25.485 25.305 25.775 ;
      RECT 24.015 0.715 24.305 1.005 ;
      RECT 24.060 1.005 24.260 1.745 ;
      RECT 24.015 1.745 24.305 2.035 ;
      RECT 24.060 2.035 24.260 7.945 ;
      RECT 24.015 7.945 24.305 8.235 ;
      RECT 24.060 8.235 24.260 9.055 ;
      RECT 24.015 9.055 24.305 9.345 ;
      RECT 24.060 9.345 24.260 10.085 ;
      RECT 24.015 10.085 24.305 10.375 ;
      RECT 24.060 10.375 24.260 14.595 ;
      RECT 24.015 14.595 24.305 14.885 ;
      RECT 24.060 14.885 24.260 15.625 ;
      RECT 24.015 15.625 24.305 15.915 ;
      RECT 24.060 15.915 24.260 26.085 ;
      RECT 24.015 26.085 24.305 26.375 ;
      RECT 17.875 26.085 18.165 26.375 ;
      RECT 17.920 26.375 18.120 29.935 ;
      RECT 17.875 29.935 18.165 30.225 ;
      RECT 15.165 25.485 15.455 25.775 ;
      RECT 15.210 25.775 15.410 32.035 ;
      RECT 15.165 32.035 15.455 32.325 ;
      RECT 23.515 2.245 23.805 2.535 ;
      RECT 23.560 2.535 23.760 24.285 ;
      RECT 23.515 24.285 23.805 24.575 ;
      RECT 23.560 24.575 23.760 27.275 ;
      RECT 23.515 27.275 23.805 27.565 ;
      RECT 23.560 27.565 23.760 32.535 ;
      RECT 23.515 32.535 23.805 32.825 ;
      RECT 44.465 24.885 44.755 25.175 ;
      RECT 44.510 25.175 44.710 32.535 ;
      RECT 44.465 32.535 44.755 32.825 ;
      RECT 24.515 2.745 24.805 3.035 ;
      RECT 24.560 3.035 24.760 11.805 ;
      RECT 24.515 11.805 24.805 12.095 ;
      RECT 24.560 12.095 24.760 26.775 ;
      RECT 24.515 26.775 24.805 27.065 ;
      RECT 24.560 27.065 24.760 33.035 ;
      RECT 24.515 33.035 24.805 33.325 ;
      RECT 14.665 36.755 14.955 37.045 ;
      RECT 14.710 37.045 14.910 39.620 ;
      RECT 21.340 31.105 21.630 31.395 ;
      RECT 21.385 31.395 21.585 39.620 ;
      RECT 27.765 31.105 28.055 31.395 ;
      RECT 27.810 31.395 28.010 39.620 ;
      RECT 33.245 31.105 33.535 31.395 ;
      RECT 33.290 31.395 33.490 39.620 ;
    LAYER Metal4 ;
      RECT 0.580 19.950 31.890 20.250 ;
      RECT 0.670 24.280 23.810 24.580 ;
      RECT 26.510 24.880 49.330 25.180 ;
      RECT 0.580 25.480 25.310 25.780 ;
      RECT 0.580 26.080 24.310 26.380 ;
    LAYER Metal5 ;
      RECT 3.780 19.980 5.780 20.220 ;
      RECT 10.520 19.980 12.520 20.220 ;
      RECT 17.260 19.980 19.260 20.220 ;
      RECT 21.750 20.220 28.250 22.470 ;
      RECT 1.530 22.470 28.250 24.470 ;
      RECT 21.750 24.470 28.250 26.720 ;
      RECT 24.000 26.720 26.000 26.960 ;
      RECT 21.750 26.960 28.250 29.210 ;
      RECT 1.530 29.210 28.250 31.210 ;
      RECT 21.750 31.210 28.250 33.460 ;
      RECT 24.000 33.460 26.000 33.700 ;
      RECT 21.750 33.700 28.250 35.950 ;
      RECT 1.530 35.950 28.250 37.950 ;
      RECT 21.750 37.950 28.250 40.200 ;
      RECT 21.750 0.000 28.250 2.250 ;
      RECT 21.750 2.250 48.470 4.250 ;
      RECT 21.750 4.250 28.250 6.500 ;
      RECT 24.000 6.500 26.000 6.740 ;
      RECT 21.750 6.740 28.250 8.990 ;
      RECT 21.750 8.990 48.470 10.990 ;
      RECT 21.750 10.990 28.250 13.240 ;
      RECT 24.000 13.240 26.000 13.480 ;
      RECT 21.750 13.480 28.250 15.730 ;
      RECT 21.750 15.730 48.470 17.730 ;
      RECT 21.750 17.730 28.250 19.980 ;
      RECT 30.740 19.980 32.740 20.220 ;
      RECT 37.480 19.980 39.480 20.220 ;
      RECT 44.220 19.980 46.220 20.220 ;
      RECT 48.870 23.160 49.490 25.340 ;
      RECT 28.490 20.220 34.990 22.470 ;
      RECT 35.230 20.220 41.730 22.470 ;
      RECT 41.970 20.220 48.470 22.470 ;
      RECT 28.490 22.470 48.470 24.470 ;
      RECT 28.490 24.470 34.990 26.720 ;
      RECT 35.230 24.470 41.730 26.720 ;
      RECT 41.970 24.470 48.470 26.720 ;
      RECT 30.740 26.720 32.740 26.960 ;
      RECT 37.480 26.720 39.480 26.960 ;
      RECT 28.490 26.960 34.990 29.210 ;
      RECT 35.230 26.960 41.730 29.210 ;
      RECT 28.490 29.210 41.730 31.210 ;
      RECT 28.490 31.210 34.990 33.460 ;
      RECT 35.230 31.210 41.730 33.460 ;
      RECT 30.740 33.460 32.740 33.700 ;
      RECT 37.480 33.460 39.480 33.700 ;
      RECT 28.490 33.700 34.990 35.950 ;
      RECT 35.230 33.700 41.730 35.950 ;
      RECT 28.490 35.950 41.730 37.950 ;
      RECT 28.490 37.950 34.990 40.200 ;
      RECT 35.230 37.950 41.730 40.200 ;
      RECT 15.010 31.210 21.510 33.460 ;
      RECT 1.530 24.470 8.030 26.720 ;
      RECT 3.780 33.460 5.780 33.700 ;
      RECT 10.520 33.460 12.520 33.700 ;
      RECT 17.260 33.460 19.260 33.700 ;
      RECT 8.270 24.470 14.770 26.720 ;
      RECT 1.530 33.700 8.030 35.950 ;
      RECT 8.270 33.700 14.770 35.950 ;
      RECT 15.010 33.700 21.510 35.950 ;
      RECT 15.010 24.470 21.510 26.720 ;
      RECT 8.270 20.220 14.770 22.470 ;
      RECT 1.530 37.950 8.030 40.200 ;
      RECT 8.270 37.950 14.770 40.200 ;
      RECT 15.010 37.950 21.510 40.200 ;
      RECT 3.780 26.720 5.780 26.960 ;
      RECT 10.520 26.720 12.520 26.960 ;
      RECT 17.260 26.720 19.260 26.960 ;
      RECT 15.010 20.220 21.510 22.470 ;
      RECT 1.530 26.960 8.030 29.210 ;
      RECT 8.270 26.960 14.770 29.210 ;
      RECT 15.010 26.960 21.510 29.210 ;
      RECT 0.510 23.160 1.130 24.740 ;
      RECT 1.530 20.220 8.030 22.470 ;
      RECT 1.530 31.210 8.030 33.460 ;
      RECT 8.270 31.210 14.770 33.460 ;
      RECT 17.260 13.240 19.260 13.480 ;
      RECT 1.530 13.480 8.030 15.730 ;
      RECT 8.270 13.480 14.770 15.730 ;
      RECT 15.010 13.480 21.510 15.730 ;
      RECT 1.530 15.730 21.510 17.730 ;
      RECT 1.530 17.730 8.030 19.980 ;
      RECT 8.270 17.730 14.770 19.980 ;
      RECT 15.010 17.730 21.510 19.980 ;
      RECT 1.530 0.000 8.030 2.250 ;
      RECT 8.270 0.000 14.770 2.250 ;
      RECT 15.010 0.000 21.510 2.250 ;
      RECT 1.530 2.250 21.510 4.250 ;
      RECT 1.530 4.250 8.030 6.500 ;
      RECT 8.270 4.250 14.770 6.500 ;
      RECT 15.010 4.250 21.510 6.500 ;
      RECT 3.780 6.500 5.780 6.740 ;
      RECT 10.520 6.500 12.520 6.740 ;
      RECT 17.260 6.500 19.260 6.740 ;
      RECT 1.530 6.740 8.030 8.990 ;
      RECT 8.270 6.740 14.770 8.990 ;
      RECT 15.010 6.740 21.510 8.990 ;
      RECT 1.530 8.990 21.510 10.990 ;
      RECT 1.530 10.990 8.030 13.240 ;
      RECT 8.270 10.990 14.770 13.240 ;
      RECT 15.010 10.990 21.510 13.240 ;
      RECT 3.780 13.240 5.780 13.480 ;
      RECT 10.520 13.240 12.520 13.480 ;
      RECT 37.480 6.500 39.480 6.740 ;
      RECT 44.220 6.500 46.220 6.740 ;
      RECT 28.490 0.000 34.990 2.250 ;
      RECT 28.490 6.740 34.990 8.990 ;
      RECT 35.230 6.740 41.730 8.990 ;
      RECT 41.970 6.740 48.470 8.990 ;
      RECT 35.230 0.000 41.730 2.250 ;
      RECT 28.490 4.250 34.990 6.500 ;
      RECT 28.490 10.990 34.990 13.240 ;
      RECT 35.230 10.990 41.730 13.240 ;
      RECT 41.970 10.990 48.470 13.240 ;
      RECT 35.230 4.250 41.730 6.500 ;
      RECT 30.740 13.240 32.740 13.480 ;
      RECT 37.480 13.240 39.480 13.480 ;
      RECT 44.220 13.240 46.220 13.480 ;
      RECT 41.970 4.250 48.470 6.500 ;
      RECT 28.490 13.480 34.990 15.730 ;
      RECT 35.230 13.480 41.730 15.730 ;
      RECT 41.970 13.480 48.470 15.730 ;
      RECT 41.970 0.000 48.470 2.250 ;
      RECT 30.740 6.500 32.740 6.740 ;
      RECT 28.490 17.730 34.990 19.980 ;
      RECT 35.230 17.730 41.730 19.980 ;
      RECT 41.970 17.730 48.470 19.980 ;
    LAYER TopMetal1 ;
      RECT 3.780 19.250 5.780 20.950 ;
      RECT 10.520 19.250 12.520 20.950 ;
      RECT 17.260 19.250 19.260 20.950 ;
      RECT 22.480 20.950 27.520 22.470 ;
      RECT 2.260 22.470 27.520 22.650 ;
      RECT 0.000 22.650 27.520 24.290 ;
      RECT 2.260 24.290 27.520 24.470 ;
      RECT 22.480 24.470 27.520 25.990 ;
      RECT 24.000 25.990 26.000 27.690 ;
      RECT 22.480 27.690 27.520 29.210 ;
      RECT 2.260 29.210 27.520 31.210 ;
      RECT 22.480 31.210 27.520 32.730 ;
      RECT 24.000 32.730 26.000 34.430 ;
      RECT 22.480 34.430 27.520 35.950 ;
      RECT 2.260 35.950 27.520 37.950 ;
      RECT 22.480 37.950 27.520 39.470 ;
      RECT 22.480 0.730 27.520 2.250 ;
      RECT 22.480 2.250 47.740 4.250 ;
      RECT 22.480 4.250 27.520 5.770 ;
      RECT 24.000 5.770 26.000 7.470 ;
      RECT 22.480 7.470 27.520 8.990 ;
      RECT 22.480 8.990 47.740 10.990 ;
      RECT 22.480 10.990 27.520 12.510 ;
      RECT 24.000 12.510 26.000 14.210 ;
      RECT 22.480 14.210 27.520 15.730 ;
      RECT 22.480 15.730 47.740 17.730 ;
      RECT 22.480 17.730 27.520 19.250 ;
      RECT 30.740 19.250 32.740 20.950 ;
      RECT 37.480 19.250 39.480 20.950 ;
      RECT 44.220 19.250 46.220 20.950 ;
      RECT 29.220 20.950 34.260 22.470 ;
      RECT 35.960 20.950 41.000 22.470 ;
      RECT 42.700 20.950 47.740 22.470 ;
      RECT 29.220 22.470 47.740 22.650 ;
      RECT 29.220 22.650 50.000 24.290 ;
      RECT 29.220 24.290 47.740 24.470 ;
      RECT 29.220 24.470 34.260 25.990 ;
      RECT 35.960 24.470 41.000 25.990 ;
      RECT 42.700 24.470 47.740 25.990 ;
      RECT 30.740 25.990 32.740 27.690 ;
      RECT 37.480 25.990 39.480 27.690 ;
      RECT 29.220 27.690 34.260 29.210 ;
      RECT 35.960 27.690 41.000 29.210 ;
      RECT 29.220 29.210 41.000 31.210 ;
      RECT 29.220 31.210 34.260 32.730 ;
      RECT 35.960 31.210 41.000 32.730 ;
      RECT 30.740 32.730 32.740 34.430 ;
      RECT 37.480 32.730 39.480 34.430 ;
      RECT 29.220 34.430 34.260 35.950 ;
      RECT 35.960 34.430 41.000 35.950 ;
      RECT 29.220 35.950 41.000 37.950 ;
      RECT 29.220 37.950 34.260 39.470 ;
      RECT 35.960 37.950 41.000 39.470 ;
      RECT 17.260 32.730 19.260 34.430 ;
      RECT 15.740 24.470 20.780 25.990 ;
      RECT 2.260 34.430 7.300 35.950 ;
      RECT 9.000 34.430 14.040 35.950 ;
      RECT 15.740 34.430 20.780 35.950 ;
      RECT 9.000 20.950 14.040 22.470 ;
      RECT 3.780 25.990 5.780 27.690 ;
      RECT 2.260 37.950 7.300 39.470 ;
      RECT 9.000 37.950 14.040 39.470 ;
      RECT 15.740 37.950 20.780 39.470 ;
      RECT 10.520 25.990 12.520 27.690 ;
      RECT 17.260 25.990 19.260 27.690 ;
      RECT 15.740 20.950 20.780 22.470 ;
      RECT 2.260 27.690 7.300 29.210 ;
      RECT 9.000 27.690 14.040 29.210 ;
      RECT 15.740 27.690 20.780 29.210 ;
      RECT 2.260 20.950 7.300 22.470 ;
      RECT 2.260 24.470 7.300 25.990 ;
      RECT 2.260 31.210 7.300 32.730 ;
      RECT 9.000 31.210 14.040 32.730 ;
      RECT 15.740 31.210 20.780 32.730 ;
      RECT 9.000 24.470 14.040 25.990 ;
      RECT 3.780 32.730 5.780 34.430 ;
      RECT 10.520 32.730 12.520 34.430 ;
      RECT 2.260 15.730 20.780 17.730 ;
      RECT 2.260 17.730 7.300 19.250 ;
      RECT 9.000 17.730 14.040 19.250 ;
      RECT 15.740 17.730 20.780 19.250 ;
      RECT 2.260 0.730 7.300 2.250 ;
      RECT 9.000 0.730 14.040 2.250 ;
      RECT 15.740 0.730 20.780 2.250 ;
      RECT 2.260 2.250 20.780 4.250 ;
      RECT 2.260 4.250 7.300 5.770 ;
      RECT 9.000 4.250 14.040 5.770 ;
      RECT 15.740 4.250 20.780 5.770 ;
      RECT 3.780 5.770 5.780 7.470 ;
      RECT 10.520 5.770 12.520 7.470 ;
      RECT 17.260 5.770 19.260 7.470 ;
      RECT 2.260 7.470 7.300 8.990 ;
      RECT 9.000 7.470 14.040 8.990 ;
      RECT 15.740 7.470 20.780 8.990 ;
      RECT 2.260 8.990 20.780 10.990 ;
      RECT 2.260 10.990 7.300 12.510 ;
      RECT 9.000 10.990 14.040 12.510 ;
      RECT 15.740 10.990 20.780 12.510 ;
      RECT 3.780 12.510 5.780 14.210 ;
      RECT 10.520 12.510 12.520 14.210 ;
      RECT 17.260 12.510 19.260 14.210 ;
      RECT 2.260 14.210 7.300 15.730 ;
      RECT 9.000 14.210 14.040 15.730 ;
      RECT 15.740 14.210 20.780 15.730 ;
      RECT 29.220 0.730 34.260 2.250 ;
      RECT 29.220 7.470 34.260 8.990 ;
      RECT 35.960 7.470 41.000 8.990 ;
      RECT 42.700 7.470 47.740 8.990 ;
      RECT 35.960 0.730 41.000 2.250 ;
      RECT 29.220 4.250 34.260 5.770 ;
      RECT 29.220 10.990 34.260 12.510 ;
      RECT 35.960 10.990 41.000 12.510 ;
      RECT 42.700 10.990 47.740 12.510 ;
      RECT 35.960 4.250 41.000 5.770 ;
      RECT 30.740 12.510 32.740 14.210 ;
      RECT 37.480 12.510 39.480 14.210 ;
      RECT 44.220 12.510 46.220 14.210 ;
      RECT 42.700 4.250 47.740 5.770 ;
      RECT 29.220 14.210 34.260 15.730 ;
      RECT 35.960 14.210 41.000 15.730 ;
      RECT 42.700 14.210 47.740 15.730 ;
      RECT 42.700 0.730 47.740 2.250 ;
      RECT 30.740 5.770 32.740 7.470 ;
      RECT 29.220 17.730 34.260 19.250 ;
      RECT 35.960 17.730 41.000 19.250 ;
      RECT 42.700 17.730 47.740 19.250 ;
      RECT 37.480 5.770 39.480 7.470 ;
      RECT 44.220 5.770 46.220 7.470 ;
  END
END ota3

END LIBRARY
