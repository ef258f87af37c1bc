# core_pair: written by aalbiasprims.views from aalbiasprims.cells
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO core_pair
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN core_pair 0 0 ;
  SIZE 87.415 BY 30.810 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 83.610 0.135 84.220 22.895 ;
    END
  END VSS
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 84.520 4.830 85.130 26.390 ;
    END
  END db
  PIN na
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 82.700 7.915 83.310 29.475 ;
    END
  END na
  PIN sb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 85.430 4.420 86.040 25.980 ;
    END
  END sb
  OBS
    LAYER Metal1 ;
      RECT 0.100 0.100 87.315 0.460 ;
      RECT 0.100 0.460 0.460 30.350 ;
      RECT 0.100 30.350 87.315 30.710 ;
      RECT 1.415 1.790 1.625 7.750 ;
      RECT 1.415 8.880 1.625 14.840 ;
      RECT 1.415 15.970 1.625 21.930 ;
      RECT 1.415 23.060 1.625 29.020 ;
      RECT 1.710 1.350 84.265 1.610 ;
      RECT 1.710 8.440 84.265 8.700 ;
      RECT 1.710 15.530 84.265 15.790 ;
      RECT 1.710 22.620 84.265 22.880 ;
      RECT 3.795 1.790 4.005 7.750 ;
      RECT 3.795 8.880 4.005 14.840 ;
      RECT 3.795 15.970 4.005 21.930 ;
      RECT 3.795 23.060 4.005 29.020 ;
      RECT 4.090 7.930 83.355 8.190 ;
      RECT 4.090 15.020 83.355 15.280 ;
      RECT 4.090 22.110 83.355 22.370 ;
      RECT 4.090 29.200 83.355 29.460 ;
      RECT 6.175 1.790 6.385 7.750 ;
      RECT 6.175 8.880 6.385 14.840 ;
      RECT 6.175 15.970 6.385 21.930 ;
      RECT 6.175 23.060 6.385 29.020 ;
      RECT 8.555 1.790 8.765 7.750 ;
      RECT 8.555 8.880 8.765 14.840 ;
      RECT 8.555 15.970 8.765 21.930 ;
      RECT 8.555 23.060 8.765 29.020 ;
      RECT 10.935 1.790 11.145 7.750 ;
      RECT 10.935 8.880 11.145 14.840 ;
      RECT 10.935 15.970 11.145 21.930 ;
      RECT 10.935 23.060 11.145 29.020 ;
      RECT 11.525 1.790 11.735 7.750 ;
      RECT 11.525 8.880 11.735 14.840 ;
      RECT 11.525 15.970 11.735 21.930 ;
      RECT 11.525 23.060 11.735 29.020 ;
      RECT 13.905 1.790 14.115 7.750 ;
      RECT 13.905 8.880 14.115 14.840 ;
      RECT 13.905 15.970 14.115 21.930 ;
      RECT 13.905 23.060 14.115 29.020 ;
      RECT 16.285 1.790 16.495 7.750 ;
      RECT 16.285 8.880 16.495 14.840 ;
      RECT 16.285 15.970 16.495 21.930 ;
      RECT 16.285 23.060 16.495 29.020 ;
      RECT 18.665 1.790 18.875 7.750 ;
      RECT 18.665 8.880 18.875 14.840 ;
      RECT 18.665 15.970 18.875 21.930 ;
      RECT 18.665 23.060 18.875 29.020 ;
      RECT 21.045 1.790 21.255 7.750 ;
      RECT 21.045 8.880 21.255 14.840 ;
      RECT 21.045 15.970 21.255 21.930 ;
      RECT 21.045 23.060 21.255 29.020 ;
      RECT 21.635 1.790 21.845 7.750 ;
      RECT 21.635 8.880 21.845 14.840 ;
      RECT 21.635 15.970 21.845 21.930 ;
      RECT 21.635 23.060 21.845 29.020 ;
      RECT 24.015 1.790 24.225 7.750 ;
      RECT 24.015 8.880 24.225 14.840 ;
      RECT 24.015 15.970 24.225 21.930 ;
      RECT 24.015 23.060 24.225 29.020 ;
      RECT 26.395 1.790 26.605 7.750 ;
      RECT 26.395 8.880 26.605 14.840 ;
      RECT 26.395 15.970 26.605 21.930 ;
      RECT 26.395 23.060 26.605 29.020 ;
      RECT 28.775 1.790 28.985 7.750 ;
      RECT 28.775 8.880 28.985 14.840 ;
      RECT 28.775 15.970 28.985 21.930 ;
      RECT 28.775 23.060 28.985 29.020 ;
      RECT 31.155 1.790 31.365 7.750 ;
      RECT 31.155 8.880 31.365 14.840 ;
      RECT 31.155 15.970 31.365 21.930 ;
      RECT 31.155 23.060 31.365 29.020 ;
      RECT 31.745 1.790 31.955 7.750 ;
      RECT 31.745 8.880 31.955 14.840 ;
      RECT 31.745 15.970 31.955 21.930 ;
      RECT 31.745 23.060 31.955 29.020 ;
      RECT 34.125 1.790 34.335 7.750 ;
      RECT 34.125 8.880 34.335 14.840 ;
      RECT 34.125 15.970 34.335 21.930 ;
      RECT 34.125 23.060 34.335 29.020 ;
      RECT 36.505 1.790 36.715 7.750 ;
      RECT 36.505 8.880 36.715 14.840 ;
      RECT 36.505 15.970 36.715 21.930 ;
      RECT 36.505 23.060 36.715 29.020 ;
      RECT 38.885 1.790 39.095 7.750 ;
      RECT 38.885 8.880 39.095 14.840 ;
      RECT 38.885 15.970 39.095 21.930 ;
      RECT 38.885 23.060 39.095 29.020 ;
      RECT 41.265 1.790 41.475 7.750 ;
      RECT 41.265 8.880 41.475 14.840 ;
      RECT 41.265 15.970 41.475 21.930 ;
      RECT 41.265 23.060 41.475 29.020 ;
      RECT 41.855 1.790 42.065 7.750 ;
      RECT 41.855 8.880 42.065 14.840 ;
      RECT 41.855 15.970 42.065 21.930 ;
      RECT 41.855 23.060 42.065 29.020 ;
      RECT 44.235 1.790 44.445 7.750 ;
      RECT 44.235 8.880 44.445 14.840 ;
      RECT 44.235 15.970 44.445 21.930 ;
      RECT 44.235 23.060 44.445 29.020 ;
      RECT 46.615 1.790 46.825 7.750 ;
      RECT 46.615 8.880 46.825 14.840 ;
      RECT 46.615 15.970 46.825 21.930 ;
      RECT 46.615 23.060 46.825 29.020 ;
      RECT 48.995 1.790 49.205 7.750 ;
      RECT 48.995 8.880 49.205 14.840 ;
      RECT 48.995 15.970 49.205 21.930 ;
      RECT 48.995 23.060 49.205 29.020 ;
      RECT 51.375 1.790 51.585 7.750 ;
      RECT 51.375 8.880 51.585 14.840 ;
      RECT 51.375 15.970 51.585 21.930 ;
      RECT 51.375 23.060 51.585 29.020 ;
      RECT 51.965 1.790 52.175 7.750 ;
      RECT 51.965 8.880 52.175 14.840 ;
      RECT 51.965 15.970 52.175 21.930 ;
      RECT 51.965 23.060 52.175 29.020 ;
      RECT 54.345 1.790 54.555 7.750 ;
      RECT 54.345 8.880 54.555 14.840 ;
      RECT 54.345 15.970 54.555 21.930 ;
      RECT 54.345 23.060 54.555 29.020 ;
      RECT 56.725 1.790 56.935 7.750 ;
      RECT 56.725 8.880 56.935 14.840 ;
      RECT 56.725 15.970 56.935 21.930 ;
      RECT 56.725 23.060 56.935 29.020 ;
      RECT 59.105 1.790 59.315 7.750 ;
      RECT 59.105 8.880 59.315 14.840 ;
      RECT 59.105 15.970 59.315 21.930 ;
      RECT 59.105 23.060 59.315 29.020 ;
      RECT 61.485 1.790 61.695 7.750 ;
      RECT 61.485 8.880 61.695 14.840 ;
      RECT 61.485 15.970 61.695 21.930 ;
      RECT 61.485 23.060 61.695 29.020 ;
      RECT 62.075 1.790 62.285 7.750 ;
      RECT 62.075 8.880 62.285 14.840 ;
      RECT 62.075 15.970 62.285 21.930 ;
      RECT 62.075 23.060 62.285 29.020 ;
      RECT 64.455 1.790 64.665 7.750 ;
      RECT 64.455 8.880 64.665 14.840 ;
      RECT 64.455 15.970 64.665 21.930 ;
      RECT 64.455 23.060 64.665 29.020 ;
      RECT 66.835 1.790 67.045 7.750 ;
      RECT 66.835 8.880 67.045 14.840 ;
      RECT 66.835 15.970 67.045 21.930 ;
      RECT 66.835 23.060 67.045 29.020 ;
      RECT 69.215 1.790 69.425 7.750 ;
      RECT 69.215 8.880 69.425 14.840 ;
      RECT 69.215 15.970 69.425 21.930 ;
      RECT 69.215 23.060 69.425 29.020 ;
      RECT 71.595 1.790 71.805 7.750 ;
      RECT 71.595 8.880 71.805 14.840 ;
      RECT 71.595 15.970 71.805 21.930 ;
      RECT 71.595 23.060 71.805 29.020 ;
      RECT 72.185 1.790 72.395 7.750 ;
      RECT 72.185 8.880 72.395 14.840 ;
      RECT 72.185 15.970 72.395 21.930 ;
      RECT 72.185 23.060 72.395 29.020 ;
      RECT 74.565 1.790 74.775 7.750 ;
      RECT 74.565 8.880 74.775 14.840 ;
      RECT 74.565 15.970 74.775 21.930 ;
      RECT 74.565 23.060 74.775 29.020 ;
      RECT 76.945 1.790 77.155 7.750 ;
      RECT 76.945 8.880 77.155 14.840 ;
      RECT 76.945 15.970 77.155 21.930 ;
      RECT 76.945 23.060 77.155 29.020 ;
      RECT 79.325 1.790 79.535 7.750 ;
      RECT 79.325 8.880 79.535 14.840 ;
      RECT 79.325 15.970 79.535 21.930 ;
      RECT 79.325 23.060 79.535 29.020 ;
      RECT 81.705 1.790 81.915 7.750 ;
      RECT 81.705 8.880 81.915 14.840 ;
      RECT 81.705 15.970 81.915 21.930 ;
      RECT 81.705 23.060 81.915 29.020 ;
      RECT 86.955 0.460 87.315 30.350 ;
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
      RECT 82.655 7.955 83.355 8.165 ;
      RECT 82.655 15.045 83.355 15.255 ;
      RECT 82.655 22.135 83.355 22.345 ;
      RECT 82.655 29.225 83.355 29.435 ;
      RECT 83.565 0.175 84.265 0.385 ;
      RECT 83.565 1.375 84.265 1.585 ;
      RECT 83.565 8.465 84.265 8.675 ;
      RECT 83.565 15.555 84.265 15.765 ;
      RECT 83.565 22.645 84.265 22.855 ;
  END
END core_pair

END LIBRARY
