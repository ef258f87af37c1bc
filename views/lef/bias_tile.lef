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
  SIZE 119.370 BY 113.880 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 59.350 0.610 61.350 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 51.590 0.610 53.590 ;
    END
  END VSS
  PIN isnk0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 61.650 0.610 62.260 ;
    END
  END isnk0
  OBS
    LAYER Metal1 ;
      RECT 0.100 0.100 69.305 0.460 ;
      RECT 0.100 0.460 0.460 14.260 ;
      RECT 0.100 14.260 69.305 14.620 ;
      RECT 0.100 16.820 87.315 17.180 ;
      RECT 0.100 17.180 0.460 47.070 ;
      RECT 0.100 47.070 87.315 47.430 ;
      RECT 0.100 106.950 39.635 107.310 ;
      RECT 0.100 107.310 0.460 113.020 ;
      RECT 0.100 113.020 39.635 113.380 ;
      RECT 0.310 73.000 45.515 73.360 ;
      RECT 0.310 73.360 0.670 90.160 ;
      RECT 0.310 90.160 45.515 90.520 ;
      RECT 1.415 1.790 1.625 4.750 ;
      RECT 1.415 5.880 1.625 8.840 ;
      RECT 1.415 9.970 1.625 12.930 ;
      RECT 1.415 18.510 1.625 24.470 ;
      RECT 1.415 25.600 1.625 31.560 ;
      RECT 1.415 32.690 1.625 38.650 ;
      RECT 1.415 39.780 1.625 45.740 ;
      RECT 1.415 108.640 1.625 109.600 ;
      RECT 1.415 110.730 1.625 111.690 ;
      RECT 1.625 74.690 1.835 78.650 ;
      RECT 1.625 79.780 1.835 83.740 ;
      RECT 1.625 84.870 1.835 88.830 ;
      RECT 1.710 1.350 67.165 1.610 ;
      RECT 1.710 5.440 67.165 5.700 ;
      RECT 1.710 9.530 67.165 9.790 ;
      RECT 1.710 18.070 84.265 18.330 ;
      RECT 1.710 25.160 84.265 25.420 ;
      RECT 1.710 32.250 84.265 32.510 ;
      RECT 1.710 39.340 84.265 39.600 ;
      RECT 1.710 108.200 38.405 108.460 ;
      RECT 1.710 110.290 38.405 110.550 ;
      RECT 1.920 74.250 42.465 74.510 ;
      RECT 1.920 79.340 42.465 79.600 ;
      RECT 1.920 84.430 42.465 84.690 ;
      RECT 2.230 93.140 52.495 93.500 ;
      RECT 2.230 93.500 2.590 104.180 ;
      RECT 2.230 104.180 52.495 104.540 ;
      RECT 3.545 94.830 3.755 95.530 ;
      RECT 3.545 96.660 3.755 97.360 ;
      RECT 3.545 98.490 3.755 99.190 ;
      RECT 3.545 100.320 3.755 101.020 ;
      RECT 3.545 102.150 3.755 102.850 ;
      RECT 3.795 18.510 4.005 24.470 ;
      RECT 3.795 25.600 4.005 31.560 ;
      RECT 3.795 32.690 4.005 38.650 ;
      RECT 3.795 39.780 4.005 45.740 ;
      RECT 3.840 94.390 48.535 94.650 ;
      RECT 3.840 96.220 48.535 96.480 ;
      RECT 3.840 98.050 48.535 98.310 ;
      RECT 3.840 99.880 48.535 100.140 ;
      RECT 3.840 101.710 48.535 101.970 ;
      RECT 4.090 24.650 83.355 24.910 ;
      RECT 4.090 31.740 83.355 32.000 ;
      RECT 4.090 38.830 83.355 39.090 ;
      RECT 4.090 45.920 83.355 46.180 ;
      RECT 6.175 18.510 6.385 24.470 ;
      RECT 6.175 25.600 6.385 31.560 ;
      RECT 6.175 32.690 6.385 38.650 ;
      RECT 6.175 39.780 6.385 45.740 ;
      RECT 8.005 74.690 8.215 78.650 ;
      RECT 8.005 79.780 8.215 83.740 ;
      RECT 8.005 84.870 8.215 88.830 ;
      RECT 8.300 78.830 41.555 79.090 ;
      RECT 8.300 83.920 41.555 84.180 ;
      RECT 8.300 89.010 41.555 89.270 ;
      RECT 8.555 18.510 8.765 24.470 ;
      RECT 8.555 25.600 8.765 31.560 ;
      RECT 8.555 32.690 8.765 38.650 ;
      RECT 8.555 39.780 8.765 45.740 ;
      RECT 9.795 108.640 10.005 109.600 ;
      RECT 9.795 110.730 10.005 111.690 ;
      RECT 10.090 109.780 36.585 110.040 ;
      RECT 10.090 111.870 37.495 112.130 ;
      RECT 10.935 18.510 11.145 24.470 ;
      RECT 10.935 25.600 11.145 31.560 ;
      RECT 10.935 32.690 11.145 38.650 ;
      RECT 10.935 39.780 11.145 45.740 ;
      RECT 11.525 18.510 11.735 24.470 ;
      RECT 11.525 25.600 11.735 31.560 ;
      RECT 11.525 32.690 11.735 38.650 ;
      RECT 11.525 39.780 11.735 45.740 ;
      RECT 11.795 1.790 12.005 4.750 ;
      RECT 11.795 5.880 12.005 8.840 ;
      RECT 11.795 9.970 12.005 12.930 ;
      RECT 12.090 4.930 65.345 5.190 ;
      RECT 12.090 9.020 65.345 9.280 ;
      RECT 12.090 13.110 65.345 13.370 ;
      RECT 13.905 18.510 14.115 24.470 ;
      RECT 13.905 25.600 14.115 31.560 ;
      RECT 13.905 32.690 14.115 38.650 ;
      RECT 13.905 39.780 14.115 45.740 ;
      RECT 13.925 94.830 14.135 95.530 ;
      RECT 13.925 96.660 14.135 97.360 ;
      RECT 13.925 98.490 14.135 99.190 ;
      RECT 13.925 100.320 14.135 101.020 ;
      RECT 13.925 102.150 14.135 102.850 ;
      RECT 14.220 95.710 46.715 95.970 ;
      RECT 14.220 97.540 46.715 97.800 ;
      RECT 14.220 99.370 49.445 99.630 ;
      RECT 14.220 101.200 50.355 101.460 ;
      RECT 14.220 103.030 47.625 103.290 ;
      RECT 14.385 74.690 14.595 78.650 ;
      RECT 14.385 79.780 14.595 83.740 ;
      RECT 14.385 84.870 14.595 88.830 ;
      RECT 16.285 18.510 16.495 24.470 ;
      RECT 16.285 25.600 16.495 31.560 ;
      RECT 16.285 32.690 16.495 38.650 ;
      RECT 16.285 39.780 16.495 45.740 ;
      RECT 18.175 108.640 18.385 109.600 ;
      RECT 18.175 110.730 18.385 111.690 ;
      RECT 18.665 18.510 18.875 24.470 ;
      RECT 18.665 25.600 18.875 31.560 ;
      RECT 18.665 32.690 18.875 38.650 ;
      RECT 18.665 39.780 18.875 45.740 ;
      RECT 20.765 74.690 20.975 78.650 ;
      RECT 20.765 79.780 20.975 83.740 ;
      RECT 20.765 84.870 20.975 88.830 ;
      RECT 21.045 18.510 21.255 24.470 ;
      RECT 21.045 25.600 21.255 31.560 ;
      RECT 21.045 32.690 21.255 38.650 ;
      RECT 21.045 39.780 21.255 45.740 ;
      RECT 21.635 18.510 21.845 24.470 ;
      RECT 21.635 25.600 21.845 31.560 ;
      RECT 21.635 32.690 21.845 38.650 ;
      RECT 21.635 39.780 21.845 45.740 ;
      RECT 22.175 1.790 22.385 4.750 ;
      RECT 22.175 5.880 22.385 8.840 ;
      RECT 22.175 9.970 22.385 12.930 ;
      RECT 24.015 18.510 24.225 24.470 ;
      RECT 24.015 25.600 24.225 31.560 ;
      RECT 24.015 32.690 24.225 38.650 ;
      RECT 24.015 39.780 24.225 45.740 ;
      RECT 24.305 94.830 24.515 95.530 ;
      RECT 24.305 96.660 24.515 97.360 ;
      RECT 24.305 98.490 24.515 99.190 ;
      RECT 24.305 100.320 24.515 101.020 ;
      RECT 24.305 102.150 24.515 102.850 ;
      RECT 26.395 18.510 26.605 24.470 ;
      RECT 26.395 25.600 26.605 31.560 ;
      RECT 26.395 32.690 26.605 38.650 ;
      RECT 26.395 39.780 26.605 45.740 ;
      RECT 26.555 108.640 26.765 109.600 ;
      RECT 26.555 110.730 26.765 111.690 ;
      RECT 27.145 74.690 27.355 78.650 ;
      RECT 27.145 79.780 27.355 83.740 ;
      RECT 27.145 84.870 27.355 88.830 ;
      RECT 28.775 18.510 28.985 24.470 ;
      RECT 28.775 25.600 28.985 31.560 ;
      RECT 28.775 32.690 28.985 38.650 ;
      RECT 28.775 39.780 28.985 45.740 ;
      RECT 31.155 18.510 31.365 24.470 ;
      RECT 31.155 25.600 31.365 31.560 ;
      RECT 31.155 32.690 31.365 38.650 ;
      RECT 31.155 39.780 31.365 45.740 ;
      RECT 31.745 18.510 31.955 24.470 ;
      RECT 31.745 25.600 31.955 31.560 ;
      RECT 31.745 32.690 31.955 38.650 ;
      RECT 31.745 39.780 31.955 45.740 ;
      RECT 32.555 1.790 32.765 4.750 ;
      RECT 32.555 5.880 32.765 8.840 ;
      RECT 32.555 9.970 32.765 12.930 ;
      RECT 33.525 74.690 33.735 78.650 ;
      RECT 33.525 79.780 33.735 83.740 ;
      RECT 33.525 84.870 33.735 88.830 ;
      RECT 34.125 18.510 34.335 24.470 ;
      RECT 34.125 25.600 34.335 31.560 ;
      RECT 34.125 32.690 34.335 38.650 ;
      RECT 34.125 39.780 34.335 45.740 ;
      RECT 34.685 94.830 34.895 95.530 ;
      RECT 34.685 96.660 34.895 97.360 ;
      RECT 34.685 98.490 34.895 99.190 ;
      RECT 34.685 100.320 34.895 101.020 ;
      RECT 34.685 102.150 34.895 102.850 ;
      RECT 34.935 108.640 35.145 109.600 ;
      RECT 34.935 110.730 35.145 111.690 ;
      RECT 36.505 18.510 36.715 24.470 ;
      RECT 36.505 25.600 36.715 31.560 ;
      RECT 36.505 32.690 36.715 38.650 ;
      RECT 36.505 39.780 36.715 45.740 ;
      RECT 38.885 18.510 39.095 24.470 ;
      RECT 38.885 25.600 39.095 31.560 ;
      RECT 38.885 32.690 39.095 38.650 ;
      RECT 38.885 39.780 39.095 45.740 ;
      RECT 39.275 107.310 39.635 113.020 ;
      RECT 39.905 74.690 40.115 78.650 ;
      RECT 39.905 79.780 40.115 83.740 ;
      RECT 39.905 84.870 40.115 88.830 ;
      RECT 41.265 18.510 41.475 24.470 ;
      RECT 41.265 25.600 41.475 31.560 ;
      RECT 41.265 32.690 41.475 38.650 ;
      RECT 41.265 39.780 41.475 45.740 ;
      RECT 41.835 106.950 62.900 107.310 ;
      RECT 41.835 107.310 42.195 113.420 ;
      RECT 41.835 113.420 62.900 113.780 ;
      RECT 41.855 18.510 42.065 24.470 ;
      RECT 41.855 25.600 42.065 31.560 ;
      RECT 41.855 32.690 42.065 38.650 ;
      RECT 41.855 39.780 42.065 45.740 ;
      RECT 42.935 1.790 43.145 4.750 ;
      RECT 42.935 5.880 43.145 8.840 ;
      RECT 42.935 9.970 43.145 12.930 ;
      RECT 43.150 108.640 43.360 109.800 ;
      RECT 43.150 110.930 43.360 112.090 ;
      RECT 43.445 108.200 61.670 108.460 ;
      RECT 43.445 110.490 61.670 110.750 ;
      RECT 44.235 18.510 44.445 24.470 ;
      RECT 44.235 25.600 44.445 31.560 ;
      RECT 44.235 32.690 44.445 38.650 ;
      RECT 44.235 39.780 44.445 45.740 ;
      RECT 44.730 108.640 44.940 109.800 ;
      RECT 44.730 110.930 44.940 112.090 ;
      RECT 45.025 109.980 58.030 110.240 ;
      RECT 45.025 112.270 58.030 112.530 ;
      RECT 45.065 94.830 45.275 95.530 ;
      RECT 45.065 96.660 45.275 97.360 ;
      RECT 45.065 98.490 45.275 99.190 ;
      RECT 45.065 100.320 45.275 101.020 ;
      RECT 45.065 102.150 45.275 102.850 ;
      RECT 45.155 73.360 45.515 90.160 ;
      RECT 46.310 108.640 46.520 109.800 ;
      RECT 46.310 110.930 46.520 112.090 ;
      RECT 46.615 18.510 46.825 24.470 ;
      RECT 46.615 25.600 46.825 31.560 ;
      RECT 46.615 32.690 46.825 38.650 ;
      RECT 46.615 39.780 46.825 45.740 ;
      RECT 47.890 108.640 48.100 109.800 ;
      RECT 47.890 110.930 48.100 112.090 ;
      RECT 48.995 18.510 49.205 24.470 ;
      RECT 48.995 25.600 49.205 31.560 ;
      RECT 48.995 32.690 49.205 38.650 ;
      RECT 48.995 39.780 49.205 45.740 ;
      RECT 49.445 73.000 82.040 73.360 ;
      RECT 49.445 73.360 49.805 85.070 ;
      RECT 49.445 85.070 82.040 85.430 ;
      RECT 49.470 108.640 49.680 109.800 ;
      RECT 49.470 110.930 49.680 112.090 ;
      RECT 50.060 108.640 50.270 109.800 ;
      RECT 50.060 110.930 50.270 112.090 ;
      RECT 50.760 74.690 50.970 78.650 ;
      RECT 50.760 79.780 50.970 83.740 ;
      RECT 51.055 74.250 80.810 74.510 ;
      RECT 51.055 79.340 80.810 79.600 ;
      RECT 51.375 18.510 51.585 24.470 ;
      RECT 51.375 25.600 51.585 31.560 ;
      RECT 51.375 32.690 51.585 38.650 ;
      RECT 51.375 39.780 51.585 45.740 ;
      RECT 51.640 108.640 51.850 109.800 ;
      RECT 51.640 110.930 51.850 112.090 ;
      RECT 51.965 18.510 52.175 24.470 ;
      RECT 51.965 25.600 52.175 31.560 ;
      RECT 51.965 32.690 52.175 38.650 ;
      RECT 51.965 39.780 52.175 45.740 ;
      RECT 52.135 93.500 52.495 104.180 ;
      RECT 52.140 74.690 52.350 78.650 ;
      RECT 52.140 79.780 52.350 83.740 ;
      RECT 52.435 78.830 76.260 79.090 ;
      RECT 52.435 83.920 76.260 84.180 ;
      RECT 53.220 108.640 53.430 109.800 ;
      RECT 53.220 110.930 53.430 112.090 ;
      RECT 53.315 1.790 53.525 4.750 ;
      RECT 53.315 5.880 53.525 8.840 ;
      RECT 53.315 9.970 53.525 12.930 ;
      RECT 53.520 74.690 53.730 78.650 ;
      RECT 53.520 79.780 53.730 83.740 ;
      RECT 54.345 18.510 54.555 24.470 ;
      RECT 54.345 25.600 54.555 31.560 ;
      RECT 54.345 32.690 54.555 38.650 ;
      RECT 54.345 39.780 54.555 45.740 ;
      RECT 54.800 108.640 55.010 109.800 ;
      RECT 54.800 110.930 55.010 112.090 ;
      RECT 54.900 74.690 55.110 78.650 ;
      RECT 54.900 79.780 55.110 83.740 ;
      RECT 54.905 87.840 108.080 88.200 ;
      RECT 54.905 88.200 55.265 94.310 ;
      RECT 54.905 94.310 108.080 94.670 ;
      RECT 56.220 89.530 56.430 90.690 ;
      RECT 56.220 91.820 56.430 92.980 ;
      RECT 56.280 74.690 56.490 78.650 ;
      RECT 56.280 79.780 56.490 83.740 ;
      RECT 56.380 108.640 56.590 109.800 ;
      RECT 56.380 110.930 56.590 112.090 ;
      RECT 56.515 89.090 105.940 89.350 ;
      RECT 56.515 91.380 105.940 91.640 ;
      RECT 56.725 18.510 56.935 24.470 ;
      RECT 56.725 25.600 56.935 31.560 ;
      RECT 56.725 32.690 56.935 38.650 ;
      RECT 56.725 39.780 56.935 45.740 ;
      RECT 56.870 74.690 57.080 78.650 ;
      RECT 56.870 79.780 57.080 83.740 ;
      RECT 58.250 74.690 58.460 78.650 ;
      RECT 58.250 79.780 58.460 83.740 ;
      RECT 59.000 89.530 59.210 90.690 ;
      RECT 59.000 91.820 59.210 92.980 ;
      RECT 59.105 18.510 59.315 24.470 ;
      RECT 59.105 25.600 59.315 31.560 ;
      RECT 59.105 32.690 59.315 38.650 ;
      RECT 59.105 39.780 59.315 45.740 ;
      RECT 59.295 90.870 104.120 91.130 ;
      RECT 59.295 93.160 104.120 93.420 ;
      RECT 59.630 74.690 59.840 78.650 ;
      RECT 59.630 79.780 59.840 83.740 ;
      RECT 61.010 74.690 61.220 78.650 ;
      RECT 61.010 79.780 61.220 83.740 ;
      RECT 61.485 18.510 61.695 24.470 ;
      RECT 61.485 25.600 61.695 31.560 ;
      RECT 61.485 32.690 61.695 38.650 ;
      RECT 61.485 39.780 61.695 45.740 ;
      RECT 61.780 89.530 61.990 90.690 ;
      RECT 61.780 91.820 61.990 92.980 ;
      RECT 62.075 18.510 62.285 24.470 ;
      RECT 62.075 25.600 62.285 31.560 ;
      RECT 62.075 32.690 62.285 38.650 ;
      RECT 62.075 39.780 62.285 45.740 ;
      RECT 62.390 74.690 62.600 78.650 ;
      RECT 62.390 79.780 62.600 83.740 ;
      RECT 62.540 107.310 62.900 113.420 ;
      RECT 62.980 74.690 63.190 78.650 ;
      RECT 62.980 79.780 63.190 83.740 ;
      RECT 63.695 1.790 63.905 4.750 ;
      RECT 63.695 5.880 63.905 8.840 ;
      RECT 63.695 9.970 63.905 12.930 ;
      RECT 64.360 74.690 64.570 78.650 ;
      RECT 64.360 79.780 64.570 83.740 ;
      RECT 64.455 18.510 64.665 24.470 ;
      RECT 64.455 25.600 64.665 31.560 ;
      RECT 64.455 32.690 64.665 38.650 ;
      RECT 64.455 39.780 64.665 45.740 ;
      RECT 64.560 89.530 64.770 90.690 ;
      RECT 64.560 91.820 64.770 92.980 ;
      RECT 65.740 74.690 65.950 78.650 ;
      RECT 65.740 79.780 65.950 83.740 ;
      RECT 66.835 18.510 67.045 24.470 ;
      RECT 66.835 25.600 67.045 31.560 ;
      RECT 66.835 32.690 67.045 38.650 ;
      RECT 66.835 39.780 67.045 45.740 ;
      RECT 67.120 74.690 67.330 78.650 ;
      RECT 67.120 79.780 67.330 83.740 ;
      RECT 67.340 89.530 67.550 90.690 ;
      RECT 67.340 91.820 67.550 92.980 ;
      RECT 67.930 89.530 68.140 90.690 ;
      RECT 67.930 91.820 68.140 92.980 ;
      RECT 68.500 74.690 68.710 78.650 ;
      RECT 68.500 79.780 68.710 83.740 ;
      RECT 68.945 0.460 69.305 14.260 ;
      RECT 69.090 74.690 69.300 78.650 ;
      RECT 69.090 79.780 69.300 83.740 ;
      RECT 69.215 18.510 69.425 24.470 ;
      RECT 69.215 25.600 69.425 31.560 ;
      RECT 69.215 32.690 69.425 38.650 ;
      RECT 69.215 39.780 69.425 45.740 ;
      RECT 70.470 74.690 70.680 78.650 ;
      RECT 70.470 79.780 70.680 83.740 ;
      RECT 70.710 89.530 70.920 90.690 ;
      RECT 70.710 91.820 70.920 92.980 ;
      RECT 71.505 9.940 79.400 10.300 ;
      RECT 71.505 10.300 71.865 14.260 ;
      RECT 71.505 14.260 79.400 14.620 ;
      RECT 71.595 18.510 71.805 24.470 ;
      RECT 71.595 25.600 71.805 31.560 ;
      RECT 71.595 32.690 71.805 38.650 ;
      RECT 71.595 39.780 71.805 45.740 ;
      RECT 71.850 74.690 72.060 78.650 ;
      RECT 71.850 79.780 72.060 83.740 ;
      RECT 72.185 18.510 72.395 24.470 ;
      RECT 72.185 25.600 72.395 31.560 ;
      RECT 72.185 32.690 72.395 38.650 ;
      RECT 72.185 39.780 72.395 45.740 ;
      RECT 72.955 10.300 73.415 11.650 ;
      RECT 72.955 12.910 73.415 14.260 ;
      RECT 73.230 74.690 73.440 78.650 ;
      RECT 73.230 79.780 73.440 83.740 ;
      RECT 73.490 89.530 73.700 90.690 ;
      RECT 73.490 91.820 73.700 92.980 ;
      RECT 73.635 11.350 74.095 11.650 ;
      RECT 73.635 12.910 74.095 13.210 ;
      RECT 74.315 10.300 74.775 11.650 ;
      RECT 74.315 12.910 74.775 14.260 ;
      RECT 74.565 18.510 74.775 24.470 ;
      RECT 74.565 25.600 74.775 31.560 ;
      RECT 74.565 32.690 74.775 38.650 ;
      RECT 74.565 39.780 74.775 45.740 ;
      RECT 74.610 74.690 74.820 78.650 ;
      RECT 74.610 79.780 74.820 83.740 ;
      RECT 76.270 89.530 76.480 90.690 ;
      RECT 76.270 91.820 76.480 92.980 ;
      RECT 76.945 18.510 77.155 24.470 ;
      RECT 76.945 25.600 77.155 31.560 ;
      RECT 76.945 32.690 77.155 38.650 ;
      RECT 76.945 39.780 77.155 45.740 ;
      RECT 79.040 10.300 79.400 14.260 ;
      RECT 79.050 89.530 79.260 90.690 ;
      RECT 79.050 91.820 79.260 92.980 ;
      RECT 79.325 18.510 79.535 24.470 ;
      RECT 79.325 25.600 79.535 31.560 ;
      RECT 79.325 32.690 79.535 38.650 ;
      RECT 79.325 39.780 79.535 45.740 ;
      RECT 79.640 89.530 79.850 90.690 ;
      RECT 79.640 91.820 79.850 92.980 ;
      RECT 81.680 73.360 82.040 85.070 ;
      RECT 81.705 18.510 81.915 24.470 ;
      RECT 81.705 25.600 81.915 31.560 ;
      RECT 81.705 32.690 81.915 38.650 ;
      RECT 81.705 39.780 81.915 45.740 ;
      RECT 82.420 89.530 82.630 90.690 ;
      RECT 82.420 91.820 82.630 92.980 ;
      RECT 84.855 72.790 119.270 73.150 ;
      RECT 84.855 73.150 85.215 84.860 ;
      RECT 84.855 84.860 119.270 85.220 ;
      RECT 85.200 89.530 85.410 90.690 ;
      RECT 85.200 91.820 85.410 92.980 ;
      RECT 86.170 74.480 86.380 78.440 ;
      RECT 86.170 79.570 86.380 83.530 ;
      RECT 86.465 74.040 118.040 74.300 ;
      RECT 86.465 79.130 118.040 79.390 ;
      RECT 86.955 17.180 87.315 47.070 ;
      RECT 87.550 74.480 87.760 78.440 ;
      RECT 87.550 79.570 87.760 83.530 ;
      RECT 87.845 78.620 111.670 78.880 ;
      RECT 87.845 83.710 111.670 83.970 ;
      RECT 87.980 89.530 88.190 90.690 ;
      RECT 87.980 91.820 88.190 92.980 ;
      RECT 88.930 74.480 89.140 78.440 ;
      RECT 88.930 79.570 89.140 83.530 ;
      RECT 89.515 3.685 118.450 4.045 ;
      RECT 89.515 4.045 89.875 47.070 ;
      RECT 89.515 47.070 118.450 47.430 ;
      RECT 90.310 74.480 90.520 78.440 ;
      RECT 90.310 79.570 90.520 83.530 ;
      RECT 90.760 89.530 90.970 90.690 ;
      RECT 90.760 91.820 90.970 92.980 ;
      RECT 90.945 4.045 91.405 5.600 ;
      RECT 90.945 45.740 91.405 47.070 ;
      RECT 91.350 89.530 91.560 90.690 ;
      RECT 91.350 91.820 91.560 92.980 ;
      RECT 91.625 5.340 92.085 5.600 ;
      RECT 91.625 45.740 92.765 46.000 ;
      RECT 91.690 74.480 91.900 78.440 ;
      RECT 91.690 79.570 91.900 83.530 ;
      RECT 92.280 74.480 92.490 78.440 ;
      RECT 92.280 79.570 92.490 83.530 ;
      RECT 92.305 5.340 93.445 5.600 ;
      RECT 92.985 45.740 94.125 46.000 ;
      RECT 93.660 74.480 93.870 78.440 ;
      RECT 93.660 79.570 93.870 83.530 ;
      RECT 93.665 5.340 94.805 5.600 ;
      RECT 94.130 89.530 94.340 90.690 ;
      RECT 94.130 91.820 94.340 92.980 ;
      RECT 94.345 45.740 95.485 46.000 ;
      RECT 95.025 5.340 96.165 5.600 ;
      RECT 95.040 74.480 95.250 78.440 ;
      RECT 95.040 79.570 95.250 83.530 ;
      RECT 95.705 45.740 96.845 46.000 ;
      RECT 96.385 5.340 97.525 5.600 ;
      RECT 96.420 74.480 96.630 78.440 ;
      RECT 96.420 79.570 96.630 83.530 ;
      RECT 96.910 89.530 97.120 90.690 ;
      RECT 96.910 91.820 97.120 92.980 ;
      RECT 97.065 45.740 98.205 46.000 ;
      RECT 97.745 5.340 98.885 5.600 ;
      RECT 97.800 74.480 98.010 78.440 ;
      RECT 97.800 79.570 98.010 83.530 ;
      RECT 98.390 74.480 98.600 78.440 ;
      RECT 98.390 79.570 98.600 83.530 ;
      RECT 98.425 45.740 99.565 46.000 ;
      RECT 99.105 5.340 100.245 5.600 ;
      RECT 99.690 89.530 99.900 90.690 ;
      RECT 99.690 91.820 99.900 92.980 ;
      RECT 99.770 74.480 99.980 78.440 ;
      RECT 99.770 79.570 99.980 83.530 ;
      RECT 99.785 45.740 100.925 46.000 ;
      RECT 100.465 5.340 101.605 5.600 ;
      RECT 101.145 45.740 102.285 46.000 ;
      RECT 101.150 74.480 101.360 78.440 ;
      RECT 101.150 79.570 101.360 83.530 ;
      RECT 101.825 5.340 102.965 5.600 ;
      RECT 102.470 89.530 102.680 90.690 ;
      RECT 102.470 91.820 102.680 92.980 ;
      RECT 102.505 45.740 103.645 46.000 ;
      RECT 102.530 74.480 102.740 78.440 ;
      RECT 102.530 79.570 102.740 83.530 ;
      RECT 103.185 5.340 104.325 5.600 ;
      RECT 103.865 45.740 105.005 46.000 ;
      RECT 103.910 74.480 104.120 78.440 ;
      RECT 103.910 79.570 104.120 83.530 ;
      RECT 104.500 74.480 104.710 78.440 ;
      RECT 104.500 79.570 104.710 83.530 ;
      RECT 104.545 5.340 105.685 5.600 ;
      RECT 105.225 45.740 106.365 46.000 ;
      RECT 105.880 74.480 106.090 78.440 ;
      RECT 105.880 79.570 106.090 83.530 ;
      RECT 105.905 5.340 107.045 5.600 ;
      RECT 106.585 45.740 107.725 46.000 ;
      RECT 107.260 74.480 107.470 78.440 ;
      RECT 107.260 79.570 107.470 83.530 ;
      RECT 107.265 5.340 108.405 5.600 ;
      RECT 107.720 88.200 108.080 94.310 ;
      RECT 107.945 45.740 109.085 46.000 ;
      RECT 108.625 5.340 109.765 5.600 ;
      RECT 108.640 74.480 108.850 78.440 ;
      RECT 108.640 79.570 108.850 83.530 ;
      RECT 109.305 45.740 110.445 46.000 ;
      RECT 109.985 5.340 111.125 5.600 ;
      RECT 110.020 74.480 110.230 78.440 ;
      RECT 110.020 79.570 110.230 83.530 ;
      RECT 110.665 45.740 111.805 46.000 ;
      RECT 111.345 5.340 112.485 5.600 ;
      RECT 112.025 45.740 113.165 46.000 ;
      RECT 112.705 4.915 113.165 5.600 ;
      RECT 113.385 4.045 113.845 5.600 ;
      RECT 113.385 45.740 113.845 47.070 ;
      RECT 118.090 4.045 118.450 47.070 ;
      RECT 118.910 73.150 119.270 84.860 ;
    LAYER Metal2 ;
      RECT 1.330 2.760 67.165 2.960 ;
      RECT 1.330 3.170 68.075 3.370 ;
      RECT 1.330 3.580 66.255 3.780 ;
      RECT 1.330 7.055 67.165 7.255 ;
      RECT 1.330 7.465 68.075 7.665 ;
      RECT 1.330 10.940 67.165 11.140 ;
      RECT 1.330 11.350 66.255 11.550 ;
      RECT 1.330 11.760 68.075 11.960 ;
      RECT 1.330 21.185 86.085 21.385 ;
      RECT 1.330 21.595 85.175 21.795 ;
      RECT 1.330 27.865 84.265 28.065 ;
      RECT 1.330 28.275 86.085 28.475 ;
      RECT 1.330 28.685 85.175 28.885 ;
      RECT 1.330 29.095 83.355 29.295 ;
      RECT 1.330 34.955 84.265 35.155 ;
      RECT 1.330 35.365 86.085 35.565 ;
      RECT 1.330 35.775 85.175 35.975 ;
      RECT 1.330 36.185 83.355 36.385 ;
      RECT 1.330 42.455 86.085 42.655 ;
      RECT 1.330 42.865 85.175 43.065 ;
      RECT 1.330 108.815 37.495 109.015 ;
      RECT 1.330 109.225 36.585 109.425 ;
      RECT 1.330 110.905 38.405 111.105 ;
      RECT 1.330 111.315 37.495 111.515 ;
      RECT 1.540 76.160 42.465 76.360 ;
      RECT 1.540 76.570 41.555 76.770 ;
      RECT 1.540 76.980 43.375 77.180 ;
      RECT 1.540 81.455 42.465 81.655 ;
      RECT 1.540 81.865 44.285 82.065 ;
      RECT 1.540 86.340 42.465 86.540 ;
      RECT 1.540 86.750 43.375 86.950 ;
      RECT 1.540 87.160 41.555 87.360 ;
      RECT 3.460 94.875 48.535 95.075 ;
      RECT 3.460 95.285 47.625 95.485 ;
      RECT 3.460 96.705 48.535 96.905 ;
      RECT 3.460 97.115 47.625 97.315 ;
      RECT 3.460 98.535 48.535 98.735 ;
      RECT 3.460 98.945 49.445 99.145 ;
      RECT 3.460 100.365 48.535 100.565 ;
      RECT 3.460 100.775 50.355 100.975 ;
      RECT 3.460 102.195 50.355 102.395 ;
      RECT 3.460 102.605 51.265 102.805 ;
      RECT 35.885 109.805 36.585 110.015 ;
      RECT 36.795 111.895 37.495 112.105 ;
      RECT 37.705 107.025 38.405 107.235 ;
      RECT 37.705 108.225 38.405 108.435 ;
      RECT 37.705 110.315 38.405 110.525 ;
      RECT 40.855 78.855 41.555 79.065 ;
      RECT 40.855 83.945 41.555 84.155 ;
      RECT 40.855 89.035 41.555 89.245 ;
      RECT 41.765 73.075 42.465 73.285 ;
      RECT 41.765 74.275 42.465 74.485 ;
      RECT 41.765 79.365 42.465 79.575 ;
      RECT 41.765 84.455 42.465 84.665 ;
      RECT 43.065 108.710 59.850 108.910 ;
      RECT 43.065 109.120 58.940 109.320 ;
      RECT 43.065 109.530 60.760 109.730 ;
      RECT 43.065 111.000 59.850 111.200 ;
      RECT 43.065 111.410 60.760 111.610 ;
      RECT 43.065 111.820 58.940 112.020 ;
      RECT 46.015 95.735 46.715 95.945 ;
      RECT 46.015 97.565 46.715 97.775 ;
      RECT 46.925 103.055 47.625 103.265 ;
      RECT 47.835 93.215 48.535 93.425 ;
      RECT 47.835 94.415 48.535 94.625 ;
      RECT 47.835 96.245 48.535 96.455 ;
      RECT 47.835 98.075 48.535 98.285 ;
      RECT 47.835 99.905 48.535 100.115 ;
      RECT 47.835 101.735 48.535 101.945 ;
      RECT 48.745 99.395 49.445 99.605 ;
      RECT 49.655 101.225 50.355 101.435 ;
      RECT 50.675 75.955 78.080 76.155 ;
      RECT 50.675 76.365 77.170 76.565 ;
      RECT 50.675 76.775 79.900 76.975 ;
      RECT 50.675 77.185 78.990 77.385 ;
      RECT 50.675 81.045 79.900 81.245 ;
      RECT 50.675 81.455 78.990 81.655 ;
      RECT 50.675 81.865 78.080 82.065 ;
      RECT 50.675 82.275 77.170 82.475 ;
      RECT 56.135 89.600 105.940 89.800 ;
      RECT 56.135 90.010 105.030 90.210 ;
      RECT 56.135 90.420 106.850 90.620 ;
      RECT 56.135 91.890 105.940 92.090 ;
      RECT 56.135 92.300 106.850 92.500 ;
      RECT 56.135 92.710 105.030 92.910 ;
      RECT 57.330 110.005 58.030 110.215 ;
      RECT 57.330 112.295 58.030 112.505 ;
      RECT 60.970 107.025 61.670 107.235 ;
      RECT 60.970 108.225 61.670 108.435 ;
      RECT 60.970 110.515 61.670 110.725 ;
      RECT 64.645 4.955 65.345 5.165 ;
      RECT 64.645 9.045 65.345 9.255 ;
      RECT 64.645 13.135 65.345 13.345 ;
      RECT 66.465 0.175 67.165 0.385 ;
      RECT 66.465 1.375 67.165 1.585 ;
      RECT 66.465 5.465 67.165 5.675 ;
      RECT 66.465 9.555 67.165 9.765 ;
      RECT 73.720 11.400 76.350 11.600 ;
      RECT 73.720 12.960 77.260 13.160 ;
      RECT 75.560 78.855 76.260 79.065 ;
      RECT 75.560 83.945 76.260 84.155 ;
      RECT 77.470 10.015 78.170 10.225 ;
      RECT 77.470 14.335 78.170 14.545 ;
      RECT 80.110 73.075 80.810 73.285 ;
      RECT 80.110 74.275 80.810 74.485 ;
      RECT 80.110 79.365 80.810 79.575 ;
      RECT 82.655 24.675 83.355 24.885 ;
      RECT 82.655 31.765 83.355 31.975 ;
      RECT 82.655 38.855 83.355 39.065 ;
      RECT 82.655 45.945 83.355 46.155 ;
      RECT 83.565 16.895 84.265 17.105 ;
      RECT 83.565 18.095 84.265 18.305 ;
      RECT 83.565 25.185 84.265 25.395 ;
      RECT 83.565 32.275 84.265 32.485 ;
      RECT 83.565 39.365 84.265 39.575 ;
      RECT 86.085 75.335 117.130 75.535 ;
      RECT 86.085 75.745 116.220 75.945 ;
      RECT 86.085 76.155 113.490 76.355 ;
      RECT 86.085 76.565 112.580 76.765 ;
      RECT 86.085 76.975 115.310 77.175 ;
      RECT 86.085 77.385 114.400 77.585 ;
      RECT 86.085 80.425 117.130 80.625 ;
      RECT 86.085 80.835 116.220 81.035 ;
      RECT 86.085 81.245 115.310 81.445 ;
      RECT 86.085 81.655 114.400 81.855 ;
      RECT 86.085 82.065 113.490 82.265 ;
      RECT 86.085 82.475 112.580 82.675 ;
      RECT 91.710 5.370 115.400 5.570 ;
      RECT 103.420 90.895 104.120 91.105 ;
      RECT 103.420 93.185 104.120 93.395 ;
      RECT 105.240 87.915 105.940 88.125 ;
      RECT 105.240 89.115 105.940 89.325 ;
      RECT 105.240 91.405 105.940 91.615 ;
      RECT 110.970 78.645 111.670 78.855 ;
      RECT 110.970 83.735 111.670 83.945 ;
      RECT 112.790 4.960 116.310 5.160 ;
      RECT 116.520 3.760 117.220 3.970 ;
      RECT 116.520 47.145 117.220 47.355 ;
      RECT 117.340 72.865 118.040 73.075 ;
      RECT 117.340 74.065 118.040 74.275 ;
      RECT 117.340 79.155 118.040 79.365 ;
    LAYER Metal3 ;
      RECT 35.930 66.360 36.540 110.055 ;
      RECT 36.840 69.090 37.450 112.145 ;
      RECT 37.750 52.445 38.360 111.150 ;
      RECT 40.900 62.720 41.510 89.285 ;
      RECT 41.810 60.205 42.420 86.585 ;
      RECT 42.720 63.630 43.330 86.995 ;
      RECT 43.630 64.540 44.240 82.110 ;
      RECT 46.060 62.720 46.670 97.815 ;
      RECT 46.970 66.360 47.580 103.305 ;
      RECT 47.880 60.205 48.490 101.985 ;
      RECT 48.790 65.450 49.400 99.645 ;
      RECT 49.700 67.270 50.310 102.440 ;
      RECT 50.610 68.180 51.220 102.850 ;
      RECT 57.375 68.180 57.985 112.545 ;
      RECT 58.285 62.720 58.895 112.065 ;
      RECT 59.195 55.870 59.805 111.245 ;
      RECT 60.105 65.450 60.715 111.655 ;
      RECT 61.015 52.445 61.625 110.765 ;
      RECT 64.690 4.915 65.300 57.070 ;
      RECT 65.600 3.535 66.210 57.980 ;
      RECT 66.510 0.135 67.120 52.735 ;
      RECT 67.420 3.125 68.030 58.890 ;
      RECT 75.605 65.450 76.215 84.195 ;
      RECT 75.695 11.355 76.305 56.160 ;
      RECT 76.515 54.050 77.125 82.520 ;
      RECT 76.605 12.915 77.215 51.130 ;
      RECT 77.425 63.630 78.035 82.110 ;
      RECT 77.515 9.975 78.125 52.735 ;
      RECT 78.335 56.780 78.945 81.700 ;
      RECT 79.245 64.540 79.855 81.290 ;
      RECT 80.155 60.205 80.765 79.615 ;
      RECT 82.700 24.635 83.310 54.340 ;
      RECT 83.610 16.855 84.220 52.735 ;
      RECT 84.520 21.550 85.130 55.250 ;
      RECT 85.430 21.140 86.040 56.160 ;
      RECT 103.465 54.050 104.075 93.435 ;
      RECT 104.375 65.450 104.985 92.955 ;
      RECT 105.285 52.445 105.895 92.135 ;
      RECT 106.195 68.180 106.805 92.545 ;
      RECT 111.015 66.360 111.625 83.985 ;
      RECT 111.925 62.720 112.535 82.720 ;
      RECT 112.835 54.960 113.445 82.310 ;
      RECT 113.745 56.780 114.355 81.900 ;
      RECT 114.655 57.690 115.265 81.490 ;
      RECT 114.745 5.325 115.355 51.130 ;
      RECT 115.565 61.810 116.175 81.080 ;
      RECT 115.655 4.915 116.265 52.735 ;
      RECT 116.475 58.600 117.085 80.670 ;
      RECT 116.565 3.720 117.175 52.735 ;
      RECT 117.385 52.445 117.995 79.405 ;
    LAYER Metal4 ;
      RECT 0.610 51.590 118.040 53.590 ;
      RECT 0.610 59.350 80.810 61.350 ;
      RECT 0.610 61.650 116.220 62.260 ;
      RECT 35.885 66.200 111.670 66.810 ;
      RECT 36.795 68.930 37.495 69.540 ;
      RECT 40.855 62.560 112.580 63.170 ;
      RECT 42.675 63.470 78.080 64.080 ;
      RECT 43.585 64.380 79.900 64.990 ;
      RECT 48.745 65.290 105.030 65.900 ;
      RECT 49.655 67.110 50.355 67.720 ;
      RECT 50.565 68.020 106.850 68.630 ;
      RECT 59.150 55.710 86.085 56.320 ;
      RECT 64.645 56.620 114.400 57.230 ;
      RECT 65.555 57.530 115.310 58.140 ;
      RECT 67.375 58.440 117.130 59.050 ;
      RECT 76.470 53.890 104.120 54.500 ;
      RECT 76.560 50.680 115.400 51.290 ;
      RECT 84.475 54.800 113.490 55.410 ;
  END
END bias_tile

END LIBRARY
