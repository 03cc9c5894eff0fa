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
        RECT 18.385 39.620 18.585 40.200 ;
    END
  END INP
  PIN INN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 24.810 39.620 25.010 40.200 ;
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
        RECT 30.290 39.620 30.490 40.200 ;
    END
  END VCM
  PIN IB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.710 39.620 11.910 40.200 ;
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
      RECT 26.300 18.260 26.560 20.040 ;
      RECT 26.740 19.940 27.000 20.040 ;
      RECT 44.570 19.940 44.830 21.080 ;
      RECT 45.010 19.620 45.270 21.400 ;
      RECT 25.090 2.620 25.450 24.800 ;
      RECT 45.530 2.620 45.890 24.800 ;
      RECT 14.840 29.900 39.080 30.260 ;
      RECT 14.840 37.315 39.080 37.675 ;
      RECT 13.300 28.360 40.620 28.720 ;
      RECT 13.300 38.855 40.620 39.215 ;
      RECT 26.740 24.700 27.000 24.800 ;
      RECT 44.570 24.700 44.830 24.800 ;
      RECT 44.570 21.300 44.830 21.400 ;
      RECT 25.090 24.800 27.000 25.060 ;
      RECT 44.570 24.800 45.890 25.060 ;
      RECT 26.740 25.060 27.000 25.160 ;
      RECT 44.570 25.060 44.830 25.160 ;
      RECT 25.090 25.060 25.450 25.880 ;
      RECT 45.530 25.060 45.890 25.880 ;
      RECT 25.090 25.880 45.890 26.240 ;
      RECT 26.740 20.300 27.000 20.400 ;
      RECT 27.470 30.260 27.830 37.315 ;
      RECT 32.950 30.260 33.310 37.315 ;
      RECT 38.720 30.260 39.080 37.315 ;
      RECT 44.570 21.400 45.270 21.660 ;
      RECT 44.570 21.660 44.830 21.760 ;
      RECT 40.260 28.720 40.620 38.855 ;
      RECT 26.300 20.040 27.000 20.300 ;
      RECT 44.570 22.660 44.830 23.800 ;
      RECT 26.195 24.105 26.485 24.120 ;
      RECT 26.740 24.020 27.000 24.120 ;
      RECT 26.195 24.120 27.000 24.380 ;
      RECT 26.195 24.380 26.485 24.395 ;
      RECT 26.740 24.380 27.000 24.480 ;
      RECT 44.570 21.980 44.830 22.080 ;
      RECT 44.570 22.080 45.270 22.340 ;
      RECT 44.570 22.340 44.830 22.440 ;
      RECT 44.570 24.020 44.830 24.120 ;
      RECT 45.010 22.340 45.270 24.120 ;
      RECT 44.570 24.120 45.270 24.380 ;
      RECT 44.570 24.380 44.830 24.480 ;
      RECT 26.740 21.300 27.000 22.440 ;
      RECT 23.380 31.070 26.440 31.430 ;
      RECT 28.860 31.070 31.920 31.430 ;
      RECT 23.450 31.930 23.610 32.035 ;
      RECT 23.385 32.035 23.675 32.325 ;
      RECT 23.450 32.325 23.610 36.430 ;
      RECT 24.830 31.930 24.990 33.035 ;
      RECT 24.765 33.035 25.055 33.325 ;
      RECT 24.830 33.325 24.990 36.430 ;
      RECT 26.210 31.930 26.370 32.035 ;
      RECT 26.145 32.035 26.435 32.325 ;
      RECT 26.210 32.325 26.370 36.430 ;
      RECT 28.930 31.930 29.090 32.035 ;
      RECT 28.865 32.035 29.155 32.325 ;
      RECT 28.930 32.325 29.090 36.430 ;
      RECT 30.310 31.930 30.470 32.535 ;
      RECT 30.245 32.535 30.535 32.825 ;
      RECT 30.310 32.825 30.470 36.430 ;
      RECT 31.690 31.930 31.850 32.035 ;
      RECT 31.625 32.035 31.915 32.325 ;
      RECT 31.690 32.325 31.850 36.430 ;
      RECT 34.410 31.930 34.570 32.035 ;
      RECT 34.345 32.035 34.635 32.325 ;
      RECT 34.410 32.325 34.570 36.430 ;
      RECT 35.790 31.930 35.950 32.535 ;
      RECT 35.725 32.535 36.015 32.825 ;
      RECT 35.790 32.825 35.950 36.430 ;
      RECT 23.720 36.755 26.100 37.045 ;
      RECT 29.200 36.755 31.580 37.045 ;
      RECT 34.680 36.755 35.680 37.045 ;
      RECT 34.340 31.070 37.910 31.430 ;
      RECT 36.300 31.430 36.460 36.430 ;
      RECT 37.680 31.430 37.840 36.755 ;
      RECT 36.570 36.755 37.840 37.045 ;
      RECT 26.740 20.620 27.000 20.720 ;
      RECT 26.300 20.720 27.000 20.980 ;
      RECT 26.740 20.980 27.000 21.080 ;
      RECT 26.300 20.980 26.560 22.760 ;
      RECT 26.740 22.660 27.000 22.760 ;
      RECT 26.300 22.760 27.000 23.020 ;
      RECT 26.740 23.020 27.000 23.120 ;
      RECT 25.695 23.425 25.985 23.440 ;
      RECT 26.740 23.340 27.000 23.440 ;
      RECT 25.695 23.440 27.000 23.700 ;
      RECT 25.695 23.700 25.985 23.715 ;
      RECT 26.740 23.700 27.000 23.800 ;
      RECT 14.840 30.260 15.200 37.315 ;
      RECT 13.300 28.720 13.660 38.855 ;
      RECT 21.990 30.260 22.350 37.315 ;
      RECT 8.540 21.090 8.700 21.695 ;
      RECT 8.475 21.695 8.765 21.985 ;
      RECT 8.540 21.985 8.700 23.090 ;
      RECT 9.920 21.090 10.080 21.195 ;
      RECT 9.855 21.195 10.145 21.485 ;
      RECT 9.920 21.485 10.080 23.090 ;
      RECT 10.430 21.090 10.590 21.695 ;
      RECT 10.365 21.695 10.655 21.985 ;
      RECT 10.430 21.985 10.590 23.090 ;
      RECT 11.810 21.090 11.970 21.195 ;
      RECT 11.745 21.195 12.035 21.485 ;
      RECT 11.810 21.485 11.970 23.090 ;
      RECT 12.320 21.090 12.480 22.195 ;
      RECT 12.255 22.195 12.545 22.485 ;
      RECT 12.320 22.485 12.480 23.090 ;
      RECT 13.700 21.090 13.860 21.195 ;
      RECT 13.635 21.195 13.925 21.485 ;
      RECT 13.700 21.485 13.860 23.090 ;
      RECT 17.970 31.930 18.130 32.035 ;
      RECT 17.905 32.035 18.195 32.325 ;
      RECT 17.970 32.325 18.130 36.430 ;
      RECT 19.350 31.930 19.510 32.535 ;
      RECT 19.285 32.535 19.575 32.825 ;
      RECT 19.350 32.825 19.510 36.430 ;
      RECT 20.730 31.930 20.890 32.035 ;
      RECT 20.665 32.035 20.955 32.325 ;
      RECT 20.730 32.325 20.890 36.430 ;
      RECT 14.210 21.090 14.370 21.695 ;
      RECT 14.145 21.695 14.435 21.985 ;
      RECT 14.210 21.985 14.370 23.090 ;
      RECT 15.590 21.090 15.750 21.195 ;
      RECT 15.525 21.195 15.815 21.485 ;
      RECT 15.590 21.485 15.750 23.090 ;
      RECT 16.100 21.090 16.260 21.695 ;
      RECT 16.035 21.695 16.325 21.985 ;
      RECT 16.100 21.985 16.260 23.090 ;
      RECT 17.480 21.090 17.640 21.195 ;
      RECT 17.415 21.195 17.705 21.485 ;
      RECT 17.480 21.485 17.640 23.090 ;
      RECT 17.990 21.090 18.150 21.195 ;
      RECT 17.925 21.195 18.215 21.485 ;
      RECT 17.990 21.485 18.150 23.090 ;
      RECT 6.580 20.230 19.600 20.590 ;
      RECT 8.030 21.090 8.190 21.195 ;
      RECT 7.965 21.195 8.255 21.485 ;
      RECT 8.030 21.485 8.190 23.415 ;
      RECT 6.920 23.415 8.190 23.705 ;
      RECT 8.810 23.415 9.810 23.705 ;
      RECT 16.010 31.070 20.960 31.430 ;
      RECT 17.460 31.430 17.620 36.430 ;
      RECT 16.080 31.430 16.240 36.755 ;
      RECT 16.080 36.755 17.350 37.045 ;
      RECT 18.240 36.755 20.620 37.045 ;
      RECT 10.700 23.415 11.700 23.705 ;
      RECT 12.590 23.415 13.590 23.705 ;
      RECT 14.480 23.415 15.480 23.705 ;
      RECT 16.370 23.415 17.370 23.705 ;
      RECT 19.370 21.090 19.530 21.195 ;
      RECT 19.305 21.195 19.595 21.485 ;
      RECT 19.370 21.485 19.530 23.415 ;
      RECT 18.260 23.415 19.530 23.705 ;
      RECT 6.650 21.090 6.810 21.195 ;
      RECT 6.585 21.195 6.875 21.485 ;
      RECT 6.650 21.485 6.810 23.090 ;
      RECT 11.395 3.465 13.395 3.755 ;
      RECT 11.395 6.265 13.395 6.555 ;
      RECT 4.315 0.680 17.585 1.040 ;
      RECT 4.315 6.800 17.585 7.160 ;
      RECT 7.425 10.085 7.715 10.375 ;
      RECT 9.805 10.085 10.095 10.375 ;
      RECT 10.380 9.980 10.540 11.085 ;
      RECT 12.695 10.085 12.985 10.375 ;
      RECT 13.270 9.980 13.430 10.585 ;
      RECT 15.585 10.085 15.875 10.375 ;
      RECT 16.095 10.085 16.385 10.375 ;
      RECT 18.475 10.085 18.765 10.375 ;
      RECT 7.760 11.805 18.430 12.095 ;
      RECT 6.460 9.020 19.730 9.380 ;
      RECT 6.460 9.380 6.820 12.340 ;
      RECT 19.370 9.380 19.730 12.340 ;
      RECT 6.460 12.340 19.730 12.700 ;
      RECT 1.980 17.345 18.430 17.635 ;
      RECT 0.680 14.560 19.730 14.920 ;
      RECT 0.680 17.880 19.730 18.240 ;
      RECT 13.205 10.585 13.495 10.875 ;
      RECT 16.160 10.375 16.320 11.480 ;
      RECT 13.270 10.875 13.430 11.480 ;
      RECT 12.760 15.520 12.920 15.625 ;
      RECT 12.695 15.625 12.985 15.915 ;
      RECT 12.760 15.915 12.920 17.020 ;
      RECT 13.270 15.520 13.430 16.125 ;
      RECT 13.205 16.125 13.495 16.415 ;
      RECT 13.270 16.415 13.430 17.020 ;
      RECT 15.650 15.520 15.810 15.625 ;
      RECT 15.585 15.625 15.875 15.915 ;
      RECT 15.650 15.915 15.810 17.020 ;
      RECT 16.160 15.520 16.320 15.625 ;
      RECT 16.095 15.625 16.385 15.915 ;
      RECT 16.160 15.915 16.320 17.020 ;
      RECT 18.540 15.520 18.700 15.625 ;
      RECT 18.475 15.625 18.765 15.915 ;
      RECT 18.540 15.915 18.700 17.020 ;
      RECT 18.540 10.375 18.700 11.480 ;
      RECT 12.760 10.375 12.920 11.480 ;
      RECT 19.370 14.920 19.730 17.880 ;
      RECT 15.650 10.375 15.810 11.480 ;
      RECT 9.870 15.520 10.030 15.625 ;
      RECT 9.805 15.625 10.095 15.915 ;
      RECT 9.870 15.915 10.030 17.020 ;
      RECT 10.380 15.520 10.540 16.125 ;
      RECT 10.315 16.125 10.605 16.415 ;
      RECT 10.380 16.415 10.540 17.020 ;
      RECT 9.870 10.375 10.030 11.480 ;
      RECT 7.490 10.375 7.650 11.480 ;
      RECT 10.315 11.085 10.605 11.375 ;
      RECT 10.380 11.375 10.540 11.480 ;
      RECT 1.710 15.520 1.870 15.625 ;
      RECT 1.645 15.625 1.935 15.915 ;
      RECT 1.710 15.915 1.870 17.020 ;
      RECT 4.090 15.520 4.250 15.625 ;
      RECT 4.025 15.625 4.315 15.915 ;
      RECT 4.090 15.915 4.250 17.020 ;
      RECT 4.600 15.520 4.760 16.125 ;
      RECT 4.535 16.125 4.825 16.415 ;
      RECT 4.600 16.415 4.760 17.020 ;
      RECT 6.980 15.520 7.140 15.625 ;
      RECT 6.915 15.625 7.205 15.915 ;
      RECT 6.980 15.915 7.140 17.020 ;
      RECT 7.490 15.520 7.650 16.125 ;
      RECT 0.680 14.920 1.040 17.880 ;
      RECT 7.425 16.125 7.715 16.415 ;
      RECT 7.490 16.415 7.650 17.020 ;
      RECT 7.725 4.440 7.885 4.545 ;
      RECT 7.660 4.545 7.950 4.835 ;
      RECT 7.725 4.835 7.885 6.265 ;
      RECT 5.615 6.265 7.885 6.555 ;
      RECT 8.505 6.265 10.505 6.555 ;
      RECT 7.660 1.745 7.950 2.035 ;
      RECT 7.725 2.035 7.885 3.465 ;
      RECT 4.315 1.040 4.675 6.800 ;
      RECT 5.615 3.465 7.885 3.755 ;
      RECT 7.490 9.980 7.650 10.085 ;
      RECT 8.505 3.465 10.505 3.755 ;
      RECT 7.725 1.640 7.885 1.745 ;
      RECT 9.870 9.980 10.030 10.085 ;
      RECT 5.345 4.440 5.505 4.545 ;
      RECT 5.280 4.545 5.570 4.835 ;
      RECT 5.345 4.835 5.505 5.940 ;
      RECT 8.235 4.440 8.395 5.045 ;
      RECT 8.170 5.045 8.460 5.335 ;
      RECT 8.235 5.335 8.395 5.940 ;
      RECT 10.615 4.440 10.775 4.545 ;
      RECT 10.550 4.545 10.840 4.835 ;
      RECT 10.615 4.835 10.775 5.940 ;
      RECT 11.125 4.440 11.285 5.545 ;
      RECT 11.060 5.545 11.350 5.835 ;
      RECT 11.125 5.835 11.285 5.940 ;
      RECT 5.345 1.640 5.505 1.745 ;
      RECT 5.280 1.745 5.570 2.035 ;
      RECT 5.345 2.035 5.505 3.140 ;
      RECT 8.235 1.640 8.395 2.745 ;
      RECT 8.170 2.745 8.460 3.035 ;
      RECT 8.235 3.035 8.395 3.140 ;
      RECT 10.615 1.640 10.775 1.745 ;
      RECT 10.550 1.745 10.840 2.035 ;
      RECT 10.615 2.035 10.775 3.140 ;
      RECT 11.125 1.640 11.285 2.245 ;
      RECT 11.060 2.245 11.350 2.535 ;
      RECT 11.125 2.535 11.285 3.140 ;
      RECT 13.440 4.545 13.730 4.835 ;
      RECT 16.395 4.440 16.555 4.545 ;
      RECT 16.330 4.545 16.620 4.835 ;
      RECT 12.760 9.980 12.920 10.085 ;
      RECT 16.395 4.835 16.555 6.265 ;
      RECT 14.285 6.265 16.555 6.555 ;
      RECT 13.505 4.835 13.665 5.940 ;
      RECT 14.015 4.440 14.175 4.545 ;
      RECT 17.225 1.040 17.585 6.800 ;
      RECT 15.650 9.980 15.810 10.085 ;
      RECT 13.950 4.545 14.240 4.835 ;
      RECT 14.015 4.835 14.175 5.940 ;
      RECT 16.160 9.980 16.320 10.085 ;
      RECT 16.395 1.640 16.555 1.745 ;
      RECT 16.330 1.745 16.620 2.035 ;
      RECT 18.540 9.980 18.700 10.085 ;
      RECT 16.395 2.035 16.555 3.465 ;
      RECT 14.285 3.465 16.555 3.755 ;
      RECT 13.505 4.440 13.665 4.545 ;
      RECT 13.505 1.640 13.665 1.745 ;
      RECT 13.440 1.745 13.730 2.035 ;
      RECT 13.505 2.035 13.665 3.140 ;
      RECT 14.015 1.640 14.175 1.745 ;
      RECT 13.950 1.745 14.240 2.035 ;
      RECT 14.015 2.035 14.175 3.140 ;
      RECT 25.090 1.180 45.890 1.540 ;
      RECT 45.010 8.740 45.270 10.520 ;
      RECT 26.300 10.100 26.560 11.880 ;
      RECT 44.570 19.620 44.830 19.720 ;
      RECT 44.570 11.100 44.830 11.200 ;
      RECT 44.570 11.200 45.270 11.460 ;
      RECT 44.570 11.460 44.830 11.560 ;
      RECT 44.570 13.140 44.830 13.240 ;
      RECT 45.010 11.460 45.270 13.240 ;
      RECT 44.570 13.240 45.270 13.500 ;
      RECT 44.570 13.500 44.830 13.600 ;
      RECT 44.570 14.500 44.830 15.640 ;
      RECT 44.570 13.820 44.830 13.920 ;
      RECT 44.570 13.920 45.270 14.180 ;
      RECT 44.570 14.180 44.830 14.280 ;
      RECT 44.570 15.860 44.830 15.960 ;
      RECT 45.010 14.180 45.270 15.960 ;
      RECT 44.570 15.960 45.270 16.220 ;
      RECT 44.570 16.220 44.830 16.320 ;
      RECT 44.570 10.420 44.830 10.520 ;
      RECT 44.570 19.260 44.830 19.360 ;
      RECT 44.570 10.520 45.270 10.780 ;
      RECT 44.570 10.780 44.830 10.880 ;
      RECT 44.570 19.360 45.270 19.620 ;
      RECT 44.570 17.220 44.830 18.360 ;
      RECT 44.570 16.540 44.830 16.640 ;
      RECT 44.570 16.640 45.270 16.900 ;
      RECT 44.570 16.900 44.830 17.000 ;
      RECT 44.570 18.580 44.830 18.680 ;
      RECT 45.010 16.900 45.270 18.680 ;
      RECT 44.570 18.680 45.270 18.940 ;
      RECT 44.570 18.940 44.830 19.040 ;
      RECT 44.570 11.780 44.830 12.920 ;
      RECT 26.740 14.860 27.000 14.960 ;
      RECT 26.740 17.900 27.000 18.000 ;
      RECT 26.740 10.420 27.000 11.560 ;
      RECT 26.300 18.000 27.000 18.260 ;
      RECT 26.740 11.780 27.000 11.880 ;
      RECT 26.300 11.880 27.000 12.140 ;
      RECT 26.740 12.140 27.000 12.240 ;
      RECT 26.740 15.180 27.000 15.280 ;
      RECT 26.300 15.280 27.000 15.540 ;
      RECT 26.740 15.540 27.000 15.640 ;
      RECT 26.300 15.540 26.560 17.320 ;
      RECT 26.740 17.220 27.000 17.320 ;
      RECT 26.300 17.320 27.000 17.580 ;
      RECT 26.740 17.580 27.000 17.680 ;
      RECT 26.740 18.260 27.000 18.360 ;
      RECT 26.740 13.140 27.000 14.280 ;
      RECT 26.740 12.460 27.000 12.560 ;
      RECT 26.300 12.560 27.000 12.820 ;
      RECT 26.740 12.820 27.000 12.920 ;
      RECT 26.300 12.820 26.560 14.600 ;
      RECT 26.740 15.860 27.000 17.000 ;
      RECT 26.740 14.500 27.000 14.600 ;
      RECT 26.740 18.580 27.000 19.720 ;
      RECT 26.300 14.600 27.000 14.860 ;
      RECT 26.740 2.260 27.000 2.360 ;
      RECT 26.740 7.700 27.000 8.840 ;
      RECT 26.740 9.740 27.000 9.840 ;
      RECT 26.300 9.840 27.000 10.100 ;
      RECT 26.740 10.100 27.000 10.200 ;
      RECT 25.090 2.360 27.000 2.620 ;
      RECT 26.740 2.620 27.000 2.720 ;
      RECT 25.090 1.540 25.450 2.360 ;
      RECT 26.195 3.025 26.485 3.040 ;
      RECT 26.740 2.940 27.000 3.040 ;
      RECT 26.195 3.040 27.000 3.300 ;
      RECT 26.195 3.300 26.485 3.315 ;
      RECT 26.740 3.300 27.000 3.400 ;
      RECT 25.695 3.705 25.985 3.720 ;
      RECT 26.740 3.620 27.000 3.720 ;
      RECT 25.695 3.720 27.000 3.980 ;
      RECT 26.740 7.020 27.000 7.120 ;
      RECT 26.300 7.120 27.000 7.380 ;
      RECT 26.740 7.380 27.000 7.480 ;
      RECT 26.300 7.380 26.560 9.160 ;
      RECT 26.740 9.060 27.000 9.160 ;
      RECT 26.300 9.160 27.000 9.420 ;
      RECT 26.740 9.420 27.000 9.520 ;
      RECT 25.695 3.980 25.985 3.995 ;
      RECT 26.740 3.980 27.000 4.080 ;
      RECT 26.740 4.300 27.000 4.400 ;
      RECT 26.300 4.400 27.000 4.660 ;
      RECT 26.740 4.660 27.000 4.760 ;
      RECT 26.300 4.660 26.560 6.440 ;
      RECT 26.740 6.340 27.000 6.440 ;
      RECT 26.300 6.440 27.000 6.700 ;
      RECT 26.740 6.700 27.000 6.800 ;
      RECT 26.740 4.980 27.000 6.120 ;
      RECT 44.570 3.300 44.830 3.400 ;
      RECT 44.570 4.980 44.830 5.080 ;
      RECT 45.010 3.300 45.270 5.080 ;
      RECT 44.570 5.080 45.270 5.340 ;
      RECT 44.570 5.340 44.830 5.440 ;
      RECT 44.570 9.060 44.830 10.200 ;
      RECT 44.570 8.380 44.830 8.480 ;
      RECT 44.570 6.340 44.830 7.480 ;
      RECT 44.570 5.660 44.830 5.760 ;
      RECT 44.570 5.760 45.270 6.020 ;
      RECT 44.570 6.020 44.830 6.120 ;
      RECT 44.570 7.700 44.830 7.800 ;
      RECT 45.010 6.020 45.270 7.800 ;
      RECT 44.570 7.800 45.270 8.060 ;
      RECT 44.570 8.060 44.830 8.160 ;
      RECT 44.570 8.480 45.270 8.740 ;
      RECT 44.570 8.740 44.830 8.840 ;
      RECT 44.570 2.360 45.890 2.620 ;
      RECT 45.530 1.540 45.890 2.360 ;
      RECT 44.570 2.620 44.830 2.720 ;
      RECT 44.570 2.260 44.830 2.360 ;
      RECT 44.570 3.620 44.830 4.760 ;
      RECT 44.570 2.940 44.830 3.040 ;
      RECT 44.570 3.040 45.270 3.300 ;
    LAYER Metal2 ;
      RECT 17.295 0.715 21.305 1.005 ;
      RECT 4.135 1.745 21.305 2.035 ;
      RECT 4.135 2.245 20.805 2.535 ;
      RECT 4.135 2.745 21.805 3.035 ;
      RECT 4.135 3.465 24.305 3.755 ;
      RECT 24.015 0.355 26.485 0.645 ;
      RECT 26.195 0.645 26.485 3.315 ;
      RECT 25.695 0.645 25.985 3.995 ;
      RECT 4.135 4.545 19.910 4.835 ;
      RECT 4.135 5.045 19.910 5.335 ;
      RECT 4.135 5.545 19.910 5.835 ;
      RECT 4.135 6.265 19.910 6.555 ;
      RECT 21.015 7.945 25.415 8.235 ;
      RECT 19.440 9.055 21.305 9.345 ;
      RECT 6.280 10.085 21.305 10.375 ;
      RECT 6.280 10.585 23.805 10.875 ;
      RECT 6.280 11.085 23.305 11.375 ;
      RECT 6.280 11.805 21.805 12.095 ;
      RECT 19.440 14.595 21.305 14.885 ;
      RECT 0.500 15.625 21.305 15.915 ;
      RECT 0.500 16.125 22.805 16.415 ;
      RECT 0.500 17.345 23.805 17.635 ;
      RECT 19.310 20.265 22.305 20.555 ;
      RECT 6.270 21.195 22.305 21.485 ;
      RECT 6.270 21.695 22.805 21.985 ;
      RECT 6.270 22.195 23.305 22.485 ;
      RECT 6.270 23.415 23.305 23.705 ;
      RECT 25.695 23.425 25.985 26.775 ;
      RECT 21.515 26.775 25.985 27.065 ;
      RECT 26.195 24.105 26.485 27.275 ;
      RECT 20.515 27.275 26.485 27.565 ;
      RECT 14.875 29.825 15.165 30.335 ;
      RECT 18.340 30.995 18.630 31.505 ;
      RECT 24.765 30.995 25.055 31.505 ;
      RECT 30.245 29.935 35.325 30.225 ;
      RECT 35.035 30.225 35.325 31.395 ;
      RECT 30.245 30.225 30.535 31.505 ;
      RECT 12.165 32.035 40.860 32.325 ;
      RECT 13.060 32.535 20.960 32.825 ;
      RECT 34.340 32.535 41.755 32.825 ;
      RECT 13.060 33.035 26.440 33.325 ;
      RECT 28.860 32.535 31.920 32.825 ;
      RECT 30.245 32.825 30.535 36.755 ;
      RECT 11.665 36.755 40.860 37.045 ;
    LAYER Metal3 ;
      RECT 24.015 0.355 24.305 0.645 ;
      RECT 24.060 0.645 24.260 3.465 ;
      RECT 24.015 3.465 24.305 3.755 ;
      RECT 18.120 1.745 18.410 4.835 ;
      RECT 18.620 2.245 18.910 5.335 ;
      RECT 19.120 2.745 19.410 5.835 ;
      RECT 19.620 3.465 19.910 6.555 ;
      RECT 22.515 16.125 22.805 16.415 ;
      RECT 22.560 16.415 22.760 19.955 ;
      RECT 22.515 19.955 22.805 20.245 ;
      RECT 22.560 20.245 22.760 21.695 ;
      RECT 22.515 21.695 22.805 21.985 ;
      RECT 23.015 11.085 23.305 11.375 ;
      RECT 23.060 11.375 23.260 22.195 ;
      RECT 23.015 22.195 23.305 22.485 ;
      RECT 23.060 22.485 23.260 23.415 ;
      RECT 23.015 23.415 23.305 23.705 ;
      RECT 23.515 10.585 23.805 10.875 ;
      RECT 23.560 10.875 23.760 17.345 ;
      RECT 23.515 17.345 23.805 17.635 ;
      RECT 23.560 17.635 23.760 24.885 ;
      RECT 23.515 24.885 23.805 25.175 ;
      RECT 22.015 20.265 22.305 20.555 ;
      RECT 22.060 20.555 22.260 21.195 ;
      RECT 22.015 21.195 22.305 21.485 ;
      RECT 22.060 21.485 22.260 25.485 ;
      RECT 22.015 25.485 22.305 25.775 ;
      RECT 21.015 0.715 21.305 1.005 ;
      RECT 21.060 1.005 21.260 1.745 ;
      RECT 21.015 1.745 21.305 2.035 ;
      RECT 21.060 2.035 21.260 7.945 ;
      RECT 21.015 7.945 21.305 8.235 ;
      RECT 21.060 8.235 21.260 9.055 ;
      RECT 21.015 9.055 21.305 9.345 ;
      RECT 21.060 9.345 21.260 10.085 ;
      RECT 21.015 10.085 21.305 10.375 ;
      RECT 21.060 10.375 21.260 14.595 ;
      RECT 21.015 14.595 21.305 14.885 ;
      RECT 21.060 14.885 21.260 15.625 ;
      RECT 21.015 15.625 21.305 15.915 ;
      RECT 21.060 15.915 21.260 26.085 ;
      RECT 21.015 26.085 21.305 26.375 ;
      RECT 14.875 26.085 15.165 26.375 ;
      RECT 14.920 26.375 15.120 29.935 ;
      RECT 14.875 29.935 15.165 30.225 ;
      RECT 12.165 25.485 12.455 25.775 ;
      RECT 12.210 25.775 12.410 32.035 ;
      RECT 12.165 32.035 12.455 32.325 ;
      RECT 20.515 2.245 20.805 2.535 ;
      RECT 20.560 2.535 20.760 24.285 ;
      RECT 20.515 24.285 20.805 24.575 ;
      RECT 20.560 24.575 20.760 27.275 ;
      RECT 20.515 27.275 20.805 27.565 ;
      RECT 20.560 27.565 20.760 32.535 ;
      RECT 20.515 32.535 20.805 32.825 ;
      RECT 41.465 24.885 41.755 25.175 ;
      RECT 41.510 25.175 41.710 32.535 ;
      RECT 41.465 32.535 41.755 32.825 ;
      RECT 21.515 2.745 21.805 3.035 ;
      RECT 21.560 3.035 21.760 11.805 ;
      RECT 21.515 11.805 21.805 12.095 ;
      RECT 21.560 12.095 21.760 26.775 ;
      RECT 21.515 26.775 21.805 27.065 ;
      RECT 21.560 27.065 21.760 33.035 ;
      RECT 21.515 33.035 21.805 33.325 ;
      RECT 11.665 36.755 11.955 37.045 ;
      RECT 11.710 37.045 11.910 39.620 ;
      RECT 18.340 31.105 18.630 31.395 ;
      RECT 18.385 31.395 18.585 39.620 ;
      RECT 24.765 31.105 25.055 31.395 ;
      RECT 24.810 31.395 25.010 39.620 ;
      RECT 30.245 31.105 30.535 31.395 ;
      RECT 30.290 31.395 30.490 39.620 ;
    LAYER Metal4 ;
      RECT 0.580 19.950 25.150 20.250 ;
      RECT 0.670 24.280 20.810 24.580 ;
      RECT 23.510 24.880 49.330 25.180 ;
      RECT 0.580 25.480 22.310 25.780 ;
      RECT 0.580 26.080 21.310 26.380 ;
    LAYER Metal5 ;
      RECT 3.780 19.980 5.780 20.220 ;
      RECT 10.520 19.980 12.520 20.220 ;
      RECT 17.260 19.980 19.260 20.220 ;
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
      RECT 24.000 19.980 26.000 20.220 ;
      RECT 30.740 19.980 32.740 20.220 ;
      RECT 37.480 19.980 39.480 20.220 ;
      RECT 44.220 19.980 46.220 20.220 ;
      RECT 21.750 20.220 28.250 22.470 ;
      RECT 21.750 22.470 48.470 24.470 ;
      RECT 21.750 24.470 28.250 26.720 ;
      RECT 24.000 26.720 26.000 26.960 ;
      RECT 21.750 26.960 28.250 29.210 ;
      RECT 15.010 29.210 48.470 31.210 ;
      RECT 21.750 31.210 28.250 33.460 ;
      RECT 24.000 33.460 26.000 33.700 ;
      RECT 21.750 33.700 28.250 35.950 ;
      RECT 15.010 35.950 48.470 37.950 ;
      RECT 21.750 37.950 28.250 40.200 ;
      RECT 30.740 26.720 32.740 26.960 ;
      RECT 37.480 26.720 39.480 26.960 ;
      RECT 44.220 26.720 46.220 26.960 ;
      RECT 41.970 20.220 48.470 22.470 ;
      RECT 28.490 26.960 34.990 29.210 ;
      RECT 35.230 26.960 41.730 29.210 ;
      RECT 41.970 26.960 48.470 29.210 ;
      RECT 48.870 23.160 49.490 25.340 ;
      RECT 28.490 20.220 34.990 22.470 ;
      RECT 28.490 31.210 34.990 33.460 ;
      RECT 35.230 31.210 41.730 33.460 ;
      RECT 41.970 31.210 48.470 33.460 ;
      RECT 28.490 24.470 34.990 26.720 ;
      RECT 30.740 33.460 32.740 33.700 ;
      RECT 37.480 33.460 39.480 33.700 ;
      RECT 44.220 33.460 46.220 33.700 ;
      RECT 35.230 24.470 41.730 26.720 ;
      RECT 28.490 33.700 34.990 35.950 ;
      RECT 35.230 33.700 41.730 35.950 ;
      RECT 41.970 33.700 48.470 35.950 ;
      RECT 41.970 24.470 48.470 26.720 ;
      RECT 35.230 20.220 41.730 22.470 ;
      RECT 28.490 37.950 34.990 40.200 ;
      RECT 35.230 37.950 41.730 40.200 ;
      RECT 41.970 37.950 48.470 40.200 ;
      RECT 15.010 26.960 21.510 29.210 ;
      RECT 8.270 24.470 14.770 26.720 ;
      RECT 15.010 24.470 21.510 26.720 ;
      RECT 3.780 26.720 5.780 26.960 ;
      RECT 10.520 26.720 12.520 26.960 ;
      RECT 1.530 26.960 8.030 29.210 ;
      RECT 15.010 31.210 21.510 33.460 ;
      RECT 8.270 26.960 14.770 29.210 ;
      RECT 1.530 29.210 14.770 31.210 ;
      RECT 1.530 31.210 8.030 33.460 ;
      RECT 8.270 31.210 14.770 33.460 ;
      RECT 17.260 33.460 19.260 33.700 ;
      RECT 3.780 33.460 5.780 33.700 ;
      RECT 10.520 33.460 12.520 33.700 ;
      RECT 1.530 33.700 8.030 35.950 ;
      RECT 8.270 33.700 14.770 35.950 ;
      RECT 15.010 33.700 21.510 35.950 ;
      RECT 1.530 35.950 14.770 37.950 ;
      RECT 1.530 37.950 8.030 40.200 ;
      RECT 8.270 37.950 14.770 40.200 ;
      RECT 0.510 23.160 1.130 24.740 ;
      RECT 1.530 20.220 8.030 22.470 ;
      RECT 15.010 37.950 21.510 40.200 ;
      RECT 8.270 20.220 14.770 22.470 ;
      RECT 15.010 20.220 21.510 22.470 ;
      RECT 1.530 22.470 21.510 24.470 ;
      RECT 1.530 24.470 8.030 26.720 ;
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
      RECT 17.260 13.240 19.260 13.480 ;
      RECT 1.530 13.480 8.030 15.730 ;
      RECT 8.270 13.480 14.770 15.730 ;
      RECT 15.010 13.480 21.510 15.730 ;
      RECT 1.530 15.730 21.510 17.730 ;
      RECT 1.530 17.730 8.030 19.980 ;
      RECT 30.740 6.500 32.740 6.740 ;
      RECT 28.490 17.730 34.990 19.980 ;
      RECT 35.230 17.730 41.730 19.980 ;
      RECT 41.970 17.730 48.470 19.980 ;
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
    LAYER TopMetal1 ;
      RECT 3.780 19.250 5.780 20.950 ;
      RECT 10.520 19.250 12.520 20.950 ;
      RECT 17.260 19.250 19.260 20.950 ;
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
      RECT 24.000 19.250 26.000 20.950 ;
      RECT 30.740 19.250 32.740 20.950 ;
      RECT 37.480 19.250 39.480 20.950 ;
      RECT 44.220 19.250 46.220 20.950 ;
      RECT 22.480 20.950 27.520 22.470 ;
      RECT 22.480 22.470 47.740 22.650 ;
      RECT 22.480 22.650 50.000 24.290 ;
      RECT 22.480 24.290 47.740 24.470 ;
      RECT 22.480 24.470 27.520 25.990 ;
      RECT 24.000 25.990 26.000 27.690 ;
      RECT 22.480 27.690 27.520 29.210 ;
      RECT 15.740 29.210 47.740 31.210 ;
      RECT 22.480 31.210 27.520 32.730 ;
      RECT 24.000 32.730 26.000 34.430 ;
      RECT 22.480 34.430 27.520 35.950 ;
      RECT 15.740 35.950 47.740 37.950 ;
      RECT 22.480 37.950 27.520 39.470 ;
      RECT 37.480 25.990 39.480 27.690 ;
      RECT 44.220 25.990 46.220 27.690 ;
      RECT 42.700 20.950 47.740 22.470 ;
      RECT 29.220 27.690 34.260 29.210 ;
      RECT 35.960 27.690 41.000 29.210 ;
      RECT 42.700 27.690 47.740 29.210 ;
      RECT 29.220 20.950 34.260 22.470 ;
      RECT 29.220 24.470 34.260 25.990 ;
      RECT 29.220 31.210 34.260 32.730 ;
      RECT 35.960 31.210 41.000 32.730 ;
      RECT 42.700 31.210 47.740 32.730 ;
      RECT 35.960 24.470 41.000 25.990 ;
      RECT 30.740 32.730 32.740 34.430 ;
      RECT 37.480 32.730 39.480 34.430 ;
      RECT 44.220 32.730 46.220 34.430 ;
      RECT 42.700 24.470 47.740 25.990 ;
      RECT 29.220 34.430 34.260 35.950 ;
      RECT 35.960 34.430 41.000 35.950 ;
      RECT 42.700 34.430 47.740 35.950 ;
      RECT 35.960 20.950 41.000 22.470 ;
      RECT 30.740 25.990 32.740 27.690 ;
      RECT 29.220 37.950 34.260 39.470 ;
      RECT 35.960 37.950 41.000 39.470 ;
      RECT 42.700 37.950 47.740 39.470 ;
      RECT 2.260 24.470 7.300 25.990 ;
      RECT 15.740 27.690 20.780 29.210 ;
      RECT 9.000 24.470 14.040 25.990 ;
      RECT 15.740 24.470 20.780 25.990 ;
      RECT 3.780 25.990 5.780 27.690 ;
      RECT 10.520 25.990 12.520 27.690 ;
      RECT 2.260 27.690 7.300 29.210 ;
      RECT 15.740 31.210 20.780 32.730 ;
      RECT 9.000 27.690 14.040 29.210 ;
      RECT 2.260 29.210 14.040 31.210 ;
      RECT 2.260 31.210 7.300 32.730 ;
      RECT 9.000 31.210 14.040 32.730 ;
      RECT 17.260 32.730 19.260 34.430 ;
      RECT 3.780 32.730 5.780 34.430 ;
      RECT 10.520 32.730 12.520 34.430 ;
      RECT 2.260 34.430 7.300 35.950 ;
      RECT 9.000 34.430 14.040 35.950 ;
      RECT 15.740 34.430 20.780 35.950 ;
      RECT 2.260 35.950 14.040 37.950 ;
      RECT 2.260 37.950 7.300 39.470 ;
      RECT 9.000 37.950 14.040 39.470 ;
      RECT 2.260 20.950 7.300 22.470 ;
      RECT 9.000 20.950 14.040 22.470 ;
      RECT 15.740 37.950 20.780 39.470 ;
      RECT 15.740 20.950 20.780 22.470 ;
      RECT 2.260 22.470 20.780 22.650 ;
      RECT 0.000 22.650 20.780 24.290 ;
      RECT 2.260 24.290 20.780 24.470 ;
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
      RECT 2.260 15.730 20.780 17.730 ;
      RECT 2.260 17.730 7.300 19.250 ;
      RECT 9.000 17.730 14.040 19.250 ;
      RECT 15.740 17.730 20.780 19.250 ;
      RECT 2.260 0.730 7.300 2.250 ;
      RECT 9.000 0.730 14.040 2.250 ;
      RECT 35.960 17.730 41.000 19.250 ;
      RECT 42.700 17.730 47.740 19.250 ;
      RECT 37.480 5.770 39.480 7.470 ;
      RECT 44.220 5.770 46.220 7.470 ;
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
  END
END ota3

END LIBRARY
