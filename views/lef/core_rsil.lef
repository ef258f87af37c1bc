# core_rsil: written by aalbiasprims.views from aalbiasprims.cells
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO core_rsil
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN core_rsil 0 0 ;
  SIZE 31.175 BY 43.720 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 29.190 0.135 29.800 43.585 ;
    END
  END VSS
  PIN rb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 28.280 41.915 28.890 42.205 ;
    END
  END rb
  PIN rm
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 27.370 1.515 27.980 1.805 ;
    END
  END rm
  OBS
    LAYER Metal1 ;
      RECT 0.100 0.100 31.075 0.460 ;
      RECT 0.100 0.460 0.460 43.260 ;
      RECT 0.100 43.260 31.075 43.620 ;
      RECT 1.530 0.460 1.990 1.790 ;
      RECT 1.530 41.930 1.990 43.260 ;
      RECT 2.210 1.530 2.670 1.790 ;
      RECT 2.210 41.930 3.350 42.190 ;
      RECT 2.890 1.530 4.030 1.790 ;
      RECT 3.570 41.930 4.710 42.190 ;
      RECT 4.250 1.530 5.390 1.790 ;
      RECT 4.930 41.930 6.070 42.190 ;
      RECT 5.610 1.530 6.750 1.790 ;
      RECT 6.290 41.930 7.430 42.190 ;
      RECT 6.970 1.530 8.110 1.790 ;
      RECT 7.650 41.930 8.790 42.190 ;
      RECT 8.330 1.530 9.470 1.790 ;
      RECT 9.010 41.930 10.150 42.190 ;
      RECT 9.690 1.530 10.830 1.790 ;
      RECT 10.370 41.930 11.510 42.190 ;
      RECT 11.050 1.530 12.190 1.790 ;
      RECT 11.730 41.930 12.870 42.190 ;
      RECT 12.410 1.530 13.550 1.790 ;
      RECT 13.090 41.930 14.230 42.190 ;
      RECT 13.770 1.530 14.910 1.790 ;
      RECT 14.450 41.930 15.590 42.190 ;
      RECT 15.130 1.530 16.270 1.790 ;
      RECT 15.810 41.930 16.950 42.190 ;
      RECT 16.490 1.530 17.630 1.790 ;
      RECT 17.170 41.930 18.310 42.190 ;
      RECT 17.850 1.530 18.990 1.790 ;
      RECT 18.530 41.930 19.670 42.190 ;
      RECT 19.210 1.530 20.350 1.790 ;
      RECT 19.890 41.930 21.030 42.190 ;
      RECT 20.570 1.530 21.710 1.790 ;
      RECT 21.250 41.930 22.390 42.190 ;
      RECT 21.930 1.530 23.070 1.790 ;
      RECT 22.610 41.930 23.750 42.190 ;
      RECT 23.290 1.530 24.430 1.790 ;
      RECT 23.970 41.930 25.110 42.190 ;
      RECT 24.650 1.530 25.790 1.790 ;
      RECT 25.330 41.930 25.790 42.190 ;
      RECT 26.010 0.460 26.470 1.790 ;
      RECT 26.010 41.930 26.470 43.260 ;
      RECT 30.715 0.460 31.075 43.260 ;
    LAYER Metal2 ;
      RECT 2.295 1.560 28.025 1.760 ;
      RECT 25.415 41.960 28.935 42.160 ;
      RECT 29.145 0.175 29.845 0.385 ;
      RECT 29.145 43.335 29.845 43.545 ;
  END
END core_rsil

END LIBRARY
