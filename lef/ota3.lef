# written by python -m elect build
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ota3
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ota3 0 0 ;
  SIZE 51.100 BY 42.605 ;
  PIN INP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 18.385 42.025 18.585 42.605 ;
    END
  END INP
  PIN INN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 24.810 42.025 25.010 42.605 ;
    END
  END INN
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 17.835 0.580 18.135 ;
    END
  END OUT
  PIN VCM
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 30.290 42.025 30.490 42.605 ;
    END
  END VCM
  PIN IB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.710 42.025 11.910 42.605 ;
    END
  END IB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 29.170 0.580 29.470 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 29.770 0.580 30.070 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 45.010 19.620 45.270 21.400 ;
      RECT 6.585 21.195 6.875 21.485 ;
      RECT 8.540 21.090 8.700 21.695 ;
      RECT 9.855 21.195 10.145 21.485 ;
      RECT 10.430 21.090 10.590 21.695 ;
      RECT 11.745 21.195 12.035 21.485 ;
      RECT 12.320 21.090 12.480 22.195 ;
      RECT 13.635 21.195 13.925 21.485 ;
      RECT 14.210 21.090 14.370 21.695 ;
      RECT 15.525 21.195 15.815 21.485 ;
      RECT 16.100 21.090 16.260 21.695 ;
      RECT 17.415 21.195 17.705 21.485 ;
      RECT 17.925 21.195 18.215 21.485 ;
      RECT 26.300 20.980 26.560 22.760 ;
      RECT 7.965 21.195 8.255 21.485 ;
      RECT 19.305 21.195 19.595 21.485 ;
      RECT 25.090 2.620 25.450 24.800 ;
      RECT 45.530 2.620 45.890 24.800 ;
      RECT 14.840 32.400 39.080 32.760 ;
      RECT 14.840 39.815 39.080 40.175 ;
      RECT 13.300 30.860 40.620 31.220 ;
      RECT 13.300 41.355 40.620 41.715 ;
      RECT 44.570 21.300 44.830 21.400 ;
      RECT 26.740 24.700 27.000 24.800 ;
      RECT 44.570 24.700 44.830 24.800 ;
      RECT 26.740 22.660 27.000 22.760 ;
      RECT 25.090 24.800 27.000 25.060 ;
      RECT 44.570 24.800 45.890 25.060 ;
      RECT 26.740 25.060 27.000 25.160 ;
      RECT 44.570 25.060 44.830 25.160 ;
      RECT 25.090 25.060 25.450 25.880 ;
      RECT 45.530 25.060 45.890 25.880 ;
      RECT 25.090 25.880 45.890 26.240 ;
      RECT 26.300 22.760 27.000 23.020 ;
      RECT 27.470 32.760 27.830 39.815 ;
      RECT 32.950 32.760 33.310 39.815 ;
      RECT 38.720 32.760 39.080 39.815 ;
      RECT 26.740 23.020 27.000 23.120 ;
      RECT 44.570 21.400 45.270 21.660 ;
      RECT 40.260 31.220 40.620 41.355 ;
      RECT 44.570 21.660 44.830 21.760 ;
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
      RECT 23.380 33.570 26.440 33.930 ;
      RECT 28.860 33.570 31.920 33.930 ;
      RECT 23.450 34.430 23.610 34.535 ;
      RECT 23.385 34.535 23.675 34.825 ;
      RECT 23.450 34.825 23.610 38.930 ;
      RECT 24.830 34.430 24.990 35.535 ;
      RECT 24.765 35.535 25.055 35.825 ;
      RECT 24.830 35.825 24.990 38.930 ;
      RECT 26.210 34.430 26.370 34.535 ;
      RECT 26.145 34.535 26.435 34.825 ;
      RECT 26.210 34.825 26.370 38.930 ;
      RECT 28.930 34.430 29.090 34.535 ;
      RECT 28.865 34.535 29.155 34.825 ;
      RECT 28.930 34.825 29.090 38.930 ;
      RECT 30.310 34.430 30.470 35.035 ;
      RECT 30.245 35.035 30.535 35.325 ;
      RECT 30.310 35.325 30.470 38.930 ;
      RECT 31.690 34.430 31.850 34.535 ;
      RECT 31.625 34.535 31.915 34.825 ;
      RECT 31.690 34.825 31.850 38.930 ;
      RECT 34.410 34.430 34.570 34.535 ;
      RECT 34.345 34.535 34.635 34.825 ;
      RECT 34.410 34.825 34.570 38.930 ;
      RECT 35.790 34.430 35.950 35.035 ;
      RECT 35.725 35.035 36.015 35.325 ;
      RECT 35.790 35.325 35.950 38.930 ;
      RECT 23.720 39.255 26.100 39.545 ;
      RECT 29.200 39.255 31.580 39.545 ;
      RECT 34.680 39.255 35.680 39.545 ;
      RECT 34.340 33.570 37.910 33.930 ;
      RECT 36.300 33.930 36.460 38.930 ;
      RECT 37.680 33.930 37.840 39.255 ;
      RECT 36.570 39.255 37.840 39.545 ;
      RECT 25.695 23.425 25.985 23.440 ;
      RECT 26.740 23.340 27.000 23.440 ;
      RECT 25.695 23.440 27.000 23.700 ;
      RECT 25.695 23.700 25.985 23.715 ;
      RECT 26.740 23.700 27.000 23.800 ;
      RECT 44.570 22.660 44.830 23.800 ;
      RECT 10.365 21.695 10.655 21.985 ;
      RECT 15.590 21.485 15.750 23.090 ;
      RECT 10.430 21.985 10.590 23.090 ;
      RECT 16.035 21.695 16.325 21.985 ;
      RECT 16.100 21.985 16.260 23.090 ;
      RECT 8.540 21.985 8.700 23.090 ;
      RECT 17.480 21.485 17.640 23.090 ;
      RECT 11.810 21.485 11.970 23.090 ;
      RECT 17.990 21.485 18.150 23.090 ;
      RECT 6.650 21.485 6.810 23.090 ;
      RECT 14.840 32.760 15.200 39.815 ;
      RECT 21.990 32.760 22.350 39.815 ;
      RECT 12.255 22.195 12.545 22.485 ;
      RECT 12.320 22.485 12.480 23.090 ;
      RECT 9.920 21.485 10.080 23.090 ;
      RECT 13.700 21.485 13.860 23.090 ;
      RECT 8.030 21.485 8.190 23.415 ;
      RECT 13.300 31.220 13.660 41.355 ;
      RECT 6.920 23.415 8.190 23.705 ;
      RECT 8.475 21.695 8.765 21.985 ;
      RECT 19.370 21.485 19.530 23.415 ;
      RECT 18.260 23.415 19.530 23.705 ;
      RECT 14.145 21.695 14.435 21.985 ;
      RECT 14.210 21.985 14.370 23.090 ;
      RECT 19.350 34.430 19.510 35.035 ;
      RECT 19.285 35.035 19.575 35.325 ;
      RECT 19.350 35.325 19.510 38.930 ;
      RECT 20.730 34.430 20.890 34.535 ;
      RECT 20.665 34.535 20.955 34.825 ;
      RECT 20.730 34.825 20.890 38.930 ;
      RECT 16.010 33.570 20.960 33.930 ;
      RECT 17.460 33.930 17.620 38.930 ;
      RECT 16.080 33.930 16.240 39.255 ;
      RECT 16.080 39.255 17.350 39.545 ;
      RECT 18.240 39.255 20.620 39.545 ;
      RECT 14.480 23.415 15.480 23.705 ;
      RECT 16.370 23.415 17.370 23.705 ;
      RECT 8.810 23.415 9.810 23.705 ;
      RECT 10.700 23.415 11.700 23.705 ;
      RECT 12.590 23.415 13.590 23.705 ;
      RECT 17.970 34.430 18.130 34.535 ;
      RECT 17.905 34.535 18.195 34.825 ;
      RECT 17.970 34.825 18.130 38.930 ;
      RECT 11.395 3.465 13.395 3.755 ;
      RECT 11.395 6.265 13.395 6.555 ;
      RECT 4.315 0.680 17.585 1.040 ;
      RECT 4.315 6.800 17.585 7.160 ;
      RECT 7.490 10.375 7.650 11.480 ;
      RECT 9.870 10.375 10.030 11.480 ;
      RECT 10.380 9.980 10.540 11.085 ;
      RECT 12.760 10.375 12.920 11.480 ;
      RECT 13.270 10.875 13.430 11.480 ;
      RECT 15.650 10.375 15.810 11.480 ;
      RECT 16.160 10.375 16.320 11.480 ;
      RECT 18.540 10.375 18.700 11.480 ;
      RECT 7.760 11.805 18.430 12.095 ;
      RECT 6.460 9.020 19.730 9.380 ;
      RECT 6.460 9.380 6.820 12.340 ;
      RECT 19.370 9.380 19.730 12.340 ;
      RECT 6.460 12.340 19.730 12.700 ;
      RECT 1.980 17.345 18.430 17.635 ;
      RECT 0.680 14.560 19.730 14.920 ;
      RECT 0.680 17.880 19.730 18.240 ;
      RECT 6.580 20.230 19.600 20.590 ;
      RECT 19.370 21.090 19.530 21.195 ;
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
      RECT 15.590 21.090 15.750 21.195 ;
      RECT 17.480 21.090 17.640 21.195 ;
      RECT 19.370 14.920 19.730 17.880 ;
      RECT 17.990 21.090 18.150 21.195 ;
      RECT 13.700 21.090 13.860 21.195 ;
      RECT 7.490 16.415 7.650 17.020 ;
      RECT 9.870 15.520 10.030 15.625 ;
      RECT 9.805 15.625 10.095 15.915 ;
      RECT 9.870 15.915 10.030 17.020 ;
      RECT 10.380 15.520 10.540 16.125 ;
      RECT 10.315 16.125 10.605 16.415 ;
      RECT 10.380 16.415 10.540 17.020 ;
      RECT 10.315 11.085 10.605 11.375 ;
      RECT 10.380 11.375 10.540 11.480 ;
      RECT 11.810 21.090 11.970 21.195 ;
      RECT 9.920 21.090 10.080 21.195 ;
      RECT 6.650 21.090 6.810 21.195 ;
      RECT 8.030 21.090 8.190 21.195 ;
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
      RECT 0.680 14.920 1.040 17.880 ;
      RECT 6.980 15.915 7.140 17.020 ;
      RECT 7.490 15.520 7.650 16.125 ;
      RECT 7.425 16.125 7.715 16.415 ;
      RECT 8.505 6.265 10.505 6.555 ;
      RECT 10.550 1.745 10.840 2.035 ;
      RECT 10.615 2.035 10.775 3.140 ;
      RECT 4.315 1.040 4.675 6.800 ;
      RECT 11.125 1.640 11.285 2.245 ;
      RECT 7.490 9.980 7.650 10.085 ;
      RECT 7.425 10.085 7.715 10.375 ;
      RECT 11.060 2.245 11.350 2.535 ;
      RECT 9.870 9.980 10.030 10.085 ;
      RECT 9.805 10.085 10.095 10.375 ;
      RECT 11.125 2.535 11.285 3.140 ;
      RECT 7.725 1.640 7.885 1.745 ;
      RECT 7.660 1.745 7.950 2.035 ;
      RECT 7.725 2.035 7.885 3.465 ;
      RECT 5.615 3.465 7.885 3.755 ;
      RECT 8.505 3.465 10.505 3.755 ;
      RECT 10.615 1.640 10.775 1.745 ;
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
      RECT 7.725 4.440 7.885 4.545 ;
      RECT 7.660 4.545 7.950 4.835 ;
      RECT 7.725 4.835 7.885 6.265 ;
      RECT 5.615 6.265 7.885 6.555 ;
      RECT 5.345 1.640 5.505 1.745 ;
      RECT 5.280 1.745 5.570 2.035 ;
      RECT 5.345 2.035 5.505 3.140 ;
      RECT 8.235 1.640 8.395 2.745 ;
      RECT 8.170 2.745 8.460 3.035 ;
      RECT 8.235 3.035 8.395 3.140 ;
      RECT 15.650 9.980 15.810 10.085 ;
      RECT 15.585 10.085 15.875 10.375 ;
      RECT 16.395 1.640 16.555 1.745 ;
      RECT 16.160 9.980 16.320 10.085 ;
      RECT 16.095 10.085 16.385 10.375 ;
      RECT 16.330 1.745 16.620 2.035 ;
      RECT 18.540 9.980 18.700 10.085 ;
      RECT 18.475 10.085 18.765 10.375 ;
      RECT 16.395 4.440 16.555 4.545 ;
      RECT 16.330 4.545 16.620 4.835 ;
      RECT 16.395 4.835 16.555 6.265 ;
      RECT 14.285 6.265 16.555 6.555 ;
      RECT 16.395 2.035 16.555 3.465 ;
      RECT 14.285 3.465 16.555 3.755 ;
      RECT 17.225 1.040 17.585 6.800 ;
      RECT 13.505 1.640 13.665 1.745 ;
      RECT 13.440 1.745 13.730 2.035 ;
      RECT 13.505 4.440 13.665 4.545 ;
      RECT 13.440 4.545 13.730 4.835 ;
      RECT 13.505 4.835 13.665 5.940 ;
      RECT 14.015 4.440 14.175 4.545 ;
      RECT 13.950 4.545 14.240 4.835 ;
      RECT 14.015 4.835 14.175 5.940 ;
      RECT 13.505 2.035 13.665 3.140 ;
      RECT 14.015 1.640 14.175 1.745 ;
      RECT 12.760 9.980 12.920 10.085 ;
      RECT 12.695 10.085 12.985 10.375 ;
      RECT 13.950 1.745 14.240 2.035 ;
      RECT 13.270 9.980 13.430 10.585 ;
      RECT 13.205 10.585 13.495 10.875 ;
      RECT 14.015 2.035 14.175 3.140 ;
      RECT 25.090 1.180 45.890 1.540 ;
      RECT 26.740 10.420 27.000 11.560 ;
      RECT 26.300 10.100 26.560 11.880 ;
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
      RECT 44.570 19.940 44.830 21.080 ;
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
      RECT 44.570 19.620 44.830 19.720 ;
      RECT 44.570 19.260 44.830 19.360 ;
      RECT 26.740 19.940 27.000 20.040 ;
      RECT 26.740 13.140 27.000 14.280 ;
      RECT 26.740 12.460 27.000 12.560 ;
      RECT 26.300 12.560 27.000 12.820 ;
      RECT 26.740 12.820 27.000 12.920 ;
      RECT 26.300 12.820 26.560 14.600 ;
      RECT 26.740 14.500 27.000 14.600 ;
      RECT 26.300 14.600 27.000 14.860 ;
      RECT 26.740 14.860 27.000 14.960 ;
      RECT 26.300 20.040 27.000 20.300 ;
      RECT 26.740 20.300 27.000 20.400 ;
      RECT 26.740 20.620 27.000 20.720 ;
      RECT 26.300 20.720 27.000 20.980 ;
      RECT 26.740 20.980 27.000 21.080 ;
      RECT 26.740 18.580 27.000 19.720 ;
      RECT 26.740 17.900 27.000 18.000 ;
      RECT 26.300 18.000 27.000 18.260 ;
      RECT 26.740 15.860 27.000 17.000 ;
      RECT 26.740 18.260 27.000 18.360 ;
      RECT 26.300 18.260 26.560 20.040 ;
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
      RECT 25.090 2.360 27.000 2.620 ;
      RECT 26.740 7.700 27.000 8.840 ;
      RECT 26.740 9.740 27.000 9.840 ;
      RECT 26.300 9.840 27.000 10.100 ;
      RECT 26.740 10.100 27.000 10.200 ;
      RECT 26.740 2.620 27.000 2.720 ;
      RECT 25.090 1.540 25.450 2.360 ;
      RECT 26.740 2.260 27.000 2.360 ;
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
      RECT 44.570 6.020 44.830 6.120 ;
      RECT 44.570 7.700 44.830 7.800 ;
      RECT 45.010 6.020 45.270 7.800 ;
      RECT 44.570 7.800 45.270 8.060 ;
      RECT 44.570 8.060 44.830 8.160 ;
      RECT 44.570 5.080 45.270 5.340 ;
      RECT 44.570 5.340 44.830 5.440 ;
      RECT 44.570 2.360 45.890 2.620 ;
      RECT 44.570 2.260 44.830 2.360 ;
      RECT 45.530 1.540 45.890 2.360 ;
      RECT 44.570 2.620 44.830 2.720 ;
      RECT 44.570 9.060 44.830 10.200 ;
      RECT 44.570 8.380 44.830 8.480 ;
      RECT 44.570 8.480 45.270 8.740 ;
      RECT 44.570 8.740 44.830 8.840 ;
      RECT 44.570 10.420 44.830 10.520 ;
      RECT 45.010 8.740 45.270 10.520 ;
      RECT 44.570 10.520 45.270 10.780 ;
      RECT 44.570 10.780 44.830 10.880 ;
      RECT 44.570 3.620 44.830 4.760 ;
      RECT 44.570 2.940 44.830 3.040 ;
      RECT 44.570 3.040 45.270 3.300 ;
      RECT 44.570 3.300 44.830 3.400 ;
      RECT 44.570 4.980 44.830 5.080 ;
      RECT 45.010 3.300 45.270 5.080 ;
      RECT 44.570 6.340 44.830 7.480 ;
      RECT 44.570 5.660 44.830 5.760 ;
      RECT 44.570 5.760 45.270 6.020 ;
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
      RECT 14.875 32.325 15.165 32.835 ;
      RECT 18.340 33.495 18.630 34.005 ;
      RECT 24.765 33.495 25.055 34.005 ;
      RECT 30.245 32.435 35.325 32.725 ;
      RECT 35.035 32.725 35.325 33.895 ;
      RECT 30.245 32.725 30.535 34.005 ;
      RECT 12.165 34.535 40.860 34.825 ;
      RECT 13.060 35.035 20.960 35.325 ;
      RECT 34.340 35.035 41.755 35.325 ;
      RECT 13.060 35.535 26.440 35.825 ;
      RECT 28.860 35.035 31.920 35.325 ;
      RECT 30.245 35.325 30.535 39.255 ;
      RECT 11.665 39.255 40.860 39.545 ;
    LAYER Metal3 ;
      RECT 24.015 0.355 24.305 0.645 ;
      RECT 24.060 0.645 24.260 3.465 ;
      RECT 24.015 3.465 24.305 3.755 ;
      RECT 18.120 1.745 18.410 4.835 ;
      RECT 18.620 2.245 18.910 5.335 ;
      RECT 19.120 2.745 19.410 5.835 ;
      RECT 19.620 3.465 19.910 6.555 ;
      RECT 22.515 16.125 22.805 16.415 ;
      RECT 22.560 16.415 22.760 17.840 ;
      RECT 22.515 17.840 22.805 18.130 ;
      RECT 22.560 18.130 22.760 21.695 ;
      RECT 22.515 21.695 22.805 21.985 ;
      RECT 23.015 11.085 23.305 11.375 ;
      RECT 23.060 11.375 23.260 22.195 ;
      RECT 23.015 22.195 23.305 22.485 ;
      RECT 23.060 22.485 23.260 23.415 ;
      RECT 23.015 23.415 23.305 23.705 ;
      RECT 23.515 10.585 23.805 10.875 ;
      RECT 23.560 10.875 23.760 17.345 ;
      RECT 23.515 17.345 23.805 17.635 ;
      RECT 23.560 17.635 23.760 28.575 ;
      RECT 23.515 28.575 23.805 28.865 ;
      RECT 22.015 20.265 22.305 20.555 ;
      RECT 22.060 20.555 22.260 21.195 ;
      RECT 22.015 21.195 22.305 21.485 ;
      RECT 22.060 21.485 22.260 29.175 ;
      RECT 22.015 29.175 22.305 29.465 ;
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
      RECT 21.060 15.915 21.260 29.775 ;
      RECT 21.015 29.775 21.305 30.065 ;
      RECT 14.875 29.775 15.165 30.065 ;
      RECT 14.920 30.065 15.120 32.435 ;
      RECT 14.875 32.435 15.165 32.725 ;
      RECT 12.165 29.175 12.455 29.465 ;
      RECT 12.210 29.465 12.410 34.535 ;
      RECT 12.165 34.535 12.455 34.825 ;
      RECT 20.515 2.245 20.805 2.535 ;
      RECT 20.560 2.535 20.760 27.275 ;
      RECT 20.515 27.275 20.805 27.565 ;
      RECT 20.560 27.565 20.760 27.975 ;
      RECT 20.515 27.975 20.805 28.265 ;
      RECT 20.560 28.265 20.760 35.035 ;
      RECT 20.515 35.035 20.805 35.325 ;
      RECT 41.465 28.575 41.755 28.865 ;
      RECT 41.510 28.865 41.710 35.035 ;
      RECT 41.465 35.035 41.755 35.325 ;
      RECT 21.515 2.745 21.805 3.035 ;
      RECT 21.560 3.035 21.760 11.805 ;
      RECT 21.515 11.805 21.805 12.095 ;
      RECT 21.560 12.095 21.760 26.775 ;
      RECT 21.515 26.775 21.805 27.065 ;
      RECT 21.560 27.065 21.760 35.535 ;
      RECT 21.515 35.535 21.805 35.825 ;
      RECT 11.665 39.255 11.955 39.545 ;
      RECT 11.710 39.545 11.910 42.025 ;
      RECT 18.340 33.605 18.630 33.895 ;
      RECT 18.385 33.895 18.585 42.025 ;
      RECT 24.765 33.605 25.055 33.895 ;
      RECT 24.810 33.895 25.010 42.025 ;
      RECT 30.245 33.605 30.535 33.895 ;
      RECT 30.290 33.895 30.490 42.025 ;
    LAYER Metal4 ;
      RECT 0.580 17.835 22.810 18.135 ;
      RECT 0.670 27.970 20.810 28.270 ;
      RECT 23.510 28.570 50.430 28.870 ;
      RECT 0.580 29.170 22.310 29.470 ;
      RECT 0.580 29.770 21.310 30.070 ;
    LAYER Metal5 ;
      RECT 1.530 20.000 19.395 22.000 ;
      RECT 19.635 1.895 43.535 3.895 ;
      RECT 19.635 7.930 49.570 9.930 ;
      RECT 19.635 13.965 49.570 15.965 ;
      RECT 19.635 20.000 49.570 22.000 ;
      RECT 19.635 26.035 49.570 28.035 ;
      RECT 19.635 32.070 49.570 34.070 ;
      RECT 19.635 38.105 49.570 40.105 ;
      RECT 37.740 22.000 43.535 23.900 ;
      RECT 43.775 22.000 49.570 23.900 ;
      RECT 27.565 23.900 29.565 24.140 ;
      RECT 33.600 23.900 35.600 24.140 ;
      RECT 39.635 23.900 41.635 24.140 ;
      RECT 45.670 23.900 47.670 24.140 ;
      RECT 25.670 24.140 31.465 26.035 ;
      RECT 31.705 24.140 37.500 26.035 ;
      RECT 37.740 24.140 43.535 26.035 ;
      RECT 43.775 24.140 49.570 26.035 ;
      RECT 49.970 26.725 50.590 29.030 ;
      RECT 25.670 28.035 31.465 29.935 ;
      RECT 31.705 28.035 37.500 29.935 ;
      RECT 37.740 28.035 43.535 29.935 ;
      RECT 43.775 28.035 49.570 29.935 ;
      RECT 27.565 29.935 29.565 30.175 ;
      RECT 33.600 29.935 35.600 30.175 ;
      RECT 39.635 29.935 41.635 30.175 ;
      RECT 45.670 29.935 47.670 30.175 ;
      RECT 25.670 30.175 31.465 32.070 ;
      RECT 31.705 30.175 37.500 32.070 ;
      RECT 37.740 30.175 43.535 32.070 ;
      RECT 43.775 30.175 49.570 32.070 ;
      RECT 25.670 22.000 31.465 23.900 ;
      RECT 25.670 34.070 31.465 35.970 ;
      RECT 31.705 34.070 37.500 35.970 ;
      RECT 37.740 34.070 43.535 35.970 ;
      RECT 43.775 34.070 49.570 35.970 ;
      RECT 27.565 35.970 29.565 36.210 ;
      RECT 33.600 35.970 35.600 36.210 ;
      RECT 39.635 35.970 41.635 36.210 ;
      RECT 45.670 35.970 47.670 36.210 ;
      RECT 25.670 36.210 31.465 38.105 ;
      RECT 31.705 36.210 37.500 38.105 ;
      RECT 37.740 36.210 43.535 38.105 ;
      RECT 43.775 36.210 49.570 38.105 ;
      RECT 31.705 22.000 37.500 23.900 ;
      RECT 25.670 40.105 31.465 42.005 ;
      RECT 31.705 40.105 37.500 42.005 ;
      RECT 37.740 40.105 43.535 42.005 ;
      RECT 43.775 40.105 49.570 42.005 ;
      RECT 1.530 28.035 7.325 29.935 ;
      RECT 19.635 24.140 25.430 26.035 ;
      RECT 7.565 28.035 13.360 29.935 ;
      RECT 13.600 28.035 19.395 29.935 ;
      RECT 3.425 29.935 5.425 30.175 ;
      RECT 9.460 29.935 11.460 30.175 ;
      RECT 15.495 29.935 17.495 30.175 ;
      RECT 19.635 28.035 25.430 29.935 ;
      RECT 1.530 30.175 7.325 32.070 ;
      RECT 7.565 30.175 13.360 32.070 ;
      RECT 13.600 30.175 19.395 32.070 ;
      RECT 1.530 32.070 19.395 34.070 ;
      RECT 21.530 29.935 23.530 30.175 ;
      RECT 1.530 34.070 7.325 35.970 ;
      RECT 7.565 34.070 13.360 35.970 ;
      RECT 13.600 34.070 19.395 35.970 ;
      RECT 3.425 35.970 5.425 36.210 ;
      RECT 19.635 30.175 25.430 32.070 ;
      RECT 9.460 35.970 11.460 36.210 ;
      RECT 15.495 35.970 17.495 36.210 ;
      RECT 1.530 36.210 7.325 38.105 ;
      RECT 7.565 36.210 13.360 38.105 ;
      RECT 13.600 36.210 19.395 38.105 ;
      RECT 19.635 34.070 25.430 35.970 ;
      RECT 1.530 38.105 19.395 40.105 ;
      RECT 1.530 40.105 7.325 42.005 ;
      RECT 7.565 40.105 13.360 42.005 ;
      RECT 13.600 40.105 19.395 42.005 ;
      RECT 21.530 35.970 23.530 36.210 ;
      RECT 0.510 26.725 1.130 28.430 ;
      RECT 1.530 22.000 7.325 23.900 ;
      RECT 7.565 22.000 13.360 23.900 ;
      RECT 13.600 22.000 19.395 23.900 ;
      RECT 19.635 36.210 25.430 38.105 ;
      RECT 19.635 22.000 25.430 23.900 ;
      RECT 3.425 23.900 5.425 24.140 ;
      RECT 9.460 23.900 11.460 24.140 ;
      RECT 15.495 23.900 17.495 24.140 ;
      RECT 1.530 24.140 7.325 26.035 ;
      RECT 19.635 40.105 25.430 42.005 ;
      RECT 21.530 23.900 23.530 24.140 ;
      RECT 7.565 24.140 13.360 26.035 ;
      RECT 13.600 24.140 19.395 26.035 ;
      RECT 1.530 26.035 19.395 28.035 ;
      RECT 7.565 9.930 13.360 11.830 ;
      RECT 13.600 9.930 19.395 11.830 ;
      RECT 3.425 11.830 5.425 12.070 ;
      RECT 9.460 11.830 11.460 12.070 ;
      RECT 15.495 11.830 17.495 12.070 ;
      RECT 1.530 12.070 7.325 13.965 ;
      RECT 7.565 12.070 13.360 13.965 ;
      RECT 13.600 12.070 19.395 13.965 ;
      RECT 1.530 13.965 19.395 15.965 ;
      RECT 1.530 15.965 7.325 17.865 ;
      RECT 7.565 15.965 13.360 17.865 ;
      RECT 13.600 15.965 19.395 17.865 ;
      RECT 3.425 17.865 5.425 18.105 ;
      RECT 9.460 17.865 11.460 18.105 ;
      RECT 15.495 17.865 17.495 18.105 ;
      RECT 1.530 18.105 7.325 20.000 ;
      RECT 7.565 18.105 13.360 20.000 ;
      RECT 13.600 18.105 19.395 20.000 ;
      RECT 1.530 0.000 7.325 1.895 ;
      RECT 19.635 0.000 25.430 1.895 ;
      RECT 7.565 0.000 13.360 1.895 ;
      RECT 19.635 3.895 25.430 5.795 ;
      RECT 21.530 5.795 23.530 6.035 ;
      RECT 19.635 6.035 25.430 7.930 ;
      RECT 13.600 0.000 19.395 1.895 ;
      RECT 19.635 9.930 25.430 11.830 ;
      RECT 21.530 11.830 23.530 12.070 ;
      RECT 19.635 12.070 25.430 13.965 ;
      RECT 1.530 1.895 19.395 3.895 ;
      RECT 19.635 15.965 25.430 17.865 ;
      RECT 21.530 17.865 23.530 18.105 ;
      RECT 19.635 18.105 25.430 20.000 ;
      RECT 1.530 3.895 7.325 5.795 ;
      RECT 7.565 3.895 13.360 5.795 ;
      RECT 13.600 3.895 19.395 5.795 ;
      RECT 3.425 5.795 5.425 6.035 ;
      RECT 9.460 5.795 11.460 6.035 ;
      RECT 15.495 5.795 17.495 6.035 ;
      RECT 1.530 6.035 7.325 7.930 ;
      RECT 7.565 6.035 13.360 7.930 ;
      RECT 13.600 6.035 19.395 7.930 ;
      RECT 1.530 7.930 19.395 9.930 ;
      RECT 1.530 9.930 7.325 11.830 ;
      RECT 25.670 12.070 31.465 13.965 ;
      RECT 31.705 12.070 37.500 13.965 ;
      RECT 37.740 12.070 43.535 13.965 ;
      RECT 43.775 12.070 49.570 13.965 ;
      RECT 37.740 0.000 43.535 1.895 ;
      RECT 27.565 5.795 29.565 6.035 ;
      RECT 25.670 15.965 31.465 17.865 ;
      RECT 31.705 15.965 37.500 17.865 ;
      RECT 37.740 15.965 43.535 17.865 ;
      RECT 43.775 15.965 49.570 17.865 ;
      RECT 33.600 5.795 35.600 6.035 ;
      RECT 27.565 17.865 29.565 18.105 ;
      RECT 33.600 17.865 35.600 18.105 ;
      RECT 39.635 17.865 41.635 18.105 ;
      RECT 45.670 17.865 47.670 18.105 ;
      RECT 39.635 5.795 41.635 6.035 ;
      RECT 25.670 18.105 31.465 20.000 ;
      RECT 31.705 18.105 37.500 20.000 ;
      RECT 37.740 18.105 43.535 20.000 ;
      RECT 43.775 18.105 49.570 20.000 ;
      RECT 25.670 0.000 31.465 1.895 ;
      RECT 25.670 6.035 31.465 7.930 ;
      RECT 31.705 6.035 37.500 7.930 ;
      RECT 37.740 6.035 43.535 7.930 ;
      RECT 43.775 6.035 49.570 7.930 ;
      RECT 31.705 0.000 37.500 1.895 ;
      RECT 25.670 3.895 31.465 5.795 ;
      RECT 25.670 9.930 31.465 11.830 ;
      RECT 31.705 9.930 37.500 11.830 ;
      RECT 37.740 9.930 43.535 11.830 ;
      RECT 43.775 9.930 49.570 11.830 ;
      RECT 31.705 3.895 37.500 5.795 ;
      RECT 27.565 11.830 29.565 12.070 ;
      RECT 33.600 11.830 35.600 12.070 ;
      RECT 39.635 11.830 41.635 12.070 ;
      RECT 45.670 11.830 47.670 12.070 ;
      RECT 37.740 3.895 43.535 5.795 ;
    LAYER TopMetal1 ;
      RECT 2.535 20.000 18.385 22.000 ;
      RECT 20.640 1.895 42.525 3.895 ;
      RECT 20.640 7.930 48.560 9.930 ;
      RECT 20.640 13.965 48.560 15.965 ;
      RECT 20.640 20.000 48.560 22.000 ;
      RECT 20.640 26.035 48.560 26.215 ;
      RECT 20.640 26.215 51.100 27.855 ;
      RECT 20.640 27.855 48.560 28.035 ;
      RECT 20.640 32.070 48.560 34.070 ;
      RECT 20.640 38.105 48.560 40.105 ;
      RECT 33.600 22.890 35.600 25.145 ;
      RECT 39.635 22.890 41.635 25.145 ;
      RECT 45.670 22.890 47.670 25.145 ;
      RECT 26.675 25.145 30.455 26.035 ;
      RECT 32.710 25.145 36.490 26.035 ;
      RECT 38.745 25.145 42.525 26.035 ;
      RECT 44.780 25.145 48.560 26.035 ;
      RECT 26.675 22.000 30.455 22.890 ;
      RECT 32.710 22.000 36.490 22.890 ;
      RECT 38.745 22.000 42.525 22.890 ;
      RECT 26.675 28.035 30.455 28.925 ;
      RECT 32.710 28.035 36.490 28.925 ;
      RECT 38.745 28.035 42.525 28.925 ;
      RECT 44.780 28.035 48.560 28.925 ;
      RECT 27.565 28.925 29.565 31.180 ;
      RECT 33.600 28.925 35.600 31.180 ;
      RECT 39.635 28.925 41.635 31.180 ;
      RECT 45.670 28.925 47.670 31.180 ;
      RECT 26.675 31.180 30.455 32.070 ;
      RECT 32.710 31.180 36.490 32.070 ;
      RECT 38.745 31.180 42.525 32.070 ;
      RECT 44.780 31.180 48.560 32.070 ;
      RECT 44.780 22.000 48.560 22.890 ;
      RECT 26.675 34.070 30.455 34.960 ;
      RECT 32.710 34.070 36.490 34.960 ;
      RECT 38.745 34.070 42.525 34.960 ;
      RECT 44.780 34.070 48.560 34.960 ;
      RECT 27.565 34.960 29.565 37.215 ;
      RECT 33.600 34.960 35.600 37.215 ;
      RECT 39.635 34.960 41.635 37.215 ;
      RECT 45.670 34.960 47.670 37.215 ;
      RECT 26.675 37.215 30.455 38.105 ;
      RECT 32.710 37.215 36.490 38.105 ;
      RECT 38.745 37.215 42.525 38.105 ;
      RECT 44.780 37.215 48.560 38.105 ;
      RECT 27.565 22.890 29.565 25.145 ;
      RECT 26.675 40.105 30.455 40.995 ;
      RECT 32.710 40.105 36.490 40.995 ;
      RECT 38.745 40.105 42.525 40.995 ;
      RECT 44.780 40.105 48.560 40.995 ;
      RECT 20.640 25.145 24.420 26.035 ;
      RECT 2.535 28.035 6.315 28.925 ;
      RECT 8.570 28.035 12.350 28.925 ;
      RECT 14.605 28.035 18.385 28.925 ;
      RECT 3.425 28.925 5.425 31.180 ;
      RECT 9.460 28.925 11.460 31.180 ;
      RECT 15.495 28.925 17.495 31.180 ;
      RECT 2.535 31.180 6.315 32.070 ;
      RECT 20.640 28.035 24.420 28.925 ;
      RECT 8.570 31.180 12.350 32.070 ;
      RECT 14.605 31.180 18.385 32.070 ;
      RECT 2.535 32.070 18.385 34.070 ;
      RECT 2.535 34.070 6.315 34.960 ;
      RECT 21.530 28.925 23.530 31.180 ;
      RECT 8.570 34.070 12.350 34.960 ;
      RECT 14.605 34.070 18.385 34.960 ;
      RECT 3.425 34.960 5.425 37.215 ;
      RECT 9.460 34.960 11.460 37.215 ;
      RECT 20.640 31.180 24.420 32.070 ;
      RECT 15.495 34.960 17.495 37.215 ;
      RECT 2.535 37.215 6.315 38.105 ;
      RECT 8.570 37.215 12.350 38.105 ;
      RECT 14.605 37.215 18.385 38.105 ;
      RECT 2.535 38.105 18.385 40.105 ;
      RECT 20.640 34.070 24.420 34.960 ;
      RECT 2.535 40.105 6.315 40.995 ;
      RECT 8.570 40.105 12.350 40.995 ;
      RECT 14.605 40.105 18.385 40.995 ;
      RECT 2.535 22.000 6.315 22.890 ;
      RECT 21.530 34.960 23.530 37.215 ;
      RECT 8.570 22.000 12.350 22.890 ;
      RECT 14.605 22.000 18.385 22.890 ;
      RECT 3.425 22.890 5.425 25.145 ;
      RECT 20.640 22.000 24.420 22.890 ;
      RECT 20.640 37.215 24.420 38.105 ;
      RECT 9.460 22.890 11.460 25.145 ;
      RECT 15.495 22.890 17.495 25.145 ;
      RECT 2.535 25.145 6.315 26.035 ;
      RECT 8.570 25.145 12.350 26.035 ;
      RECT 21.530 22.890 23.530 25.145 ;
      RECT 20.640 40.105 24.420 40.995 ;
      RECT 14.605 25.145 18.385 26.035 ;
      RECT 2.535 26.035 18.385 26.215 ;
      RECT 0.000 26.215 18.385 27.855 ;
      RECT 2.535 27.855 18.385 28.035 ;
      RECT 15.495 10.820 17.495 13.075 ;
      RECT 2.535 13.075 6.315 13.965 ;
      RECT 8.570 13.075 12.350 13.965 ;
      RECT 14.605 13.075 18.385 13.965 ;
      RECT 2.535 13.965 18.385 15.965 ;
      RECT 2.535 15.965 6.315 16.855 ;
      RECT 8.570 15.965 12.350 16.855 ;
      RECT 14.605 15.965 18.385 16.855 ;
      RECT 3.425 16.855 5.425 19.110 ;
      RECT 9.460 16.855 11.460 19.110 ;
      RECT 15.495 16.855 17.495 19.110 ;
      RECT 2.535 19.110 6.315 20.000 ;
      RECT 8.570 19.110 12.350 20.000 ;
      RECT 14.605 19.110 18.385 20.000 ;
      RECT 2.535 1.005 6.315 1.895 ;
      RECT 8.570 1.005 12.350 1.895 ;
      RECT 14.605 1.005 18.385 1.895 ;
      RECT 20.640 1.005 24.420 1.895 ;
      RECT 2.535 1.895 18.385 3.895 ;
      RECT 20.640 3.895 24.420 4.785 ;
      RECT 21.530 4.785 23.530 7.040 ;
      RECT 20.640 7.040 24.420 7.930 ;
      RECT 2.535 3.895 6.315 4.785 ;
      RECT 20.640 9.930 24.420 10.820 ;
      RECT 21.530 10.820 23.530 13.075 ;
      RECT 20.640 13.075 24.420 13.965 ;
      RECT 8.570 3.895 12.350 4.785 ;
      RECT 20.640 15.965 24.420 16.855 ;
      RECT 21.530 16.855 23.530 19.110 ;
      RECT 20.640 19.110 24.420 20.000 ;
      RECT 14.605 3.895 18.385 4.785 ;
      RECT 3.425 4.785 5.425 7.040 ;
      RECT 9.460 4.785 11.460 7.040 ;
      RECT 15.495 4.785 17.495 7.040 ;
      RECT 2.535 7.040 6.315 7.930 ;
      RECT 8.570 7.040 12.350 7.930 ;
      RECT 14.605 7.040 18.385 7.930 ;
      RECT 2.535 7.930 18.385 9.930 ;
      RECT 2.535 9.930 6.315 10.820 ;
      RECT 8.570 9.930 12.350 10.820 ;
      RECT 14.605 9.930 18.385 10.820 ;
      RECT 3.425 10.820 5.425 13.075 ;
      RECT 9.460 10.820 11.460 13.075 ;
      RECT 38.745 13.075 42.525 13.965 ;
      RECT 44.780 13.075 48.560 13.965 ;
      RECT 38.745 1.005 42.525 1.895 ;
      RECT 27.565 4.785 29.565 7.040 ;
      RECT 26.675 15.965 30.455 16.855 ;
      RECT 32.710 15.965 36.490 16.855 ;
      RECT 38.745 15.965 42.525 16.855 ;
      RECT 44.780 15.965 48.560 16.855 ;
      RECT 33.600 4.785 35.600 7.040 ;
      RECT 27.565 16.855 29.565 19.110 ;
      RECT 33.600 16.855 35.600 19.110 ;
      RECT 39.635 16.855 41.635 19.110 ;
      RECT 45.670 16.855 47.670 19.110 ;
      RECT 39.635 4.785 41.635 7.040 ;
      RECT 26.675 19.110 30.455 20.000 ;
      RECT 32.710 19.110 36.490 20.000 ;
      RECT 38.745 19.110 42.525 20.000 ;
      RECT 44.780 19.110 48.560 20.000 ;
      RECT 26.675 1.005 30.455 1.895 ;
      RECT 26.675 7.040 30.455 7.930 ;
      RECT 32.710 7.040 36.490 7.930 ;
      RECT 38.745 7.040 42.525 7.930 ;
      RECT 44.780 7.040 48.560 7.930 ;
      RECT 32.710 1.005 36.490 1.895 ;
      RECT 26.675 3.895 30.455 4.785 ;
      RECT 26.675 9.930 30.455 10.820 ;
      RECT 32.710 9.930 36.490 10.820 ;
      RECT 38.745 9.930 42.525 10.820 ;
      RECT 44.780 9.930 48.560 10.820 ;
      RECT 32.710 3.895 36.490 4.785 ;
      RECT 27.565 10.820 29.565 13.075 ;
      RECT 33.600 10.820 35.600 13.075 ;
      RECT 39.635 10.820 41.635 13.075 ;
      RECT 45.670 10.820 47.670 13.075 ;
      RECT 38.745 3.895 42.525 4.785 ;
      RECT 26.675 13.075 30.455 13.965 ;
      RECT 32.710 13.075 36.490 13.965 ;
  END
END ota3

END LIBRARY
