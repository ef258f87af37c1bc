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
  SIZE 29.135 BY 43.945 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 27.150 0.135 27.760 43.810 ;
    END
  END VSS
  PIN rb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 26.240 1.330 26.850 1.620 ;
    END
  END rb
  PIN rm
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 25.330 1.740 25.940 2.030 ;
    END
  END rm
  OBS
    LAYER Metal1 ;
      RECT 0.100 0.100 29.035 0.460 ;
      RECT 0.100 0.460 0.460 43.485 ;
      RECT 0.100 43.485 29.035 43.845 ;
      RECT 1.530 0.460 1.990 2.015 ;
      RECT 1.530 42.155 1.990 43.485 ;
      RECT 2.210 1.755 2.670 2.015 ;
      RECT 2.210 42.155 3.350 42.415 ;
      RECT 2.890 1.755 4.030 2.015 ;
      RECT 3.570 42.155 4.710 42.415 ;
      RECT 4.250 1.755 5.390 2.015 ;
      RECT 4.930 42.155 6.070 42.415 ;
      RECT 5.610 1.755 6.750 2.015 ;
      RECT 6.290 42.155 7.430 42.415 ;
      RECT 6.970 1.755 8.110 2.015 ;
      RECT 7.650 42.155 8.790 42.415 ;
      RECT 8.330 1.755 9.470 2.015 ;
      RECT 9.010 42.155 10.150 42.415 ;
      RECT 9.690 1.755 10.830 2.015 ;
      RECT 10.370 42.155 11.510 42.415 ;
      RECT 11.050 1.755 12.190 2.015 ;
      RECT 11.730 42.155 12.870 42.415 ;
      RECT 12.410 1.755 13.550 2.015 ;
      RECT 13.090 42.155 14.230 42.415 ;
      RECT 13.770 1.755 14.910 2.015 ;
      RECT 14.450 42.155 15.590 42.415 ;
      RECT 15.130 1.755 16.270 2.015 ;
      RECT 15.810 42.155 16.950 42.415 ;
      RECT 16.490 1.755 17.630 2.015 ;
      RECT 17.170 42.155 18.310 42.415 ;
      RECT 17.850 1.755 18.990 2.015 ;
      RECT 18.530 42.155 19.670 42.415 ;
      RECT 19.210 1.755 20.350 2.015 ;
      RECT 19.890 42.155 21.030 42.415 ;
      RECT 20.570 1.755 21.710 2.015 ;
      RECT 21.250 42.155 22.390 42.415 ;
      RECT 21.930 1.755 23.070 2.015 ;
      RECT 22.610 42.155 23.750 42.415 ;
      RECT 23.290 1.330 23.750 2.015 ;
      RECT 23.970 0.460 24.430 2.015 ;
      RECT 23.970 42.155 24.430 43.485 ;
      RECT 28.675 0.460 29.035 43.485 ;
    LAYER Metal2 ;
      RECT 2.295 1.785 25.985 1.985 ;
      RECT 23.375 1.375 26.895 1.575 ;
      RECT 27.105 0.175 27.805 0.385 ;
      RECT 27.105 43.560 27.805 43.770 ;
  END
END core_rsil

END LIBRARY
