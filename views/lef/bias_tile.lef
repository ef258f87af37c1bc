# bias_tile: written by aalbiasprims.views from aalbiasprims.cells
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO bias_tile
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bias_tile 0 0 ;
  SIZE 123.765 BY 107.700 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 54.960 0.610 55.570 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 49.500 0.610 50.110 ;
    END
  END VSS
  PIN isnk0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 55.870 0.610 56.480 ;
    END
  END isnk0
  OBS
    LAYER Metal1 ;
      RECT 0.100 0.100 69.305 0.460 ;
      RECT 0.100 0.460 0.460 11.260 ;
      RECT 0.100 11.260 69.305 11.620 ;
      RECT 0.100 13.820 87.315 14.180 ;
      RECT 0.100 14.180 0.460 44.070 ;
      RECT 0.100 44.070 87.315 44.430 ;
      RECT 0.100 101.170 39.635 101.530 ;
      RECT 0.100 101.530 0.460 107.240 ;
      RECT 0.100 107.240 39.635 107.600 ;
      RECT 0.310 67.220 45.515 67.580 ;
      RECT 0.310 67.580 0.670 84.380 ;
      RECT 0.310 84.380 45.515 84.740 ;
      RECT 1.415 1.790 1.625 3.750 ;
      RECT 1.415 4.880 1.625 6.840 ;
      RECT 1.415 7.970 1.625 9.930 ;
      RECT 1.415 15.510 1.625 21.470 ;
      RECT 1.415 22.600 1.625 28.560 ;
      RECT 1.415 29.690 1.625 35.650 ;
      RECT 1.415 36.780 1.625 42.740 ;
      RECT 1.415 102.860 1.625 103.820 ;
      RECT 1.415 104.950 1.625 105.910 ;
      RECT 1.625 68.910 1.835 72.870 ;
      RECT 1.625 74.000 1.835 77.960 ;
      RECT 1.625 79.090 1.835 83.050 ;
      RECT 1.710 1.350 67.165 1.610 ;
      RECT 1.710 4.440 67.165 4.700 ;
      RECT 1.710 7.530 67.165 7.790 ;
      RECT 1.710 15.070 84.265 15.330 ;
      RECT 1.710 22.160 84.265 22.420 ;
      RECT 1.710 29.250 84.265 29.510 ;
      RECT 1.710 36.340 84.265 36.600 ;
      RECT 1.710 102.420 38.405 102.680 ;
      RECT 1.710 104.510 38.405 104.770 ;
      RECT 1.920 68.470 42.465 68.730 ;
      RECT 1.920 73.560 42.465 73.820 ;
      RECT 1.920 78.650 42.465 78.910 ;
      RECT 2.230 87.360 52.495 87.720 ;
      RECT 2.230 87.720 2.590 98.400 ;
      RECT 2.230 98.400 52.495 98.760 ;
      RECT 3.545 89.050 3.755 89.750 ;
      RECT 3.545 90.880 3.755 91.580 ;
      RECT 3.545 92.710 3.755 93.410 ;
      RECT 3.545 94.540 3.755 95.240 ;
      RECT 3.545 96.370 3.755 97.070 ;
      RECT 3.795 15.510 4.005 21.470 ;
      RECT 3.795 22.600 4.005 28.560 ;
      RECT 3.795 29.690 4.005 35.650 ;
      RECT 3.795 36.780 4.005 42.740 ;
      RECT 3.840 88.610 48.535 88.870 ;
      RECT 3.840 90.440 48.535 90.700 ;
      RECT 3.840 92.270 48.535 92.530 ;
      RECT 3.840 94.100 48.535 94.360 ;
      RECT 3.840 95.930 48.535 96.190 ;
      RECT 4.090 21.650 83.355 21.910 ;
      RECT 4.090 28.740 83.355 29.000 ;
      RECT 4.090 35.830 83.355 36.090 ;
      RECT 4.090 42.920 83.355 43.180 ;
      RECT 6.175 15.510 6.385 21.470 ;
      RECT 6.175 22.600 6.385 28.560 ;
      RECT 6.175 29.690 6.385 35.650 ;
      RECT 6.175 36.780 6.385 42.740 ;
      RECT 8.005 68.910 8.215 72.870 ;
      RECT 8.005 74.000 8.215 77.960 ;
      RECT 8.005 79.090 8.215 83.050 ;
      RECT 8.300 73.050 41.555 73.310 ;
      RECT 8.300 78.140 41.555 78.400 ;
      RECT 8.300 83.230 41.555 83.490 ;
      RECT 8.555 15.510 8.765 21.470 ;
      RECT 8.555 22.600 8.765 28.560 ;
      RECT 8.555 29.690 8.765 35.650 ;
      RECT 8.555 36.780 8.765 42.740 ;
      RECT 9.795 102.860 10.005 103.820 ;
      RECT 9.795 104.950 10.005 105.910 ;
      RECT 10.090 104.000 36.585 104.260 ;
      RECT 10.090 106.090 37.495 106.350 ;
      RECT 10.935 15.510 11.145 21.470 ;
      RECT 10.935 22.600 11.145 28.560 ;
      RECT 10.935 29.690 11.145 35.650 ;
      RECT 10.935 36.780 11.145 42.740 ;
      RECT 11.525 15.510 11.735 21.470 ;
      RECT 11.525 22.600 11.735 28.560 ;
      RECT 11.525 29.690 11.735 35.650 ;
      RECT 11.525 36.780 11.735 42.740 ;
      RECT 11.795 1.790 12.005 3.750 ;
      RECT 11.795 4.880 12.005 6.840 ;
      RECT 11.795 7.970 12.005 9.930 ;
      RECT 12.090 3.930 65.345 4.190 ;
      RECT 12.090 7.020 65.345 7.280 ;
      RECT 12.090 10.110 65.345 10.370 ;
      RECT 13.905 15.510 14.115 21.470 ;
      RECT 13.905 22.600 14.115 28.560 ;
      RECT 13.905 29.690 14.115 35.650 ;
      RECT 13.905 36.780 14.115 42.740 ;
      RECT 13.925 89.050 14.135 89.750 ;
      RECT 13.925 90.880 14.135 91.580 ;
      RECT 13.925 92.710 14.135 93.410 ;
      RECT 13.925 94.540 14.135 95.240 ;
      RECT 13.925 96.370 14.135 97.070 ;
      RECT 14.220 89.930 46.715 90.190 ;
      RECT 14.220 91.760 46.715 92.020 ;
      RECT 14.220 93.590 49.445 93.850 ;
      RECT 14.220 95.420 50.355 95.680 ;
      RECT 14.220 97.250 47.625 97.510 ;
      RECT 14.385 68.910 14.595 72.870 ;
      RECT 14.385 74.000 14.595 77.960 ;
      RECT 14.385 79.090 14.595 83.050 ;
      RECT 16.285 15.510 16.495 21.470 ;
      RECT 16.285 22.600 16.495 28.560 ;
      RECT 16.285 29.690 16.495 35.650 ;
      RECT 16.285 36.780 16.495 42.740 ;
      RECT 18.175 102.860 18.385 103.820 ;
      RECT 18.175 104.950 18.385 105.910 ;
      RECT 18.665 15.510 18.875 21.470 ;
      RECT 18.665 22.600 18.875 28.560 ;
      RECT 18.665 29.690 18.875 35.650 ;
      RECT 18.665 36.780 18.875 42.740 ;
      RECT 20.765 68.910 20.975 72.870 ;
      RECT 20.765 74.000 20.975 77.960 ;
      RECT 20.765 79.090 20.975 83.050 ;
      RECT 21.045 15.510 21.255 21.470 ;
      RECT 21.045 22.600 21.255 28.560 ;
      RECT 21.045 29.690 21.255 35.650 ;
      RECT 21.045 36.780 21.255 42.740 ;
      RECT 21.635 15.510 21.845 21.470 ;
      RECT 21.635 22.600 21.845 28.560 ;
      RECT 21.635 29.690 21.845 35.650 ;
      RECT 21.635 36.780 21.845 42.740 ;
      RECT 22.175 1.790 22.385 3.750 ;
      RECT 22.175 4.880 22.385 6.840 ;
      RECT 22.175 7.970 22.385 9.930 ;
      RECT 24.015 15.510 24.225 21.470 ;
      RECT 24.015 22.600 24.225 28.560 ;
      RECT 24.015 29.690 24.225 35.650 ;
      RECT 24.015 36.780 24.225 42.740 ;
      RECT 24.305 89.050 24.515 89.750 ;
      RECT 24.305 90.880 24.515 91.580 ;
      RECT 24.305 92.710 24.515 93.410 ;
      RECT 24.305 94.540 24.515 95.240 ;
      RECT 24.305 96.370 24.515 97.070 ;
      RECT 26.395 15.510 26.605 21.470 ;
      RECT 26.395 22.600 26.605 28.560 ;
      RECT 26.395 29.690 26.605 35.650 ;
      RECT 26.395 36.780 26.605 42.740 ;
      RECT 26.555 102.860 26.765 103.820 ;
      RECT 26.555 104.950 26.765 105.910 ;
      RECT 27.145 68.910 27.355 72.870 ;
      RECT 27.145 74.000 27.355 77.960 ;
      RECT 27.145 79.090 27.355 83.050 ;
      RECT 28.775 15.510 28.985 21.470 ;
      RECT 28.775 22.600 28.985 28.560 ;
      RECT 28.775 29.690 28.985 35.650 ;
      RECT 28.775 36.780 28.985 42.740 ;
      RECT 31.155 15.510 31.365 21.470 ;
      RECT 31.155 22.600 31.365 28.560 ;
      RECT 31.155 29.690 31.365 35.650 ;
      RECT 31.155 36.780 31.365 42.740 ;
      RECT 31.745 15.510 31.955 21.470 ;
      RECT 31.745 22.600 31.955 28.560 ;
      RECT 31.745 29.690 31.955 35.650 ;
      RECT 31.745 36.780 31.955 42.740 ;
      RECT 32.555 1.790 32.765 3.750 ;
      RECT 32.555 4.880 32.765 6.840 ;
      RECT 32.555 7.970 32.765 9.930 ;
      RECT 33.525 68.910 33.735 72.870 ;
      RECT 33.525 74.000 33.735 77.960 ;
      RECT 33.525 79.090 33.735 83.050 ;
      RECT 34.125 15.510 34.335 21.470 ;
      RECT 34.125 22.600 34.335 28.560 ;
      RECT 34.125 29.690 34.335 35.650 ;
      RECT 34.125 36.780 34.335 42.740 ;
      RECT 34.685 89.050 34.895 89.750 ;
      RECT 34.685 90.880 34.895 91.580 ;
      RECT 34.685 92.710 34.895 93.410 ;
      RECT 34.685 94.540 34.895 95.240 ;
      RECT 34.685 96.370 34.895 97.070 ;
      RECT 34.935 102.860 35.145 103.820 ;
      RECT 34.935 104.950 35.145 105.910 ;
      RECT 36.505 15.510 36.715 21.470 ;
      RECT 36.505 22.600 36.715 28.560 ;
      RECT 36.505 29.690 36.715 35.650 ;
      RECT 36.505 36.780 36.715 42.740 ;
      RECT 38.885 15.510 39.095 21.470 ;
      RECT 38.885 22.600 39.095 28.560 ;
      RECT 38.885 29.690 39.095 35.650 ;
      RECT 38.885 36.780 39.095 42.740 ;
      RECT 39.275 101.530 39.635 107.240 ;
      RECT 39.905 68.910 40.115 72.870 ;
      RECT 39.905 74.000 40.115 77.960 ;
      RECT 39.905 79.090 40.115 83.050 ;
      RECT 41.265 15.510 41.475 21.470 ;
      RECT 41.265 22.600 41.475 28.560 ;
      RECT 41.265 29.690 41.475 35.650 ;
      RECT 41.265 36.780 41.475 42.740 ;
      RECT 41.855 15.510 42.065 21.470 ;
      RECT 41.855 22.600 42.065 28.560 ;
      RECT 41.855 29.690 42.065 35.650 ;
      RECT 41.855 36.780 42.065 42.740 ;
      RECT 42.935 1.790 43.145 3.750 ;
      RECT 42.935 4.880 43.145 6.840 ;
      RECT 42.935 7.970 43.145 9.930 ;
      RECT 44.235 15.510 44.445 21.470 ;
      RECT 44.235 22.600 44.445 28.560 ;
      RECT 44.235 29.690 44.445 35.650 ;
      RECT 44.235 36.780 44.445 42.740 ;
      RECT 45.065 89.050 45.275 89.750 ;
      RECT 45.065 90.880 45.275 91.580 ;
      RECT 45.065 92.710 45.275 93.410 ;
      RECT 45.065 94.540 45.275 95.240 ;
      RECT 45.065 96.370 45.275 97.070 ;
      RECT 45.155 67.580 45.515 84.380 ;
      RECT 46.615 15.510 46.825 21.470 ;
      RECT 46.615 22.600 46.825 28.560 ;
      RECT 46.615 29.690 46.825 35.650 ;
      RECT 46.615 36.780 46.825 42.740 ;
      RECT 48.135 67.220 80.730 67.580 ;
      RECT 48.135 67.580 48.495 79.290 ;
      RECT 48.135 79.290 80.730 79.650 ;
      RECT 48.995 15.510 49.205 21.470 ;
      RECT 48.995 22.600 49.205 28.560 ;
      RECT 48.995 29.690 49.205 35.650 ;
      RECT 48.995 36.780 49.205 42.740 ;
      RECT 49.450 68.910 49.660 72.870 ;
      RECT 49.450 74.000 49.660 77.960 ;
      RECT 49.745 68.470 79.500 68.730 ;
      RECT 49.745 73.560 79.500 73.820 ;
      RECT 50.830 68.910 51.040 72.870 ;
      RECT 50.830 74.000 51.040 77.960 ;
      RECT 51.125 73.050 74.950 73.310 ;
      RECT 51.125 78.140 74.950 78.400 ;
      RECT 51.375 15.510 51.585 21.470 ;
      RECT 51.375 22.600 51.585 28.560 ;
      RECT 51.375 29.690 51.585 35.650 ;
      RECT 51.375 36.780 51.585 42.740 ;
      RECT 51.965 15.510 52.175 21.470 ;
      RECT 51.965 22.600 52.175 28.560 ;
      RECT 51.965 29.690 52.175 35.650 ;
      RECT 51.965 36.780 52.175 42.740 ;
      RECT 52.135 87.720 52.495 98.400 ;
      RECT 52.210 68.910 52.420 72.870 ;
      RECT 52.210 74.000 52.420 77.960 ;
      RECT 53.315 1.790 53.525 3.750 ;
      RECT 53.315 4.880 53.525 6.840 ;
      RECT 53.315 7.970 53.525 9.930 ;
      RECT 53.590 68.910 53.800 72.870 ;
      RECT 53.590 74.000 53.800 77.960 ;
      RECT 54.160 101.170 88.135 101.530 ;
      RECT 54.160 101.530 54.520 105.350 ;
      RECT 54.160 105.350 88.135 105.710 ;
      RECT 54.345 15.510 54.555 21.470 ;
      RECT 54.345 22.600 54.555 28.560 ;
      RECT 54.345 29.690 54.555 35.650 ;
      RECT 54.345 36.780 54.555 42.740 ;
      RECT 54.905 82.060 108.080 82.420 ;
      RECT 54.905 82.420 55.265 86.240 ;
      RECT 54.905 86.240 108.080 86.600 ;
      RECT 54.970 68.910 55.180 72.870 ;
      RECT 54.970 74.000 55.180 77.960 ;
      RECT 55.475 102.860 55.685 104.020 ;
      RECT 55.560 68.910 55.770 72.870 ;
      RECT 55.560 74.000 55.770 77.960 ;
      RECT 55.770 102.420 85.995 102.680 ;
      RECT 56.220 83.750 56.430 84.910 ;
      RECT 56.515 83.310 105.940 83.570 ;
      RECT 56.725 15.510 56.935 21.470 ;
      RECT 56.725 22.600 56.935 28.560 ;
      RECT 56.725 29.690 56.935 35.650 ;
      RECT 56.725 36.780 56.935 42.740 ;
      RECT 56.940 68.910 57.150 72.870 ;
      RECT 56.940 74.000 57.150 77.960 ;
      RECT 57.055 102.860 57.265 104.020 ;
      RECT 57.350 104.200 84.175 104.460 ;
      RECT 58.320 68.910 58.530 72.870 ;
      RECT 58.320 74.000 58.530 77.960 ;
      RECT 58.635 102.860 58.845 104.020 ;
      RECT 59.000 83.750 59.210 84.910 ;
      RECT 59.105 15.510 59.315 21.470 ;
      RECT 59.105 22.600 59.315 28.560 ;
      RECT 59.105 29.690 59.315 35.650 ;
      RECT 59.105 36.780 59.315 42.740 ;
      RECT 59.295 85.090 104.120 85.350 ;
      RECT 59.700 68.910 59.910 72.870 ;
      RECT 59.700 74.000 59.910 77.960 ;
      RECT 60.215 102.860 60.425 104.020 ;
      RECT 61.080 68.910 61.290 72.870 ;
      RECT 61.080 74.000 61.290 77.960 ;
      RECT 61.485 15.510 61.695 21.470 ;
      RECT 61.485 22.600 61.695 28.560 ;
      RECT 61.485 29.690 61.695 35.650 ;
      RECT 61.485 36.780 61.695 42.740 ;
      RECT 61.670 68.910 61.880 72.870 ;
      RECT 61.670 74.000 61.880 77.960 ;
      RECT 61.780 83.750 61.990 84.910 ;
      RECT 61.795 102.860 62.005 104.020 ;
      RECT 62.075 15.510 62.285 21.470 ;
      RECT 62.075 22.600 62.285 28.560 ;
      RECT 62.075 29.690 62.285 35.650 ;
      RECT 62.075 36.780 62.285 42.740 ;
      RECT 62.385 102.860 62.595 104.020 ;
      RECT 63.050 68.910 63.260 72.870 ;
      RECT 63.050 74.000 63.260 77.960 ;
      RECT 63.695 1.790 63.905 3.750 ;
      RECT 63.695 4.880 63.905 6.840 ;
      RECT 63.695 7.970 63.905 9.930 ;
      RECT 63.965 102.860 64.175 104.020 ;
      RECT 64.430 68.910 64.640 72.870 ;
      RECT 64.430 74.000 64.640 77.960 ;
      RECT 64.455 15.510 64.665 21.470 ;
      RECT 64.455 22.600 64.665 28.560 ;
      RECT 64.455 29.690 64.665 35.650 ;
      RECT 64.455 36.780 64.665 42.740 ;
      RECT 64.560 83.750 64.770 84.910 ;
      RECT 65.545 102.860 65.755 104.020 ;
      RECT 65.810 68.910 66.020 72.870 ;
      RECT 65.810 74.000 66.020 77.960 ;
      RECT 66.835 15.510 67.045 21.470 ;
      RECT 66.835 22.600 67.045 28.560 ;
      RECT 66.835 29.690 67.045 35.650 ;
      RECT 66.835 36.780 67.045 42.740 ;
      RECT 67.125 102.860 67.335 104.020 ;
      RECT 67.190 68.910 67.400 72.870 ;
      RECT 67.190 74.000 67.400 77.960 ;
      RECT 67.340 83.750 67.550 84.910 ;
      RECT 67.780 68.910 67.990 72.870 ;
      RECT 67.780 74.000 67.990 77.960 ;
      RECT 67.930 83.750 68.140 84.910 ;
      RECT 68.705 102.860 68.915 104.020 ;
      RECT 68.945 0.460 69.305 11.260 ;
      RECT 69.160 68.910 69.370 72.870 ;
      RECT 69.160 74.000 69.370 77.960 ;
      RECT 69.215 15.510 69.425 21.470 ;
      RECT 69.215 22.600 69.425 28.560 ;
      RECT 69.215 29.690 69.425 35.650 ;
      RECT 69.215 36.780 69.425 42.740 ;
      RECT 69.295 102.860 69.505 104.020 ;
      RECT 70.540 68.910 70.750 72.870 ;
      RECT 70.540 74.000 70.750 77.960 ;
      RECT 70.710 83.750 70.920 84.910 ;
      RECT 70.875 102.860 71.085 104.020 ;
      RECT 71.505 6.940 79.400 7.300 ;
      RECT 71.505 7.300 71.865 11.260 ;
      RECT 71.505 11.260 79.400 11.620 ;
      RECT 71.595 15.510 71.805 21.470 ;
      RECT 71.595 22.600 71.805 28.560 ;
      RECT 71.595 29.690 71.805 35.650 ;
      RECT 71.595 36.780 71.805 42.740 ;
      RECT 71.920 68.910 72.130 72.870 ;
      RECT 71.920 74.000 72.130 77.960 ;
      RECT 72.185 15.510 72.395 21.470 ;
      RECT 72.185 22.600 72.395 28.560 ;
      RECT 72.185 29.690 72.395 35.650 ;
      RECT 72.185 36.780 72.395 42.740 ;
      RECT 72.455 102.860 72.665 104.020 ;
      RECT 72.955 7.300 73.415 8.650 ;
      RECT 72.955 9.910 73.415 11.260 ;
      RECT 73.300 68.910 73.510 72.870 ;
      RECT 73.300 74.000 73.510 77.960 ;
      RECT 73.490 83.750 73.700 84.910 ;
      RECT 73.635 8.350 74.095 8.650 ;
      RECT 73.635 9.910 74.095 10.210 ;
      RECT 74.035 102.860 74.245 104.020 ;
      RECT 74.315 7.300 74.775 8.650 ;
      RECT 74.315 9.910 74.775 11.260 ;
      RECT 74.565 15.510 74.775 21.470 ;
      RECT 74.565 22.600 74.775 28.560 ;
      RECT 74.565 29.690 74.775 35.650 ;
      RECT 74.565 36.780 74.775 42.740 ;
      RECT 75.615 102.860 75.825 104.020 ;
      RECT 76.205 102.860 76.415 104.020 ;
      RECT 76.270 83.750 76.480 84.910 ;
      RECT 76.945 15.510 77.155 21.470 ;
      RECT 76.945 22.600 77.155 28.560 ;
      RECT 76.945 29.690 77.155 35.650 ;
      RECT 76.945 36.780 77.155 42.740 ;
      RECT 77.785 102.860 77.995 104.020 ;
      RECT 79.040 7.300 79.400 11.260 ;
      RECT 79.050 83.750 79.260 84.910 ;
      RECT 79.325 15.510 79.535 21.470 ;
      RECT 79.325 22.600 79.535 28.560 ;
      RECT 79.325 29.690 79.535 35.650 ;
      RECT 79.325 36.780 79.535 42.740 ;
      RECT 79.365 102.860 79.575 104.020 ;
      RECT 79.640 83.750 79.850 84.910 ;
      RECT 80.370 67.580 80.730 79.290 ;
      RECT 80.945 102.860 81.155 104.020 ;
      RECT 81.705 15.510 81.915 21.470 ;
      RECT 81.705 22.600 81.915 28.560 ;
      RECT 81.705 29.690 81.915 35.650 ;
      RECT 81.705 36.780 81.915 42.740 ;
      RECT 82.420 83.750 82.630 84.910 ;
      RECT 82.525 102.860 82.735 104.020 ;
      RECT 83.140 67.010 123.665 67.370 ;
      RECT 83.140 67.370 83.500 79.080 ;
      RECT 83.140 79.080 123.665 79.440 ;
      RECT 84.455 68.700 84.665 72.660 ;
      RECT 84.455 73.790 84.665 77.750 ;
      RECT 84.750 68.260 122.435 68.520 ;
      RECT 84.750 73.350 122.435 73.610 ;
      RECT 85.200 83.750 85.410 84.910 ;
      RECT 85.835 68.700 86.045 72.660 ;
      RECT 85.835 73.790 86.045 77.750 ;
      RECT 86.130 72.840 116.065 73.100 ;
      RECT 86.130 77.930 116.065 78.190 ;
      RECT 86.955 14.180 87.315 44.070 ;
      RECT 87.215 68.700 87.425 72.660 ;
      RECT 87.215 73.790 87.425 77.750 ;
      RECT 87.775 101.530 88.135 105.350 ;
      RECT 87.980 83.750 88.190 84.910 ;
      RECT 88.595 68.700 88.805 72.660 ;
      RECT 88.595 73.790 88.805 77.750 ;
      RECT 89.515 0.685 118.450 1.045 ;
      RECT 89.515 1.045 89.875 44.070 ;
      RECT 89.515 44.070 118.450 44.430 ;
      RECT 89.975 68.700 90.185 72.660 ;
      RECT 89.975 73.790 90.185 77.750 ;
      RECT 90.565 68.700 90.775 72.660 ;
      RECT 90.565 73.790 90.775 77.750 ;
      RECT 90.760 83.750 90.970 84.910 ;
      RECT 90.945 1.045 91.405 2.600 ;
      RECT 90.945 42.740 91.405 44.070 ;
      RECT 91.350 83.750 91.560 84.910 ;
      RECT 91.625 2.340 92.085 2.600 ;
      RECT 91.625 42.740 92.765 43.000 ;
      RECT 91.945 68.700 92.155 72.660 ;
      RECT 91.945 73.790 92.155 77.750 ;
      RECT 92.305 2.340 93.445 2.600 ;
      RECT 92.985 42.740 94.125 43.000 ;
      RECT 93.325 68.700 93.535 72.660 ;
      RECT 93.325 73.790 93.535 77.750 ;
      RECT 93.665 2.340 94.805 2.600 ;
      RECT 94.130 83.750 94.340 84.910 ;
      RECT 94.345 42.740 95.485 43.000 ;
      RECT 94.705 68.700 94.915 72.660 ;
      RECT 94.705 73.790 94.915 77.750 ;
      RECT 95.025 2.340 96.165 2.600 ;
      RECT 95.705 42.740 96.845 43.000 ;
      RECT 96.085 68.700 96.295 72.660 ;
      RECT 96.085 73.790 96.295 77.750 ;
      RECT 96.385 2.340 97.525 2.600 ;
      RECT 96.675 68.700 96.885 72.660 ;
      RECT 96.675 73.790 96.885 77.750 ;
      RECT 96.910 83.750 97.120 84.910 ;
      RECT 97.065 42.740 98.205 43.000 ;
      RECT 97.745 2.340 98.885 2.600 ;
      RECT 98.055 68.700 98.265 72.660 ;
      RECT 98.055 73.790 98.265 77.750 ;
      RECT 98.425 42.740 99.565 43.000 ;
      RECT 99.105 2.340 100.245 2.600 ;
      RECT 99.435 68.700 99.645 72.660 ;
      RECT 99.435 73.790 99.645 77.750 ;
      RECT 99.690 83.750 99.900 84.910 ;
      RECT 99.785 42.740 100.925 43.000 ;
      RECT 100.465 2.340 101.605 2.600 ;
      RECT 100.815 68.700 101.025 72.660 ;
      RECT 100.815 73.790 101.025 77.750 ;
      RECT 101.145 42.740 102.285 43.000 ;
      RECT 101.825 2.340 102.965 2.600 ;
      RECT 102.195 68.700 102.405 72.660 ;
      RECT 102.195 73.790 102.405 77.750 ;
      RECT 102.470 83.750 102.680 84.910 ;
      RECT 102.505 42.740 103.645 43.000 ;
      RECT 102.785 68.700 102.995 72.660 ;
      RECT 102.785 73.790 102.995 77.750 ;
      RECT 103.185 2.340 104.325 2.600 ;
      RECT 103.865 42.740 105.005 43.000 ;
      RECT 104.165 68.700 104.375 72.660 ;
      RECT 104.165 73.790 104.375 77.750 ;
      RECT 104.545 2.340 105.685 2.600 ;
      RECT 105.225 42.740 106.365 43.000 ;
      RECT 105.545 68.700 105.755 72.660 ;
      RECT 105.545 73.790 105.755 77.750 ;
      RECT 105.905 2.340 107.045 2.600 ;
      RECT 106.585 42.740 107.725 43.000 ;
      RECT 106.925 68.700 107.135 72.660 ;
      RECT 106.925 73.790 107.135 77.750 ;
      RECT 107.265 2.340 108.405 2.600 ;
      RECT 107.720 82.420 108.080 86.240 ;
      RECT 107.945 42.740 109.085 43.000 ;
      RECT 108.305 68.700 108.515 72.660 ;
      RECT 108.305 73.790 108.515 77.750 ;
      RECT 108.625 2.340 109.765 2.600 ;
      RECT 108.895 68.700 109.105 72.660 ;
      RECT 108.895 73.790 109.105 77.750 ;
      RECT 109.305 42.740 110.445 43.000 ;
      RECT 109.985 2.340 111.125 2.600 ;
      RECT 110.275 68.700 110.485 72.660 ;
      RECT 110.275 73.790 110.485 77.750 ;
      RECT 110.665 42.740 111.805 43.000 ;
      RECT 111.345 2.340 112.485 2.600 ;
      RECT 111.655 68.700 111.865 72.660 ;
      RECT 111.655 73.790 111.865 77.750 ;
      RECT 112.025 42.740 113.165 43.000 ;
      RECT 112.705 1.915 113.165 2.600 ;
      RECT 113.035 68.700 113.245 72.660 ;
      RECT 113.035 73.790 113.245 77.750 ;
      RECT 113.385 1.045 113.845 2.600 ;
      RECT 113.385 42.740 113.845 44.070 ;
      RECT 114.415 68.700 114.625 72.660 ;
      RECT 114.415 73.790 114.625 77.750 ;
      RECT 118.090 1.045 118.450 44.070 ;
      RECT 123.305 67.370 123.665 79.080 ;
    LAYER Metal2 ;
      RECT 1.330 2.260 67.165 2.460 ;
      RECT 1.330 2.670 68.075 2.870 ;
      RECT 1.330 3.080 66.255 3.280 ;
      RECT 1.330 5.555 67.165 5.755 ;
      RECT 1.330 5.965 68.075 6.165 ;
      RECT 1.330 8.440 67.165 8.640 ;
      RECT 1.330 8.850 66.255 9.050 ;
      RECT 1.330 9.260 68.075 9.460 ;
      RECT 1.330 18.185 86.085 18.385 ;
      RECT 1.330 18.595 85.175 18.795 ;
      RECT 1.330 24.865 84.265 25.065 ;
      RECT 1.330 25.275 86.085 25.475 ;
      RECT 1.330 25.685 85.175 25.885 ;
      RECT 1.330 26.095 83.355 26.295 ;
      RECT 1.330 31.955 84.265 32.155 ;
      RECT 1.330 32.365 86.085 32.565 ;
      RECT 1.330 32.775 85.175 32.975 ;
      RECT 1.330 33.185 83.355 33.385 ;
      RECT 1.330 39.455 86.085 39.655 ;
      RECT 1.330 39.865 85.175 40.065 ;
      RECT 1.330 103.035 37.495 103.235 ;
      RECT 1.330 103.445 36.585 103.645 ;
      RECT 1.330 105.125 38.405 105.325 ;
      RECT 1.330 105.535 37.495 105.735 ;
      RECT 1.540 70.380 42.465 70.580 ;
      RECT 1.540 70.790 41.555 70.990 ;
      RECT 1.540 71.200 43.375 71.400 ;
      RECT 1.540 75.675 42.465 75.875 ;
      RECT 1.540 76.085 44.285 76.285 ;
      RECT 1.540 80.560 42.465 80.760 ;
      RECT 1.540 80.970 43.375 81.170 ;
      RECT 1.540 81.380 41.555 81.580 ;
      RECT 3.460 89.095 48.535 89.295 ;
      RECT 3.460 89.505 47.625 89.705 ;
      RECT 3.460 90.925 48.535 91.125 ;
      RECT 3.460 91.335 47.625 91.535 ;
      RECT 3.460 92.755 48.535 92.955 ;
      RECT 3.460 93.165 49.445 93.365 ;
      RECT 3.460 94.585 48.535 94.785 ;
      RECT 3.460 94.995 50.355 95.195 ;
      RECT 3.460 96.415 50.355 96.615 ;
      RECT 3.460 96.825 51.265 97.025 ;
      RECT 35.885 104.025 36.585 104.235 ;
      RECT 36.795 106.115 37.495 106.325 ;
      RECT 37.705 101.245 38.405 101.455 ;
      RECT 37.705 102.445 38.405 102.655 ;
      RECT 37.705 104.535 38.405 104.745 ;
      RECT 40.855 73.075 41.555 73.285 ;
      RECT 40.855 78.165 41.555 78.375 ;
      RECT 40.855 83.255 41.555 83.465 ;
      RECT 41.765 67.295 42.465 67.505 ;
      RECT 41.765 68.495 42.465 68.705 ;
      RECT 41.765 73.585 42.465 73.795 ;
      RECT 41.765 78.675 42.465 78.885 ;
      RECT 46.015 89.955 46.715 90.165 ;
      RECT 46.015 91.785 46.715 91.995 ;
      RECT 46.925 97.275 47.625 97.485 ;
      RECT 47.835 87.435 48.535 87.645 ;
      RECT 47.835 88.635 48.535 88.845 ;
      RECT 47.835 90.465 48.535 90.675 ;
      RECT 47.835 92.295 48.535 92.505 ;
      RECT 47.835 94.125 48.535 94.335 ;
      RECT 47.835 95.955 48.535 96.165 ;
      RECT 48.745 93.615 49.445 93.825 ;
      RECT 49.365 70.175 76.770 70.375 ;
      RECT 49.365 70.585 75.860 70.785 ;
      RECT 49.365 70.995 78.590 71.195 ;
      RECT 49.365 71.405 77.680 71.605 ;
      RECT 49.365 75.265 78.590 75.465 ;
      RECT 49.365 75.675 77.680 75.875 ;
      RECT 49.365 76.085 76.770 76.285 ;
      RECT 49.365 76.495 75.860 76.695 ;
      RECT 49.655 95.445 50.355 95.655 ;
      RECT 55.390 102.930 85.995 103.130 ;
      RECT 55.390 103.340 85.085 103.540 ;
      RECT 55.390 103.750 86.905 103.950 ;
      RECT 56.135 83.820 105.940 84.020 ;
      RECT 56.135 84.230 105.030 84.430 ;
      RECT 56.135 84.640 106.850 84.840 ;
      RECT 64.645 3.955 65.345 4.165 ;
      RECT 64.645 7.045 65.345 7.255 ;
      RECT 64.645 10.135 65.345 10.345 ;
      RECT 66.465 0.175 67.165 0.385 ;
      RECT 66.465 1.375 67.165 1.585 ;
      RECT 66.465 4.465 67.165 4.675 ;
      RECT 66.465 7.555 67.165 7.765 ;
      RECT 73.720 8.400 76.350 8.600 ;
      RECT 73.720 9.960 77.260 10.160 ;
      RECT 74.250 73.075 74.950 73.285 ;
      RECT 74.250 78.165 74.950 78.375 ;
      RECT 77.470 7.015 78.170 7.225 ;
      RECT 77.470 11.335 78.170 11.545 ;
      RECT 78.800 67.295 79.500 67.505 ;
      RECT 78.800 68.495 79.500 68.705 ;
      RECT 78.800 73.585 79.500 73.795 ;
      RECT 82.655 21.675 83.355 21.885 ;
      RECT 82.655 28.765 83.355 28.975 ;
      RECT 82.655 35.855 83.355 36.065 ;
      RECT 82.655 42.945 83.355 43.155 ;
      RECT 83.475 104.225 84.175 104.435 ;
      RECT 83.565 13.895 84.265 14.105 ;
      RECT 83.565 15.095 84.265 15.305 ;
      RECT 83.565 22.185 84.265 22.395 ;
      RECT 83.565 29.275 84.265 29.485 ;
      RECT 83.565 36.365 84.265 36.575 ;
      RECT 84.370 69.555 117.885 69.755 ;
      RECT 84.370 69.965 116.975 70.165 ;
      RECT 84.370 70.375 121.525 70.575 ;
      RECT 84.370 70.785 120.615 70.985 ;
      RECT 84.370 71.195 119.705 71.395 ;
      RECT 84.370 71.605 118.795 71.805 ;
      RECT 84.370 74.645 121.525 74.845 ;
      RECT 84.370 75.055 120.615 75.255 ;
      RECT 84.370 75.465 119.705 75.665 ;
      RECT 84.370 75.875 118.795 76.075 ;
      RECT 84.370 76.285 117.885 76.485 ;
      RECT 84.370 76.695 116.975 76.895 ;
      RECT 85.295 101.245 85.995 101.455 ;
      RECT 85.295 102.445 85.995 102.655 ;
      RECT 91.710 2.370 115.400 2.570 ;
      RECT 103.420 85.115 104.120 85.325 ;
      RECT 105.240 82.135 105.940 82.345 ;
      RECT 105.240 83.335 105.940 83.545 ;
      RECT 112.790 1.960 116.310 2.160 ;
      RECT 115.365 72.865 116.065 73.075 ;
      RECT 115.365 77.955 116.065 78.165 ;
      RECT 116.520 0.760 117.220 0.970 ;
      RECT 116.520 44.145 117.220 44.355 ;
      RECT 121.735 67.085 122.435 67.295 ;
      RECT 121.735 68.285 122.435 68.495 ;
      RECT 121.735 73.375 122.435 73.585 ;
    LAYER Metal3 ;
      RECT 35.930 60.580 36.540 104.275 ;
      RECT 36.840 63.310 37.450 106.365 ;
      RECT 37.750 49.660 38.360 105.370 ;
      RECT 40.900 56.940 41.510 83.505 ;
      RECT 41.810 55.120 42.420 80.805 ;
      RECT 42.720 57.850 43.330 81.215 ;
      RECT 43.630 58.760 44.240 76.330 ;
      RECT 46.060 56.940 46.670 92.035 ;
      RECT 46.970 60.580 47.580 97.525 ;
      RECT 47.880 55.120 48.490 96.205 ;
      RECT 48.790 59.670 49.400 93.865 ;
      RECT 49.700 61.490 50.310 96.660 ;
      RECT 50.610 62.400 51.220 97.070 ;
      RECT 64.690 3.915 65.300 52.680 ;
      RECT 65.600 3.035 66.210 53.590 ;
      RECT 66.510 0.135 67.120 49.950 ;
      RECT 67.420 2.625 68.030 54.500 ;
      RECT 74.295 59.670 74.905 78.415 ;
      RECT 75.205 50.570 75.815 76.740 ;
      RECT 75.695 8.355 76.305 48.130 ;
      RECT 76.115 57.850 76.725 76.330 ;
      RECT 76.605 9.915 77.215 49.040 ;
      RECT 77.025 52.390 77.635 75.920 ;
      RECT 77.515 6.975 78.125 49.950 ;
      RECT 77.935 58.760 78.545 75.510 ;
      RECT 78.845 55.120 79.455 73.835 ;
      RECT 82.700 21.635 83.310 50.860 ;
      RECT 83.520 62.400 84.130 104.475 ;
      RECT 83.610 13.855 84.220 49.950 ;
      RECT 84.430 56.940 85.040 103.585 ;
      RECT 84.520 18.550 85.130 51.770 ;
      RECT 85.340 49.660 85.950 103.175 ;
      RECT 85.430 18.140 86.040 48.130 ;
      RECT 86.250 59.670 86.860 103.995 ;
      RECT 103.465 50.570 104.075 85.365 ;
      RECT 104.375 59.670 104.985 84.475 ;
      RECT 105.285 49.660 105.895 84.065 ;
      RECT 106.195 62.400 106.805 84.885 ;
      RECT 114.745 2.325 115.355 49.040 ;
      RECT 115.410 60.580 116.020 78.205 ;
      RECT 115.655 1.915 116.265 49.950 ;
      RECT 116.320 56.940 116.930 76.940 ;
      RECT 116.565 0.720 117.175 49.950 ;
      RECT 117.230 51.480 117.840 76.530 ;
      RECT 118.140 52.390 118.750 76.120 ;
      RECT 119.050 53.300 119.660 75.710 ;
      RECT 119.960 56.030 120.570 75.300 ;
      RECT 120.870 54.210 121.480 74.890 ;
      RECT 121.780 49.660 122.390 73.625 ;
    LAYER Metal4 ;
      RECT 0.610 49.500 122.435 50.110 ;
      RECT 0.610 54.960 79.500 55.570 ;
      RECT 0.610 55.870 120.615 56.480 ;
      RECT 35.885 60.420 116.065 61.030 ;
      RECT 36.795 63.150 37.495 63.760 ;
      RECT 40.855 56.780 116.975 57.390 ;
      RECT 42.675 57.690 76.770 58.300 ;
      RECT 43.585 58.600 78.590 59.210 ;
      RECT 48.745 59.510 105.030 60.120 ;
      RECT 49.655 61.330 50.355 61.940 ;
      RECT 50.565 62.240 106.850 62.850 ;
      RECT 64.645 52.230 118.795 52.840 ;
      RECT 65.555 53.140 119.705 53.750 ;
      RECT 67.375 54.050 121.525 54.660 ;
      RECT 75.160 50.410 104.120 51.020 ;
      RECT 75.650 47.680 86.085 48.290 ;
      RECT 76.560 48.590 115.400 49.200 ;
      RECT 84.475 51.320 117.885 51.930 ;
  END
END bias_tile

END LIBRARY
