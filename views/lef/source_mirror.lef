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
  SIZE 41.770 BY 9.600 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 38.370 0.505 38.670 5.905 ;
    END
  END VDD
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 37.670 2.775 37.970 7.895 ;
    END
  END in
  PIN out0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 39.070 3.235 39.370 6.825 ;
    END
  END out0
  PIN out1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 39.770 3.695 40.070 6.365 ;
    END
  END out1
  OBS
    LAYER Metal1 ;
      RECT 0.470 0.470 41.300 0.830 ;
      RECT 0.470 0.830 0.830 8.770 ;
      RECT 0.470 8.770 41.300 9.130 ;
      RECT 1.785 1.720 6.375 1.980 ;
      RECT 1.785 1.980 1.995 4.130 ;
      RECT 1.785 5.020 6.375 5.280 ;
      RECT 1.785 5.280 1.995 7.430 ;
      RECT 6.165 1.980 6.375 4.130 ;
      RECT 6.165 5.280 6.375 7.430 ;
      RECT 6.460 4.320 38.020 4.580 ;
      RECT 6.460 7.620 38.020 7.880 ;
      RECT 10.545 2.170 10.755 4.130 ;
      RECT 10.545 5.470 10.755 7.430 ;
      RECT 14.925 2.170 15.135 4.130 ;
      RECT 14.925 5.470 15.135 7.430 ;
      RECT 19.305 2.170 19.515 4.130 ;
      RECT 19.305 5.470 19.515 7.430 ;
      RECT 23.685 2.170 23.895 4.130 ;
      RECT 23.685 5.470 23.895 7.430 ;
      RECT 28.065 2.170 28.275 4.130 ;
      RECT 28.065 5.470 28.275 7.430 ;
      RECT 32.445 1.720 37.035 1.980 ;
      RECT 32.445 1.980 32.655 4.130 ;
      RECT 32.445 5.020 37.035 5.280 ;
      RECT 32.445 5.280 32.655 7.430 ;
      RECT 36.825 1.980 37.035 4.130 ;
      RECT 36.825 5.280 37.035 7.430 ;
      RECT 40.940 0.830 41.300 8.770 ;
    LAYER Metal2 ;
      RECT 1.700 2.360 38.665 2.560 ;
      RECT 1.700 2.820 37.965 3.020 ;
      RECT 1.700 3.280 39.365 3.480 ;
      RECT 1.700 3.740 40.065 3.940 ;
      RECT 1.700 5.660 38.665 5.860 ;
      RECT 1.700 6.120 40.065 6.320 ;
      RECT 1.700 6.580 39.365 6.780 ;
      RECT 1.700 7.040 37.965 7.240 ;
      RECT 37.450 4.350 38.190 4.550 ;
      RECT 37.450 7.650 38.190 7.850 ;
      RECT 38.320 0.450 38.720 0.850 ;
  END
END source_mirror

END LIBRARY
