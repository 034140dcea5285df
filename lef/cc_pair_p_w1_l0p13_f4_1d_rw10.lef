# Written by matchcells (matchcells); rebuild with make views, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cc_pair_p_w1_l0p13_f4_1d_rw10
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cc_pair_p_w1_l0p13_f4_1d_rw10 0 0 ;
  SIZE 32.100 BY 28.860 ;
  SYMMETRY X Y ;
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.290 11.790 18.810 12.090 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 15.030 12.390 17.070 12.690 ;
    END
  END D2
  PIN G1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.290 16.470 18.810 16.770 ;
    END
  END G1
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 15.030 17.070 17.070 17.370 ;
    END
  END G2
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.780 12.990 19.320 13.290 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.240 31.860 10.240 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT 11.040 13.920 11.340 14.220 ;
      RECT 11.110 14.220 11.270 14.920 ;
      RECT 11.550 13.920 11.850 14.220 ;
      RECT 11.620 14.220 11.780 14.920 ;
      RECT 12.060 13.920 12.360 14.220 ;
      RECT 12.130 14.220 12.290 14.920 ;
      RECT 12.780 13.920 13.080 14.220 ;
      RECT 12.850 14.220 13.010 14.920 ;
      RECT 13.290 13.920 13.590 14.220 ;
      RECT 13.360 14.220 13.520 14.920 ;
      RECT 13.800 13.920 14.100 14.220 ;
      RECT 13.870 14.220 14.030 14.920 ;
      RECT 14.520 13.920 14.820 14.220 ;
      RECT 14.590 14.220 14.750 14.920 ;
      RECT 15.030 13.920 15.330 14.220 ;
      RECT 15.100 14.220 15.260 14.920 ;
      RECT 15.540 13.920 15.840 14.220 ;
      RECT 15.610 14.220 15.770 14.920 ;
      RECT 16.260 13.920 16.560 14.220 ;
      RECT 16.330 14.220 16.490 14.920 ;
      RECT 16.770 13.920 17.070 14.220 ;
      RECT 16.840 14.220 17.000 14.920 ;
      RECT 17.280 13.920 17.580 14.220 ;
      RECT 17.350 14.220 17.510 14.920 ;
      RECT 18.000 13.920 18.300 14.220 ;
      RECT 18.070 14.220 18.230 14.920 ;
      RECT 18.510 13.920 18.810 14.220 ;
      RECT 18.580 14.220 18.740 14.920 ;
      RECT 19.020 13.920 19.320 14.220 ;
      RECT 19.090 14.220 19.250 14.920 ;
      RECT 19.740 13.920 20.040 14.220 ;
      RECT 19.810 14.220 19.970 14.920 ;
      RECT 20.250 13.920 20.550 14.220 ;
      RECT 20.320 14.220 20.480 14.920 ;
      RECT 20.760 13.920 21.060 14.220 ;
      RECT 20.830 14.220 20.990 14.920 ;
      RECT 11.550 15.110 11.850 15.410 ;
      RECT 13.290 15.110 13.590 15.410 ;
      RECT 15.030 15.110 15.330 15.410 ;
      RECT 16.770 15.110 17.070 15.410 ;
      RECT 18.510 15.110 18.810 15.410 ;
      RECT 20.250 15.110 20.550 15.410 ;
      RECT 0.240 10.240 10.240 18.620 ;
      RECT 21.860 10.240 31.860 18.620 ;
      RECT 0.240 18.620 31.860 28.620 ;
    LAYER Metal2 ;
      RECT 5.050 11.150 5.430 11.530 ;
      RECT 11.040 11.190 11.340 14.220 ;
      RECT 11.550 11.190 11.850 14.220 ;
      RECT 12.060 11.190 12.360 14.220 ;
      RECT 12.780 12.990 13.080 14.220 ;
      RECT 13.290 11.790 13.590 14.220 ;
      RECT 13.800 12.990 14.100 14.220 ;
      RECT 14.520 12.990 14.820 14.220 ;
      RECT 15.030 12.390 15.330 14.220 ;
      RECT 15.540 12.990 15.840 14.220 ;
      RECT 16.260 12.990 16.560 14.220 ;
      RECT 16.770 12.390 17.070 14.220 ;
      RECT 17.280 12.990 17.580 14.220 ;
      RECT 18.000 12.990 18.300 14.220 ;
      RECT 18.510 11.790 18.810 14.220 ;
      RECT 19.020 12.990 19.320 14.220 ;
      RECT 19.740 11.190 20.040 14.220 ;
      RECT 20.250 11.190 20.550 14.220 ;
      RECT 20.760 11.190 21.060 14.220 ;
      RECT 11.550 15.110 11.850 16.170 ;
      RECT 20.250 15.110 20.550 16.170 ;
      RECT 5.050 15.830 5.430 16.210 ;
      RECT 13.290 15.110 13.590 16.770 ;
      RECT 18.510 15.110 18.810 16.770 ;
      RECT 15.030 15.110 15.330 17.370 ;
      RECT 16.770 15.110 17.070 17.370 ;
    LAYER Metal3 ;
      RECT 5.050 11.150 5.430 11.190 ;
      RECT 5.050 11.190 21.060 11.490 ;
      RECT 5.050 11.490 5.430 11.530 ;
      RECT 5.050 15.830 5.430 15.870 ;
      RECT 5.050 15.870 20.550 16.170 ;
      RECT 5.050 16.170 5.430 16.210 ;
  END
END cc_pair_p_w1_l0p13_f4_1d_rw10

END LIBRARY
