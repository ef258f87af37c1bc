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
  SIZE 37.995 BY 5.540 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 34.190 0.135 34.800 2.300 ;
    END
  END VSS
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 33.280 3.240 33.890 3.530 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 35.100 2.830 35.710 3.120 ;
    END
  END db
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 32.370 3.915 32.980 4.205 ;
    END
  END g
  PIN sb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 36.010 2.420 36.620 2.710 ;
    END
  END sb
  OBS
    LAYER Metal1 ;
      RECT 0.100 0.100 37.895 0.460 ;
      RECT 0.100 0.460 0.460 5.080 ;
      RECT 0.100 5.080 37.895 5.440 ;
      RECT 1.415 1.790 1.625 3.750 ;
      RECT 1.710 1.350 34.845 1.610 ;
      RECT 2.795 1.790 3.005 3.750 ;
      RECT 3.090 3.930 33.025 4.190 ;
      RECT 4.175 1.790 4.385 3.750 ;
      RECT 5.555 1.790 5.765 3.750 ;
      RECT 6.935 1.790 7.145 3.750 ;
      RECT 7.525 1.790 7.735 3.750 ;
      RECT 8.905 1.790 9.115 3.750 ;
      RECT 10.285 1.790 10.495 3.750 ;
      RECT 11.665 1.790 11.875 3.750 ;
      RECT 13.045 1.790 13.255 3.750 ;
      RECT 13.635 1.790 13.845 3.750 ;
      RECT 15.015 1.790 15.225 3.750 ;
      RECT 16.395 1.790 16.605 3.750 ;
      RECT 17.775 1.790 17.985 3.750 ;
      RECT 19.155 1.790 19.365 3.750 ;
      RECT 19.745 1.790 19.955 3.750 ;
      RECT 21.125 1.790 21.335 3.750 ;
      RECT 22.505 1.790 22.715 3.750 ;
      RECT 23.885 1.790 24.095 3.750 ;
      RECT 25.265 1.790 25.475 3.750 ;
      RECT 25.855 1.790 26.065 3.750 ;
      RECT 27.235 1.790 27.445 3.750 ;
      RECT 28.615 1.790 28.825 3.750 ;
      RECT 29.995 1.790 30.205 3.750 ;
      RECT 31.375 1.790 31.585 3.750 ;
      RECT 37.535 0.460 37.895 5.080 ;
    LAYER Metal2 ;
      RECT 1.330 2.055 34.845 2.255 ;
      RECT 1.330 2.465 36.665 2.665 ;
      RECT 1.330 2.875 35.755 3.075 ;
      RECT 1.330 3.285 33.935 3.485 ;
      RECT 32.325 3.955 33.025 4.165 ;
      RECT 34.145 0.175 34.845 0.385 ;
      RECT 34.145 1.375 34.845 1.585 ;
  END
END core_pair

END LIBRARY
