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
  SIZE 86.685 BY 11.720 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 81.060 0.135 81.670 8.480 ;
    END
  END VSS
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 80.150 3.915 80.760 10.385 ;
    END
  END in
  PIN out0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 81.970 2.420 82.580 9.710 ;
    END
  END out0
  PIN out1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 82.880 2.830 83.490 9.300 ;
    END
  END out1
  PIN out2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 83.790 3.240 84.400 8.890 ;
    END
  END out2
  PIN out3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 84.700 5.715 85.310 6.005 ;
    END
  END out3
  OBS
    LAYER Metal1 ;
      RECT 0.100 0.100 86.585 0.460 ;
      RECT 0.100 0.460 0.460 11.260 ;
      RECT 0.100 11.260 86.585 11.620 ;
      RECT 1.415 1.790 1.625 3.750 ;
      RECT 1.415 4.880 1.625 6.840 ;
      RECT 1.415 7.970 1.625 9.930 ;
      RECT 1.710 1.350 81.715 1.610 ;
      RECT 1.710 4.440 81.715 4.700 ;
      RECT 1.710 7.530 81.715 7.790 ;
      RECT 7.795 1.790 8.005 3.750 ;
      RECT 7.795 4.880 8.005 6.840 ;
      RECT 7.795 7.970 8.005 9.930 ;
      RECT 8.090 3.930 80.805 4.190 ;
      RECT 8.090 7.020 80.805 7.280 ;
      RECT 8.090 10.110 80.805 10.370 ;
      RECT 14.175 1.790 14.385 3.750 ;
      RECT 14.175 4.880 14.385 6.840 ;
      RECT 14.175 7.970 14.385 9.930 ;
      RECT 20.555 1.790 20.765 3.750 ;
      RECT 20.555 4.880 20.765 6.840 ;
      RECT 20.555 7.970 20.765 9.930 ;
      RECT 26.935 1.790 27.145 3.750 ;
      RECT 26.935 4.880 27.145 6.840 ;
      RECT 26.935 7.970 27.145 9.930 ;
      RECT 27.525 1.790 27.735 3.750 ;
      RECT 27.525 4.880 27.735 6.840 ;
      RECT 27.525 7.970 27.735 9.930 ;
      RECT 33.905 1.790 34.115 3.750 ;
      RECT 33.905 4.880 34.115 6.840 ;
      RECT 33.905 7.970 34.115 9.930 ;
      RECT 40.285 1.790 40.495 3.750 ;
      RECT 40.285 4.880 40.495 6.840 ;
      RECT 40.285 7.970 40.495 9.930 ;
      RECT 46.665 1.790 46.875 3.750 ;
      RECT 46.665 4.880 46.875 6.840 ;
      RECT 46.665 7.970 46.875 9.930 ;
      RECT 53.045 1.790 53.255 3.750 ;
      RECT 53.045 4.880 53.255 6.840 ;
      RECT 53.045 7.970 53.255 9.930 ;
      RECT 53.635 1.790 53.845 3.750 ;
      RECT 53.635 4.880 53.845 6.840 ;
      RECT 53.635 7.970 53.845 9.930 ;
      RECT 60.015 1.790 60.225 3.750 ;
      RECT 60.015 4.880 60.225 6.840 ;
      RECT 60.015 7.970 60.225 9.930 ;
      RECT 66.395 1.790 66.605 3.750 ;
      RECT 66.395 4.880 66.605 6.840 ;
      RECT 66.395 7.970 66.605 9.930 ;
      RECT 72.775 1.790 72.985 3.750 ;
      RECT 72.775 4.880 72.985 6.840 ;
      RECT 72.775 7.970 72.985 9.930 ;
      RECT 79.155 1.790 79.365 3.750 ;
      RECT 79.155 4.880 79.365 6.840 ;
      RECT 79.155 7.970 79.365 9.930 ;
      RECT 86.225 0.460 86.585 11.260 ;
    LAYER Metal2 ;
      RECT 1.330 2.055 81.715 2.255 ;
      RECT 1.330 2.465 82.625 2.665 ;
      RECT 1.330 2.875 83.535 3.075 ;
      RECT 1.330 3.285 84.445 3.485 ;
      RECT 1.330 5.350 81.715 5.550 ;
      RECT 1.330 5.760 85.355 5.960 ;
      RECT 1.330 6.170 80.805 6.370 ;
      RECT 1.330 8.235 81.715 8.435 ;
      RECT 1.330 8.645 84.445 8.845 ;
      RECT 1.330 9.055 83.535 9.255 ;
      RECT 1.330 9.465 82.625 9.665 ;
      RECT 80.105 3.955 80.805 4.165 ;
      RECT 80.105 7.045 80.805 7.255 ;
      RECT 80.105 10.135 80.805 10.345 ;
      RECT 81.015 0.175 81.715 0.385 ;
      RECT 81.015 1.375 81.715 1.585 ;
      RECT 81.015 4.465 81.715 4.675 ;
      RECT 81.015 7.555 81.715 7.765 ;
  END
END sink_mirror

END LIBRARY
