# core_pcascode: written by aalbiasprims.views from aalbiasprims.cells
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO core_pcascode
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN core_pcascode 0 0 ;
  SIZE 33.215 BY 13.050 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 31.020 0.345 31.630 6.925 ;
    END
  END VDD
  PIN go
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 29.200 4.450 29.810 9.010 ;
    END
  END go
  PIN na
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 27.380 3.630 27.990 9.830 ;
    END
  END na
  PIN pa
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 28.290 3.220 28.900 9.420 ;
    END
  END pa
  PIN pc
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 30.110 4.040 30.720 8.600 ;
    END
  END pc
  PIN vcp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 26.470 6.125 27.080 11.505 ;
    END
  END vcp
  OBS
    LAYER Metal1 ;
      RECT 0.310 0.310 32.905 0.670 ;
      RECT 0.310 0.670 0.670 12.380 ;
      RECT 0.310 12.380 32.905 12.740 ;
      RECT 1.625 2.000 1.835 5.960 ;
      RECT 1.625 7.090 1.835 11.050 ;
      RECT 1.920 1.560 31.675 1.820 ;
      RECT 1.920 6.650 31.675 6.910 ;
      RECT 3.005 2.000 3.215 5.960 ;
      RECT 3.005 7.090 3.215 11.050 ;
      RECT 3.300 6.140 27.125 6.400 ;
      RECT 3.300 11.230 27.125 11.490 ;
      RECT 4.385 2.000 4.595 5.960 ;
      RECT 4.385 7.090 4.595 11.050 ;
      RECT 5.765 2.000 5.975 5.960 ;
      RECT 5.765 7.090 5.975 11.050 ;
      RECT 7.145 2.000 7.355 5.960 ;
      RECT 7.145 7.090 7.355 11.050 ;
      RECT 7.735 2.000 7.945 5.960 ;
      RECT 7.735 7.090 7.945 11.050 ;
      RECT 9.115 2.000 9.325 5.960 ;
      RECT 9.115 7.090 9.325 11.050 ;
      RECT 10.495 2.000 10.705 5.960 ;
      RECT 10.495 7.090 10.705 11.050 ;
      RECT 11.875 2.000 12.085 5.960 ;
      RECT 11.875 7.090 12.085 11.050 ;
      RECT 13.255 2.000 13.465 5.960 ;
      RECT 13.255 7.090 13.465 11.050 ;
      RECT 13.845 2.000 14.055 5.960 ;
      RECT 13.845 7.090 14.055 11.050 ;
      RECT 15.225 2.000 15.435 5.960 ;
      RECT 15.225 7.090 15.435 11.050 ;
      RECT 16.605 2.000 16.815 5.960 ;
      RECT 16.605 7.090 16.815 11.050 ;
      RECT 17.985 2.000 18.195 5.960 ;
      RECT 17.985 7.090 18.195 11.050 ;
      RECT 19.365 2.000 19.575 5.960 ;
      RECT 19.365 7.090 19.575 11.050 ;
      RECT 19.955 2.000 20.165 5.960 ;
      RECT 19.955 7.090 20.165 11.050 ;
      RECT 21.335 2.000 21.545 5.960 ;
      RECT 21.335 7.090 21.545 11.050 ;
      RECT 22.715 2.000 22.925 5.960 ;
      RECT 22.715 7.090 22.925 11.050 ;
      RECT 24.095 2.000 24.305 5.960 ;
      RECT 24.095 7.090 24.305 11.050 ;
      RECT 25.475 2.000 25.685 5.960 ;
      RECT 25.475 7.090 25.685 11.050 ;
      RECT 32.545 0.670 32.905 12.380 ;
    LAYER Metal2 ;
      RECT 1.540 3.265 28.945 3.465 ;
      RECT 1.540 3.675 28.035 3.875 ;
      RECT 1.540 4.085 30.765 4.285 ;
      RECT 1.540 4.495 29.855 4.695 ;
      RECT 1.540 8.355 30.765 8.555 ;
      RECT 1.540 8.765 29.855 8.965 ;
      RECT 1.540 9.175 28.945 9.375 ;
      RECT 1.540 9.585 28.035 9.785 ;
      RECT 26.425 6.165 27.125 6.375 ;
      RECT 26.425 11.255 27.125 11.465 ;
      RECT 30.975 0.385 31.675 0.595 ;
      RECT 30.975 1.585 31.675 1.795 ;
      RECT 30.975 6.675 31.675 6.885 ;
  END
END core_pcascode

END LIBRARY
