# Written by matchcells (matchcells); rebuild with make views, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cc_pair_n_w4_l1_f4_1d
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cc_pair_n_w4_l1_f4_1d 0 0 ;
  SIZE 23.320 BY 12.640 ;
  SYMMETRY X Y ;
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.290 2.180 17.030 2.480 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.770 2.780 13.550 3.080 ;
    END
  END D2
  PIN G1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.290 9.860 17.030 10.160 ;
    END
  END G1
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.770 10.460 13.550 10.760 ;
    END
  END G2
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.910 3.380 18.410 3.680 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 23.290 0.630 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT 1.430 4.310 1.730 4.610 ;
      RECT 1.500 4.610 1.660 8.310 ;
      RECT 2.810 4.310 3.110 4.610 ;
      RECT 2.880 4.610 3.040 8.310 ;
      RECT 4.190 4.310 4.490 4.610 ;
      RECT 4.260 4.610 4.420 8.310 ;
      RECT 4.910 4.310 5.210 4.610 ;
      RECT 4.980 4.610 5.140 8.310 ;
      RECT 6.290 4.310 6.590 4.610 ;
      RECT 6.360 4.610 6.520 8.310 ;
      RECT 7.670 4.310 7.970 4.610 ;
      RECT 7.740 4.610 7.900 8.310 ;
      RECT 8.390 4.310 8.690 4.610 ;
      RECT 8.460 4.610 8.620 8.310 ;
      RECT 9.770 4.310 10.070 4.610 ;
      RECT 9.840 4.610 10.000 8.310 ;
      RECT 11.150 4.310 11.450 4.610 ;
      RECT 11.220 4.610 11.380 8.310 ;
      RECT 11.870 4.310 12.170 4.610 ;
      RECT 11.940 4.610 12.100 8.310 ;
      RECT 13.250 4.310 13.550 4.610 ;
      RECT 13.320 4.610 13.480 8.310 ;
      RECT 14.630 4.310 14.930 4.610 ;
      RECT 14.700 4.610 14.860 8.310 ;
      RECT 15.350 4.310 15.650 4.610 ;
      RECT 15.420 4.610 15.580 8.310 ;
      RECT 16.730 4.310 17.030 4.610 ;
      RECT 16.800 4.610 16.960 8.310 ;
      RECT 18.110 4.310 18.410 4.610 ;
      RECT 18.180 4.610 18.340 8.310 ;
      RECT 18.830 4.310 19.130 4.610 ;
      RECT 18.900 4.610 19.060 8.310 ;
      RECT 20.210 4.310 20.510 4.610 ;
      RECT 20.280 4.610 20.440 8.310 ;
      RECT 21.590 4.310 21.890 4.610 ;
      RECT 21.660 4.610 21.820 8.310 ;
      RECT 2.810 8.500 3.110 8.800 ;
      RECT 6.290 8.500 6.590 8.800 ;
      RECT 9.770 8.500 10.070 8.800 ;
      RECT 13.250 8.500 13.550 8.800 ;
      RECT 16.730 8.500 17.030 8.800 ;
      RECT 20.210 8.500 20.510 8.800 ;
      RECT 0.030 0.630 0.630 12.010 ;
      RECT 22.690 0.630 23.290 12.010 ;
      RECT 0.030 12.010 23.290 12.610 ;
    LAYER Metal2 ;
      RECT 0.140 1.540 0.520 1.920 ;
      RECT 1.430 1.580 1.730 4.610 ;
      RECT 2.810 1.580 3.110 4.610 ;
      RECT 4.190 1.580 4.490 4.610 ;
      RECT 4.910 3.380 5.210 4.610 ;
      RECT 6.290 2.180 6.590 4.610 ;
      RECT 7.670 3.380 7.970 4.610 ;
      RECT 8.390 3.380 8.690 4.610 ;
      RECT 9.770 2.780 10.070 4.610 ;
      RECT 11.150 3.380 11.450 4.610 ;
      RECT 11.870 3.380 12.170 4.610 ;
      RECT 13.250 2.780 13.550 4.610 ;
      RECT 14.630 3.380 14.930 4.610 ;
      RECT 15.350 3.380 15.650 4.610 ;
      RECT 16.730 2.180 17.030 4.610 ;
      RECT 18.110 3.380 18.410 4.610 ;
      RECT 18.830 1.580 19.130 4.610 ;
      RECT 20.210 1.580 20.510 4.610 ;
      RECT 21.590 1.580 21.890 4.610 ;
      RECT 2.810 8.500 3.110 9.560 ;
      RECT 20.210 8.500 20.510 9.560 ;
      RECT 0.140 9.220 0.520 9.600 ;
      RECT 6.290 8.500 6.590 10.160 ;
      RECT 16.730 8.500 17.030 10.160 ;
      RECT 9.770 8.500 10.070 10.760 ;
      RECT 13.250 8.500 13.550 10.760 ;
    LAYER Metal3 ;
      RECT 0.140 1.540 0.520 1.580 ;
      RECT 0.140 1.580 21.890 1.880 ;
      RECT 0.140 1.880 0.520 1.920 ;
      RECT 0.140 9.220 0.520 9.260 ;
      RECT 0.140 9.260 20.510 9.560 ;
      RECT 0.140 9.560 0.520 9.600 ;
  END
END cc_pair_n_w4_l1_f4_1d

END LIBRARY
