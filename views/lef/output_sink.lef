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
  SIZE 69.405 BY 14.720 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 66.510 0.135 67.120 11.185 ;
    END
  END VSS
  PIN go
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 64.690 4.915 65.300 13.385 ;
    END
  END go
  PIN o0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 67.420 3.125 68.030 12.005 ;
    END
  END o0
  PIN od
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 65.600 3.535 66.210 11.595 ;
    END
  END od
  OBS
    LAYER Metal1 ;
      RECT 0.100 0.100 69.305 0.460 ;
      RECT 0.100 0.460 0.460 14.260 ;
      RECT 0.100 14.260 69.305 14.620 ;
      RECT 1.415 1.790 1.625 4.750 ;
      RECT 1.415 5.880 1.625 8.840 ;
      RECT 1.415 9.970 1.625 12.930 ;
      RECT 1.710 1.350 67.165 1.610 ;
      RECT 1.710 5.440 67.165 5.700 ;
      RECT 1.710 9.530 67.165 9.790 ;
      RECT 11.795 1.790 12.005 4.750 ;
      RECT 11.795 5.880 12.005 8.840 ;
      RECT 11.795 9.970 12.005 12.930 ;
      RECT 12.090 4.930 65.345 5.190 ;
      RECT 12.090 9.020 65.345 9.280 ;
      RECT 12.090 13.110 65.345 13.370 ;
      RECT 22.175 1.790 22.385 4.750 ;
      RECT 22.175 5.880 22.385 8.840 ;
      RECT 22.175 9.970 22.385 12.930 ;
      RECT 32.555 1.790 32.765 4.750 ;
      RECT 32.555 5.880 32.765 8.840 ;
      RECT 32.555 9.970 32.765 12.930 ;
      RECT 42.935 1.790 43.145 4.750 ;
      RECT 42.935 5.880 43.145 8.840 ;
      RECT 42.935 9.970 43.145 12.930 ;
      RECT 53.315 1.790 53.525 4.750 ;
      RECT 53.315 5.880 53.525 8.840 ;
      RECT 53.315 9.970 53.525 12.930 ;
      RECT 63.695 1.790 63.905 4.750 ;
      RECT 63.695 5.880 63.905 8.840 ;
      RECT 63.695 9.970 63.905 12.930 ;
      RECT 68.945 0.460 69.305 14.260 ;
    LAYER Metal2 ;
      RECT 1.330 2.760 67.165 2.960 ;
      RECT 1.330 3.170 68.075 3.370 ;
      RECT 1.330 3.580 66.255 3.780 ;
      RECT 1.330 7.055 67.165 7.255 ;
      RECT 1.330 7.465 68.075 7.665 ;
      RECT 1.330 10.940 67.165 11.140 ;
      RECT 1.330 11.350 66.255 11.550 ;
      RECT 1.330 11.760 68.075 11.960 ;
      RECT 64.645 4.955 65.345 5.165 ;
      RECT 64.645 9.045 65.345 9.255 ;
      RECT 64.645 13.135 65.345 13.345 ;
      RECT 66.465 0.175 67.165 0.385 ;
      RECT 66.465 1.375 67.165 1.585 ;
      RECT 66.465 5.465 67.165 5.675 ;
      RECT 66.465 9.555 67.165 9.765 ;
  END
END output_sink

END LIBRARY
