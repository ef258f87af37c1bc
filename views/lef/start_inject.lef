# start_inject: written by aalbiasprims.views from aalbiasprims.cells
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO start_inject
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN start_inject 0 0 ;
  SIZE 21.265 BY 7.030 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 19.280 0.135 19.890 3.915 ;
    END
  END VSS
  PIN gp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 16.550 2.225 17.160 5.215 ;
    END
  END gp
  PIN sb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 17.460 1.815 18.070 4.395 ;
    END
  END sb
  PIN su
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 15.640 3.115 16.250 5.695 ;
    END
  END su
  PIN vcp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 18.370 2.635 18.980 4.805 ;
    END
  END vcp
  OBS
    LAYER Metal1 ;
      RECT 0.100 0.100 21.165 0.460 ;
      RECT 0.100 0.460 0.460 6.570 ;
      RECT 0.100 6.570 21.165 6.930 ;
      RECT 1.415 1.790 1.625 2.950 ;
      RECT 1.415 4.080 1.625 5.240 ;
      RECT 1.710 1.350 19.935 1.610 ;
      RECT 1.710 3.640 19.935 3.900 ;
      RECT 2.995 1.790 3.205 2.950 ;
      RECT 2.995 4.080 3.205 5.240 ;
      RECT 3.290 3.130 16.295 3.390 ;
      RECT 3.290 5.420 16.295 5.680 ;
      RECT 4.575 1.790 4.785 2.950 ;
      RECT 4.575 4.080 4.785 5.240 ;
      RECT 6.155 1.790 6.365 2.950 ;
      RECT 6.155 4.080 6.365 5.240 ;
      RECT 7.735 1.790 7.945 2.950 ;
      RECT 7.735 4.080 7.945 5.240 ;
      RECT 8.325 1.790 8.535 2.950 ;
      RECT 8.325 4.080 8.535 5.240 ;
      RECT 9.905 1.790 10.115 2.950 ;
      RECT 9.905 4.080 10.115 5.240 ;
      RECT 11.485 1.790 11.695 2.950 ;
      RECT 11.485 4.080 11.695 5.240 ;
      RECT 13.065 1.790 13.275 2.950 ;
      RECT 13.065 4.080 13.275 5.240 ;
      RECT 14.645 1.790 14.855 2.950 ;
      RECT 14.645 4.080 14.855 5.240 ;
      RECT 20.805 0.460 21.165 6.570 ;
    LAYER Metal2 ;
      RECT 1.330 1.860 18.115 2.060 ;
      RECT 1.330 2.270 17.205 2.470 ;
      RECT 1.330 2.680 19.025 2.880 ;
      RECT 1.330 4.150 18.115 4.350 ;
      RECT 1.330 4.560 19.025 4.760 ;
      RECT 1.330 4.970 17.205 5.170 ;
      RECT 15.595 3.155 16.295 3.365 ;
      RECT 15.595 5.445 16.295 5.655 ;
      RECT 19.235 0.175 19.935 0.385 ;
      RECT 19.235 1.375 19.935 1.585 ;
      RECT 19.235 3.665 19.935 3.875 ;
  END
END start_inject

END LIBRARY
