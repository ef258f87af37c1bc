# sink_mirror: written by aalbiasprims.views from aalbiasprims.cells
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO sink_mirror
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sink_mirror 0 0 ;
  SIZE 58.570 BY 12.300 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 54.070 0.205 54.370 8.905 ;
    END
  END VSS
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 53.370 4.005 53.670 10.895 ;
    END
  END in
  PIN out0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 54.770 2.475 55.070 10.285 ;
    END
  END out0
  PIN out1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.470 2.935 55.770 9.825 ;
    END
  END out1
  PIN out2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 56.170 3.395 56.470 9.365 ;
    END
  END out2
  PIN out3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 56.870 5.850 57.170 6.450 ;
    END
  END out3
  OBS
    LAYER Metal1 ;
      RECT 0.170 0.170 58.400 0.530 ;
      RECT 0.170 0.530 0.530 11.770 ;
      RECT 0.170 11.770 58.400 12.130 ;
      RECT 1.485 1.420 8.075 1.680 ;
      RECT 1.485 1.680 1.695 3.830 ;
      RECT 1.485 4.720 8.075 4.980 ;
      RECT 1.485 4.980 1.695 7.130 ;
      RECT 1.485 8.020 8.075 8.280 ;
      RECT 1.485 8.280 1.695 10.430 ;
      RECT 7.865 1.680 8.075 3.830 ;
      RECT 7.865 4.980 8.075 7.130 ;
      RECT 7.865 8.280 8.075 10.430 ;
      RECT 8.160 4.020 53.720 4.280 ;
      RECT 8.160 7.320 53.720 7.580 ;
      RECT 8.160 10.620 53.720 10.880 ;
      RECT 14.245 1.870 14.455 3.830 ;
      RECT 14.245 5.170 14.455 7.130 ;
      RECT 14.245 8.470 14.455 10.430 ;
      RECT 20.625 1.870 20.835 3.830 ;
      RECT 20.625 5.170 20.835 7.130 ;
      RECT 20.625 8.470 20.835 10.430 ;
      RECT 27.005 1.870 27.215 3.830 ;
      RECT 27.005 5.170 27.215 7.130 ;
      RECT 27.005 8.470 27.215 10.430 ;
      RECT 33.385 1.870 33.595 3.830 ;
      RECT 33.385 5.170 33.595 7.130 ;
      RECT 33.385 8.470 33.595 10.430 ;
      RECT 39.765 1.870 39.975 3.830 ;
      RECT 39.765 5.170 39.975 7.130 ;
      RECT 39.765 8.470 39.975 10.430 ;
      RECT 46.145 1.420 52.735 1.680 ;
      RECT 46.145 1.680 46.355 3.830 ;
      RECT 46.145 4.720 52.735 4.980 ;
      RECT 46.145 4.980 46.355 7.130 ;
      RECT 46.145 8.020 52.735 8.280 ;
      RECT 46.145 8.280 46.355 10.430 ;
      RECT 52.525 1.680 52.735 3.830 ;
      RECT 52.525 4.980 52.735 7.130 ;
      RECT 52.525 8.280 52.735 10.430 ;
      RECT 58.040 0.530 58.400 11.770 ;
    LAYER Metal2 ;
      RECT 1.400 2.060 54.365 2.260 ;
      RECT 1.400 2.520 55.065 2.720 ;
      RECT 1.400 2.980 55.765 3.180 ;
      RECT 1.400 3.440 56.465 3.640 ;
      RECT 1.400 5.590 54.365 5.790 ;
      RECT 1.400 6.050 57.165 6.250 ;
      RECT 1.400 6.510 53.665 6.710 ;
      RECT 1.400 8.660 54.365 8.860 ;
      RECT 1.400 9.120 56.465 9.320 ;
      RECT 1.400 9.580 55.765 9.780 ;
      RECT 1.400 10.040 55.065 10.240 ;
      RECT 53.150 4.050 53.890 4.250 ;
      RECT 53.150 7.350 53.890 7.550 ;
      RECT 53.150 10.650 53.890 10.850 ;
      RECT 54.020 0.150 54.420 0.550 ;
  END
END sink_mirror

END LIBRARY
