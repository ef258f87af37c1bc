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
  SIZE 45.825 BY 18.140 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 41.810 0.345 42.420 13.895 ;
    END
  END VDD
  PIN gp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 40.900 3.835 41.510 16.595 ;
    END
  END gp
  PIN pa
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 42.720 4.245 43.330 14.305 ;
    END
  END pa
  PIN pc
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 43.630 9.130 44.240 9.420 ;
    END
  END pc
  OBS
    LAYER Metal1 ;
      RECT 0.310 0.310 45.515 0.670 ;
      RECT 0.310 0.670 0.670 17.470 ;
      RECT 0.310 17.470 45.515 17.830 ;
      RECT 1.625 2.000 1.835 5.960 ;
      RECT 1.625 7.090 1.835 11.050 ;
      RECT 1.625 12.180 1.835 16.140 ;
      RECT 1.920 1.560 42.465 1.820 ;
      RECT 1.920 6.650 42.465 6.910 ;
      RECT 1.920 11.740 42.465 12.000 ;
      RECT 8.005 2.000 8.215 5.960 ;
      RECT 8.005 7.090 8.215 11.050 ;
      RECT 8.005 12.180 8.215 16.140 ;
      RECT 8.300 6.140 41.555 6.400 ;
      RECT 8.300 11.230 41.555 11.490 ;
      RECT 8.300 16.320 41.555 16.580 ;
      RECT 14.385 2.000 14.595 5.960 ;
      RECT 14.385 7.090 14.595 11.050 ;
      RECT 14.385 12.180 14.595 16.140 ;
      RECT 20.765 2.000 20.975 5.960 ;
      RECT 20.765 7.090 20.975 11.050 ;
      RECT 20.765 12.180 20.975 16.140 ;
      RECT 27.145 2.000 27.355 5.960 ;
      RECT 27.145 7.090 27.355 11.050 ;
      RECT 27.145 12.180 27.355 16.140 ;
      RECT 33.525 2.000 33.735 5.960 ;
      RECT 33.525 7.090 33.735 11.050 ;
      RECT 33.525 12.180 33.735 16.140 ;
      RECT 39.905 2.000 40.115 5.960 ;
      RECT 39.905 7.090 40.115 11.050 ;
      RECT 39.905 12.180 40.115 16.140 ;
      RECT 45.155 0.670 45.515 17.470 ;
    LAYER Metal2 ;
      RECT 1.540 3.470 42.465 3.670 ;
      RECT 1.540 3.880 41.555 4.080 ;
      RECT 1.540 4.290 43.375 4.490 ;
      RECT 1.540 8.765 42.465 8.965 ;
      RECT 1.540 9.175 44.285 9.375 ;
      RECT 1.540 13.650 42.465 13.850 ;
      RECT 1.540 14.060 43.375 14.260 ;
      RECT 1.540 14.470 41.555 14.670 ;
      RECT 40.855 6.165 41.555 6.375 ;
      RECT 40.855 11.255 41.555 11.465 ;
      RECT 40.855 16.345 41.555 16.555 ;
      RECT 41.765 0.385 42.465 0.595 ;
      RECT 41.765 1.585 42.465 1.795 ;
      RECT 41.765 6.675 42.465 6.885 ;
      RECT 41.765 11.765 42.465 11.975 ;
  END
END core_mirror

END LIBRARY
