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
  SIZE 87.415 BY 22.810 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 83.610 0.135 84.220 16.895 ;
    END
  END VSS
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 84.520 3.830 85.130 19.390 ;
    END
  END db
  PIN na
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 82.700 5.915 83.310 21.475 ;
    END
  END na
  PIN sb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 85.430 3.420 86.040 18.980 ;
    END
  END sb
  OBS
    LAYER Metal1 ;
      RECT 0.100 0.100 87.315 0.460 ;
      RECT 0.100 0.460 0.460 22.350 ;
      RECT 0.100 22.350 87.315 22.710 ;
      RECT 1.415 1.790 1.625 5.750 ;
      RECT 1.415 6.880 1.625 10.840 ;
      RECT 1.415 11.970 1.625 15.930 ;
      RECT 1.415 17.060 1.625 21.020 ;
      RECT 1.710 1.350 84.265 1.610 ;
      RECT 1.710 6.440 84.265 6.700 ;
      RECT 1.710 11.530 84.265 11.790 ;
      RECT 1.710 16.620 84.265 16.880 ;
      RECT 3.795 1.790 4.005 5.750 ;
      RECT 3.795 6.880 4.005 10.840 ;
      RECT 3.795 11.970 4.005 15.930 ;
      RECT 3.795 17.060 4.005 21.020 ;
      RECT 4.090 5.930 83.355 6.190 ;
      RECT 4.090 11.020 83.355 11.280 ;
      RECT 4.090 16.110 83.355 16.370 ;
      RECT 4.090 21.200 83.355 21.460 ;
      RECT 6.175 1.790 6.385 5.750 ;
      RECT 6.175 6.880 6.385 10.840 ;
      RECT 6.175 11.970 6.385 15.930 ;
      RECT 6.175 17.060 6.385 21.020 ;
      RECT 8.555 1.790 8.765 5.750 ;
      RECT 8.555 6.880 8.765 10.840 ;
      RECT 8.555 11.970 8.765 15.930 ;
      RECT 8.555 17.060 8.765 21.020 ;
      RECT 10.935 1.790 11.145 5.750 ;
      RECT 10.935 6.880 11.145 10.840 ;
      RECT 10.935 11.970 11.145 15.930 ;
      RECT 10.935 17.060 11.145 21.020 ;
      RECT 11.525 1.790 11.735 5.750 ;
      RECT 11.525 6.880 11.735 10.840 ;
      RECT 11.525 11.970 11.735 15.930 ;
      RECT 11.525 17.060 11.735 21.020 ;
      RECT 13.905 1.790 14.115 5.750 ;
      RECT 13.905 6.880 14.115 10.840 ;
      RECT 13.905 11.970 14.115 15.930 ;
      RECT 13.905 17.060 14.115 21.020 ;
      RECT 16.285 1.790 16.495 5.750 ;
      RECT 16.285 6.880 16.495 10.840 ;
      RECT 16.285 11.970 16.495 15.930 ;
      RECT 16.285 17.060 16.495 21.020 ;
      RECT 18.665 1.790 18.875 5.750 ;
      RECT 18.665 6.880 18.875 10.840 ;
      RECT 18.665 11.970 18.875 15.930 ;
      RECT 18.665 17.060 18.875 21.020 ;
      RECT 21.045 1.790 21.255 5.750 ;
      RECT 21.045 6.880 21.255 10.840 ;
      RECT 21.045 11.970 21.255 15.930 ;
      RECT 21.045 17.060 21.255 21.020 ;
      RECT 21.635 1.790 21.845 5.750 ;
      RECT 21.635 6.880 21.845 10.840 ;
      RECT 21.635 11.970 21.845 15.930 ;
      RECT 21.635 17.060 21.845 21.020 ;
      RECT 24.015 1.790 24.225 5.750 ;
      RECT 24.015 6.880 24.225 10.840 ;
      RECT 24.015 11.970 24.225 15.930 ;
      RECT 24.015 17.060 24.225 21.020 ;
      RECT 26.395 1.790 26.605 5.750 ;
      RECT 26.395 6.880 26.605 10.840 ;
      RECT 26.395 11.970 26.605 15.930 ;
      RECT 26.395 17.060 26.605 21.020 ;
      RECT 28.775 1.790 28.985 5.750 ;
      RECT 28.775 6.880 28.985 10.840 ;
      RECT 28.775 11.970 28.985 15.930 ;
      RECT 28.775 17.060 28.985 21.020 ;
      RECT 31.155 1.790 31.365 5.750 ;
      RECT 31.155 6.880 31.365 10.840 ;
      RECT 31.155 11.970 31.365 15.930 ;
      RECT 31.155 17.060 31.365 21.020 ;
      RECT 31.745 1.790 31.955 5.750 ;
      RECT 31.745 6.880 31.955 10.840 ;
      RECT 31.745 11.970 31.955 15.930 ;
      RECT 31.745 17.060 31.955 21.020 ;
      RECT 34.125 1.790 34.335 5.750 ;
      RECT 34.125 6.880 34.335 10.840 ;
      RECT 34.125 11.970 34.335 15.930 ;
      RECT 34.125 17.060 34.335 21.020 ;
      RECT 36.505 1.790 36.715 5.750 ;
      RECT 36.505 6.880 36.715 10.840 ;
      RECT 36.505 11.970 36.715 15.930 ;
      RECT 36.505 17.060 36.715 21.020 ;
      RECT 38.885 1.790 39.095 5.750 ;
      RECT 38.885 6.880 39.095 10.840 ;
      RECT 38.885 11.970 39.095 15.930 ;
      RECT 38.885 17.060 39.095 21.020 ;
      RECT 41.265 1.790 41.475 5.750 ;
      RECT 41.265 6.880 41.475 10.840 ;
      RECT 41.265 11.970 41.475 15.930 ;
      RECT 41.265 17.060 41.475 21.020 ;
      RECT 41.855 1.790 42.065 5.750 ;
      RECT 41.855 6.880 42.065 10.840 ;
      RECT 41.855 11.970 42.065 15.930 ;
      RECT 41.855 17.060 42.065 21.020 ;
      RECT 44.235 1.790 44.445 5.750 ;
      RECT 44.235 6.880 44.445 10.840 ;
      RECT 44.235 11.970 44.445 15.930 ;
      RECT 44.235 17.060 44.445 21.020 ;
      RECT 46.615 1.790 46.825 5.750 ;
      RECT 46.615 6.880 46.825 10.840 ;
      RECT 46.615 11.970 46.825 15.930 ;
      RECT 46.615 17.060 46.825 21.020 ;
      RECT 48.995 1.790 49.205 5.750 ;
      RECT 48.995 6.880 49.205 10.840 ;
      RECT 48.995 11.970 49.205 15.930 ;
      RECT 48.995 17.060 49.205 21.020 ;
      RECT 51.375 1.790 51.585 5.750 ;
      RECT 51.375 6.880 51.585 10.840 ;
      RECT 51.375 11.970 51.585 15.930 ;
      RECT 51.375 17.060 51.585 21.020 ;
      RECT 51.965 1.790 52.175 5.750 ;
      RECT 51.965 6.880 52.175 10.840 ;
      RECT 51.965 11.970 52.175 15.930 ;
      RECT 51.965 17.060 52.175 21.020 ;
      RECT 54.345 1.790 54.555 5.750 ;
      RECT 54.345 6.880 54.555 10.840 ;
      RECT 54.345 11.970 54.555 15.930 ;
      RECT 54.345 17.060 54.555 21.020 ;
      RECT 56.725 1.790 56.935 5.750 ;
      RECT 56.725 6.880 56.935 10.840 ;
      RECT 56.725 11.970 56.935 15.930 ;
      RECT 56.725 17.060 56.935 21.020 ;
      RECT 59.105 1.790 59.315 5.750 ;
      RECT 59.105 6.880 59.315 10.840 ;
      RECT 59.105 11.970 59.315 15.930 ;
      RECT 59.105 17.060 59.315 21.020 ;
      RECT 61.485 1.790 61.695 5.750 ;
      RECT 61.485 6.880 61.695 10.840 ;
      RECT 61.485 11.970 61.695 15.930 ;
      RECT 61.485 17.060 61.695 21.020 ;
      RECT 62.075 1.790 62.285 5.750 ;
      RECT 62.075 6.880 62.285 10.840 ;
      RECT 62.075 11.970 62.285 15.930 ;
      RECT 62.075 17.060 62.285 21.020 ;
      RECT 64.455 1.790 64.665 5.750 ;
      RECT 64.455 6.880 64.665 10.840 ;
      RECT 64.455 11.970 64.665 15.930 ;
      RECT 64.455 17.060 64.665 21.020 ;
      RECT 66.835 1.790 67.045 5.750 ;
      RECT 66.835 6.880 67.045 10.840 ;
      RECT 66.835 11.970 67.045 15.930 ;
      RECT 66.835 17.060 67.045 21.020 ;
      RECT 69.215 1.790 69.425 5.750 ;
      RECT 69.215 6.880 69.425 10.840 ;
      RECT 69.215 11.970 69.425 15.930 ;
      RECT 69.215 17.060 69.425 21.020 ;
      RECT 71.595 1.790 71.805 5.750 ;
      RECT 71.595 6.880 71.805 10.840 ;
      RECT 71.595 11.970 71.805 15.930 ;
      RECT 71.595 17.060 71.805 21.020 ;
      RECT 72.185 1.790 72.395 5.750 ;
      RECT 72.185 6.880 72.395 10.840 ;
      RECT 72.185 11.970 72.395 15.930 ;
      RECT 72.185 17.060 72.395 21.020 ;
      RECT 74.565 1.790 74.775 5.750 ;
      RECT 74.565 6.880 74.775 10.840 ;
      RECT 74.565 11.970 74.775 15.930 ;
      RECT 74.565 17.060 74.775 21.020 ;
      RECT 76.945 1.790 77.155 5.750 ;
      RECT 76.945 6.880 77.155 10.840 ;
      RECT 76.945 11.970 77.155 15.930 ;
      RECT 76.945 17.060 77.155 21.020 ;
      RECT 79.325 1.790 79.535 5.750 ;
      RECT 79.325 6.880 79.535 10.840 ;
      RECT 79.325 11.970 79.535 15.930 ;
      RECT 79.325 17.060 79.535 21.020 ;
      RECT 81.705 1.790 81.915 5.750 ;
      RECT 81.705 6.880 81.915 10.840 ;
      RECT 81.705 11.970 81.915 15.930 ;
      RECT 81.705 17.060 81.915 21.020 ;
      RECT 86.955 0.460 87.315 22.350 ;
    LAYER Metal2 ;
      RECT 1.330 3.465 86.085 3.665 ;
      RECT 1.330 3.875 85.175 4.075 ;
      RECT 1.330 8.145 84.265 8.345 ;
      RECT 1.330 8.555 86.085 8.755 ;
      RECT 1.330 8.965 85.175 9.165 ;
      RECT 1.330 9.375 83.355 9.575 ;
      RECT 1.330 13.235 84.265 13.435 ;
      RECT 1.330 13.645 86.085 13.845 ;
      RECT 1.330 14.055 85.175 14.255 ;
      RECT 1.330 14.465 83.355 14.665 ;
      RECT 1.330 18.735 86.085 18.935 ;
      RECT 1.330 19.145 85.175 19.345 ;
      RECT 82.655 5.955 83.355 6.165 ;
      RECT 82.655 11.045 83.355 11.255 ;
      RECT 82.655 16.135 83.355 16.345 ;
      RECT 82.655 21.225 83.355 21.435 ;
      RECT 83.565 0.175 84.265 0.385 ;
      RECT 83.565 1.375 84.265 1.585 ;
      RECT 83.565 6.465 84.265 6.675 ;
      RECT 83.565 11.555 84.265 11.765 ;
      RECT 83.565 16.645 84.265 16.855 ;
  END
END core_pair

END LIBRARY
