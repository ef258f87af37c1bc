# bias_p: written by aalbiasprims.views from aalbiasprims.cells
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO bias_p
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bias_p 0 0 ;
  SIZE 50.885 BY 12.020 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 45.960 0.345 46.570 9.155 ;
    END
  END VDD
  PIN gp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 44.140 2.865 44.750 4.985 ;
    END
  END gp
  PIN su
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 48.690 9.730 49.300 10.020 ;
    END
  END su
  PIN vcn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 45.050 2.410 45.660 10.475 ;
    END
  END vcn
  PIN vcp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 46.870 6.070 47.480 6.815 ;
    END
  END vcp
  PIN y
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 47.780 7.900 48.390 9.610 ;
    END
  END y
  OBS
    LAYER Metal1 ;
      RECT 0.310 0.310 50.575 0.670 ;
      RECT 0.310 0.670 0.670 11.350 ;
      RECT 0.310 11.350 50.575 11.710 ;
      RECT 1.625 2.000 1.835 2.700 ;
      RECT 1.625 3.830 1.835 4.530 ;
      RECT 1.625 5.660 1.835 6.360 ;
      RECT 1.625 7.490 1.835 8.190 ;
      RECT 1.625 9.320 1.835 10.020 ;
      RECT 1.920 1.560 46.615 1.820 ;
      RECT 1.920 3.390 46.615 3.650 ;
      RECT 1.920 5.220 46.615 5.480 ;
      RECT 1.920 7.050 46.615 7.310 ;
      RECT 1.920 8.880 46.615 9.140 ;
      RECT 12.005 2.000 12.215 2.700 ;
      RECT 12.005 3.830 12.215 4.530 ;
      RECT 12.005 5.660 12.215 6.360 ;
      RECT 12.005 7.490 12.215 8.190 ;
      RECT 12.005 9.320 12.215 10.020 ;
      RECT 12.300 2.880 44.795 3.140 ;
      RECT 12.300 4.710 44.795 4.970 ;
      RECT 12.300 6.540 47.525 6.800 ;
      RECT 12.300 8.370 48.435 8.630 ;
      RECT 12.300 10.200 45.705 10.460 ;
      RECT 22.385 2.000 22.595 2.700 ;
      RECT 22.385 3.830 22.595 4.530 ;
      RECT 22.385 5.660 22.595 6.360 ;
      RECT 22.385 7.490 22.595 8.190 ;
      RECT 22.385 9.320 22.595 10.020 ;
      RECT 32.765 2.000 32.975 2.700 ;
      RECT 32.765 3.830 32.975 4.530 ;
      RECT 32.765 5.660 32.975 6.360 ;
      RECT 32.765 7.490 32.975 8.190 ;
      RECT 32.765 9.320 32.975 10.020 ;
      RECT 43.145 2.000 43.355 2.700 ;
      RECT 43.145 3.830 43.355 4.530 ;
      RECT 43.145 5.660 43.355 6.360 ;
      RECT 43.145 7.490 43.355 8.190 ;
      RECT 43.145 9.320 43.355 10.020 ;
      RECT 50.215 0.670 50.575 11.350 ;
    LAYER Metal2 ;
      RECT 1.540 2.045 46.615 2.245 ;
      RECT 1.540 2.455 45.705 2.655 ;
      RECT 1.540 3.875 46.615 4.075 ;
      RECT 1.540 4.285 45.705 4.485 ;
      RECT 1.540 5.705 46.615 5.905 ;
      RECT 1.540 6.115 47.525 6.315 ;
      RECT 1.540 7.535 46.615 7.735 ;
      RECT 1.540 7.945 48.435 8.145 ;
      RECT 1.540 9.365 48.435 9.565 ;
      RECT 1.540 9.775 49.345 9.975 ;
      RECT 44.095 2.905 44.795 3.115 ;
      RECT 44.095 4.735 44.795 4.945 ;
      RECT 45.005 10.225 45.705 10.435 ;
      RECT 45.915 0.385 46.615 0.595 ;
      RECT 45.915 1.585 46.615 1.795 ;
      RECT 45.915 3.415 46.615 3.625 ;
      RECT 45.915 5.245 46.615 5.455 ;
      RECT 45.915 7.075 46.615 7.285 ;
      RECT 45.915 8.905 46.615 9.115 ;
      RECT 46.825 6.565 47.525 6.775 ;
      RECT 47.735 8.395 48.435 8.605 ;
  END
END bias_p

END LIBRARY
