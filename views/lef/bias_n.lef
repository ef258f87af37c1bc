# bias_n: written by aalbiasprims.views from aalbiasprims.cells
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO bias_n
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bias_n 0 0 ;
  SIZE 39.735 BY 6.630 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 37.750 0.135 38.360 4.300 ;
    END
  END VSS
  PIN vcn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 35.930 2.330 36.540 3.205 ;
    END
  END vcn
  PIN xb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 36.840 1.920 37.450 5.295 ;
    END
  END xb
  OBS
    LAYER Metal1 ;
      RECT 0.100 0.100 39.635 0.460 ;
      RECT 0.100 0.460 0.460 6.170 ;
      RECT 0.100 6.170 39.635 6.530 ;
      RECT 1.415 1.790 1.625 2.750 ;
      RECT 1.415 3.880 1.625 4.840 ;
      RECT 1.710 1.350 38.405 1.610 ;
      RECT 1.710 3.440 38.405 3.700 ;
      RECT 9.795 1.790 10.005 2.750 ;
      RECT 9.795 3.880 10.005 4.840 ;
      RECT 10.090 2.930 36.585 3.190 ;
      RECT 10.090 5.020 37.495 5.280 ;
      RECT 18.175 1.790 18.385 2.750 ;
      RECT 18.175 3.880 18.385 4.840 ;
      RECT 26.555 1.790 26.765 2.750 ;
      RECT 26.555 3.880 26.765 4.840 ;
      RECT 34.935 1.790 35.145 2.750 ;
      RECT 34.935 3.880 35.145 4.840 ;
      RECT 39.275 0.460 39.635 6.170 ;
    LAYER Metal2 ;
      RECT 1.330 1.965 37.495 2.165 ;
      RECT 1.330 2.375 36.585 2.575 ;
      RECT 1.330 4.055 38.405 4.255 ;
      RECT 1.330 4.465 37.495 4.665 ;
      RECT 35.885 2.955 36.585 3.165 ;
      RECT 36.795 5.045 37.495 5.255 ;
      RECT 37.705 0.175 38.405 0.385 ;
      RECT 37.705 1.375 38.405 1.585 ;
      RECT 37.705 3.465 38.405 3.675 ;
  END
END bias_n

END LIBRARY
