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
  SIZE 34.615 BY 12.630 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 32.630 0.135 33.240 6.715 ;
    END
  END VSS
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 28.080 3.420 28.690 9.620 ;
    END
  END db
  PIN go
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 28.990 4.650 29.600 9.210 ;
    END
  END go
  PIN gp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 27.170 3.830 27.780 10.030 ;
    END
  END gp
  PIN isnk0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 30.810 3.010 31.420 8.390 ;
    END
  END isnk0
  PIN o0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 31.720 2.600 32.330 7.980 ;
    END
  END o0
  PIN od
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 29.900 4.240 30.510 8.800 ;
    END
  END od
  PIN vcn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 26.260 5.915 26.870 11.295 ;
    END
  END vcn
  OBS
    LAYER Metal1 ;
      RECT 0.100 0.100 34.515 0.460 ;
      RECT 0.100 0.460 0.460 12.170 ;
      RECT 0.100 12.170 34.515 12.530 ;
      RECT 1.415 1.790 1.625 5.750 ;
      RECT 1.415 6.880 1.625 10.840 ;
      RECT 1.710 1.350 33.285 1.610 ;
      RECT 1.710 6.440 33.285 6.700 ;
      RECT 2.795 1.790 3.005 5.750 ;
      RECT 2.795 6.880 3.005 10.840 ;
      RECT 3.090 5.930 26.915 6.190 ;
      RECT 3.090 11.020 26.915 11.280 ;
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
      RECT 34.155 0.460 34.515 12.170 ;
    LAYER Metal2 ;
      RECT 1.330 2.645 32.375 2.845 ;
      RECT 1.330 3.055 31.465 3.255 ;
      RECT 1.330 3.465 28.735 3.665 ;
      RECT 1.330 3.875 27.825 4.075 ;
      RECT 1.330 4.285 30.555 4.485 ;
      RECT 1.330 4.695 29.645 4.895 ;
      RECT 1.330 7.735 32.375 7.935 ;
      RECT 1.330 8.145 31.465 8.345 ;
      RECT 1.330 8.555 30.555 8.755 ;
      RECT 1.330 8.965 29.645 9.165 ;
      RECT 1.330 9.375 28.735 9.575 ;
      RECT 1.330 9.785 27.825 9.985 ;
      RECT 26.215 5.955 26.915 6.165 ;
      RECT 26.215 11.045 26.915 11.255 ;
      RECT 32.585 0.175 33.285 0.385 ;
      RECT 32.585 1.375 33.285 1.585 ;
      RECT 32.585 6.465 33.285 6.675 ;
  END
END core_ncascode

END LIBRARY
