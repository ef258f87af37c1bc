# core_ncascode: written by aalbiasprims.views from aalbiasprims.cells
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO core_ncascode
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN core_ncascode 0 0 ;
  SIZE 40.725 BY 12.630 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 38.740 0.135 39.350 6.715 ;
    END
  END VSS
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 34.190 2.600 34.800 9.620 ;
    END
  END db
  PIN go
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 35.100 4.650 35.710 9.210 ;
    END
  END go
  PIN gp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 33.280 3.010 33.890 10.030 ;
    END
  END gp
  PIN isnk0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 36.920 3.830 37.530 8.390 ;
    END
  END isnk0
  PIN o0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 37.830 3.420 38.440 7.980 ;
    END
  END o0
  PIN od
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 36.010 4.240 36.620 8.800 ;
    END
  END od
  PIN vcn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 32.370 5.915 32.980 11.295 ;
    END
  END vcn
  OBS
    LAYER Metal1 ;
      RECT 0.100 0.100 40.625 0.460 ;
      RECT 0.100 0.460 0.460 12.170 ;
      RECT 0.100 12.170 40.625 12.530 ;
      RECT 1.415 1.790 1.625 5.750 ;
      RECT 1.415 6.880 1.625 10.840 ;
      RECT 1.710 1.350 39.395 1.610 ;
      RECT 1.710 6.440 39.395 6.700 ;
      RECT 2.795 1.790 3.005 5.750 ;
      RECT 2.795 6.880 3.005 10.840 ;
      RECT 3.090 5.930 33.025 6.190 ;
      RECT 3.090 11.020 33.025 11.280 ;
      RECT 4.175 1.790 4.385 5.750 ;
      RECT 4.175 6.880 4.385 10.840 ;
      RECT 5.555 1.790 5.765 5.750 ;
      RECT 5.555 6.880 5.765 10.840 ;
      RECT 6.935 1.790 7.145 5.750 ;
      RECT 6.935 6.880 7.145 10.840 ;
      RECT 7.525 1.790 7.735 5.750 ;
      RECT 7.525 6.880 7.735 10.840 ;
      RECT 8.905 1.790 9.115 5.750 ;
      RECT 8.905 6.880 9.115 10.840 ;
      RECT 10.285 1.790 10.495 5.750 ;
      RECT 10.285 6.880 10.495 10.840 ;
      RECT 11.665 1.790 11.875 5.750 ;
      RECT 11.665 6.880 11.875 10.840 ;
      RECT 13.045 1.790 13.255 5.750 ;
      RECT 13.045 6.880 13.255 10.840 ;
      RECT 13.635 1.790 13.845 5.750 ;
      RECT 13.635 6.880 13.845 10.840 ;
      RECT 15.015 1.790 15.225 5.750 ;
      RECT 15.015 6.880 15.225 10.840 ;
      RECT 16.395 1.790 16.605 5.750 ;
      RECT 16.395 6.880 16.605 10.840 ;
      RECT 17.775 1.790 17.985 5.750 ;
      RECT 17.775 6.880 17.985 10.840 ;
      RECT 19.155 1.790 19.365 5.750 ;
      RECT 19.155 6.880 19.365 10.840 ;
      RECT 19.745 1.790 19.955 5.750 ;
      RECT 19.745 6.880 19.955 10.840 ;
      RECT 21.125 1.790 21.335 5.750 ;
      RECT 21.125 6.880 21.335 10.840 ;
      RECT 22.505 1.790 22.715 5.750 ;
      RECT 22.505 6.880 22.715 10.840 ;
      RECT 23.885 1.790 24.095 5.750 ;
      RECT 23.885 6.880 24.095 10.840 ;
      RECT 25.265 1.790 25.475 5.750 ;
      RECT 25.265 6.880 25.475 10.840 ;
      RECT 25.855 1.790 26.065 5.750 ;
      RECT 25.855 6.880 26.065 10.840 ;
      RECT 27.235 1.790 27.445 5.750 ;
      RECT 27.235 6.880 27.445 10.840 ;
      RECT 28.615 1.790 28.825 5.750 ;
      RECT 28.615 6.880 28.825 10.840 ;
      RECT 29.995 1.790 30.205 5.750 ;
      RECT 29.995 6.880 30.205 10.840 ;
      RECT 31.375 1.790 31.585 5.750 ;
      RECT 31.375 6.880 31.585 10.840 ;
      RECT 40.265 0.460 40.625 12.170 ;
    LAYER Metal2 ;
      RECT 1.330 2.645 34.845 2.845 ;
      RECT 1.330 3.055 33.935 3.255 ;
      RECT 1.330 3.465 38.485 3.665 ;
      RECT 1.330 3.875 37.575 4.075 ;
      RECT 1.330 4.285 36.665 4.485 ;
      RECT 1.330 4.695 35.755 4.895 ;
      RECT 1.330 7.735 38.485 7.935 ;
      RECT 1.330 8.145 37.575 8.345 ;
      RECT 1.330 8.555 36.665 8.755 ;
      RECT 1.330 8.965 35.755 9.165 ;
      RECT 1.330 9.375 34.845 9.575 ;
      RECT 1.330 9.785 33.935 9.985 ;
      RECT 32.325 5.955 33.025 6.165 ;
      RECT 32.325 11.045 33.025 11.255 ;
      RECT 38.695 0.175 39.395 0.385 ;
      RECT 38.695 1.375 39.395 1.585 ;
      RECT 38.695 6.465 39.395 6.675 ;
  END
END core_ncascode

END LIBRARY
