# output_sink: written by aalbiasprims.views from aalbiasprims.cells
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO output_sink
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN output_sink 0 0 ;
  SIZE 69.405 BY 11.720 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 66.510 0.135 67.120 8.685 ;
    END
  END VSS
  PIN go
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 64.690 3.915 65.300 10.385 ;
    END
  END go
  PIN o0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 67.420 2.625 68.030 9.505 ;
    END
  END o0
  PIN od
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 65.600 3.035 66.210 9.095 ;
    END
  END od
  OBS
    LAYER Metal1 ;
      RECT 0.100 0.100 69.305 0.460 ;
      RECT 0.100 0.460 0.460 11.260 ;
      RECT 0.100 11.260 69.305 11.620 ;
      RECT 1.415 1.790 1.625 3.750 ;
      RECT 1.415 4.880 1.625 6.840 ;
      RECT 1.415 7.970 1.625 9.930 ;
      RECT 1.710 1.350 67.165 1.610 ;
      RECT 1.710 4.440 67.165 4.700 ;
      RECT 1.710 7.530 67.165 7.790 ;
      RECT 11.795 1.790 12.005 3.750 ;
      RECT 11.795 4.880 12.005 6.840 ;
      RECT 11.795 7.970 12.005 9.930 ;
      RECT 12.090 3.930 65.345 4.190 ;
      RECT 12.090 7.020 65.345 7.280 ;
      RECT 12.090 10.110 65.345 10.370 ;
      RECT 22.175 1.790 22.385 3.750 ;
      RECT 22.175 4.880 22.385 6.840 ;
      RECT 22.175 7.970 22.385 9.930 ;
      RECT 32.555 1.790 32.765 3.750 ;
      RECT 32.555 4.880 32.765 6.840 ;
      RECT 32.555 7.970 32.765 9.930 ;
      RECT 42.935 1.790 43.145 3.750 ;
      RECT 42.935 4.880 43.145 6.840 ;
      RECT 42.935 7.970 43.145 9.930 ;
      RECT 53.315 1.790 53.525 3.750 ;
      RECT 53.315 4.880 53.525 6.840 ;
      RECT 53.315 7.970 53.525 9.930 ;
      RECT 63.695 1.790 63.905 3.750 ;
      RECT 63.695 4.880 63.905 6.840 ;
      RECT 63.695 7.970 63.905 9.930 ;
      RECT 68.945 0.460 69.305 11.260 ;
    LAYER Metal2 ;
      RECT 1.330 2.260 67.165 2.460 ;
      RECT 1.330 2.670 68.075 2.870 ;
      RECT 1.330 3.080 66.255 3.280 ;
      RECT 1.330 5.555 67.165 5.755 ;
      RECT 1.330 5.965 68.075 6.165 ;
      RECT 1.330 8.440 67.165 8.640 ;
      RECT 1.330 8.850 66.255 9.050 ;
      RECT 1.330 9.260 68.075 9.460 ;
      RECT 64.645 3.955 65.345 4.165 ;
      RECT 64.645 7.045 65.345 7.255 ;
      RECT 64.645 10.135 65.345 10.345 ;
      RECT 66.465 0.175 67.165 0.385 ;
      RECT 66.465 1.375 67.165 1.585 ;
      RECT 66.465 4.465 67.165 4.675 ;
      RECT 66.465 7.555 67.165 7.765 ;
  END
END output_sink

END LIBRARY
