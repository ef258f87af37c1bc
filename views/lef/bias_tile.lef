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
  SIZE 120.315 BY 138.170 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 67.580 0.610 69.580 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 69.880 0.610 71.880 ;
    END
  END VSS
  PIN isnk0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 80.370 0.610 80.980 ;
    END
  END isnk0
  PIN isnk1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 81.280 0.610 81.890 ;
    END
  END isnk1
  PIN isnk2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 82.190 0.610 82.800 ;
    END
  END isnk2
  PIN isnk3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 83.100 0.610 83.710 ;
    END
  END isnk3
  PIN isrc0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 63.030 0.610 63.640 ;
    END
  END isrc0
  PIN isrc1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 63.940 0.610 64.550 ;
    END
  END isrc1
  OBS
    LAYER Metal1 ;
      RECT 0.100 0.100 87.315 0.460 ;
      RECT 0.100 0.460 0.460 30.350 ;
      RECT 0.100 30.350 87.315 30.710 ;
      RECT 0.100 41.080 7.995 41.440 ;
      RECT 0.100 41.440 0.460 45.400 ;
      RECT 0.100 45.400 7.995 45.760 ;
      RECT 0.100 87.870 32.045 88.230 ;
      RECT 0.100 88.230 0.460 105.030 ;
      RECT 0.100 105.030 32.045 105.390 ;
      RECT 0.100 129.670 53.275 130.030 ;
      RECT 0.100 130.030 0.460 136.140 ;
      RECT 0.100 136.140 53.275 136.500 ;
      RECT 0.310 48.170 50.575 48.530 ;
      RECT 0.310 48.530 0.670 59.210 ;
      RECT 0.310 59.210 50.575 59.570 ;
      RECT 1.415 1.790 1.625 7.750 ;
      RECT 1.415 8.880 1.625 14.840 ;
      RECT 1.415 15.970 1.625 21.930 ;
      RECT 1.415 23.060 1.625 29.020 ;
      RECT 1.415 89.560 1.625 93.520 ;
      RECT 1.415 94.650 1.625 98.610 ;
      RECT 1.415 99.740 1.625 103.700 ;
      RECT 1.415 131.360 1.625 132.520 ;
      RECT 1.415 133.650 1.625 134.810 ;
      RECT 1.550 41.440 2.010 42.790 ;
      RECT 1.550 44.050 2.010 45.400 ;
      RECT 1.625 49.860 1.835 50.560 ;
      RECT 1.625 51.690 1.835 52.390 ;
      RECT 1.625 53.520 1.835 54.220 ;
      RECT 1.625 55.350 1.835 56.050 ;
      RECT 1.625 57.180 1.835 57.880 ;
      RECT 1.710 1.350 84.265 1.610 ;
      RECT 1.710 8.440 84.265 8.700 ;
      RECT 1.710 15.530 84.265 15.790 ;
      RECT 1.710 22.620 84.265 22.880 ;
      RECT 1.710 89.120 30.815 89.380 ;
      RECT 1.710 94.210 30.815 94.470 ;
      RECT 1.710 99.300 30.815 99.560 ;
      RECT 1.710 130.920 51.135 131.180 ;
      RECT 1.710 133.210 51.135 133.470 ;
      RECT 1.920 49.420 46.615 49.680 ;
      RECT 1.920 51.250 46.615 51.510 ;
      RECT 1.920 53.080 46.615 53.340 ;
      RECT 1.920 54.910 46.615 55.170 ;
      RECT 1.920 56.740 46.615 57.000 ;
      RECT 2.230 42.490 2.690 42.790 ;
      RECT 2.230 44.050 2.690 44.350 ;
      RECT 2.795 89.560 3.005 93.520 ;
      RECT 2.795 94.650 3.005 98.610 ;
      RECT 2.795 99.740 3.005 103.700 ;
      RECT 2.910 41.440 3.370 42.790 ;
      RECT 2.910 44.050 3.370 45.400 ;
      RECT 3.090 93.700 20.805 93.960 ;
      RECT 3.090 98.790 20.805 99.050 ;
      RECT 3.090 103.880 20.805 104.140 ;
      RECT 3.795 1.790 4.005 7.750 ;
      RECT 3.795 8.880 4.005 14.840 ;
      RECT 3.795 15.970 4.005 21.930 ;
      RECT 3.795 23.060 4.005 29.020 ;
      RECT 4.090 7.930 83.355 8.190 ;
      RECT 4.090 15.020 83.355 15.280 ;
      RECT 4.090 22.110 83.355 22.370 ;
      RECT 4.090 29.200 83.355 29.460 ;
      RECT 4.175 89.560 4.385 93.520 ;
      RECT 4.175 94.650 4.385 98.610 ;
      RECT 4.175 99.740 4.385 103.700 ;
      RECT 4.195 131.360 4.405 132.520 ;
      RECT 4.195 133.650 4.405 134.810 ;
      RECT 4.490 132.700 49.315 132.960 ;
      RECT 4.490 134.990 49.315 135.250 ;
      RECT 5.555 89.560 5.765 93.520 ;
      RECT 5.555 94.650 5.765 98.610 ;
      RECT 5.555 99.740 5.765 103.700 ;
      RECT 6.175 1.790 6.385 7.750 ;
      RECT 6.175 8.880 6.385 14.840 ;
      RECT 6.175 15.970 6.385 21.930 ;
      RECT 6.175 23.060 6.385 29.020 ;
      RECT 6.935 89.560 7.145 93.520 ;
      RECT 6.935 94.650 7.145 98.610 ;
      RECT 6.935 99.740 7.145 103.700 ;
      RECT 6.975 131.360 7.185 132.520 ;
      RECT 6.975 133.650 7.185 134.810 ;
      RECT 7.525 89.560 7.735 93.520 ;
      RECT 7.525 94.650 7.735 98.610 ;
      RECT 7.525 99.740 7.735 103.700 ;
      RECT 7.635 41.440 7.995 45.400 ;
      RECT 8.220 120.130 47.755 120.490 ;
      RECT 8.220 120.490 8.580 126.200 ;
      RECT 8.220 126.200 47.755 126.560 ;
      RECT 8.555 1.790 8.765 7.750 ;
      RECT 8.555 8.880 8.765 14.840 ;
      RECT 8.555 15.970 8.765 21.930 ;
      RECT 8.555 23.060 8.765 29.020 ;
      RECT 8.905 89.560 9.115 93.520 ;
      RECT 8.905 94.650 9.115 98.610 ;
      RECT 8.905 99.740 9.115 103.700 ;
      RECT 9.535 121.820 9.745 122.780 ;
      RECT 9.535 123.910 9.745 124.870 ;
      RECT 9.755 131.360 9.965 132.520 ;
      RECT 9.755 133.650 9.965 134.810 ;
      RECT 9.830 121.380 46.525 121.640 ;
      RECT 9.830 123.470 46.525 123.730 ;
      RECT 10.285 89.560 10.495 93.520 ;
      RECT 10.285 94.650 10.495 98.610 ;
      RECT 10.285 99.740 10.495 103.700 ;
      RECT 10.405 33.120 30.780 33.480 ;
      RECT 10.405 33.480 10.765 45.190 ;
      RECT 10.405 45.190 30.780 45.550 ;
      RECT 10.935 1.790 11.145 7.750 ;
      RECT 10.935 8.880 11.145 14.840 ;
      RECT 10.935 15.970 11.145 21.930 ;
      RECT 10.935 23.060 11.145 29.020 ;
      RECT 11.525 1.790 11.735 7.750 ;
      RECT 11.525 8.880 11.735 14.840 ;
      RECT 11.525 15.970 11.735 21.930 ;
      RECT 11.525 23.060 11.735 29.020 ;
      RECT 11.665 89.560 11.875 93.520 ;
      RECT 11.665 94.650 11.875 98.610 ;
      RECT 11.665 99.740 11.875 103.700 ;
      RECT 11.720 34.810 11.930 38.770 ;
      RECT 11.720 39.900 11.930 43.860 ;
      RECT 12.005 49.860 12.215 50.560 ;
      RECT 12.005 51.690 12.215 52.390 ;
      RECT 12.005 53.520 12.215 54.220 ;
      RECT 12.005 55.350 12.215 56.050 ;
      RECT 12.005 57.180 12.215 57.880 ;
      RECT 12.015 34.370 29.550 34.630 ;
      RECT 12.015 39.460 29.550 39.720 ;
      RECT 12.300 50.740 44.795 51.000 ;
      RECT 12.300 52.570 44.795 52.830 ;
      RECT 12.300 54.400 47.525 54.660 ;
      RECT 12.300 56.230 48.435 56.490 ;
      RECT 12.300 58.060 45.705 58.320 ;
      RECT 12.535 131.360 12.745 132.520 ;
      RECT 12.535 133.650 12.745 134.810 ;
      RECT 13.045 89.560 13.255 93.520 ;
      RECT 13.045 94.650 13.255 98.610 ;
      RECT 13.045 99.740 13.255 103.700 ;
      RECT 13.100 34.810 13.310 38.770 ;
      RECT 13.100 39.900 13.310 43.860 ;
      RECT 13.125 131.360 13.335 132.520 ;
      RECT 13.125 133.650 13.335 134.810 ;
      RECT 13.395 38.950 25.000 39.210 ;
      RECT 13.395 44.040 25.000 44.300 ;
      RECT 13.635 89.560 13.845 93.520 ;
      RECT 13.635 94.650 13.845 98.610 ;
      RECT 13.635 99.740 13.845 103.700 ;
      RECT 13.905 1.790 14.115 7.750 ;
      RECT 13.905 8.880 14.115 14.840 ;
      RECT 13.905 15.970 14.115 21.930 ;
      RECT 13.905 23.060 14.115 29.020 ;
      RECT 14.480 34.810 14.690 38.770 ;
      RECT 14.480 39.900 14.690 43.860 ;
      RECT 15.015 89.560 15.225 93.520 ;
      RECT 15.015 94.650 15.225 98.610 ;
      RECT 15.015 99.740 15.225 103.700 ;
      RECT 15.860 34.810 16.070 38.770 ;
      RECT 15.860 39.900 16.070 43.860 ;
      RECT 15.905 131.360 16.115 132.520 ;
      RECT 15.905 133.650 16.115 134.810 ;
      RECT 16.285 1.790 16.495 7.750 ;
      RECT 16.285 8.880 16.495 14.840 ;
      RECT 16.285 15.970 16.495 21.930 ;
      RECT 16.285 23.060 16.495 29.020 ;
      RECT 16.395 89.560 16.605 93.520 ;
      RECT 16.395 94.650 16.605 98.610 ;
      RECT 16.395 99.740 16.605 103.700 ;
      RECT 17.240 34.810 17.450 38.770 ;
      RECT 17.240 39.900 17.450 43.860 ;
      RECT 17.775 89.560 17.985 93.520 ;
      RECT 17.775 94.650 17.985 98.610 ;
      RECT 17.775 99.740 17.985 103.700 ;
      RECT 17.830 34.810 18.040 38.770 ;
      RECT 17.830 39.900 18.040 43.860 ;
      RECT 17.915 121.820 18.125 122.780 ;
      RECT 17.915 123.910 18.125 124.870 ;
      RECT 18.210 122.960 44.705 123.220 ;
      RECT 18.210 125.050 45.615 125.310 ;
      RECT 18.665 1.790 18.875 7.750 ;
      RECT 18.665 8.880 18.875 14.840 ;
      RECT 18.665 15.970 18.875 21.930 ;
      RECT 18.665 23.060 18.875 29.020 ;
      RECT 18.685 131.360 18.895 132.520 ;
      RECT 18.685 133.650 18.895 134.810 ;
      RECT 19.155 89.560 19.365 93.520 ;
      RECT 19.155 94.650 19.365 98.610 ;
      RECT 19.155 99.740 19.365 103.700 ;
      RECT 19.210 34.810 19.420 38.770 ;
      RECT 19.210 39.900 19.420 43.860 ;
      RECT 20.590 34.810 20.800 38.770 ;
      RECT 20.590 39.900 20.800 43.860 ;
      RECT 21.045 1.790 21.255 7.750 ;
      RECT 21.045 8.880 21.255 14.840 ;
      RECT 21.045 15.970 21.255 21.930 ;
      RECT 21.045 23.060 21.255 29.020 ;
      RECT 21.465 131.360 21.675 132.520 ;
      RECT 21.465 133.650 21.675 134.810 ;
      RECT 21.635 1.790 21.845 7.750 ;
      RECT 21.635 8.880 21.845 14.840 ;
      RECT 21.635 15.970 21.845 21.930 ;
      RECT 21.635 23.060 21.845 29.020 ;
      RECT 21.970 34.810 22.180 38.770 ;
      RECT 21.970 39.900 22.180 43.860 ;
      RECT 22.385 49.860 22.595 50.560 ;
      RECT 22.385 51.690 22.595 52.390 ;
      RECT 22.385 53.520 22.595 54.220 ;
      RECT 22.385 55.350 22.595 56.050 ;
      RECT 22.385 57.180 22.595 57.880 ;
      RECT 23.350 34.810 23.560 38.770 ;
      RECT 23.350 39.900 23.560 43.860 ;
      RECT 24.015 1.790 24.225 7.750 ;
      RECT 24.015 8.880 24.225 14.840 ;
      RECT 24.015 15.970 24.225 21.930 ;
      RECT 24.015 23.060 24.225 29.020 ;
      RECT 24.245 131.360 24.455 132.520 ;
      RECT 24.245 133.650 24.455 134.810 ;
      RECT 24.835 131.360 25.045 132.520 ;
      RECT 24.835 133.650 25.045 134.810 ;
      RECT 26.295 121.820 26.505 122.780 ;
      RECT 26.295 123.910 26.505 124.870 ;
      RECT 26.395 1.790 26.605 7.750 ;
      RECT 26.395 8.880 26.605 14.840 ;
      RECT 26.395 15.970 26.605 21.930 ;
      RECT 26.395 23.060 26.605 29.020 ;
      RECT 27.615 131.360 27.825 132.520 ;
      RECT 27.615 133.650 27.825 134.810 ;
      RECT 28.775 1.790 28.985 7.750 ;
      RECT 28.775 8.880 28.985 14.840 ;
      RECT 28.775 15.970 28.985 21.930 ;
      RECT 28.775 23.060 28.985 29.020 ;
      RECT 30.395 131.360 30.605 132.520 ;
      RECT 30.395 133.650 30.605 134.810 ;
      RECT 30.420 33.480 30.780 45.190 ;
      RECT 31.155 1.790 31.365 7.750 ;
      RECT 31.155 8.880 31.365 14.840 ;
      RECT 31.155 15.970 31.365 21.930 ;
      RECT 31.155 23.060 31.365 29.020 ;
      RECT 31.685 88.230 32.045 105.030 ;
      RECT 31.745 1.790 31.955 7.750 ;
      RECT 31.745 8.880 31.955 14.840 ;
      RECT 31.745 15.970 31.955 21.930 ;
      RECT 31.745 23.060 31.955 29.020 ;
      RECT 32.765 49.860 32.975 50.560 ;
      RECT 32.765 51.690 32.975 52.390 ;
      RECT 32.765 53.520 32.975 54.220 ;
      RECT 32.765 55.350 32.975 56.050 ;
      RECT 32.765 57.180 32.975 57.880 ;
      RECT 33.175 131.360 33.385 132.520 ;
      RECT 33.175 133.650 33.385 134.810 ;
      RECT 33.400 33.120 78.605 33.480 ;
      RECT 33.400 33.480 33.760 45.190 ;
      RECT 33.400 45.190 78.605 45.550 ;
      RECT 34.125 1.790 34.335 7.750 ;
      RECT 34.125 8.880 34.335 14.840 ;
      RECT 34.125 15.970 34.335 21.930 ;
      RECT 34.125 23.060 34.335 29.020 ;
      RECT 34.245 87.870 106.180 88.230 ;
      RECT 34.245 88.230 34.605 117.570 ;
      RECT 34.245 117.570 106.180 117.930 ;
      RECT 34.675 121.820 34.885 122.780 ;
      RECT 34.675 123.910 34.885 124.870 ;
      RECT 35.540 34.370 76.995 34.630 ;
      RECT 35.540 39.460 76.995 39.720 ;
      RECT 35.955 131.360 36.165 132.520 ;
      RECT 35.955 133.650 36.165 134.810 ;
      RECT 36.505 1.790 36.715 7.750 ;
      RECT 36.505 8.880 36.715 14.840 ;
      RECT 36.505 15.970 36.715 21.930 ;
      RECT 36.505 23.060 36.715 29.020 ;
      RECT 36.545 131.360 36.755 132.520 ;
      RECT 36.545 133.650 36.755 134.810 ;
      RECT 37.360 38.950 70.615 39.210 ;
      RECT 37.360 44.040 70.615 44.300 ;
      RECT 38.800 34.810 39.010 38.770 ;
      RECT 38.800 39.900 39.010 43.860 ;
      RECT 38.885 1.790 39.095 7.750 ;
      RECT 38.885 8.880 39.095 14.840 ;
      RECT 38.885 15.970 39.095 21.930 ;
      RECT 38.885 23.060 39.095 29.020 ;
      RECT 39.115 89.120 104.570 89.380 ;
      RECT 39.115 92.210 104.570 92.470 ;
      RECT 39.115 95.300 104.570 95.560 ;
      RECT 39.115 98.390 104.570 98.650 ;
      RECT 39.115 101.480 104.570 101.740 ;
      RECT 39.115 104.570 104.570 104.830 ;
      RECT 39.115 107.660 104.570 107.920 ;
      RECT 39.115 110.750 104.570 111.010 ;
      RECT 39.115 113.840 104.570 114.100 ;
      RECT 39.325 131.360 39.535 132.520 ;
      RECT 39.325 133.650 39.535 134.810 ;
      RECT 40.935 91.700 94.190 91.960 ;
      RECT 40.935 94.790 94.190 95.050 ;
      RECT 40.935 97.880 94.190 98.140 ;
      RECT 40.935 100.970 94.190 101.230 ;
      RECT 40.935 104.060 94.190 104.320 ;
      RECT 40.935 107.150 94.190 107.410 ;
      RECT 40.935 110.240 94.190 110.500 ;
      RECT 40.935 113.330 94.190 113.590 ;
      RECT 40.935 116.420 94.190 116.680 ;
      RECT 41.265 1.790 41.475 7.750 ;
      RECT 41.265 8.880 41.475 14.840 ;
      RECT 41.265 15.970 41.475 21.930 ;
      RECT 41.265 23.060 41.475 29.020 ;
      RECT 41.855 1.790 42.065 7.750 ;
      RECT 41.855 8.880 42.065 14.840 ;
      RECT 41.855 15.970 42.065 21.930 ;
      RECT 41.855 23.060 42.065 29.020 ;
      RECT 42.105 131.360 42.315 132.520 ;
      RECT 42.105 133.650 42.315 134.810 ;
      RECT 42.375 89.560 42.585 91.520 ;
      RECT 42.375 92.650 42.585 94.610 ;
      RECT 42.375 95.740 42.585 97.700 ;
      RECT 42.375 98.830 42.585 100.790 ;
      RECT 42.375 101.920 42.585 103.880 ;
      RECT 42.375 105.010 42.585 106.970 ;
      RECT 42.375 108.100 42.585 110.060 ;
      RECT 42.375 111.190 42.585 113.150 ;
      RECT 42.375 114.280 42.585 116.240 ;
      RECT 43.055 121.820 43.265 122.780 ;
      RECT 43.055 123.910 43.265 124.870 ;
      RECT 43.145 49.860 43.355 50.560 ;
      RECT 43.145 51.690 43.355 52.390 ;
      RECT 43.145 53.520 43.355 54.220 ;
      RECT 43.145 55.350 43.355 56.050 ;
      RECT 43.145 57.180 43.355 57.880 ;
      RECT 44.235 1.790 44.445 7.750 ;
      RECT 44.235 8.880 44.445 14.840 ;
      RECT 44.235 15.970 44.445 21.930 ;
      RECT 44.235 23.060 44.445 29.020 ;
      RECT 44.885 131.360 45.095 132.520 ;
      RECT 44.885 133.650 45.095 134.810 ;
      RECT 45.180 34.810 45.390 38.770 ;
      RECT 45.180 39.900 45.390 43.860 ;
      RECT 46.615 1.790 46.825 7.750 ;
      RECT 46.615 8.880 46.825 14.840 ;
      RECT 46.615 15.970 46.825 21.930 ;
      RECT 46.615 23.060 46.825 29.020 ;
      RECT 47.395 120.490 47.755 126.200 ;
      RECT 47.665 131.360 47.875 132.520 ;
      RECT 47.665 133.650 47.875 134.810 ;
      RECT 48.995 1.790 49.205 7.750 ;
      RECT 48.995 8.880 49.205 14.840 ;
      RECT 48.995 15.970 49.205 21.930 ;
      RECT 48.995 23.060 49.205 29.020 ;
      RECT 49.955 120.130 65.160 120.490 ;
      RECT 49.955 120.490 50.315 127.110 ;
      RECT 49.955 127.110 65.160 127.470 ;
      RECT 50.215 48.530 50.575 59.210 ;
      RECT 51.270 121.820 51.480 125.780 ;
      RECT 51.375 1.790 51.585 7.750 ;
      RECT 51.375 8.880 51.585 14.840 ;
      RECT 51.375 15.970 51.585 21.930 ;
      RECT 51.375 23.060 51.585 29.020 ;
      RECT 51.560 34.810 51.770 38.770 ;
      RECT 51.560 39.900 51.770 43.860 ;
      RECT 51.565 121.380 63.930 121.640 ;
      RECT 51.965 1.790 52.175 7.750 ;
      RECT 51.965 8.880 52.175 14.840 ;
      RECT 51.965 15.970 52.175 21.930 ;
      RECT 51.965 23.060 52.175 29.020 ;
      RECT 52.650 121.820 52.860 125.780 ;
      RECT 52.755 89.560 52.965 91.520 ;
      RECT 52.755 92.650 52.965 94.610 ;
      RECT 52.755 95.740 52.965 97.700 ;
      RECT 52.755 98.830 52.965 100.790 ;
      RECT 52.755 101.920 52.965 103.880 ;
      RECT 52.755 105.010 52.965 106.970 ;
      RECT 52.755 108.100 52.965 110.060 ;
      RECT 52.755 111.190 52.965 113.150 ;
      RECT 52.755 114.280 52.965 116.240 ;
      RECT 52.915 130.030 53.275 136.140 ;
      RECT 52.945 125.960 61.200 126.220 ;
      RECT 52.985 52.950 80.960 53.310 ;
      RECT 52.985 53.310 53.345 59.420 ;
      RECT 52.985 59.420 80.960 59.780 ;
      RECT 54.030 121.820 54.240 125.780 ;
      RECT 54.300 54.640 54.510 55.800 ;
      RECT 54.300 56.930 54.510 58.090 ;
      RECT 54.345 1.790 54.555 7.750 ;
      RECT 54.345 8.880 54.555 14.840 ;
      RECT 54.345 15.970 54.555 21.930 ;
      RECT 54.345 23.060 54.555 29.020 ;
      RECT 54.595 54.200 79.730 54.460 ;
      RECT 54.595 56.490 79.730 56.750 ;
      RECT 55.410 121.820 55.620 125.780 ;
      RECT 55.880 54.640 56.090 55.800 ;
      RECT 55.880 56.930 56.090 58.090 ;
      RECT 56.175 55.980 76.090 56.240 ;
      RECT 56.175 58.270 76.090 58.530 ;
      RECT 56.725 1.790 56.935 7.750 ;
      RECT 56.725 8.880 56.935 14.840 ;
      RECT 56.725 15.970 56.935 21.930 ;
      RECT 56.725 23.060 56.935 29.020 ;
      RECT 56.790 121.820 57.000 125.780 ;
      RECT 57.460 54.640 57.670 55.800 ;
      RECT 57.460 56.930 57.670 58.090 ;
      RECT 57.940 34.810 58.150 38.770 ;
      RECT 57.940 39.900 58.150 43.860 ;
      RECT 58.170 121.820 58.380 125.780 ;
      RECT 59.040 54.640 59.250 55.800 ;
      RECT 59.040 56.930 59.250 58.090 ;
      RECT 59.105 1.790 59.315 7.750 ;
      RECT 59.105 8.880 59.315 14.840 ;
      RECT 59.105 15.970 59.315 21.930 ;
      RECT 59.105 23.060 59.315 29.020 ;
      RECT 59.550 121.820 59.760 125.780 ;
      RECT 60.620 54.640 60.830 55.800 ;
      RECT 60.620 56.930 60.830 58.090 ;
      RECT 61.210 54.640 61.420 55.800 ;
      RECT 61.210 56.930 61.420 58.090 ;
      RECT 61.485 1.790 61.695 7.750 ;
      RECT 61.485 8.880 61.695 14.840 ;
      RECT 61.485 15.970 61.695 21.930 ;
      RECT 61.485 23.060 61.695 29.020 ;
      RECT 62.075 1.790 62.285 7.750 ;
      RECT 62.075 8.880 62.285 14.840 ;
      RECT 62.075 15.970 62.285 21.930 ;
      RECT 62.075 23.060 62.285 29.020 ;
      RECT 62.790 54.640 63.000 55.800 ;
      RECT 62.790 56.930 63.000 58.090 ;
      RECT 63.135 89.560 63.345 91.520 ;
      RECT 63.135 92.650 63.345 94.610 ;
      RECT 63.135 95.740 63.345 97.700 ;
      RECT 63.135 98.830 63.345 100.790 ;
      RECT 63.135 101.920 63.345 103.880 ;
      RECT 63.135 105.010 63.345 106.970 ;
      RECT 63.135 108.100 63.345 110.060 ;
      RECT 63.135 111.190 63.345 113.150 ;
      RECT 63.135 114.280 63.345 116.240 ;
      RECT 64.320 34.810 64.530 38.770 ;
      RECT 64.320 39.900 64.530 43.860 ;
      RECT 64.370 54.640 64.580 55.800 ;
      RECT 64.370 56.930 64.580 58.090 ;
      RECT 64.455 1.790 64.665 7.750 ;
      RECT 64.455 8.880 64.665 14.840 ;
      RECT 64.455 15.970 64.665 21.930 ;
      RECT 64.455 23.060 64.665 29.020 ;
      RECT 64.800 120.490 65.160 127.110 ;
      RECT 65.950 54.640 66.160 55.800 ;
      RECT 65.950 56.930 66.160 58.090 ;
      RECT 66.835 1.790 67.045 7.750 ;
      RECT 66.835 8.880 67.045 14.840 ;
      RECT 66.835 15.970 67.045 21.930 ;
      RECT 66.835 23.060 67.045 29.020 ;
      RECT 67.530 54.640 67.740 55.800 ;
      RECT 67.530 56.930 67.740 58.090 ;
      RECT 68.120 54.640 68.330 55.800 ;
      RECT 68.120 56.930 68.330 58.090 ;
      RECT 69.215 1.790 69.425 7.750 ;
      RECT 69.215 8.880 69.425 14.840 ;
      RECT 69.215 15.970 69.425 21.930 ;
      RECT 69.215 23.060 69.425 29.020 ;
      RECT 69.700 54.640 69.910 55.800 ;
      RECT 69.700 56.930 69.910 58.090 ;
      RECT 70.700 34.810 70.910 38.770 ;
      RECT 70.700 39.900 70.910 43.860 ;
      RECT 71.280 54.640 71.490 55.800 ;
      RECT 71.280 56.930 71.490 58.090 ;
      RECT 71.595 1.790 71.805 7.750 ;
      RECT 71.595 8.880 71.805 14.840 ;
      RECT 71.595 15.970 71.805 21.930 ;
      RECT 71.595 23.060 71.805 29.020 ;
      RECT 72.185 1.790 72.395 7.750 ;
      RECT 72.185 8.880 72.395 14.840 ;
      RECT 72.185 15.970 72.395 21.930 ;
      RECT 72.185 23.060 72.395 29.020 ;
      RECT 72.860 54.640 73.070 55.800 ;
      RECT 72.860 56.930 73.070 58.090 ;
      RECT 73.400 120.340 118.605 120.700 ;
      RECT 73.400 120.700 73.760 137.500 ;
      RECT 73.400 137.500 118.605 137.860 ;
      RECT 73.515 89.560 73.725 91.520 ;
      RECT 73.515 92.650 73.725 94.610 ;
      RECT 73.515 95.740 73.725 97.700 ;
      RECT 73.515 98.830 73.725 100.790 ;
      RECT 73.515 101.920 73.725 103.880 ;
      RECT 73.515 105.010 73.725 106.970 ;
      RECT 73.515 108.100 73.725 110.060 ;
      RECT 73.515 111.190 73.725 113.150 ;
      RECT 73.515 114.280 73.725 116.240 ;
      RECT 74.440 54.640 74.650 55.800 ;
      RECT 74.440 56.930 74.650 58.090 ;
      RECT 74.565 1.790 74.775 7.750 ;
      RECT 74.565 8.880 74.775 14.840 ;
      RECT 74.565 15.970 74.775 21.930 ;
      RECT 74.565 23.060 74.775 29.020 ;
      RECT 74.715 122.030 74.925 125.990 ;
      RECT 74.715 127.120 74.925 131.080 ;
      RECT 74.715 132.210 74.925 136.170 ;
      RECT 75.010 121.590 115.555 121.850 ;
      RECT 75.010 126.680 115.555 126.940 ;
      RECT 75.010 131.770 115.555 132.030 ;
      RECT 76.945 1.790 77.155 7.750 ;
      RECT 76.945 8.880 77.155 14.840 ;
      RECT 76.945 15.970 77.155 21.930 ;
      RECT 76.945 23.060 77.155 29.020 ;
      RECT 77.080 34.810 77.290 38.770 ;
      RECT 77.080 39.900 77.290 43.860 ;
      RECT 78.245 33.480 78.605 45.190 ;
      RECT 79.325 1.790 79.535 7.750 ;
      RECT 79.325 8.880 79.535 14.840 ;
      RECT 79.325 15.970 79.535 21.930 ;
      RECT 79.325 23.060 79.535 29.020 ;
      RECT 80.600 53.310 80.960 59.420 ;
      RECT 81.095 122.030 81.305 125.990 ;
      RECT 81.095 127.120 81.305 131.080 ;
      RECT 81.095 132.210 81.305 136.170 ;
      RECT 81.390 126.170 114.645 126.430 ;
      RECT 81.390 131.260 114.645 131.520 ;
      RECT 81.390 136.350 114.645 136.610 ;
      RECT 81.705 1.790 81.915 7.750 ;
      RECT 81.705 8.880 81.915 14.840 ;
      RECT 81.705 15.970 81.915 21.930 ;
      RECT 81.705 23.060 81.915 29.020 ;
      RECT 83.370 47.140 115.965 47.500 ;
      RECT 83.370 47.500 83.730 59.210 ;
      RECT 83.370 59.210 115.965 59.570 ;
      RECT 83.895 89.560 84.105 91.520 ;
      RECT 83.895 92.650 84.105 94.610 ;
      RECT 83.895 95.740 84.105 97.700 ;
      RECT 83.895 98.830 84.105 100.790 ;
      RECT 83.895 101.920 84.105 103.880 ;
      RECT 83.895 105.010 84.105 106.970 ;
      RECT 83.895 108.100 84.105 110.060 ;
      RECT 83.895 111.190 84.105 113.150 ;
      RECT 83.895 114.280 84.105 116.240 ;
      RECT 84.685 48.830 84.895 52.790 ;
      RECT 84.685 53.920 84.895 57.880 ;
      RECT 84.980 48.390 114.735 48.650 ;
      RECT 84.980 53.480 114.735 53.740 ;
      RECT 86.065 48.830 86.275 52.790 ;
      RECT 86.065 53.920 86.275 57.880 ;
      RECT 86.360 52.970 110.185 53.230 ;
      RECT 86.360 58.060 110.185 58.320 ;
      RECT 86.955 0.460 87.315 30.350 ;
      RECT 87.445 48.830 87.655 52.790 ;
      RECT 87.445 53.920 87.655 57.880 ;
      RECT 87.475 122.030 87.685 125.990 ;
      RECT 87.475 127.120 87.685 131.080 ;
      RECT 87.475 132.210 87.685 136.170 ;
      RECT 88.825 48.830 89.035 52.790 ;
      RECT 88.825 53.920 89.035 57.880 ;
      RECT 90.205 48.830 90.415 52.790 ;
      RECT 90.205 53.920 90.415 57.880 ;
      RECT 90.795 48.830 91.005 52.790 ;
      RECT 90.795 53.920 91.005 57.880 ;
      RECT 91.280 0.985 120.215 1.345 ;
      RECT 91.280 1.345 91.640 44.370 ;
      RECT 91.280 44.370 120.215 44.730 ;
      RECT 92.175 48.830 92.385 52.790 ;
      RECT 92.175 53.920 92.385 57.880 ;
      RECT 92.710 1.345 93.170 2.900 ;
      RECT 92.710 43.040 93.170 44.370 ;
      RECT 93.390 2.640 93.850 2.900 ;
      RECT 93.390 43.040 94.530 43.300 ;
      RECT 93.555 48.830 93.765 52.790 ;
      RECT 93.555 53.920 93.765 57.880 ;
      RECT 93.855 122.030 94.065 125.990 ;
      RECT 93.855 127.120 94.065 131.080 ;
      RECT 93.855 132.210 94.065 136.170 ;
      RECT 94.070 2.640 95.210 2.900 ;
      RECT 94.275 89.560 94.485 91.520 ;
      RECT 94.275 92.650 94.485 94.610 ;
      RECT 94.275 95.740 94.485 97.700 ;
      RECT 94.275 98.830 94.485 100.790 ;
      RECT 94.275 101.920 94.485 103.880 ;
      RECT 94.275 105.010 94.485 106.970 ;
      RECT 94.275 108.100 94.485 110.060 ;
      RECT 94.275 111.190 94.485 113.150 ;
      RECT 94.275 114.280 94.485 116.240 ;
      RECT 94.750 43.040 95.890 43.300 ;
      RECT 94.935 48.830 95.145 52.790 ;
      RECT 94.935 53.920 95.145 57.880 ;
      RECT 95.430 2.640 96.570 2.900 ;
      RECT 96.110 43.040 97.250 43.300 ;
      RECT 96.315 48.830 96.525 52.790 ;
      RECT 96.315 53.920 96.525 57.880 ;
      RECT 96.790 2.640 97.930 2.900 ;
      RECT 96.905 48.830 97.115 52.790 ;
      RECT 96.905 53.920 97.115 57.880 ;
      RECT 97.470 43.040 98.610 43.300 ;
      RECT 98.150 2.640 99.290 2.900 ;
      RECT 98.285 48.830 98.495 52.790 ;
      RECT 98.285 53.920 98.495 57.880 ;
      RECT 98.830 43.040 99.970 43.300 ;
      RECT 99.510 2.640 100.650 2.900 ;
      RECT 99.665 48.830 99.875 52.790 ;
      RECT 99.665 53.920 99.875 57.880 ;
      RECT 100.190 43.040 101.330 43.300 ;
      RECT 100.235 122.030 100.445 125.990 ;
      RECT 100.235 127.120 100.445 131.080 ;
      RECT 100.235 132.210 100.445 136.170 ;
      RECT 100.870 2.640 102.010 2.900 ;
      RECT 101.045 48.830 101.255 52.790 ;
      RECT 101.045 53.920 101.255 57.880 ;
      RECT 101.550 43.040 102.690 43.300 ;
      RECT 102.230 2.640 103.370 2.900 ;
      RECT 102.425 48.830 102.635 52.790 ;
      RECT 102.425 53.920 102.635 57.880 ;
      RECT 102.910 43.040 104.050 43.300 ;
      RECT 103.015 48.830 103.225 52.790 ;
      RECT 103.015 53.920 103.225 57.880 ;
      RECT 103.590 2.640 104.730 2.900 ;
      RECT 104.270 43.040 105.410 43.300 ;
      RECT 104.395 48.830 104.605 52.790 ;
      RECT 104.395 53.920 104.605 57.880 ;
      RECT 104.655 89.560 104.865 91.520 ;
      RECT 104.655 92.650 104.865 94.610 ;
      RECT 104.655 95.740 104.865 97.700 ;
      RECT 104.655 98.830 104.865 100.790 ;
      RECT 104.655 101.920 104.865 103.880 ;
      RECT 104.655 105.010 104.865 106.970 ;
      RECT 104.655 108.100 104.865 110.060 ;
      RECT 104.655 111.190 104.865 113.150 ;
      RECT 104.655 114.280 104.865 116.240 ;
      RECT 104.950 2.640 106.090 2.900 ;
      RECT 105.630 43.040 106.770 43.300 ;
      RECT 105.775 48.830 105.985 52.790 ;
      RECT 105.775 53.920 105.985 57.880 ;
      RECT 105.820 88.230 106.180 117.570 ;
      RECT 106.310 2.640 107.450 2.900 ;
      RECT 106.615 122.030 106.825 125.990 ;
      RECT 106.615 127.120 106.825 131.080 ;
      RECT 106.615 132.210 106.825 136.170 ;
      RECT 106.990 43.040 108.130 43.300 ;
      RECT 107.155 48.830 107.365 52.790 ;
      RECT 107.155 53.920 107.365 57.880 ;
      RECT 107.670 2.640 108.810 2.900 ;
      RECT 108.350 43.040 109.490 43.300 ;
      RECT 108.535 48.830 108.745 52.790 ;
      RECT 108.535 53.920 108.745 57.880 ;
      RECT 109.030 2.640 110.170 2.900 ;
      RECT 109.710 43.040 110.850 43.300 ;
      RECT 110.390 2.640 111.530 2.900 ;
      RECT 111.070 43.040 112.210 43.300 ;
      RECT 111.750 2.640 112.890 2.900 ;
      RECT 112.430 43.040 113.570 43.300 ;
      RECT 112.995 122.030 113.205 125.990 ;
      RECT 112.995 127.120 113.205 131.080 ;
      RECT 112.995 132.210 113.205 136.170 ;
      RECT 113.110 2.640 114.250 2.900 ;
      RECT 113.790 43.040 114.930 43.300 ;
      RECT 114.470 2.215 114.930 2.900 ;
      RECT 115.150 1.345 115.610 2.900 ;
      RECT 115.150 43.040 115.610 44.370 ;
      RECT 115.605 47.500 115.965 59.210 ;
      RECT 118.245 120.700 118.605 137.500 ;
      RECT 119.855 1.345 120.215 44.370 ;
    LAYER Metal2 ;
      RECT 1.330 4.465 86.085 4.665 ;
      RECT 1.330 4.875 85.175 5.075 ;
      RECT 1.330 11.145 84.265 11.345 ;
      RECT 1.330 11.555 86.085 11.755 ;
      RECT 1.330 11.965 85.175 12.165 ;
      RECT 1.330 12.375 83.355 12.575 ;
      RECT 1.330 18.235 84.265 18.435 ;
      RECT 1.330 18.645 86.085 18.845 ;
      RECT 1.330 19.055 85.175 19.255 ;
      RECT 1.330 19.465 83.355 19.665 ;
      RECT 1.330 25.735 86.085 25.935 ;
      RECT 1.330 26.145 85.175 26.345 ;
      RECT 1.330 90.415 24.445 90.615 ;
      RECT 1.330 90.825 23.535 91.025 ;
      RECT 1.330 91.235 26.265 91.435 ;
      RECT 1.330 91.645 25.355 91.845 ;
      RECT 1.330 92.055 28.085 92.255 ;
      RECT 1.330 92.465 27.175 92.665 ;
      RECT 1.330 95.915 29.905 96.115 ;
      RECT 1.330 96.325 28.995 96.525 ;
      RECT 1.330 96.735 22.625 96.935 ;
      RECT 1.330 97.145 21.715 97.345 ;
      RECT 1.330 100.595 28.085 100.795 ;
      RECT 1.330 101.005 27.175 101.205 ;
      RECT 1.330 101.415 26.265 101.615 ;
      RECT 1.330 101.825 25.355 102.025 ;
      RECT 1.330 102.235 24.445 102.435 ;
      RECT 1.330 102.645 23.535 102.845 ;
      RECT 1.330 131.430 51.135 131.630 ;
      RECT 1.330 131.840 50.225 132.040 ;
      RECT 1.330 132.250 52.045 132.450 ;
      RECT 1.330 133.720 51.135 133.920 ;
      RECT 1.330 134.130 52.045 134.330 ;
      RECT 1.330 134.540 50.225 134.740 ;
      RECT 1.540 49.905 46.615 50.105 ;
      RECT 1.540 50.315 45.705 50.515 ;
      RECT 1.540 51.735 46.615 51.935 ;
      RECT 1.540 52.145 45.705 52.345 ;
      RECT 1.540 53.565 46.615 53.765 ;
      RECT 1.540 53.975 47.525 54.175 ;
      RECT 1.540 55.395 46.615 55.595 ;
      RECT 1.540 55.805 48.435 56.005 ;
      RECT 1.540 57.225 48.435 57.425 ;
      RECT 1.540 57.635 49.345 57.835 ;
      RECT 2.315 42.540 4.945 42.740 ;
      RECT 2.315 44.100 5.855 44.300 ;
      RECT 6.065 41.155 6.765 41.365 ;
      RECT 6.065 45.475 6.765 45.685 ;
      RECT 9.450 121.995 45.615 122.195 ;
      RECT 9.450 122.405 44.705 122.605 ;
      RECT 9.450 124.085 46.525 124.285 ;
      RECT 9.450 124.495 45.615 124.695 ;
      RECT 11.635 36.075 26.820 36.275 ;
      RECT 11.635 36.485 25.910 36.685 ;
      RECT 11.635 36.895 28.640 37.095 ;
      RECT 11.635 37.305 27.730 37.505 ;
      RECT 11.635 41.165 28.640 41.365 ;
      RECT 11.635 41.575 27.730 41.775 ;
      RECT 11.635 41.985 26.820 42.185 ;
      RECT 11.635 42.395 25.910 42.595 ;
      RECT 20.105 93.725 20.805 93.935 ;
      RECT 20.105 98.815 20.805 99.025 ;
      RECT 20.105 103.905 20.805 104.115 ;
      RECT 24.300 38.975 25.000 39.185 ;
      RECT 24.300 44.065 25.000 44.275 ;
      RECT 28.850 33.195 29.550 33.405 ;
      RECT 28.850 34.395 29.550 34.605 ;
      RECT 28.850 39.485 29.550 39.695 ;
      RECT 30.115 87.945 30.815 88.155 ;
      RECT 30.115 89.145 30.815 89.355 ;
      RECT 30.115 94.235 30.815 94.445 ;
      RECT 30.115 99.325 30.815 99.535 ;
      RECT 34.630 37.100 77.375 37.300 ;
      RECT 34.630 41.780 77.375 41.980 ;
      RECT 35.475 93.940 104.950 94.140 ;
      RECT 35.475 103.005 104.950 103.205 ;
      RECT 35.475 112.070 104.950 112.270 ;
      RECT 35.540 33.195 36.240 33.405 ;
      RECT 35.540 34.395 36.240 34.605 ;
      RECT 35.540 36.280 77.375 36.480 ;
      RECT 35.540 39.485 36.240 39.695 ;
      RECT 35.540 41.370 77.375 41.570 ;
      RECT 36.385 93.530 104.950 93.730 ;
      RECT 36.385 100.120 104.950 100.320 ;
      RECT 36.385 105.890 104.950 106.090 ;
      RECT 36.385 112.480 104.950 112.680 ;
      RECT 36.450 36.690 77.375 36.890 ;
      RECT 36.450 42.190 77.375 42.390 ;
      RECT 37.295 90.850 104.950 91.050 ;
      RECT 37.295 99.710 104.950 99.910 ;
      RECT 37.295 106.300 104.950 106.500 ;
      RECT 37.295 115.160 104.950 115.360 ;
      RECT 37.360 38.975 38.060 39.185 ;
      RECT 37.360 44.065 38.060 44.275 ;
      RECT 38.205 90.440 104.950 90.640 ;
      RECT 38.205 97.030 104.950 97.230 ;
      RECT 38.205 108.980 104.950 109.180 ;
      RECT 38.205 115.570 104.950 115.770 ;
      RECT 39.115 87.945 39.815 88.155 ;
      RECT 39.115 89.145 39.815 89.355 ;
      RECT 39.115 90.030 104.950 90.230 ;
      RECT 39.115 92.235 39.815 92.445 ;
      RECT 39.115 93.120 104.950 93.320 ;
      RECT 39.115 95.325 39.815 95.535 ;
      RECT 39.115 96.210 104.950 96.410 ;
      RECT 39.115 98.415 39.815 98.625 ;
      RECT 39.115 99.300 104.950 99.500 ;
      RECT 39.115 101.505 39.815 101.715 ;
      RECT 39.115 102.595 104.950 102.795 ;
      RECT 39.115 104.595 39.815 104.805 ;
      RECT 39.115 105.480 104.950 105.680 ;
      RECT 39.115 107.685 39.815 107.895 ;
      RECT 39.115 108.570 104.950 108.770 ;
      RECT 39.115 110.775 39.815 110.985 ;
      RECT 39.115 111.660 104.950 111.860 ;
      RECT 39.115 113.865 39.815 114.075 ;
      RECT 39.115 114.750 104.950 114.950 ;
      RECT 40.025 96.620 104.950 96.820 ;
      RECT 40.025 109.390 104.950 109.590 ;
      RECT 40.935 91.725 41.635 91.935 ;
      RECT 40.935 94.815 41.635 95.025 ;
      RECT 40.935 97.905 41.635 98.115 ;
      RECT 40.935 100.995 41.635 101.205 ;
      RECT 40.935 104.085 41.635 104.295 ;
      RECT 40.935 107.175 41.635 107.385 ;
      RECT 40.935 110.265 41.635 110.475 ;
      RECT 40.935 113.355 41.635 113.565 ;
      RECT 40.935 116.445 41.635 116.655 ;
      RECT 44.005 122.985 44.705 123.195 ;
      RECT 44.095 50.765 44.795 50.975 ;
      RECT 44.095 52.595 44.795 52.805 ;
      RECT 44.915 125.075 45.615 125.285 ;
      RECT 45.005 58.085 45.705 58.295 ;
      RECT 45.825 120.205 46.525 120.415 ;
      RECT 45.825 121.405 46.525 121.615 ;
      RECT 45.825 123.495 46.525 123.705 ;
      RECT 45.915 48.245 46.615 48.455 ;
      RECT 45.915 49.445 46.615 49.655 ;
      RECT 45.915 51.275 46.615 51.485 ;
      RECT 45.915 53.105 46.615 53.315 ;
      RECT 45.915 54.935 46.615 55.145 ;
      RECT 45.915 56.765 46.615 56.975 ;
      RECT 46.825 54.425 47.525 54.635 ;
      RECT 47.735 56.255 48.435 56.465 ;
      RECT 48.615 132.725 49.315 132.935 ;
      RECT 48.615 135.015 49.315 135.225 ;
      RECT 50.435 129.745 51.135 129.955 ;
      RECT 50.435 130.945 51.135 131.155 ;
      RECT 50.435 133.235 51.135 133.445 ;
      RECT 51.185 123.495 63.020 123.695 ;
      RECT 51.185 123.905 62.110 124.105 ;
      RECT 54.215 54.710 77.910 54.910 ;
      RECT 54.215 55.120 77.000 55.320 ;
      RECT 54.215 55.530 78.820 55.730 ;
      RECT 54.215 57.000 77.910 57.200 ;
      RECT 54.215 57.410 77.000 57.610 ;
      RECT 54.215 57.820 78.820 58.020 ;
      RECT 60.500 125.985 61.200 126.195 ;
      RECT 63.230 120.205 63.930 120.415 ;
      RECT 63.230 121.405 63.930 121.615 ;
      RECT 74.630 123.500 115.555 123.700 ;
      RECT 74.630 123.910 114.645 124.110 ;
      RECT 74.630 124.320 116.465 124.520 ;
      RECT 74.630 128.795 115.555 128.995 ;
      RECT 74.630 129.205 117.375 129.405 ;
      RECT 74.630 133.680 115.555 133.880 ;
      RECT 74.630 134.090 116.465 134.290 ;
      RECT 74.630 134.500 114.645 134.700 ;
      RECT 75.390 56.005 76.090 56.215 ;
      RECT 75.390 58.295 76.090 58.505 ;
      RECT 79.030 53.025 79.730 53.235 ;
      RECT 79.030 54.225 79.730 54.435 ;
      RECT 79.030 56.515 79.730 56.725 ;
      RECT 82.655 7.955 83.355 8.165 ;
      RECT 82.655 15.045 83.355 15.255 ;
      RECT 82.655 22.135 83.355 22.345 ;
      RECT 82.655 29.225 83.355 29.435 ;
      RECT 83.565 0.175 84.265 0.385 ;
      RECT 83.565 1.375 84.265 1.585 ;
      RECT 83.565 8.465 84.265 8.675 ;
      RECT 83.565 15.555 84.265 15.765 ;
      RECT 83.565 22.645 84.265 22.855 ;
      RECT 84.600 50.095 112.005 50.295 ;
      RECT 84.600 50.505 111.095 50.705 ;
      RECT 84.600 50.915 113.825 51.115 ;
      RECT 84.600 51.325 112.915 51.525 ;
      RECT 84.600 55.185 113.825 55.385 ;
      RECT 84.600 55.595 112.915 55.795 ;
      RECT 84.600 56.005 112.005 56.205 ;
      RECT 84.600 56.415 111.095 56.615 ;
      RECT 93.475 2.670 117.165 2.870 ;
      RECT 109.485 52.995 110.185 53.205 ;
      RECT 109.485 58.085 110.185 58.295 ;
      RECT 113.945 126.195 114.645 126.405 ;
      RECT 113.945 131.285 114.645 131.495 ;
      RECT 113.945 136.375 114.645 136.585 ;
      RECT 114.035 47.215 114.735 47.425 ;
      RECT 114.035 48.415 114.735 48.625 ;
      RECT 114.035 53.505 114.735 53.715 ;
      RECT 114.555 2.260 118.075 2.460 ;
      RECT 114.855 120.415 115.555 120.625 ;
      RECT 114.855 121.615 115.555 121.825 ;
      RECT 114.855 126.705 115.555 126.915 ;
      RECT 114.855 131.795 115.555 132.005 ;
      RECT 118.285 1.060 118.985 1.270 ;
      RECT 118.285 44.445 118.985 44.655 ;
    LAYER Metal3 ;
      RECT 4.290 42.495 4.900 66.210 ;
      RECT 5.200 44.055 5.810 67.120 ;
      RECT 6.110 41.115 6.720 71.025 ;
      RECT 20.150 73.250 20.760 118.030 ;
      RECT 21.060 87.770 21.670 118.030 ;
      RECT 21.970 87.770 22.580 118.030 ;
      RECT 22.880 80.530 23.490 118.030 ;
      RECT 23.790 87.770 24.400 118.030 ;
      RECT 24.345 32.810 24.955 74.450 ;
      RECT 24.700 81.440 25.310 118.030 ;
      RECT 25.255 32.810 25.865 63.480 ;
      RECT 25.610 87.770 26.220 118.030 ;
      RECT 26.165 32.810 26.775 45.860 ;
      RECT 26.520 82.350 27.130 118.030 ;
      RECT 27.075 32.810 27.685 64.390 ;
      RECT 27.430 87.770 28.040 118.030 ;
      RECT 27.985 32.810 28.595 45.860 ;
      RECT 28.340 83.260 28.950 118.030 ;
      RECT 28.895 32.810 29.505 68.725 ;
      RECT 29.250 87.770 29.860 118.030 ;
      RECT 30.160 70.735 30.770 118.030 ;
      RECT 34.675 32.810 35.285 45.860 ;
      RECT 35.520 87.770 36.130 118.030 ;
      RECT 35.585 32.810 36.195 45.860 ;
      RECT 36.430 87.770 37.040 118.030 ;
      RECT 36.495 32.810 37.105 45.860 ;
      RECT 37.340 87.770 37.950 118.030 ;
      RECT 37.405 32.810 38.015 72.630 ;
      RECT 38.250 87.770 38.860 118.030 ;
      RECT 39.160 87.770 39.770 118.030 ;
      RECT 40.070 87.770 40.680 118.030 ;
      RECT 40.980 77.800 41.590 118.030 ;
      RECT 44.050 73.250 44.660 123.235 ;
      RECT 44.140 50.725 44.750 72.630 ;
      RECT 44.960 84.170 45.570 125.325 ;
      RECT 45.050 50.270 45.660 73.540 ;
      RECT 45.870 70.735 46.480 124.330 ;
      RECT 45.960 48.205 46.570 68.725 ;
      RECT 46.870 53.930 47.480 74.450 ;
      RECT 47.780 55.760 48.390 65.300 ;
      RECT 48.660 75.980 49.270 135.265 ;
      RECT 48.690 57.590 49.300 75.360 ;
      RECT 49.570 74.160 50.180 134.785 ;
      RECT 50.480 70.735 51.090 133.965 ;
      RECT 51.390 75.070 52.000 134.375 ;
      RECT 60.545 73.250 61.155 126.235 ;
      RECT 61.455 72.340 62.065 124.150 ;
      RECT 62.365 79.620 62.975 123.740 ;
      RECT 63.275 70.735 63.885 121.655 ;
      RECT 75.435 55.965 76.045 75.360 ;
      RECT 76.345 55.075 76.955 72.630 ;
      RECT 77.255 54.665 77.865 66.210 ;
      RECT 78.165 55.485 78.775 74.450 ;
      RECT 79.075 52.985 79.685 71.025 ;
      RECT 82.700 7.915 83.310 76.270 ;
      RECT 83.610 0.135 84.220 71.025 ;
      RECT 84.520 4.830 85.130 79.910 ;
      RECT 85.430 4.420 86.040 66.210 ;
      RECT 109.530 52.955 110.140 74.450 ;
      RECT 110.440 50.460 111.050 76.270 ;
      RECT 111.350 50.050 111.960 77.180 ;
      RECT 112.260 51.280 112.870 78.090 ;
      RECT 113.170 50.870 113.780 79.000 ;
      RECT 113.990 72.340 114.600 136.625 ;
      RECT 114.080 47.175 114.690 68.725 ;
      RECT 114.900 68.435 115.510 133.925 ;
      RECT 115.810 76.890 116.420 134.335 ;
      RECT 116.510 2.625 117.120 67.120 ;
      RECT 116.720 78.710 117.330 129.450 ;
      RECT 117.420 2.215 118.030 71.025 ;
      RECT 118.330 1.020 118.940 71.025 ;
    LAYER Metal4 ;
      RECT 0.610 63.030 25.910 63.640 ;
      RECT 0.610 63.940 27.730 64.550 ;
      RECT 0.610 67.580 115.555 69.580 ;
      RECT 0.610 69.880 118.985 71.880 ;
      RECT 0.610 80.370 23.535 80.980 ;
      RECT 0.610 81.280 25.355 81.890 ;
      RECT 0.610 82.190 27.175 82.800 ;
      RECT 0.610 83.100 28.995 83.710 ;
      RECT 4.245 65.760 86.085 66.370 ;
      RECT 5.155 66.670 117.165 67.280 ;
      RECT 20.105 73.090 61.200 73.700 ;
      RECT 21.015 99.865 41.635 100.475 ;
      RECT 21.925 100.775 40.725 101.385 ;
      RECT 23.745 101.685 38.905 102.295 ;
      RECT 24.300 74.000 110.185 74.610 ;
      RECT 25.565 102.595 37.995 103.205 ;
      RECT 26.120 38.120 37.150 38.730 ;
      RECT 27.385 103.505 37.085 104.115 ;
      RECT 27.940 39.030 35.330 39.640 ;
      RECT 28.850 39.940 36.240 40.550 ;
      RECT 29.205 104.415 36.175 105.025 ;
      RECT 30.115 105.325 39.815 105.935 ;
      RECT 37.360 72.180 114.645 72.790 ;
      RECT 40.935 77.640 112.915 78.250 ;
      RECT 44.915 84.010 45.615 84.620 ;
      RECT 47.735 64.850 48.435 65.460 ;
      RECT 48.615 75.820 111.095 76.430 ;
      RECT 48.645 74.910 76.090 75.520 ;
      RECT 62.320 79.460 85.175 80.070 ;
      RECT 111.305 76.730 116.465 77.340 ;
      RECT 113.125 78.550 117.375 79.160 ;
  END
END bias_tile

END LIBRARY
