# start_sense: written by aalbiasprims.views from aalbiasprims.cells
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO start_sense
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN start_sense 0 0 ;
  SIZE 53.375 BY 7.030 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 50.480 0.135 51.090 4.395 ;
    END
  END VSS
  PIN na
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 48.660 3.115 49.270 5.695 ;
    END
  END na
  PIN su
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 51.390 2.635 52.000 4.805 ;
    END
  END su
  PIN vcp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 49.570 2.225 50.180 5.215 ;
    END
  END vcp
  OBS
    LAYER Metal1 ;
      RECT 0.100 0.100 53.275 0.460 ;
      RECT 0.100 0.460 0.460 6.570 ;
      RECT 0.100 6.570 53.275 6.930 ;
      RECT 1.415 1.790 1.625 2.950 ;
      RECT 1.415 4.080 1.625 5.240 ;
      RECT 1.710 1.350 51.135 1.610 ;
      RECT 1.710 3.640 51.135 3.900 ;
      RECT 4.195 1.790 4.405 2.950 ;
      RECT 4.195 4.080 4.405 5.240 ;
      RECT 4.490 3.130 49.315 3.390 ;
      RECT 4.490 5.420 49.315 5.680 ;
      RECT 6.975 1.790 7.185 2.950 ;
      RECT 6.975 4.080 7.185 5.240 ;
      RECT 9.755 1.790 9.965 2.950 ;
      RECT 9.755 4.080 9.965 5.240 ;
      RECT 12.535 1.790 12.745 2.950 ;
      RECT 12.535 4.080 12.745 5.240 ;
      RECT 13.125 1.790 13.335 2.950 ;
      RECT 13.125 4.080 13.335 5.240 ;
      RECT 15.905 1.790 16.115 2.950 ;
      RECT 15.905 4.080 16.115 5.240 ;
      RECT 18.685 1.790 18.895 2.950 ;
      RECT 18.685 4.080 18.895 5.240 ;
      RECT 21.465 1.790 21.675 2.950 ;
      RECT 21.465 4.080 21.675 5.240 ;
      RECT 24.245 1.790 24.455 2.950 ;
      RECT 24.245 4.080 24.455 5.240 ;
      RECT 24.835 1.790 25.045 2.950 ;
      RECT 24.835 4.080 25.045 5.240 ;
      RECT 27.615 1.790 27.825 2.950 ;
      RECT 27.615 4.080 27.825 5.240 ;
      RECT 30.395 1.790 30.605 2.950 ;
      RECT 30.395 4.080 30.605 5.240 ;
      RECT 33.175 1.790 33.385 2.950 ;
      RECT 33.175 4.080 33.385 5.240 ;
      RECT 35.955 1.790 36.165 2.950 ;
      RECT 35.955 4.080 36.165 5.240 ;
      RECT 36.545 1.790 36.755 2.950 ;
      RECT 36.545 4.080 36.755 5.240 ;
      RECT 39.325 1.790 39.535 2.950 ;
      RECT 39.325 4.080 39.535 5.240 ;
      RECT 42.105 1.790 42.315 2.950 ;
      RECT 42.105 4.080 42.315 5.240 ;
      RECT 44.885 1.790 45.095 2.950 ;
      RECT 44.885 4.080 45.095 5.240 ;
      RECT 47.665 1.790 47.875 2.950 ;
      RECT 47.665 4.080 47.875 5.240 ;
      RECT 52.915 0.460 53.275 6.570 ;
    LAYER Metal2 ;
      RECT 1.330 1.860 51.135 2.060 ;
      RECT 1.330 2.270 50.225 2.470 ;
      RECT 1.330 2.680 52.045 2.880 ;
      RECT 1.330 4.150 51.135 4.350 ;
      RECT 1.330 4.560 52.045 4.760 ;
      RECT 1.330 4.970 50.225 5.170 ;
      RECT 48.615 3.155 49.315 3.365 ;
      RECT 48.615 5.445 49.315 5.655 ;
      RECT 50.435 0.175 51.135 0.385 ;
      RECT 50.435 1.375 51.135 1.585 ;
      RECT 50.435 3.665 51.135 3.875 ;
  END
END start_sense

END LIBRARY
