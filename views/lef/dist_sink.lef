# dist_sink: written by aalbiasprims.views from aalbiasprims.cells
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO dist_sink
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN dist_sink 0 0 ;
  SIZE 106.280 BY 30.260 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 30.160 0.000 30.770 30.260 ;
    END
  END VSS
  PIN go
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 40.980 0.000 41.590 30.260 ;
    END
  END go
  PIN isnk0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 22.880 0.000 23.490 30.260 ;
    END
  END isnk0
  PIN isnk1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 24.700 0.000 25.310 30.260 ;
    END
  END isnk1
  PIN isnk2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 26.520 0.000 27.130 30.260 ;
    END
  END isnk2
  PIN isnk3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 28.340 0.000 28.950 30.260 ;
    END
  END isnk3
  PIN vcn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 20.150 0.000 20.760 30.260 ;
    END
  END vcn
  OBS
    LAYER Metal1 ;
      RECT 0.100 0.100 32.045 0.460 ;
      RECT 0.100 0.460 0.460 17.260 ;
      RECT 0.100 17.260 32.045 17.620 ;
      RECT 1.415 1.790 1.625 5.750 ;
      RECT 1.415 6.880 1.625 10.840 ;
      RECT 1.415 11.970 1.625 15.930 ;
      RECT 1.710 1.350 30.815 1.610 ;
      RECT 1.710 6.440 30.815 6.700 ;
      RECT 1.710 11.530 30.815 11.790 ;
      RECT 2.795 1.790 3.005 5.750 ;
      RECT 2.795 6.880 3.005 10.840 ;
      RECT 2.795 11.970 3.005 15.930 ;
      RECT 3.090 5.930 20.805 6.190 ;
      RECT 3.090 11.020 20.805 11.280 ;
      RECT 3.090 16.110 20.805 16.370 ;
      RECT 4.175 1.790 4.385 5.750 ;
      RECT 4.175 6.880 4.385 10.840 ;
      RECT 4.175 11.970 4.385 15.930 ;
      RECT 5.555 1.790 5.765 5.750 ;
      RECT 5.555 6.880 5.765 10.840 ;
      RECT 5.555 11.970 5.765 15.930 ;
      RECT 6.935 1.790 7.145 5.750 ;
      RECT 6.935 6.880 7.145 10.840 ;
      RECT 6.935 11.970 7.145 15.930 ;
      RECT 7.525 1.790 7.735 5.750 ;
      RECT 7.525 6.880 7.735 10.840 ;
      RECT 7.525 11.970 7.735 15.930 ;
      RECT 8.905 1.790 9.115 5.750 ;
      RECT 8.905 6.880 9.115 10.840 ;
      RECT 8.905 11.970 9.115 15.930 ;
      RECT 10.285 1.790 10.495 5.750 ;
      RECT 10.285 6.880 10.495 10.840 ;
      RECT 10.285 11.970 10.495 15.930 ;
      RECT 11.665 1.790 11.875 5.750 ;
      RECT 11.665 6.880 11.875 10.840 ;
      RECT 11.665 11.970 11.875 15.930 ;
      RECT 13.045 1.790 13.255 5.750 ;
      RECT 13.045 6.880 13.255 10.840 ;
      RECT 13.045 11.970 13.255 15.930 ;
      RECT 13.635 1.790 13.845 5.750 ;
      RECT 13.635 6.880 13.845 10.840 ;
      RECT 13.635 11.970 13.845 15.930 ;
      RECT 15.015 1.790 15.225 5.750 ;
      RECT 15.015 6.880 15.225 10.840 ;
      RECT 15.015 11.970 15.225 15.930 ;
      RECT 16.395 1.790 16.605 5.750 ;
      RECT 16.395 6.880 16.605 10.840 ;
      RECT 16.395 11.970 16.605 15.930 ;
      RECT 17.775 1.790 17.985 5.750 ;
      RECT 17.775 6.880 17.985 10.840 ;
      RECT 17.775 11.970 17.985 15.930 ;
      RECT 19.155 1.790 19.365 5.750 ;
      RECT 19.155 6.880 19.365 10.840 ;
      RECT 19.155 11.970 19.365 15.930 ;
      RECT 31.685 0.460 32.045 17.260 ;
      RECT 34.245 0.100 106.180 0.460 ;
      RECT 34.245 0.460 34.605 29.800 ;
      RECT 34.245 29.800 106.180 30.160 ;
      RECT 39.115 1.350 104.570 1.610 ;
      RECT 39.115 4.440 104.570 4.700 ;
      RECT 39.115 7.530 104.570 7.790 ;
      RECT 39.115 10.620 104.570 10.880 ;
      RECT 39.115 13.710 104.570 13.970 ;
      RECT 39.115 16.800 104.570 17.060 ;
      RECT 39.115 19.890 104.570 20.150 ;
      RECT 39.115 22.980 104.570 23.240 ;
      RECT 39.115 26.070 104.570 26.330 ;
      RECT 40.935 3.930 94.190 4.190 ;
      RECT 40.935 7.020 94.190 7.280 ;
      RECT 40.935 10.110 94.190 10.370 ;
      RECT 40.935 13.200 94.190 13.460 ;
      RECT 40.935 16.290 94.190 16.550 ;
      RECT 40.935 19.380 94.190 19.640 ;
      RECT 40.935 22.470 94.190 22.730 ;
      RECT 40.935 25.560 94.190 25.820 ;
      RECT 40.935 28.650 94.190 28.910 ;
      RECT 42.375 1.790 42.585 3.750 ;
      RECT 42.375 4.880 42.585 6.840 ;
      RECT 42.375 7.970 42.585 9.930 ;
      RECT 42.375 11.060 42.585 13.020 ;
      RECT 42.375 14.150 42.585 16.110 ;
      RECT 42.375 17.240 42.585 19.200 ;
      RECT 42.375 20.330 42.585 22.290 ;
      RECT 42.375 23.420 42.585 25.380 ;
      RECT 42.375 26.510 42.585 28.470 ;
      RECT 52.755 1.790 52.965 3.750 ;
      RECT 52.755 4.880 52.965 6.840 ;
      RECT 52.755 7.970 52.965 9.930 ;
      RECT 52.755 11.060 52.965 13.020 ;
      RECT 52.755 14.150 52.965 16.110 ;
      RECT 52.755 17.240 52.965 19.200 ;
      RECT 52.755 20.330 52.965 22.290 ;
      RECT 52.755 23.420 52.965 25.380 ;
      RECT 52.755 26.510 52.965 28.470 ;
      RECT 63.135 1.790 63.345 3.750 ;
      RECT 63.135 4.880 63.345 6.840 ;
      RECT 63.135 7.970 63.345 9.930 ;
      RECT 63.135 11.060 63.345 13.020 ;
      RECT 63.135 14.150 63.345 16.110 ;
      RECT 63.135 17.240 63.345 19.200 ;
      RECT 63.135 20.330 63.345 22.290 ;
      RECT 63.135 23.420 63.345 25.380 ;
      RECT 63.135 26.510 63.345 28.470 ;
      RECT 73.515 1.790 73.725 3.750 ;
      RECT 73.515 4.880 73.725 6.840 ;
      RECT 73.515 7.970 73.725 9.930 ;
      RECT 73.515 11.060 73.725 13.020 ;
      RECT 73.515 14.150 73.725 16.110 ;
      RECT 73.515 17.240 73.725 19.200 ;
      RECT 73.515 20.330 73.725 22.290 ;
      RECT 73.515 23.420 73.725 25.380 ;
      RECT 73.515 26.510 73.725 28.470 ;
      RECT 83.895 1.790 84.105 3.750 ;
      RECT 83.895 4.880 84.105 6.840 ;
      RECT 83.895 7.970 84.105 9.930 ;
      RECT 83.895 11.060 84.105 13.020 ;
      RECT 83.895 14.150 84.105 16.110 ;
      RECT 83.895 17.240 84.105 19.200 ;
      RECT 83.895 20.330 84.105 22.290 ;
      RECT 83.895 23.420 84.105 25.380 ;
      RECT 83.895 26.510 84.105 28.470 ;
      RECT 94.275 1.790 94.485 3.750 ;
      RECT 94.275 4.880 94.485 6.840 ;
      RECT 94.275 7.970 94.485 9.930 ;
      RECT 94.275 11.060 94.485 13.020 ;
      RECT 94.275 14.150 94.485 16.110 ;
      RECT 94.275 17.240 94.485 19.200 ;
      RECT 94.275 20.330 94.485 22.290 ;
      RECT 94.275 23.420 94.485 25.380 ;
      RECT 94.275 26.510 94.485 28.470 ;
      RECT 104.655 1.790 104.865 3.750 ;
      RECT 104.655 4.880 104.865 6.840 ;
      RECT 104.655 7.970 104.865 9.930 ;
      RECT 104.655 11.060 104.865 13.020 ;
      RECT 104.655 14.150 104.865 16.110 ;
      RECT 104.655 17.240 104.865 19.200 ;
      RECT 104.655 20.330 104.865 22.290 ;
      RECT 104.655 23.420 104.865 25.380 ;
      RECT 104.655 26.510 104.865 28.470 ;
      RECT 105.820 0.460 106.180 29.800 ;
    LAYER Metal2 ;
      RECT 1.330 2.645 24.445 2.845 ;
      RECT 1.330 3.055 23.535 3.255 ;
      RECT 1.330 3.465 26.265 3.665 ;
      RECT 1.330 3.875 25.355 4.075 ;
      RECT 1.330 4.285 28.085 4.485 ;
      RECT 1.330 4.695 27.175 4.895 ;
      RECT 1.330 8.145 29.905 8.345 ;
      RECT 1.330 8.555 28.995 8.755 ;
      RECT 1.330 8.965 22.625 9.165 ;
      RECT 1.330 9.375 21.715 9.575 ;
      RECT 1.330 12.825 28.085 13.025 ;
      RECT 1.330 13.235 27.175 13.435 ;
      RECT 1.330 13.645 26.265 13.845 ;
      RECT 1.330 14.055 25.355 14.255 ;
      RECT 1.330 14.465 24.445 14.665 ;
      RECT 1.330 14.875 23.535 15.075 ;
      RECT 20.105 5.955 20.805 6.165 ;
      RECT 20.105 11.045 20.805 11.255 ;
      RECT 20.105 16.135 20.805 16.345 ;
      RECT 30.115 0.175 30.815 0.385 ;
      RECT 30.115 1.375 30.815 1.585 ;
      RECT 30.115 6.465 30.815 6.675 ;
      RECT 30.115 11.555 30.815 11.765 ;
      RECT 35.475 6.170 104.950 6.370 ;
      RECT 35.475 15.235 104.950 15.435 ;
      RECT 35.475 24.300 104.950 24.500 ;
      RECT 36.385 5.760 104.950 5.960 ;
      RECT 36.385 12.350 104.950 12.550 ;
      RECT 36.385 18.120 104.950 18.320 ;
      RECT 36.385 24.710 104.950 24.910 ;
      RECT 37.295 3.080 104.950 3.280 ;
      RECT 37.295 11.940 104.950 12.140 ;
      RECT 37.295 18.530 104.950 18.730 ;
      RECT 37.295 27.390 104.950 27.590 ;
      RECT 38.205 2.670 104.950 2.870 ;
      RECT 38.205 9.260 104.950 9.460 ;
      RECT 38.205 21.210 104.950 21.410 ;
      RECT 38.205 27.800 104.950 28.000 ;
      RECT 39.115 0.175 39.815 0.385 ;
      RECT 39.115 1.375 39.815 1.585 ;
      RECT 39.115 2.260 104.950 2.460 ;
      RECT 39.115 4.465 39.815 4.675 ;
      RECT 39.115 5.350 104.950 5.550 ;
      RECT 39.115 7.555 39.815 7.765 ;
      RECT 39.115 8.440 104.950 8.640 ;
      RECT 39.115 10.645 39.815 10.855 ;
      RECT 39.115 11.530 104.950 11.730 ;
      RECT 39.115 13.735 39.815 13.945 ;
      RECT 39.115 14.825 104.950 15.025 ;
      RECT 39.115 16.825 39.815 17.035 ;
      RECT 39.115 17.710 104.950 17.910 ;
      RECT 39.115 19.915 39.815 20.125 ;
      RECT 39.115 20.800 104.950 21.000 ;
      RECT 39.115 23.005 39.815 23.215 ;
      RECT 39.115 23.890 104.950 24.090 ;
      RECT 39.115 26.095 39.815 26.305 ;
      RECT 39.115 26.980 104.950 27.180 ;
      RECT 40.025 8.850 104.950 9.050 ;
      RECT 40.025 21.620 104.950 21.820 ;
      RECT 40.935 3.955 41.635 4.165 ;
      RECT 40.935 7.045 41.635 7.255 ;
      RECT 40.935 10.135 41.635 10.345 ;
      RECT 40.935 13.225 41.635 13.435 ;
      RECT 40.935 16.315 41.635 16.525 ;
      RECT 40.935 19.405 41.635 19.615 ;
      RECT 40.935 22.495 41.635 22.705 ;
      RECT 40.935 25.585 41.635 25.795 ;
      RECT 40.935 28.675 41.635 28.885 ;
    LAYER Metal3 ;
      RECT 21.060 0.000 21.670 30.260 ;
      RECT 21.970 0.000 22.580 30.260 ;
      RECT 23.790 0.000 24.400 30.260 ;
      RECT 25.610 0.000 26.220 30.260 ;
      RECT 27.430 0.000 28.040 30.260 ;
      RECT 29.250 0.000 29.860 30.260 ;
      RECT 35.520 0.000 36.130 30.260 ;
      RECT 36.430 0.000 37.040 30.260 ;
      RECT 37.340 0.000 37.950 30.260 ;
      RECT 38.250 0.000 38.860 30.260 ;
      RECT 39.160 0.000 39.770 30.260 ;
      RECT 40.070 0.000 40.680 30.260 ;
    LAYER Metal4 ;
      RECT 21.015 12.095 41.635 12.705 ;
      RECT 21.925 13.005 40.725 13.615 ;
      RECT 23.745 13.915 38.905 14.525 ;
      RECT 25.565 14.825 37.995 15.435 ;
      RECT 27.385 15.735 37.085 16.345 ;
      RECT 29.205 16.645 36.175 17.255 ;
      RECT 30.115 17.555 39.815 18.165 ;
  END
END dist_sink

END LIBRARY
