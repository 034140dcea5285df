# Written by matchcells (matchcells); rebuild with make views, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nmos_switch_w2_l0p13
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nmos_switch_w2_l0p13 0 0 ;
  SIZE 7.660 BY 7.840 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.430 1.580 4.490 1.880 ;
    END
  END A
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.680 2.180 6.230 2.480 ;
    END
  END B
  PIN PH
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.585 5.060 4.075 5.360 ;
    END
  END PH
  PIN PHB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.940 5.660 5.720 5.960 ;
    END
  END PHB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 7.630 0.630 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.430 3.110 1.730 3.410 ;
      RECT 1.500 3.410 1.660 3.610 ;
      RECT 1.940 3.110 2.240 3.410 ;
      RECT 2.010 3.410 2.170 3.610 ;
      RECT 2.450 3.110 2.750 3.410 ;
      RECT 2.520 3.410 2.680 3.610 ;
      RECT 4.910 3.110 5.210 3.410 ;
      RECT 4.980 3.410 5.140 3.610 ;
      RECT 5.420 3.110 5.720 3.410 ;
      RECT 5.490 3.410 5.650 3.610 ;
      RECT 5.930 3.110 6.230 3.410 ;
      RECT 6.000 3.410 6.160 3.610 ;
      RECT 1.940 3.800 2.240 4.100 ;
      RECT 5.420 3.800 5.720 4.100 ;
      RECT 3.170 3.110 3.470 3.410 ;
      RECT 3.240 3.410 3.400 4.110 ;
      RECT 3.680 3.110 3.980 3.410 ;
      RECT 3.750 3.410 3.910 4.110 ;
      RECT 4.190 3.110 4.490 3.410 ;
      RECT 4.260 3.410 4.420 4.110 ;
      RECT 3.680 4.300 3.980 4.600 ;
      RECT 0.030 0.630 0.630 7.210 ;
      RECT 7.030 0.630 7.630 7.210 ;
      RECT 0.030 7.210 7.630 7.810 ;
    LAYER Metal2 ;
      RECT 1.430 1.580 1.730 3.410 ;
      RECT 1.940 1.580 2.240 3.410 ;
      RECT 2.450 1.580 2.750 3.410 ;
      RECT 3.170 1.580 3.470 3.410 ;
      RECT 3.680 2.180 3.980 3.410 ;
      RECT 4.190 1.580 4.490 3.410 ;
      RECT 4.910 2.180 5.210 3.410 ;
      RECT 5.420 2.180 5.720 3.410 ;
      RECT 5.930 2.180 6.230 3.410 ;
      RECT 3.680 4.300 3.980 5.360 ;
      RECT 1.940 3.800 2.240 5.960 ;
      RECT 5.420 3.800 5.720 5.960 ;
  END
END nmos_switch_w2_l0p13

END LIBRARY
