# source_mirror: written by aalbiasprims.views from aalbiasprims.cells
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO source_mirror
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN source_mirror 0 0 ;
  SIZE 33.825 BY 12.140 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 29.810 0.345 30.420 8.895 ;
    END
  END VDD
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 28.900 2.835 29.510 10.595 ;
    END
  END in
  PIN out0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 30.720 3.245 31.330 9.305 ;
    END
  END out0
  PIN out1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 31.630 6.130 32.240 6.420 ;
    END
  END out1
  OBS
    LAYER Metal1 ;
      RECT 0.310 0.310 33.515 0.670 ;
      RECT 0.310 0.670 0.670 11.470 ;
      RECT 0.310 11.470 33.515 11.830 ;
      RECT 1.625 2.000 1.835 3.960 ;
      RECT 1.625 5.090 1.835 7.050 ;
      RECT 1.625 8.180 1.835 10.140 ;
      RECT 1.920 1.560 30.465 1.820 ;
      RECT 1.920 4.650 30.465 4.910 ;
      RECT 1.920 7.740 30.465 8.000 ;
      RECT 6.005 2.000 6.215 3.960 ;
      RECT 6.005 5.090 6.215 7.050 ;
      RECT 6.005 8.180 6.215 10.140 ;
      RECT 6.300 4.140 29.555 4.400 ;
      RECT 6.300 7.230 29.555 7.490 ;
      RECT 6.300 10.320 29.555 10.580 ;
      RECT 10.385 2.000 10.595 3.960 ;
      RECT 10.385 5.090 10.595 7.050 ;
      RECT 10.385 8.180 10.595 10.140 ;
      RECT 14.765 2.000 14.975 3.960 ;
      RECT 14.765 5.090 14.975 7.050 ;
      RECT 14.765 8.180 14.975 10.140 ;
      RECT 19.145 2.000 19.355 3.960 ;
      RECT 19.145 5.090 19.355 7.050 ;
      RECT 19.145 8.180 19.355 10.140 ;
      RECT 23.525 2.000 23.735 3.960 ;
      RECT 23.525 5.090 23.735 7.050 ;
      RECT 23.525 8.180 23.735 10.140 ;
      RECT 27.905 2.000 28.115 3.960 ;
      RECT 27.905 5.090 28.115 7.050 ;
      RECT 27.905 8.180 28.115 10.140 ;
      RECT 33.155 0.670 33.515 11.470 ;
    LAYER Metal2 ;
      RECT 1.540 2.470 30.465 2.670 ;
      RECT 1.540 2.880 29.555 3.080 ;
      RECT 1.540 3.290 31.375 3.490 ;
      RECT 1.540 5.765 30.465 5.965 ;
      RECT 1.540 6.175 32.285 6.375 ;
      RECT 1.540 8.650 30.465 8.850 ;
      RECT 1.540 9.060 31.375 9.260 ;
      RECT 1.540 9.470 29.555 9.670 ;
      RECT 28.855 4.165 29.555 4.375 ;
      RECT 28.855 7.255 29.555 7.465 ;
      RECT 28.855 10.345 29.555 10.555 ;
      RECT 29.765 0.385 30.465 0.595 ;
      RECT 29.765 1.585 30.465 1.795 ;
      RECT 29.765 4.675 30.465 4.885 ;
      RECT 29.765 7.765 30.465 7.975 ;
  END
END source_mirror

END LIBRARY
