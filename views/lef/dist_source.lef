# dist_source: written by aalbiasprims.views from aalbiasprims.cells
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO dist_source
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN dist_source 0 0 ;
  SIZE 68.820 BY 13.050 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 18.800 0.000 19.410 13.050 ;
    END
  END VDD
  PIN gp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 27.310 0.000 27.920 13.050 ;
    END
  END gp
  PIN isrc0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 15.160 0.000 15.770 13.050 ;
    END
  END isrc0
  PIN isrc1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 16.980 0.000 17.590 13.050 ;
    END
  END isrc1
  PIN vcp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.250 0.000 14.860 13.050 ;
    END
  END vcp
  OBS
    LAYER Metal1 ;
      RECT 0.310 0.310 20.685 0.670 ;
      RECT 0.310 0.670 0.670 12.380 ;
      RECT 0.310 12.380 20.685 12.740 ;
      RECT 1.625 2.000 1.835 5.960 ;
      RECT 1.625 7.090 1.835 11.050 ;
      RECT 1.920 1.560 19.455 1.820 ;
      RECT 1.920 6.650 19.455 6.910 ;
      RECT 3.005 2.000 3.215 5.960 ;
      RECT 3.005 7.090 3.215 11.050 ;
      RECT 3.300 6.140 14.905 6.400 ;
      RECT 3.300 11.230 14.905 11.490 ;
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
      RECT 20.325 0.670 20.685 12.380 ;
      RECT 23.305 0.310 68.510 0.670 ;
      RECT 23.305 0.670 23.665 12.380 ;
      RECT 23.305 12.380 68.510 12.740 ;
      RECT 25.445 1.560 66.900 1.820 ;
      RECT 25.445 6.650 66.900 6.910 ;
      RECT 27.265 6.140 60.520 6.400 ;
      RECT 27.265 11.230 60.520 11.490 ;
      RECT 28.705 2.000 28.915 5.960 ;
      RECT 28.705 7.090 28.915 11.050 ;
      RECT 35.085 2.000 35.295 5.960 ;
      RECT 35.085 7.090 35.295 11.050 ;
      RECT 41.465 2.000 41.675 5.960 ;
      RECT 41.465 7.090 41.675 11.050 ;
      RECT 47.845 2.000 48.055 5.960 ;
      RECT 47.845 7.090 48.055 11.050 ;
      RECT 54.225 2.000 54.435 5.960 ;
      RECT 54.225 7.090 54.435 11.050 ;
      RECT 60.605 2.000 60.815 5.960 ;
      RECT 60.605 7.090 60.815 11.050 ;
      RECT 66.985 2.000 67.195 5.960 ;
      RECT 66.985 7.090 67.195 11.050 ;
      RECT 68.150 0.670 68.510 12.380 ;
    LAYER Metal2 ;
      RECT 1.540 3.265 16.725 3.465 ;
      RECT 1.540 3.675 15.815 3.875 ;
      RECT 1.540 4.085 18.545 4.285 ;
      RECT 1.540 4.495 17.635 4.695 ;
      RECT 1.540 8.355 18.545 8.555 ;
      RECT 1.540 8.765 17.635 8.965 ;
      RECT 1.540 9.175 16.725 9.375 ;
      RECT 1.540 9.585 15.815 9.785 ;
      RECT 14.205 6.165 14.905 6.375 ;
      RECT 14.205 11.255 14.905 11.465 ;
      RECT 18.755 0.385 19.455 0.595 ;
      RECT 18.755 1.585 19.455 1.795 ;
      RECT 18.755 6.675 19.455 6.885 ;
      RECT 24.535 4.290 67.280 4.490 ;
      RECT 24.535 8.970 67.280 9.170 ;
      RECT 25.445 0.385 26.145 0.595 ;
      RECT 25.445 1.585 26.145 1.795 ;
      RECT 25.445 3.470 67.280 3.670 ;
      RECT 25.445 6.675 26.145 6.885 ;
      RECT 25.445 8.560 67.280 8.760 ;
      RECT 26.355 3.880 67.280 4.080 ;
      RECT 26.355 9.380 67.280 9.580 ;
      RECT 27.265 6.165 27.965 6.375 ;
      RECT 27.265 11.255 27.965 11.465 ;
    LAYER Metal3 ;
      RECT 16.070 0.000 16.680 13.050 ;
      RECT 17.890 0.000 18.500 13.050 ;
      RECT 24.580 0.000 25.190 13.050 ;
      RECT 25.490 0.000 26.100 13.050 ;
      RECT 26.400 0.000 27.010 13.050 ;
    LAYER Metal4 ;
      RECT 16.025 5.310 27.055 5.920 ;
      RECT 17.845 6.220 25.235 6.830 ;
      RECT 18.755 7.130 26.145 7.740 ;
  END
END dist_source

END LIBRARY
