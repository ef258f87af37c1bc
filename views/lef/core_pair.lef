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
  SIZE 26.110 BY 5.700 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 23.010 0.205 23.310 2.305 ;
    END
  END VSS
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 22.310 3.240 22.610 3.840 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 23.710 2.780 24.010 3.380 ;
    END
  END db
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 21.610 3.850 21.910 4.450 ;
    END
  END g
  PIN sb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 24.410 2.320 24.710 2.920 ;
    END
  END sb
  OBS
    LAYER Metal1 ;
      RECT 0.170 0.170 25.940 0.530 ;
      RECT 0.170 0.530 0.530 5.170 ;
      RECT 0.170 5.170 25.940 5.530 ;
      RECT 1.485 1.420 3.075 1.680 ;
      RECT 1.485 1.680 1.695 3.830 ;
      RECT 2.865 1.680 3.075 3.830 ;
      RECT 3.545 1.870 3.755 3.830 ;
      RECT 3.840 4.020 21.960 4.280 ;
      RECT 4.925 1.870 5.135 3.830 ;
      RECT 6.305 1.870 6.515 3.830 ;
      RECT 7.685 1.870 7.895 3.830 ;
      RECT 9.065 1.870 9.275 3.830 ;
      RECT 9.745 1.870 9.955 3.830 ;
      RECT 11.125 1.870 11.335 3.830 ;
      RECT 12.505 1.870 12.715 3.830 ;
      RECT 13.185 1.870 13.395 3.830 ;
      RECT 14.565 1.870 14.775 3.830 ;
      RECT 15.945 1.870 16.155 3.830 ;
      RECT 17.325 1.870 17.535 3.830 ;
      RECT 18.705 1.870 18.915 3.830 ;
      RECT 19.385 1.420 20.975 1.680 ;
      RECT 19.385 1.680 19.595 3.830 ;
      RECT 20.765 1.680 20.975 3.830 ;
      RECT 25.580 0.530 25.940 5.170 ;
    LAYER Metal2 ;
      RECT 1.400 2.060 23.305 2.260 ;
      RECT 1.400 2.520 24.705 2.720 ;
      RECT 1.400 2.980 24.005 3.180 ;
      RECT 1.400 3.440 22.605 3.640 ;
      RECT 21.390 4.050 22.130 4.250 ;
      RECT 22.960 0.150 23.360 0.550 ;
  END
END core_pair

END LIBRARY
