# core_rppd: written by aalbiasprims.views from aalbiasprims.cells
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO core_rppd
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN core_rppd 0 0 ;
  SIZE 8.095 BY 4.880 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 6.110 0.135 6.720 4.745 ;
    END
  END VSS
  PIN rm
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.200 3.075 5.810 3.365 ;
    END
  END rm
  PIN sb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.290 1.515 4.900 1.805 ;
    END
  END sb
  OBS
    LAYER Metal1 ;
      RECT 0.100 0.100 7.995 0.460 ;
      RECT 0.100 0.460 0.460 4.420 ;
      RECT 0.100 4.420 7.995 4.780 ;
      RECT 1.550 0.460 2.010 1.810 ;
      RECT 1.550 3.070 2.010 4.420 ;
      RECT 2.230 1.510 2.690 1.810 ;
      RECT 2.230 3.070 2.690 3.370 ;
      RECT 2.910 0.460 3.370 1.810 ;
      RECT 2.910 3.070 3.370 4.420 ;
      RECT 7.635 0.460 7.995 4.420 ;
    LAYER Metal2 ;
      RECT 2.315 1.560 4.945 1.760 ;
      RECT 2.315 3.120 5.855 3.320 ;
      RECT 6.065 0.175 6.765 0.385 ;
      RECT 6.065 4.495 6.765 4.705 ;
  END
END core_rppd

END LIBRARY
