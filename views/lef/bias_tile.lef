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
  SIZE 142.435 BY 111.980 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 69.690 0.610 70.300 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 63.320 0.610 63.930 ;
    END
  END VSS
  PIN isnk0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 70.600 0.610 71.210 ;
    END
  END isnk0
  OBS
    LAYER Metal1 ;
      RECT 0.100 0.100 69.305 0.460 ;
      RECT 0.100 0.460 0.460 11.260 ;
      RECT 0.100 11.260 69.305 11.620 ;
      RECT 0.100 34.730 87.315 35.090 ;
      RECT 0.100 35.090 0.460 56.980 ;
      RECT 0.100 56.980 87.315 57.340 ;
      RECT 0.310 80.130 33.515 80.490 ;
      RECT 0.310 80.490 0.670 97.290 ;
      RECT 0.310 97.290 33.515 97.650 ;
      RECT 0.310 100.270 50.575 100.630 ;
      RECT 0.310 100.630 0.670 111.310 ;
      RECT 0.310 111.310 50.575 111.670 ;
      RECT 1.415 1.790 1.625 3.750 ;
      RECT 1.415 4.880 1.625 6.840 ;
      RECT 1.415 7.970 1.625 9.930 ;
      RECT 1.415 36.420 1.625 40.380 ;
      RECT 1.415 41.510 1.625 45.470 ;
      RECT 1.415 46.600 1.625 50.560 ;
      RECT 1.415 51.690 1.625 55.650 ;
      RECT 1.625 81.820 1.835 85.780 ;
      RECT 1.625 86.910 1.835 90.870 ;
      RECT 1.625 92.000 1.835 95.960 ;
      RECT 1.625 101.960 1.835 102.660 ;
      RECT 1.625 103.790 1.835 104.490 ;
      RECT 1.625 105.620 1.835 106.320 ;
      RECT 1.625 107.450 1.835 108.150 ;
      RECT 1.625 109.280 1.835 109.980 ;
      RECT 1.710 1.350 67.165 1.610 ;
      RECT 1.710 4.440 67.165 4.700 ;
      RECT 1.710 7.530 67.165 7.790 ;
      RECT 1.710 35.980 84.265 36.240 ;
      RECT 1.710 41.070 84.265 41.330 ;
      RECT 1.710 46.160 84.265 46.420 ;
      RECT 1.710 51.250 84.265 51.510 ;
      RECT 1.920 81.380 30.465 81.640 ;
      RECT 1.920 86.470 30.465 86.730 ;
      RECT 1.920 91.560 30.465 91.820 ;
      RECT 1.920 101.520 46.615 101.780 ;
      RECT 1.920 103.350 46.615 103.610 ;
      RECT 1.920 105.180 46.615 105.440 ;
      RECT 1.920 107.010 46.615 107.270 ;
      RECT 1.920 108.840 46.615 109.100 ;
      RECT 3.795 36.420 4.005 40.380 ;
      RECT 3.795 41.510 4.005 45.470 ;
      RECT 3.795 46.600 4.005 50.560 ;
      RECT 3.795 51.690 4.005 55.650 ;
      RECT 4.090 40.560 83.355 40.820 ;
      RECT 4.090 45.650 83.355 45.910 ;
      RECT 4.090 50.740 83.355 51.000 ;
      RECT 4.090 55.830 83.355 56.090 ;
      RECT 6.005 81.820 6.215 85.780 ;
      RECT 6.005 86.910 6.215 90.870 ;
      RECT 6.005 92.000 6.215 95.960 ;
      RECT 6.175 36.420 6.385 40.380 ;
      RECT 6.175 41.510 6.385 45.470 ;
      RECT 6.175 46.600 6.385 50.560 ;
      RECT 6.175 51.690 6.385 55.650 ;
      RECT 6.300 85.960 29.555 86.220 ;
      RECT 6.300 91.050 29.555 91.310 ;
      RECT 6.300 96.140 29.555 96.400 ;
      RECT 8.555 36.420 8.765 40.380 ;
      RECT 8.555 41.510 8.765 45.470 ;
      RECT 8.555 46.600 8.765 50.560 ;
      RECT 8.555 51.690 8.765 55.650 ;
      RECT 10.385 81.820 10.595 85.780 ;
      RECT 10.385 86.910 10.595 90.870 ;
      RECT 10.385 92.000 10.595 95.960 ;
      RECT 10.935 36.420 11.145 40.380 ;
      RECT 10.935 41.510 11.145 45.470 ;
      RECT 10.935 46.600 11.145 50.560 ;
      RECT 10.935 51.690 11.145 55.650 ;
      RECT 11.525 36.420 11.735 40.380 ;
      RECT 11.525 41.510 11.735 45.470 ;
      RECT 11.525 46.600 11.735 50.560 ;
      RECT 11.525 51.690 11.735 55.650 ;
      RECT 11.795 1.790 12.005 3.750 ;
      RECT 11.795 4.880 12.005 6.840 ;
      RECT 11.795 7.970 12.005 9.930 ;
      RECT 12.005 101.960 12.215 102.660 ;
      RECT 12.005 103.790 12.215 104.490 ;
      RECT 12.005 105.620 12.215 106.320 ;
      RECT 12.005 107.450 12.215 108.150 ;
      RECT 12.005 109.280 12.215 109.980 ;
      RECT 12.090 3.930 65.345 4.190 ;
      RECT 12.090 7.020 65.345 7.280 ;
      RECT 12.090 10.110 65.345 10.370 ;
      RECT 12.300 102.840 44.795 103.100 ;
      RECT 12.300 104.670 44.795 104.930 ;
      RECT 12.300 106.500 47.525 106.760 ;
      RECT 12.300 108.330 48.435 108.590 ;
      RECT 12.300 110.160 45.705 110.420 ;
      RECT 13.905 36.420 14.115 40.380 ;
      RECT 13.905 41.510 14.115 45.470 ;
      RECT 13.905 46.600 14.115 50.560 ;
      RECT 13.905 51.690 14.115 55.650 ;
      RECT 14.765 81.820 14.975 85.780 ;
      RECT 14.765 86.910 14.975 90.870 ;
      RECT 14.765 92.000 14.975 95.960 ;
      RECT 16.285 36.420 16.495 40.380 ;
      RECT 16.285 41.510 16.495 45.470 ;
      RECT 16.285 46.600 16.495 50.560 ;
      RECT 16.285 51.690 16.495 55.650 ;
      RECT 18.665 36.420 18.875 40.380 ;
      RECT 18.665 41.510 18.875 45.470 ;
      RECT 18.665 46.600 18.875 50.560 ;
      RECT 18.665 51.690 18.875 55.650 ;
      RECT 19.145 81.820 19.355 85.780 ;
      RECT 19.145 86.910 19.355 90.870 ;
      RECT 19.145 92.000 19.355 95.960 ;
      RECT 21.045 36.420 21.255 40.380 ;
      RECT 21.045 41.510 21.255 45.470 ;
      RECT 21.045 46.600 21.255 50.560 ;
      RECT 21.045 51.690 21.255 55.650 ;
      RECT 21.635 36.420 21.845 40.380 ;
      RECT 21.635 41.510 21.845 45.470 ;
      RECT 21.635 46.600 21.845 50.560 ;
      RECT 21.635 51.690 21.845 55.650 ;
      RECT 22.175 1.790 22.385 3.750 ;
      RECT 22.175 4.880 22.385 6.840 ;
      RECT 22.175 7.970 22.385 9.930 ;
      RECT 22.385 101.960 22.595 102.660 ;
      RECT 22.385 103.790 22.595 104.490 ;
      RECT 22.385 105.620 22.595 106.320 ;
      RECT 22.385 107.450 22.595 108.150 ;
      RECT 22.385 109.280 22.595 109.980 ;
      RECT 23.525 81.820 23.735 85.780 ;
      RECT 23.525 86.910 23.735 90.870 ;
      RECT 23.525 92.000 23.735 95.960 ;
      RECT 24.015 36.420 24.225 40.380 ;
      RECT 24.015 41.510 24.225 45.470 ;
      RECT 24.015 46.600 24.225 50.560 ;
      RECT 24.015 51.690 24.225 55.650 ;
      RECT 26.395 36.420 26.605 40.380 ;
      RECT 26.395 41.510 26.605 45.470 ;
      RECT 26.395 46.600 26.605 50.560 ;
      RECT 26.395 51.690 26.605 55.650 ;
      RECT 27.905 81.820 28.115 85.780 ;
      RECT 27.905 86.910 28.115 90.870 ;
      RECT 27.905 92.000 28.115 95.960 ;
      RECT 28.775 36.420 28.985 40.380 ;
      RECT 28.775 41.510 28.985 45.470 ;
      RECT 28.775 46.600 28.985 50.560 ;
      RECT 28.775 51.690 28.985 55.650 ;
      RECT 31.155 36.420 31.365 40.380 ;
      RECT 31.155 41.510 31.365 45.470 ;
      RECT 31.155 46.600 31.365 50.560 ;
      RECT 31.155 51.690 31.365 55.650 ;
      RECT 31.745 36.420 31.955 40.380 ;
      RECT 31.745 41.510 31.955 45.470 ;
      RECT 31.745 46.600 31.955 50.560 ;
      RECT 31.745 51.690 31.955 55.650 ;
      RECT 32.555 1.790 32.765 3.750 ;
      RECT 32.555 4.880 32.765 6.840 ;
      RECT 32.555 7.970 32.765 9.930 ;
      RECT 32.765 101.960 32.975 102.660 ;
      RECT 32.765 103.790 32.975 104.490 ;
      RECT 32.765 105.620 32.975 106.320 ;
      RECT 32.765 107.450 32.975 108.150 ;
      RECT 32.765 109.280 32.975 109.980 ;
      RECT 33.155 80.490 33.515 97.290 ;
      RECT 34.125 36.420 34.335 40.380 ;
      RECT 34.125 41.510 34.335 45.470 ;
      RECT 34.125 46.600 34.335 50.560 ;
      RECT 34.125 51.690 34.335 55.650 ;
      RECT 36.505 36.420 36.715 40.380 ;
      RECT 36.505 41.510 36.715 45.470 ;
      RECT 36.505 46.600 36.715 50.560 ;
      RECT 36.505 51.690 36.715 55.650 ;
      RECT 38.885 36.420 39.095 40.380 ;
      RECT 38.885 41.510 39.095 45.470 ;
      RECT 38.885 46.600 39.095 50.560 ;
      RECT 38.885 51.690 39.095 55.650 ;
      RECT 41.265 36.420 41.475 40.380 ;
      RECT 41.265 41.510 41.475 45.470 ;
      RECT 41.265 46.600 41.475 50.560 ;
      RECT 41.265 51.690 41.475 55.650 ;
      RECT 41.855 36.420 42.065 40.380 ;
      RECT 41.855 41.510 42.065 45.470 ;
      RECT 41.855 46.600 42.065 50.560 ;
      RECT 41.855 51.690 42.065 55.650 ;
      RECT 42.935 1.790 43.145 3.750 ;
      RECT 42.935 4.880 43.145 6.840 ;
      RECT 42.935 7.970 43.145 9.930 ;
      RECT 43.145 101.960 43.355 102.660 ;
      RECT 43.145 103.790 43.355 104.490 ;
      RECT 43.145 105.620 43.355 106.320 ;
      RECT 43.145 107.450 43.355 108.150 ;
      RECT 43.145 109.280 43.355 109.980 ;
      RECT 43.690 80.130 76.285 80.490 ;
      RECT 43.690 80.490 44.050 92.200 ;
      RECT 43.690 92.200 76.285 92.560 ;
      RECT 44.235 36.420 44.445 40.380 ;
      RECT 44.235 41.510 44.445 45.470 ;
      RECT 44.235 46.600 44.445 50.560 ;
      RECT 44.235 51.690 44.445 55.650 ;
      RECT 45.005 81.820 45.215 85.780 ;
      RECT 45.005 86.910 45.215 90.870 ;
      RECT 45.300 81.380 75.055 81.640 ;
      RECT 45.300 86.470 75.055 86.730 ;
      RECT 46.385 81.820 46.595 85.780 ;
      RECT 46.385 86.910 46.595 90.870 ;
      RECT 46.615 36.420 46.825 40.380 ;
      RECT 46.615 41.510 46.825 45.470 ;
      RECT 46.615 46.600 46.825 50.560 ;
      RECT 46.615 51.690 46.825 55.650 ;
      RECT 46.680 85.960 70.505 86.220 ;
      RECT 46.680 91.050 70.505 91.310 ;
      RECT 47.765 81.820 47.975 85.780 ;
      RECT 47.765 86.910 47.975 90.870 ;
      RECT 48.995 36.420 49.205 40.380 ;
      RECT 48.995 41.510 49.205 45.470 ;
      RECT 48.995 46.600 49.205 50.560 ;
      RECT 48.995 51.690 49.205 55.650 ;
      RECT 49.145 81.820 49.355 85.780 ;
      RECT 49.145 86.910 49.355 90.870 ;
      RECT 50.215 100.630 50.575 111.310 ;
      RECT 50.525 81.820 50.735 85.780 ;
      RECT 50.525 86.910 50.735 90.870 ;
      RECT 51.115 81.820 51.325 85.780 ;
      RECT 51.115 86.910 51.325 90.870 ;
      RECT 51.375 36.420 51.585 40.380 ;
      RECT 51.375 41.510 51.585 45.470 ;
      RECT 51.375 46.600 51.585 50.560 ;
      RECT 51.375 51.690 51.585 55.650 ;
      RECT 51.965 36.420 52.175 40.380 ;
      RECT 51.965 41.510 52.175 45.470 ;
      RECT 51.965 46.600 52.175 50.560 ;
      RECT 51.965 51.690 52.175 55.650 ;
      RECT 52.495 81.820 52.705 85.780 ;
      RECT 52.495 86.910 52.705 90.870 ;
      RECT 52.985 100.060 106.160 100.420 ;
      RECT 52.985 100.420 53.345 104.240 ;
      RECT 52.985 104.240 106.160 104.600 ;
      RECT 53.315 1.790 53.525 3.750 ;
      RECT 53.315 4.880 53.525 6.840 ;
      RECT 53.315 7.970 53.525 9.930 ;
      RECT 53.875 81.820 54.085 85.780 ;
      RECT 53.875 86.910 54.085 90.870 ;
      RECT 54.300 101.750 54.510 102.910 ;
      RECT 54.345 36.420 54.555 40.380 ;
      RECT 54.345 41.510 54.555 45.470 ;
      RECT 54.345 46.600 54.555 50.560 ;
      RECT 54.345 51.690 54.555 55.650 ;
      RECT 54.595 101.310 104.020 101.570 ;
      RECT 55.255 81.820 55.465 85.780 ;
      RECT 55.255 86.910 55.465 90.870 ;
      RECT 56.635 81.820 56.845 85.780 ;
      RECT 56.635 86.910 56.845 90.870 ;
      RECT 56.725 36.420 56.935 40.380 ;
      RECT 56.725 41.510 56.935 45.470 ;
      RECT 56.725 46.600 56.935 50.560 ;
      RECT 56.725 51.690 56.935 55.650 ;
      RECT 57.080 101.750 57.290 102.910 ;
      RECT 57.225 81.820 57.435 85.780 ;
      RECT 57.225 86.910 57.435 90.870 ;
      RECT 57.375 103.090 102.200 103.350 ;
      RECT 58.605 81.820 58.815 85.780 ;
      RECT 58.605 86.910 58.815 90.870 ;
      RECT 59.105 36.420 59.315 40.380 ;
      RECT 59.105 41.510 59.315 45.470 ;
      RECT 59.105 46.600 59.315 50.560 ;
      RECT 59.105 51.690 59.315 55.650 ;
      RECT 59.860 101.750 60.070 102.910 ;
      RECT 59.985 81.820 60.195 85.780 ;
      RECT 59.985 86.910 60.195 90.870 ;
      RECT 61.365 81.820 61.575 85.780 ;
      RECT 61.365 86.910 61.575 90.870 ;
      RECT 61.485 36.420 61.695 40.380 ;
      RECT 61.485 41.510 61.695 45.470 ;
      RECT 61.485 46.600 61.695 50.560 ;
      RECT 61.485 51.690 61.695 55.650 ;
      RECT 62.075 36.420 62.285 40.380 ;
      RECT 62.075 41.510 62.285 45.470 ;
      RECT 62.075 46.600 62.285 50.560 ;
      RECT 62.075 51.690 62.285 55.650 ;
      RECT 62.640 101.750 62.850 102.910 ;
      RECT 62.745 81.820 62.955 85.780 ;
      RECT 62.745 86.910 62.955 90.870 ;
      RECT 63.335 81.820 63.545 85.780 ;
      RECT 63.335 86.910 63.545 90.870 ;
      RECT 63.695 1.790 63.905 3.750 ;
      RECT 63.695 4.880 63.905 6.840 ;
      RECT 63.695 7.970 63.905 9.930 ;
      RECT 64.455 36.420 64.665 40.380 ;
      RECT 64.455 41.510 64.665 45.470 ;
      RECT 64.455 46.600 64.665 50.560 ;
      RECT 64.455 51.690 64.665 55.650 ;
      RECT 64.715 81.820 64.925 85.780 ;
      RECT 64.715 86.910 64.925 90.870 ;
      RECT 65.420 101.750 65.630 102.910 ;
      RECT 66.010 101.750 66.220 102.910 ;
      RECT 66.095 81.820 66.305 85.780 ;
      RECT 66.095 86.910 66.305 90.870 ;
      RECT 66.835 36.420 67.045 40.380 ;
      RECT 66.835 41.510 67.045 45.470 ;
      RECT 66.835 46.600 67.045 50.560 ;
      RECT 66.835 51.690 67.045 55.650 ;
      RECT 67.475 81.820 67.685 85.780 ;
      RECT 67.475 86.910 67.685 90.870 ;
      RECT 68.790 101.750 69.000 102.910 ;
      RECT 68.855 81.820 69.065 85.780 ;
      RECT 68.855 86.910 69.065 90.870 ;
      RECT 68.945 0.460 69.305 11.260 ;
      RECT 69.215 36.420 69.425 40.380 ;
      RECT 69.215 41.510 69.425 45.470 ;
      RECT 69.215 46.600 69.425 50.560 ;
      RECT 69.215 51.690 69.425 55.650 ;
      RECT 71.505 5.190 111.040 5.550 ;
      RECT 71.505 5.550 71.865 11.260 ;
      RECT 71.505 11.260 111.040 11.620 ;
      RECT 71.570 101.750 71.780 102.910 ;
      RECT 71.595 36.420 71.805 40.380 ;
      RECT 71.595 41.510 71.805 45.470 ;
      RECT 71.595 46.600 71.805 50.560 ;
      RECT 71.595 51.690 71.805 55.650 ;
      RECT 72.185 36.420 72.395 40.380 ;
      RECT 72.185 41.510 72.395 45.470 ;
      RECT 72.185 46.600 72.395 50.560 ;
      RECT 72.185 51.690 72.395 55.650 ;
      RECT 72.820 6.880 73.030 7.840 ;
      RECT 72.820 8.970 73.030 9.930 ;
      RECT 73.115 6.440 109.810 6.700 ;
      RECT 73.115 8.530 109.810 8.790 ;
      RECT 74.350 101.750 74.560 102.910 ;
      RECT 74.565 36.420 74.775 40.380 ;
      RECT 74.565 41.510 74.775 45.470 ;
      RECT 74.565 46.600 74.775 50.560 ;
      RECT 74.565 51.690 74.775 55.650 ;
      RECT 75.925 80.490 76.285 92.200 ;
      RECT 76.945 36.420 77.155 40.380 ;
      RECT 76.945 41.510 77.155 45.470 ;
      RECT 76.945 46.600 77.155 50.560 ;
      RECT 76.945 51.690 77.155 55.650 ;
      RECT 77.130 101.750 77.340 102.910 ;
      RECT 77.720 101.750 77.930 102.910 ;
      RECT 79.315 79.920 119.840 80.280 ;
      RECT 79.315 80.280 79.675 91.990 ;
      RECT 79.315 91.990 119.840 92.350 ;
      RECT 79.325 36.420 79.535 40.380 ;
      RECT 79.325 41.510 79.535 45.470 ;
      RECT 79.325 46.600 79.535 50.560 ;
      RECT 79.325 51.690 79.535 55.650 ;
      RECT 80.500 101.750 80.710 102.910 ;
      RECT 80.630 81.610 80.840 85.570 ;
      RECT 80.630 86.700 80.840 90.660 ;
      RECT 80.925 81.170 118.610 81.430 ;
      RECT 80.925 86.260 118.610 86.520 ;
      RECT 81.200 6.880 81.410 7.840 ;
      RECT 81.200 8.970 81.410 9.930 ;
      RECT 81.495 8.020 107.990 8.280 ;
      RECT 81.495 10.110 108.900 10.370 ;
      RECT 81.705 36.420 81.915 40.380 ;
      RECT 81.705 41.510 81.915 45.470 ;
      RECT 81.705 46.600 81.915 50.560 ;
      RECT 81.705 51.690 81.915 55.650 ;
      RECT 82.010 81.610 82.220 85.570 ;
      RECT 82.010 86.700 82.220 90.660 ;
      RECT 82.305 85.750 112.240 86.010 ;
      RECT 82.305 90.840 112.240 91.100 ;
      RECT 83.280 101.750 83.490 102.910 ;
      RECT 83.390 81.610 83.600 85.570 ;
      RECT 83.390 86.700 83.600 90.660 ;
      RECT 84.770 81.610 84.980 85.570 ;
      RECT 84.770 86.700 84.980 90.660 ;
      RECT 86.060 101.750 86.270 102.910 ;
      RECT 86.150 81.610 86.360 85.570 ;
      RECT 86.150 86.700 86.360 90.660 ;
      RECT 86.740 81.610 86.950 85.570 ;
      RECT 86.740 86.700 86.950 90.660 ;
      RECT 86.955 35.090 87.315 56.980 ;
      RECT 88.120 81.610 88.330 85.570 ;
      RECT 88.120 86.700 88.330 90.660 ;
      RECT 88.840 101.750 89.050 102.910 ;
      RECT 89.430 101.750 89.640 102.910 ;
      RECT 89.500 81.610 89.710 85.570 ;
      RECT 89.500 86.700 89.710 90.660 ;
      RECT 89.515 52.660 97.410 53.020 ;
      RECT 89.515 53.020 89.875 56.980 ;
      RECT 89.515 56.980 97.410 57.340 ;
      RECT 89.580 6.880 89.790 7.840 ;
      RECT 89.580 8.970 89.790 9.930 ;
      RECT 90.880 81.610 91.090 85.570 ;
      RECT 90.880 86.700 91.090 90.660 ;
      RECT 90.965 53.020 91.425 54.370 ;
      RECT 90.965 55.630 91.425 56.980 ;
      RECT 91.645 54.070 92.105 54.370 ;
      RECT 91.645 55.630 92.105 55.930 ;
      RECT 92.210 101.750 92.420 102.910 ;
      RECT 92.260 81.610 92.470 85.570 ;
      RECT 92.260 86.700 92.470 90.660 ;
      RECT 92.325 53.020 92.785 54.370 ;
      RECT 92.325 55.630 92.785 56.980 ;
      RECT 92.850 81.610 93.060 85.570 ;
      RECT 92.850 86.700 93.060 90.660 ;
      RECT 94.230 81.610 94.440 85.570 ;
      RECT 94.230 86.700 94.440 90.660 ;
      RECT 94.990 101.750 95.200 102.910 ;
      RECT 95.610 81.610 95.820 85.570 ;
      RECT 95.610 86.700 95.820 90.660 ;
      RECT 96.990 81.610 97.200 85.570 ;
      RECT 96.990 86.700 97.200 90.660 ;
      RECT 97.050 53.020 97.410 56.980 ;
      RECT 97.770 101.750 97.980 102.910 ;
      RECT 97.960 6.880 98.170 7.840 ;
      RECT 97.960 8.970 98.170 9.930 ;
      RECT 98.370 81.610 98.580 85.570 ;
      RECT 98.370 86.700 98.580 90.660 ;
      RECT 98.960 81.610 99.170 85.570 ;
      RECT 98.960 86.700 99.170 90.660 ;
      RECT 99.610 13.820 130.585 14.180 ;
      RECT 99.610 14.180 99.970 56.980 ;
      RECT 99.610 56.980 130.585 57.340 ;
      RECT 100.340 81.610 100.550 85.570 ;
      RECT 100.340 86.700 100.550 90.660 ;
      RECT 100.550 101.750 100.760 102.910 ;
      RECT 101.040 14.180 101.500 15.510 ;
      RECT 101.040 55.650 101.500 56.980 ;
      RECT 101.720 15.250 102.180 15.510 ;
      RECT 101.720 55.650 102.860 55.910 ;
      RECT 101.720 81.610 101.930 85.570 ;
      RECT 101.720 86.700 101.930 90.660 ;
      RECT 102.400 15.250 103.540 15.510 ;
      RECT 103.080 55.650 104.220 55.910 ;
      RECT 103.100 81.610 103.310 85.570 ;
      RECT 103.100 86.700 103.310 90.660 ;
      RECT 103.760 15.250 104.900 15.510 ;
      RECT 104.440 55.650 105.580 55.910 ;
      RECT 104.480 81.610 104.690 85.570 ;
      RECT 104.480 86.700 104.690 90.660 ;
      RECT 105.070 81.610 105.280 85.570 ;
      RECT 105.070 86.700 105.280 90.660 ;
      RECT 105.120 15.250 106.260 15.510 ;
      RECT 105.800 55.650 106.940 55.910 ;
      RECT 105.800 100.420 106.160 104.240 ;
      RECT 106.340 6.880 106.550 7.840 ;
      RECT 106.340 8.970 106.550 9.930 ;
      RECT 106.450 81.610 106.660 85.570 ;
      RECT 106.450 86.700 106.660 90.660 ;
      RECT 106.480 15.250 107.620 15.510 ;
      RECT 107.160 55.650 108.300 55.910 ;
      RECT 107.830 81.610 108.040 85.570 ;
      RECT 107.830 86.700 108.040 90.660 ;
      RECT 107.840 15.250 108.980 15.510 ;
      RECT 108.360 100.060 142.335 100.420 ;
      RECT 108.360 100.420 108.720 104.240 ;
      RECT 108.360 104.240 142.335 104.600 ;
      RECT 108.520 55.650 109.660 55.910 ;
      RECT 109.200 15.250 110.340 15.510 ;
      RECT 109.210 81.610 109.420 85.570 ;
      RECT 109.210 86.700 109.420 90.660 ;
      RECT 109.675 101.750 109.885 102.910 ;
      RECT 109.880 55.650 111.020 55.910 ;
      RECT 109.970 101.310 140.195 101.570 ;
      RECT 110.560 15.250 111.700 15.510 ;
      RECT 110.590 81.610 110.800 85.570 ;
      RECT 110.590 86.700 110.800 90.660 ;
      RECT 110.680 5.550 111.040 11.260 ;
      RECT 111.240 55.650 112.380 55.910 ;
      RECT 111.255 101.750 111.465 102.910 ;
      RECT 111.550 103.090 138.375 103.350 ;
      RECT 111.920 15.250 113.060 15.510 ;
      RECT 112.600 55.650 113.740 55.910 ;
      RECT 112.835 101.750 113.045 102.910 ;
      RECT 113.280 15.250 114.420 15.510 ;
      RECT 113.960 55.650 115.100 55.910 ;
      RECT 114.415 101.750 114.625 102.910 ;
      RECT 114.640 15.250 115.780 15.510 ;
      RECT 115.320 55.650 116.460 55.910 ;
      RECT 115.995 101.750 116.205 102.910 ;
      RECT 116.000 15.250 117.140 15.510 ;
      RECT 116.585 101.750 116.795 102.910 ;
      RECT 116.680 55.650 117.820 55.910 ;
      RECT 117.360 15.250 118.500 15.510 ;
      RECT 118.040 55.650 119.180 55.910 ;
      RECT 118.165 101.750 118.375 102.910 ;
      RECT 118.720 15.250 119.860 15.510 ;
      RECT 119.400 55.650 120.540 55.910 ;
      RECT 119.480 80.280 119.840 91.990 ;
      RECT 119.745 101.750 119.955 102.910 ;
      RECT 120.080 15.250 121.220 15.510 ;
      RECT 120.760 55.650 121.900 55.910 ;
      RECT 121.325 101.750 121.535 102.910 ;
      RECT 121.440 15.250 122.580 15.510 ;
      RECT 122.120 55.650 123.260 55.910 ;
      RECT 122.800 15.250 123.940 15.510 ;
      RECT 122.905 101.750 123.115 102.910 ;
      RECT 123.480 55.650 124.620 55.910 ;
      RECT 123.495 101.750 123.705 102.910 ;
      RECT 124.160 15.250 125.300 15.510 ;
      RECT 124.840 55.650 125.300 55.910 ;
      RECT 125.075 101.750 125.285 102.910 ;
      RECT 125.520 14.180 125.980 15.510 ;
      RECT 125.520 55.650 125.980 56.980 ;
      RECT 126.655 101.750 126.865 102.910 ;
      RECT 128.235 101.750 128.445 102.910 ;
      RECT 129.815 101.750 130.025 102.910 ;
      RECT 130.225 14.180 130.585 56.980 ;
      RECT 130.405 101.750 130.615 102.910 ;
      RECT 131.985 101.750 132.195 102.910 ;
      RECT 133.565 101.750 133.775 102.910 ;
      RECT 135.145 101.750 135.355 102.910 ;
      RECT 136.725 101.750 136.935 102.910 ;
      RECT 141.975 100.420 142.335 104.240 ;
    LAYER Metal2 ;
      RECT 1.330 2.260 67.165 2.460 ;
      RECT 1.330 2.670 68.075 2.870 ;
      RECT 1.330 3.080 66.255 3.280 ;
      RECT 1.330 5.555 67.165 5.755 ;
      RECT 1.330 5.965 68.075 6.165 ;
      RECT 1.330 8.440 67.165 8.640 ;
      RECT 1.330 8.850 66.255 9.050 ;
      RECT 1.330 9.260 68.075 9.460 ;
      RECT 1.330 38.095 86.085 38.295 ;
      RECT 1.330 38.505 85.175 38.705 ;
      RECT 1.330 42.775 84.265 42.975 ;
      RECT 1.330 43.185 86.085 43.385 ;
      RECT 1.330 43.595 85.175 43.795 ;
      RECT 1.330 44.005 83.355 44.205 ;
      RECT 1.330 47.865 84.265 48.065 ;
      RECT 1.330 48.275 86.085 48.475 ;
      RECT 1.330 48.685 85.175 48.885 ;
      RECT 1.330 49.095 83.355 49.295 ;
      RECT 1.330 53.365 86.085 53.565 ;
      RECT 1.330 53.775 85.175 53.975 ;
      RECT 1.540 83.290 30.465 83.490 ;
      RECT 1.540 83.700 29.555 83.900 ;
      RECT 1.540 84.110 31.375 84.310 ;
      RECT 1.540 88.585 30.465 88.785 ;
      RECT 1.540 88.995 32.285 89.195 ;
      RECT 1.540 93.470 30.465 93.670 ;
      RECT 1.540 93.880 31.375 94.080 ;
      RECT 1.540 94.290 29.555 94.490 ;
      RECT 1.540 102.005 46.615 102.205 ;
      RECT 1.540 102.415 45.705 102.615 ;
      RECT 1.540 103.835 46.615 104.035 ;
      RECT 1.540 104.245 45.705 104.445 ;
      RECT 1.540 105.665 46.615 105.865 ;
      RECT 1.540 106.075 47.525 106.275 ;
      RECT 1.540 107.495 46.615 107.695 ;
      RECT 1.540 107.905 48.435 108.105 ;
      RECT 1.540 109.325 48.435 109.525 ;
      RECT 1.540 109.735 49.345 109.935 ;
      RECT 28.855 85.985 29.555 86.195 ;
      RECT 28.855 91.075 29.555 91.285 ;
      RECT 28.855 96.165 29.555 96.375 ;
      RECT 29.765 80.205 30.465 80.415 ;
      RECT 29.765 81.405 30.465 81.615 ;
      RECT 29.765 86.495 30.465 86.705 ;
      RECT 29.765 91.585 30.465 91.795 ;
      RECT 44.095 102.865 44.795 103.075 ;
      RECT 44.095 104.695 44.795 104.905 ;
      RECT 44.920 83.085 72.325 83.285 ;
      RECT 44.920 83.495 71.415 83.695 ;
      RECT 44.920 83.905 74.145 84.105 ;
      RECT 44.920 84.315 73.235 84.515 ;
      RECT 44.920 88.175 74.145 88.375 ;
      RECT 44.920 88.585 73.235 88.785 ;
      RECT 44.920 88.995 72.325 89.195 ;
      RECT 44.920 89.405 71.415 89.605 ;
      RECT 45.005 110.185 45.705 110.395 ;
      RECT 45.915 100.345 46.615 100.555 ;
      RECT 45.915 101.545 46.615 101.755 ;
      RECT 45.915 103.375 46.615 103.585 ;
      RECT 45.915 105.205 46.615 105.415 ;
      RECT 45.915 107.035 46.615 107.245 ;
      RECT 45.915 108.865 46.615 109.075 ;
      RECT 46.825 106.525 47.525 106.735 ;
      RECT 47.735 108.355 48.435 108.565 ;
      RECT 54.215 101.820 104.020 102.020 ;
      RECT 54.215 102.230 103.110 102.430 ;
      RECT 54.215 102.640 104.930 102.840 ;
      RECT 64.645 3.955 65.345 4.165 ;
      RECT 64.645 7.045 65.345 7.255 ;
      RECT 64.645 10.135 65.345 10.345 ;
      RECT 66.465 0.175 67.165 0.385 ;
      RECT 66.465 1.375 67.165 1.585 ;
      RECT 66.465 4.465 67.165 4.675 ;
      RECT 66.465 7.555 67.165 7.765 ;
      RECT 69.805 85.985 70.505 86.195 ;
      RECT 69.805 91.075 70.505 91.285 ;
      RECT 72.735 7.055 108.900 7.255 ;
      RECT 72.735 7.465 107.990 7.665 ;
      RECT 72.735 9.145 109.810 9.345 ;
      RECT 72.735 9.555 108.900 9.755 ;
      RECT 74.355 80.205 75.055 80.415 ;
      RECT 74.355 81.405 75.055 81.615 ;
      RECT 74.355 86.495 75.055 86.705 ;
      RECT 80.545 82.465 114.060 82.665 ;
      RECT 80.545 82.875 113.150 83.075 ;
      RECT 80.545 83.285 117.700 83.485 ;
      RECT 80.545 83.695 116.790 83.895 ;
      RECT 80.545 84.105 115.880 84.305 ;
      RECT 80.545 84.515 114.970 84.715 ;
      RECT 80.545 87.555 117.700 87.755 ;
      RECT 80.545 87.965 116.790 88.165 ;
      RECT 80.545 88.375 115.880 88.575 ;
      RECT 80.545 88.785 114.970 88.985 ;
      RECT 80.545 89.195 114.060 89.395 ;
      RECT 80.545 89.605 113.150 89.805 ;
      RECT 82.655 40.585 83.355 40.795 ;
      RECT 82.655 45.675 83.355 45.885 ;
      RECT 82.655 50.765 83.355 50.975 ;
      RECT 82.655 55.855 83.355 56.065 ;
      RECT 83.565 34.805 84.265 35.015 ;
      RECT 83.565 36.005 84.265 36.215 ;
      RECT 83.565 41.095 84.265 41.305 ;
      RECT 83.565 46.185 84.265 46.395 ;
      RECT 83.565 51.275 84.265 51.485 ;
      RECT 91.730 54.120 94.360 54.320 ;
      RECT 91.730 55.680 95.270 55.880 ;
      RECT 95.480 52.735 96.180 52.945 ;
      RECT 95.480 57.055 96.180 57.265 ;
      RECT 101.500 103.115 102.200 103.325 ;
      RECT 101.805 15.280 127.535 15.480 ;
      RECT 103.320 100.135 104.020 100.345 ;
      RECT 103.320 101.335 104.020 101.545 ;
      RECT 107.290 8.045 107.990 8.255 ;
      RECT 108.200 10.135 108.900 10.345 ;
      RECT 109.110 5.265 109.810 5.475 ;
      RECT 109.110 6.465 109.810 6.675 ;
      RECT 109.110 8.555 109.810 8.765 ;
      RECT 109.590 101.820 140.195 102.020 ;
      RECT 109.590 102.230 139.285 102.430 ;
      RECT 109.590 102.640 141.105 102.840 ;
      RECT 111.540 85.775 112.240 85.985 ;
      RECT 111.540 90.865 112.240 91.075 ;
      RECT 117.910 79.995 118.610 80.205 ;
      RECT 117.910 81.195 118.610 81.405 ;
      RECT 117.910 86.285 118.610 86.495 ;
      RECT 124.925 55.680 128.445 55.880 ;
      RECT 128.655 13.895 129.355 14.105 ;
      RECT 128.655 57.055 129.355 57.265 ;
      RECT 137.675 103.115 138.375 103.325 ;
      RECT 139.495 100.135 140.195 100.345 ;
      RECT 139.495 101.335 140.195 101.545 ;
    LAYER Metal3 ;
      RECT 28.900 71.670 29.510 96.415 ;
      RECT 29.810 69.850 30.420 93.715 ;
      RECT 30.720 72.580 31.330 94.125 ;
      RECT 31.630 73.490 32.240 89.240 ;
      RECT 44.140 71.670 44.750 104.945 ;
      RECT 45.050 68.940 45.660 110.435 ;
      RECT 45.960 69.850 46.570 109.115 ;
      RECT 46.870 74.400 47.480 106.775 ;
      RECT 47.780 75.310 48.390 109.570 ;
      RECT 48.690 76.220 49.300 109.980 ;
      RECT 64.690 3.915 65.300 66.500 ;
      RECT 65.600 3.035 66.210 67.410 ;
      RECT 66.510 0.135 67.120 63.770 ;
      RECT 67.420 2.625 68.030 68.320 ;
      RECT 69.850 74.400 70.460 91.325 ;
      RECT 70.760 64.390 71.370 89.650 ;
      RECT 71.670 72.580 72.280 89.240 ;
      RECT 72.580 66.210 73.190 88.830 ;
      RECT 73.490 73.490 74.100 88.420 ;
      RECT 74.400 69.850 75.010 86.745 ;
      RECT 82.700 40.545 83.310 64.680 ;
      RECT 83.610 34.765 84.220 63.770 ;
      RECT 84.520 38.460 85.130 65.590 ;
      RECT 85.430 38.050 86.040 61.040 ;
      RECT 93.705 54.075 94.315 61.040 ;
      RECT 94.615 55.635 95.225 61.950 ;
      RECT 95.525 52.695 96.135 63.770 ;
      RECT 101.545 64.390 102.155 103.365 ;
      RECT 102.455 74.400 103.065 102.475 ;
      RECT 103.365 63.480 103.975 102.065 ;
      RECT 104.275 76.220 104.885 102.885 ;
      RECT 107.335 7.420 107.945 69.230 ;
      RECT 108.245 7.010 108.855 62.860 ;
      RECT 109.155 5.225 109.765 63.770 ;
      RECT 111.585 68.940 112.195 91.115 ;
      RECT 112.495 71.670 113.105 89.850 ;
      RECT 113.405 65.300 114.015 89.440 ;
      RECT 114.315 66.210 114.925 89.030 ;
      RECT 115.225 67.120 115.835 88.620 ;
      RECT 116.135 70.760 116.745 88.210 ;
      RECT 117.045 68.030 117.655 87.800 ;
      RECT 117.955 63.480 118.565 86.535 ;
      RECT 126.880 15.235 127.490 61.950 ;
      RECT 127.790 55.635 128.400 63.770 ;
      RECT 128.700 13.855 129.310 63.770 ;
      RECT 137.720 76.220 138.330 103.365 ;
      RECT 138.630 71.670 139.240 102.475 ;
      RECT 139.540 63.480 140.150 102.065 ;
      RECT 140.450 74.400 141.060 102.885 ;
    LAYER Metal4 ;
      RECT 0.610 63.320 140.195 63.930 ;
      RECT 0.610 69.690 75.055 70.300 ;
      RECT 0.610 70.600 116.790 71.210 ;
      RECT 28.855 71.510 139.285 72.120 ;
      RECT 30.675 72.420 72.325 73.030 ;
      RECT 31.585 73.330 74.145 73.940 ;
      RECT 45.005 68.780 112.240 69.390 ;
      RECT 46.825 74.240 141.105 74.850 ;
      RECT 47.735 75.150 48.435 75.760 ;
      RECT 48.645 76.060 138.375 76.670 ;
      RECT 64.645 66.050 114.970 66.660 ;
      RECT 65.555 66.960 115.880 67.570 ;
      RECT 67.375 67.870 117.700 68.480 ;
      RECT 70.715 64.230 102.200 64.840 ;
      RECT 84.475 65.140 114.060 65.750 ;
      RECT 85.385 60.590 94.360 61.200 ;
      RECT 94.570 61.500 127.535 62.110 ;
      RECT 108.200 62.410 108.900 63.020 ;
  END
END bias_tile

END LIBRARY
