# core_mirror: written by aalbiasprims.views from aalbiasprims.cells
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO core_mirror
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN core_mirror 0 0 ;
  SIZE 33.825 BY 18.140 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 29.810 0.345 30.420 13.895 ;
    END
  END VDD
  PIN gp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 28.900 3.835 29.510 16.595 ;
    END
  END gp
  PIN pa
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 30.720 4.245 31.330 14.305 ;
    END
  END pa
  PIN pc
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 31.630 9.130 32.240 9.420 ;
    END
  END pc
  OBS
    LAYER Metal1 ;
      RECT 0.310 0.310 33.515 0.670 ;
      RECT 0.310 0.670 0.670 17.470 ;
      RECT 0.310 17.470 33.515 17.830 ;
      RECT 1.625 2.000 1.835 5.960 ;
      RECT 1.625 7.090 1.835 11.050 ;
      RECT 1.625 12.180 1.835 16.140 ;
      RECT 1.920 1.560 30.465 1.820 ;
      RECT 1.920 6.650 30.465 6.910 ;
      RECT 1.920 11.740 30.465 12.000 ;
      RECT 6.005 2.000 6.215 5.960 ;
      RECT 6.005 7.090 6.215 11.050 ;
      RECT 6.005 12.180 6.215 16.140 ;
      RECT 6.300 6.140 29.555 6.400 ;
      RECT 6.300 11.230 29.555 11.490 ;
      RECT 6.300 16.320 29.555 16.580 ;
      RECT 10.385 2.000 10.595 5.960 ;
      RECT 10.385 7.090 10.595 11.050 ;
      RECT 10.385 12.180 10.595 16.140 ;
      RECT 14.765 2.000 14.975 5.960 ;
      RECT 14.765 7.090 14.975 11.050 ;
      RECT 14.765 12.180 14.975 16.140 ;
      RECT 19.145 2.000 19.355 5.960 ;
      RECT 19.145 7.090 19.355 11.050 ;
      RECT 19.145 12.180 19.355 16.140 ;
      RECT 23.525 2.000 23.735 5.960 ;
      RECT 23.525 7.090 23.735 11.050 ;
      RECT 23.525 12.180 23.735 16.140 ;
      RECT 27.905 2.000 28.115 5.960 ;
      RECT 27.905 7.090 28.115 11.050 ;
      RECT 27.905 12.180 28.115 16.140 ;
      RECT 33.155 0.670 33.515 17.470 ;
    LAYER Metal2 ;
      RECT 1.540 3.470 30.465 3.670 ;
      RECT 1.540 3.880 29.555 4.080 ;
      RECT 1.540 4.290 31.375 4.490 ;
      RECT 1.540 8.765 30.465 8.965 ;
      RECT 1.540 9.175 32.285 9.375 ;
      RECT 1.540 13.650 30.465 13.850 ;
      RECT 1.540 14.060 31.375 14.260 ;
      RECT 1.540 14.470 29.555 14.670 ;
      RECT 28.855 6.165 29.555 6.375 ;
      RECT 28.855 11.255 29.555 11.465 ;
      RECT 28.855 16.345 29.555 16.555 ;
      RECT 29.765 0.385 30.465 0.595 ;
      RECT 29.765 1.585 30.465 1.795 ;
      RECT 29.765 6.675 30.465 6.885 ;
      RECT 29.765 11.765 30.465 11.975 ;
  END
END core_mirror

END LIBRARY
