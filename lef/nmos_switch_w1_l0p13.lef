# Written by matchcells (matchcells); rebuild with make views, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nmos_switch_w1_l0p13
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nmos_switch_w1_l0p13 0 0 ;
  SIZE 7.900 BY 7.340 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.430 1.580 4.610 1.880 ;
    END
  END A
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.800 2.180 6.470 2.480 ;
    END
  END B
  PIN PH
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.705 4.560 4.195 4.860 ;
    END
  END PH
  PIN PHB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.000 5.160 5.900 5.460 ;
    END
  END PHB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 7.870 0.630 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.430 3.110 1.730 3.410 ;
      RECT 2.000 3.110 2.300 3.410 ;
      RECT 2.570 3.110 2.870 3.410 ;
      RECT 5.030 3.110 5.330 3.410 ;
      RECT 5.600 3.110 5.900 3.410 ;
      RECT 6.170 3.110 6.470 3.410 ;
      RECT 3.290 3.110 3.590 3.410 ;
      RECT 3.360 3.410 3.520 3.610 ;
      RECT 3.800 3.110 4.100 3.410 ;
      RECT 3.870 3.410 4.030 3.610 ;
      RECT 4.310 3.110 4.610 3.410 ;
      RECT 4.380 3.410 4.540 3.610 ;
      RECT 2.000 3.620 2.300 3.920 ;
      RECT 5.600 3.620 5.900 3.920 ;
      RECT 3.800 3.800 4.100 4.100 ;
      RECT 0.030 0.630 0.630 6.710 ;
      RECT 7.270 0.630 7.870 6.710 ;
      RECT 0.030 6.710 7.870 7.310 ;
    LAYER Metal2 ;
      RECT 1.430 1.580 1.730 3.410 ;
      RECT 2.000 1.580 2.300 3.410 ;
      RECT 2.570 1.580 2.870 3.410 ;
      RECT 3.290 1.580 3.590 3.410 ;
      RECT 3.800 2.180 4.100 3.410 ;
      RECT 4.310 1.580 4.610 3.410 ;
      RECT 5.030 2.180 5.330 3.410 ;
      RECT 5.600 2.180 5.900 3.410 ;
      RECT 6.170 2.180 6.470 3.410 ;
      RECT 3.800 3.800 4.100 4.860 ;
      RECT 2.000 3.620 2.300 5.460 ;
      RECT 5.600 3.620 5.900 5.460 ;
  END
END nmos_switch_w1_l0p13

END LIBRARY
