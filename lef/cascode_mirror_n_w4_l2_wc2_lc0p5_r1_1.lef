# Written by matchcells (matchcells); rebuild with make views, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cascode_mirror_n_w4_l2_wc2_lc0p5_r1_1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cascode_mirror_n_w4_l2_wc2_lc0p5_r1_1 0 0 ;
  SIZE 36.820 BY 19.820 ;
  SYMMETRY X Y ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.290 9.860 26.030 10.160 ;
    END
  END G
  PIN GC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.790 17.640 12.530 17.940 ;
    END
  END GC
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.910 3.380 28.410 3.680 ;
    END
  END S
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.790 11.360 12.530 11.660 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.270 11.960 10.050 12.260 ;
    END
  END D1
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 36.790 0.630 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT 1.430 4.310 1.730 4.610 ;
      RECT 1.500 4.610 1.660 8.310 ;
      RECT 3.810 4.310 4.110 4.610 ;
      RECT 3.880 4.610 4.040 8.310 ;
      RECT 6.190 4.310 6.490 4.610 ;
      RECT 6.260 4.610 6.420 8.310 ;
      RECT 6.910 4.310 7.210 4.610 ;
      RECT 6.980 4.610 7.140 8.310 ;
      RECT 9.290 4.310 9.590 4.610 ;
      RECT 9.360 4.610 9.520 8.310 ;
      RECT 11.670 4.310 11.970 4.610 ;
      RECT 11.740 4.610 11.900 8.310 ;
      RECT 12.390 4.310 12.690 4.610 ;
      RECT 12.460 4.610 12.620 8.310 ;
      RECT 14.770 4.310 15.070 4.610 ;
      RECT 14.840 4.610 15.000 8.310 ;
      RECT 17.150 4.310 17.450 4.610 ;
      RECT 17.220 4.610 17.380 8.310 ;
      RECT 17.870 4.310 18.170 4.610 ;
      RECT 17.940 4.610 18.100 8.310 ;
      RECT 20.250 4.310 20.550 4.610 ;
      RECT 20.320 4.610 20.480 8.310 ;
      RECT 22.630 4.310 22.930 4.610 ;
      RECT 22.700 4.610 22.860 8.310 ;
      RECT 23.350 4.310 23.650 4.610 ;
      RECT 23.420 4.610 23.580 8.310 ;
      RECT 25.730 4.310 26.030 4.610 ;
      RECT 25.800 4.610 25.960 8.310 ;
      RECT 28.110 4.310 28.410 4.610 ;
      RECT 28.180 4.610 28.340 8.310 ;
      RECT 28.830 4.310 29.130 4.610 ;
      RECT 28.900 4.610 29.060 8.310 ;
      RECT 31.210 4.310 31.510 4.610 ;
      RECT 31.280 4.610 31.440 8.310 ;
      RECT 33.590 4.310 33.890 4.610 ;
      RECT 33.660 4.610 33.820 8.310 ;
      RECT 3.810 8.500 4.110 8.800 ;
      RECT 9.290 8.500 9.590 8.800 ;
      RECT 14.770 8.500 15.070 8.800 ;
      RECT 20.250 8.500 20.550 8.800 ;
      RECT 25.730 8.500 26.030 8.800 ;
      RECT 31.210 8.500 31.510 8.800 ;
      RECT 1.430 14.090 1.730 14.390 ;
      RECT 1.500 14.390 1.660 16.090 ;
      RECT 2.310 14.090 2.610 14.390 ;
      RECT 2.380 14.390 2.540 16.090 ;
      RECT 3.190 14.090 3.490 14.390 ;
      RECT 3.260 14.390 3.420 16.090 ;
      RECT 3.910 14.090 4.210 14.390 ;
      RECT 3.980 14.390 4.140 16.090 ;
      RECT 4.790 14.090 5.090 14.390 ;
      RECT 4.860 14.390 5.020 16.090 ;
      RECT 5.670 14.090 5.970 14.390 ;
      RECT 5.740 14.390 5.900 16.090 ;
      RECT 6.390 14.090 6.690 14.390 ;
      RECT 6.460 14.390 6.620 16.090 ;
      RECT 7.270 14.090 7.570 14.390 ;
      RECT 7.340 14.390 7.500 16.090 ;
      RECT 8.150 14.090 8.450 14.390 ;
      RECT 8.220 14.390 8.380 16.090 ;
      RECT 8.870 14.090 9.170 14.390 ;
      RECT 8.940 14.390 9.100 16.090 ;
      RECT 9.750 14.090 10.050 14.390 ;
      RECT 9.820 14.390 9.980 16.090 ;
      RECT 10.630 14.090 10.930 14.390 ;
      RECT 10.700 14.390 10.860 16.090 ;
      RECT 11.350 14.090 11.650 14.390 ;
      RECT 11.420 14.390 11.580 16.090 ;
      RECT 12.230 14.090 12.530 14.390 ;
      RECT 12.300 14.390 12.460 16.090 ;
      RECT 13.110 14.090 13.410 14.390 ;
      RECT 13.180 14.390 13.340 16.090 ;
      RECT 13.830 14.090 14.130 14.390 ;
      RECT 13.900 14.390 14.060 16.090 ;
      RECT 14.710 14.090 15.010 14.390 ;
      RECT 14.780 14.390 14.940 16.090 ;
      RECT 15.590 14.090 15.890 14.390 ;
      RECT 15.660 14.390 15.820 16.090 ;
      RECT 2.310 16.280 2.610 16.580 ;
      RECT 4.790 16.280 5.090 16.580 ;
      RECT 7.270 16.280 7.570 16.580 ;
      RECT 9.750 16.280 10.050 16.580 ;
      RECT 12.230 16.280 12.530 16.580 ;
      RECT 14.710 16.280 15.010 16.580 ;
      RECT 0.030 0.630 0.630 19.190 ;
      RECT 36.190 0.630 36.790 19.190 ;
      RECT 0.030 19.190 36.790 19.790 ;
    LAYER Metal2 ;
      RECT 0.140 1.540 0.520 1.920 ;
      RECT 1.430 1.580 1.730 4.610 ;
      RECT 3.810 1.580 4.110 4.610 ;
      RECT 6.190 1.580 6.490 4.610 ;
      RECT 6.910 3.380 7.210 4.610 ;
      RECT 9.290 2.180 9.590 4.610 ;
      RECT 11.670 3.380 11.970 4.610 ;
      RECT 12.390 3.380 12.690 4.610 ;
      RECT 14.770 2.780 15.070 4.610 ;
      RECT 17.150 3.380 17.450 4.610 ;
      RECT 17.870 3.380 18.170 4.610 ;
      RECT 20.250 2.780 20.550 4.610 ;
      RECT 22.630 3.380 22.930 4.610 ;
      RECT 23.350 3.380 23.650 4.610 ;
      RECT 25.730 2.180 26.030 4.610 ;
      RECT 28.110 3.380 28.410 4.610 ;
      RECT 28.830 1.580 29.130 4.610 ;
      RECT 31.210 1.580 31.510 4.610 ;
      RECT 33.590 1.580 33.890 4.610 ;
      RECT 3.810 8.500 4.110 9.560 ;
      RECT 31.210 8.500 31.510 9.560 ;
      RECT 0.140 9.220 0.520 9.600 ;
      RECT 9.290 8.500 9.590 10.160 ;
      RECT 14.770 8.500 15.070 10.160 ;
      RECT 20.250 8.500 20.550 10.160 ;
      RECT 25.730 8.500 26.030 10.160 ;
      RECT 0.140 10.720 0.520 11.100 ;
      RECT 1.430 10.760 1.730 14.390 ;
      RECT 2.310 10.760 2.610 14.390 ;
      RECT 3.190 10.760 3.490 14.390 ;
      RECT 3.910 12.560 4.210 14.390 ;
      RECT 4.790 11.360 5.090 14.390 ;
      RECT 5.670 12.560 5.970 14.390 ;
      RECT 6.390 13.160 6.690 14.390 ;
      RECT 7.270 11.960 7.570 14.390 ;
      RECT 8.150 13.160 8.450 14.390 ;
      RECT 8.870 13.160 9.170 14.390 ;
      RECT 9.750 11.960 10.050 14.390 ;
      RECT 10.630 13.160 10.930 14.390 ;
      RECT 11.350 12.560 11.650 14.390 ;
      RECT 12.230 11.360 12.530 14.390 ;
      RECT 13.110 12.560 13.410 14.390 ;
      RECT 13.830 10.760 14.130 14.390 ;
      RECT 14.710 10.760 15.010 14.390 ;
      RECT 15.590 10.760 15.890 14.390 ;
      RECT 2.310 16.280 2.610 17.340 ;
      RECT 14.710 16.280 15.010 17.340 ;
      RECT 0.140 17.000 0.520 17.380 ;
      RECT 4.790 16.280 5.090 17.940 ;
      RECT 7.270 16.280 7.570 17.940 ;
      RECT 9.750 16.280 10.050 17.940 ;
      RECT 12.230 16.280 12.530 17.940 ;
    LAYER Metal3 ;
      RECT 0.140 1.540 0.520 1.580 ;
      RECT 0.140 1.580 33.890 1.880 ;
      RECT 0.140 1.880 0.520 1.920 ;
      RECT 34.300 2.140 34.680 2.180 ;
      RECT 9.290 2.180 34.680 2.480 ;
      RECT 34.300 2.480 34.680 2.520 ;
      RECT 34.900 2.740 35.280 2.780 ;
      RECT 14.770 2.780 35.280 3.080 ;
      RECT 34.900 3.080 35.280 3.120 ;
      RECT 0.140 9.220 0.520 9.260 ;
      RECT 0.140 9.260 31.510 9.560 ;
      RECT 0.140 9.560 0.520 9.600 ;
      RECT 0.140 10.720 0.520 10.760 ;
      RECT 0.140 10.760 15.890 11.060 ;
      RECT 0.140 11.060 0.520 11.100 ;
      RECT 34.300 12.520 34.680 12.560 ;
      RECT 3.910 12.560 34.680 12.860 ;
      RECT 34.300 12.860 34.680 12.900 ;
      RECT 34.900 13.120 35.280 13.160 ;
      RECT 6.390 13.160 35.280 13.460 ;
      RECT 34.900 13.460 35.280 13.500 ;
      RECT 0.140 17.000 0.520 17.040 ;
      RECT 0.140 17.040 15.010 17.340 ;
      RECT 0.140 17.340 0.520 17.380 ;
    LAYER Metal4 ;
      RECT 34.300 2.140 34.680 2.520 ;
      RECT 34.340 2.520 34.640 12.520 ;
      RECT 34.300 12.520 34.680 12.900 ;
      RECT 34.900 2.740 35.280 3.120 ;
      RECT 34.940 3.120 35.240 13.120 ;
      RECT 34.900 13.120 35.280 13.500 ;
  END
END cascode_mirror_n_w4_l2_wc2_lc0p5_r1_1

END LIBRARY
