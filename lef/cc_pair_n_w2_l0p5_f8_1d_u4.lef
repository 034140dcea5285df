# Written by matchcells (matchcells); rebuild with make views, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cc_pair_n_w2_l0p5_f8_1d_u4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cc_pair_n_w2_l0p5_f8_1d_u4 0 0 ;
  SIZE 27.880 BY 10.640 ;
  SYMMETRY X Y ;
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.550 2.180 21.330 2.480 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.790 2.780 17.090 3.080 ;
    END
  END D2
  PIN G1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.430 7.860 20.450 8.160 ;
    END
  END G1
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.670 8.460 16.210 8.760 ;
    END
  END G2
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.670 3.380 22.210 3.680 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 27.850 0.630 ;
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
      RECT 4.070 4.310 4.370 4.610 ;
      RECT 4.140 4.610 4.300 6.310 ;
      RECT 4.950 4.310 5.250 4.610 ;
      RECT 5.020 4.610 5.180 6.310 ;
      RECT 5.670 4.310 5.970 4.610 ;
      RECT 5.740 4.610 5.900 6.310 ;
      RECT 6.550 4.310 6.850 4.610 ;
      RECT 6.620 4.610 6.780 6.310 ;
      RECT 7.430 4.310 7.730 4.610 ;
      RECT 7.500 4.610 7.660 6.310 ;
      RECT 8.310 4.310 8.610 4.610 ;
      RECT 8.380 4.610 8.540 6.310 ;
      RECT 9.190 4.310 9.490 4.610 ;
      RECT 9.260 4.610 9.420 6.310 ;
      RECT 9.910 4.310 10.210 4.610 ;
      RECT 9.980 4.610 10.140 6.310 ;
      RECT 10.790 4.310 11.090 4.610 ;
      RECT 10.860 4.610 11.020 6.310 ;
      RECT 11.670 4.310 11.970 4.610 ;
      RECT 11.740 4.610 11.900 6.310 ;
      RECT 12.550 4.310 12.850 4.610 ;
      RECT 12.620 4.610 12.780 6.310 ;
      RECT 13.430 4.310 13.730 4.610 ;
      RECT 13.500 4.610 13.660 6.310 ;
      RECT 14.150 4.310 14.450 4.610 ;
      RECT 14.220 4.610 14.380 6.310 ;
      RECT 15.030 4.310 15.330 4.610 ;
      RECT 15.100 4.610 15.260 6.310 ;
      RECT 15.910 4.310 16.210 4.610 ;
      RECT 15.980 4.610 16.140 6.310 ;
      RECT 16.790 4.310 17.090 4.610 ;
      RECT 16.860 4.610 17.020 6.310 ;
      RECT 17.670 4.310 17.970 4.610 ;
      RECT 17.740 4.610 17.900 6.310 ;
      RECT 18.390 4.310 18.690 4.610 ;
      RECT 18.460 4.610 18.620 6.310 ;
      RECT 19.270 4.310 19.570 4.610 ;
      RECT 19.340 4.610 19.500 6.310 ;
      RECT 20.150 4.310 20.450 4.610 ;
      RECT 20.220 4.610 20.380 6.310 ;
      RECT 21.030 4.310 21.330 4.610 ;
      RECT 21.100 4.610 21.260 6.310 ;
      RECT 21.910 4.310 22.210 4.610 ;
      RECT 21.980 4.610 22.140 6.310 ;
      RECT 22.630 4.310 22.930 4.610 ;
      RECT 22.700 4.610 22.860 6.310 ;
      RECT 23.510 4.310 23.810 4.610 ;
      RECT 23.580 4.610 23.740 6.310 ;
      RECT 24.390 4.310 24.690 4.610 ;
      RECT 24.460 4.610 24.620 6.310 ;
      RECT 25.270 4.310 25.570 4.610 ;
      RECT 25.340 4.610 25.500 6.310 ;
      RECT 26.150 4.310 26.450 4.610 ;
      RECT 26.220 4.610 26.380 6.310 ;
      RECT 3.190 6.500 3.490 6.800 ;
      RECT 7.430 6.500 7.730 6.800 ;
      RECT 11.670 6.500 11.970 6.800 ;
      RECT 15.910 6.500 16.210 6.800 ;
      RECT 20.150 6.500 20.450 6.800 ;
      RECT 24.390 6.500 24.690 6.800 ;
      RECT 0.030 0.630 0.630 10.010 ;
      RECT 27.250 0.630 27.850 10.010 ;
      RECT 0.030 10.010 27.850 10.610 ;
    LAYER Metal2 ;
      RECT 0.140 1.540 0.520 1.920 ;
      RECT 1.430 1.580 1.730 4.610 ;
      RECT 2.310 1.580 2.610 4.610 ;
      RECT 3.190 1.580 3.490 4.610 ;
      RECT 4.070 1.580 4.370 4.610 ;
      RECT 4.950 1.580 5.250 4.610 ;
      RECT 5.670 3.380 5.970 4.610 ;
      RECT 6.550 2.180 6.850 4.610 ;
      RECT 7.430 3.380 7.730 4.610 ;
      RECT 8.310 2.180 8.610 4.610 ;
      RECT 9.190 3.380 9.490 4.610 ;
      RECT 9.910 3.380 10.210 4.610 ;
      RECT 10.790 2.780 11.090 4.610 ;
      RECT 11.670 3.380 11.970 4.610 ;
      RECT 12.550 2.780 12.850 4.610 ;
      RECT 13.430 3.380 13.730 4.610 ;
      RECT 14.150 3.380 14.450 4.610 ;
      RECT 15.030 2.780 15.330 4.610 ;
      RECT 15.910 3.380 16.210 4.610 ;
      RECT 16.790 2.780 17.090 4.610 ;
      RECT 17.670 3.380 17.970 4.610 ;
      RECT 18.390 3.380 18.690 4.610 ;
      RECT 19.270 2.180 19.570 4.610 ;
      RECT 20.150 3.380 20.450 4.610 ;
      RECT 21.030 2.180 21.330 4.610 ;
      RECT 21.910 3.380 22.210 4.610 ;
      RECT 22.630 1.580 22.930 4.610 ;
      RECT 23.510 1.580 23.810 4.610 ;
      RECT 24.390 1.580 24.690 4.610 ;
      RECT 25.270 1.580 25.570 4.610 ;
      RECT 26.150 1.580 26.450 4.610 ;
      RECT 3.190 6.500 3.490 7.560 ;
      RECT 24.390 6.500 24.690 7.560 ;
      RECT 0.140 7.220 0.520 7.600 ;
      RECT 7.430 6.500 7.730 8.160 ;
      RECT 20.150 6.500 20.450 8.160 ;
      RECT 11.670 6.500 11.970 8.760 ;
      RECT 15.910 6.500 16.210 8.760 ;
    LAYER Metal3 ;
      RECT 0.140 1.540 0.520 1.580 ;
      RECT 0.140 1.580 26.450 1.880 ;
      RECT 0.140 1.880 0.520 1.920 ;
      RECT 0.140 7.220 0.520 7.260 ;
      RECT 0.140 7.260 24.690 7.560 ;
      RECT 0.140 7.560 0.520 7.600 ;
  END
END cc_pair_n_w2_l0p5_f8_1d_u4

END LIBRARY
