# Written by matchcells (matchcells); rebuild with make views, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cc_pair_n_w2_l0p5_f4_1d
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cc_pair_n_w2_l0p5_f4_1d 0 0 ;
  SIZE 17.320 BY 10.640 ;
  SYMMETRY X Y ;
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.790 2.180 12.530 2.480 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.270 2.780 10.050 3.080 ;
    END
  END D2
  PIN G1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.790 7.860 12.530 8.160 ;
    END
  END G1
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.270 8.460 10.050 8.760 ;
    END
  END G2
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.910 3.380 13.410 3.680 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 17.290 0.630 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT 1.430 4.310 1.730 4.610 ;
      RECT 1.500 4.610 1.660 6.310 ;
      RECT 2.310 4.310 2.610 4.610 ;
      RECT 2.380 4.610 2.540 6.310 ;
      RECT 3.190 4.310 3.490 4.610 ;
      RECT 3.260 4.610 3.420 6.310 ;
      RECT 3.910 4.310 4.210 4.610 ;
      RECT 3.980 4.610 4.140 6.310 ;
      RECT 4.790 4.310 5.090 4.610 ;
      RECT 4.860 4.610 5.020 6.310 ;
      RECT 5.670 4.310 5.970 4.610 ;
      RECT 5.740 4.610 5.900 6.310 ;
      RECT 6.390 4.310 6.690 4.610 ;
      RECT 6.460 4.610 6.620 6.310 ;
      RECT 7.270 4.310 7.570 4.610 ;
      RECT 7.340 4.610 7.500 6.310 ;
      RECT 8.150 4.310 8.450 4.610 ;
      RECT 8.220 4.610 8.380 6.310 ;
      RECT 8.870 4.310 9.170 4.610 ;
      RECT 8.940 4.610 9.100 6.310 ;
      RECT 9.750 4.310 10.050 4.610 ;
      RECT 9.820 4.610 9.980 6.310 ;
      RECT 10.630 4.310 10.930 4.610 ;
      RECT 10.700 4.610 10.860 6.310 ;
      RECT 11.350 4.310 11.650 4.610 ;
      RECT 11.420 4.610 11.580 6.310 ;
      RECT 12.230 4.310 12.530 4.610 ;
      RECT 12.300 4.610 12.460 6.310 ;
      RECT 13.110 4.310 13.410 4.610 ;
      RECT 13.180 4.610 13.340 6.310 ;
      RECT 13.830 4.310 14.130 4.610 ;
      RECT 13.900 4.610 14.060 6.310 ;
      RECT 14.710 4.310 15.010 4.610 ;
      RECT 14.780 4.610 14.940 6.310 ;
      RECT 15.590 4.310 15.890 4.610 ;
      RECT 15.660 4.610 15.820 6.310 ;
      RECT 2.310 6.500 2.610 6.800 ;
      RECT 4.790 6.500 5.090 6.800 ;
      RECT 7.270 6.500 7.570 6.800 ;
      RECT 9.750 6.500 10.050 6.800 ;
      RECT 12.230 6.500 12.530 6.800 ;
      RECT 14.710 6.500 15.010 6.800 ;
      RECT 0.030 0.630 0.630 10.010 ;
      RECT 16.690 0.630 17.290 10.010 ;
      RECT 0.030 10.010 17.290 10.610 ;
    LAYER Metal2 ;
      RECT 0.140 1.540 0.520 1.920 ;
      RECT 1.430 1.580 1.730 4.610 ;
      RECT 2.310 1.580 2.610 4.610 ;
      RECT 3.190 1.580 3.490 4.610 ;
      RECT 3.910 3.380 4.210 4.610 ;
      RECT 4.790 2.180 5.090 4.610 ;
      RECT 5.670 3.380 5.970 4.610 ;
      RECT 6.390 3.380 6.690 4.610 ;
      RECT 7.270 2.780 7.570 4.610 ;
      RECT 8.150 3.380 8.450 4.610 ;
      RECT 8.870 3.380 9.170 4.610 ;
      RECT 9.750 2.780 10.050 4.610 ;
      RECT 10.630 3.380 10.930 4.610 ;
      RECT 11.350 3.380 11.650 4.610 ;
      RECT 12.230 2.180 12.530 4.610 ;
      RECT 13.110 3.380 13.410 4.610 ;
      RECT 13.830 1.580 14.130 4.610 ;
      RECT 14.710 1.580 15.010 4.610 ;
      RECT 15.590 1.580 15.890 4.610 ;
      RECT 2.310 6.500 2.610 7.560 ;
      RECT 14.710 6.500 15.010 7.560 ;
      RECT 0.140 7.220 0.520 7.600 ;
      RECT 4.790 6.500 5.090 8.160 ;
      RECT 12.230 6.500 12.530 8.160 ;
      RECT 7.270 6.500 7.570 8.760 ;
      RECT 9.750 6.500 10.050 8.760 ;
    LAYER Metal3 ;
      RECT 0.140 1.540 0.520 1.580 ;
      RECT 0.140 1.580 15.890 1.880 ;
      RECT 0.140 1.880 0.520 1.920 ;
      RECT 0.140 7.220 0.520 7.260 ;
      RECT 0.140 7.260 15.010 7.560 ;
      RECT 0.140 7.560 0.520 7.600 ;
  END
END cc_pair_n_w2_l0p5_f4_1d

END LIBRARY
