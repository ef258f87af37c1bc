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
  SIZE 34.175 BY 4.740 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 31.280 0.135 31.890 2.105 ;
    END
  END VSS
  PIN gp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 30.370 2.225 30.980 2.515 ;
    END
  END gp
  PIN su
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 29.460 3.115 30.070 3.405 ;
    END
  END su
  PIN vcp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 32.190 2.635 32.800 2.925 ;
    END
  END vcp
  OBS
    LAYER Metal1 ;
      RECT 0.100 0.100 34.075 0.460 ;
      RECT 0.100 0.460 0.460 4.280 ;
      RECT 0.100 4.280 34.075 4.640 ;
      RECT 1.415 1.790 1.625 2.950 ;
      RECT 1.710 1.350 31.935 1.610 ;
      RECT 2.995 1.790 3.205 2.950 ;
      RECT 3.290 3.130 30.115 3.390 ;
      RECT 4.575 1.790 4.785 2.950 ;
      RECT 6.155 1.790 6.365 2.950 ;
      RECT 7.735 1.790 7.945 2.950 ;
      RECT 8.325 1.790 8.535 2.950 ;
      RECT 9.905 1.790 10.115 2.950 ;
      RECT 11.485 1.790 11.695 2.950 ;
      RECT 13.065 1.790 13.275 2.950 ;
      RECT 14.645 1.790 14.855 2.950 ;
      RECT 15.235 1.790 15.445 2.950 ;
      RECT 16.815 1.790 17.025 2.950 ;
      RECT 18.395 1.790 18.605 2.950 ;
      RECT 19.975 1.790 20.185 2.950 ;
      RECT 21.555 1.790 21.765 2.950 ;
      RECT 22.145 1.790 22.355 2.950 ;
      RECT 23.725 1.790 23.935 2.950 ;
      RECT 25.305 1.790 25.515 2.950 ;
      RECT 26.885 1.790 27.095 2.950 ;
      RECT 28.465 1.790 28.675 2.950 ;
      RECT 33.715 0.460 34.075 4.280 ;
    LAYER Metal2 ;
      RECT 1.330 1.860 31.935 2.060 ;
      RECT 1.330 2.270 31.025 2.470 ;
      RECT 1.330 2.680 32.845 2.880 ;
      RECT 29.415 3.155 30.115 3.365 ;
      RECT 31.235 0.175 31.935 0.385 ;
      RECT 31.235 1.375 31.935 1.585 ;
  END
END start_inject

END LIBRARY
