# Written by matchcells (matchcells); rebuild with make views, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cascode_mirror_n_w6_l2_wc1p67_lc1_r3_3_taps_split_rp2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cascode_mirror_n_w6_l2_wc1p67_lc1_r3_3_taps_split_rp2 0 0 ;
  SIZE 51.380 BY 43.120 ;
  SYMMETRY X Y ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.290 11.860 46.800 12.160 ;
    END
  END G
  PIN GC0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.290 19.310 47.400 19.610 ;
    END
  END GC0
  PIN GC1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.770 19.910 48.000 20.210 ;
    END
  END GC1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.910 3.380 49.800 3.680 ;
    END
  END S
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.290 13.360 45.600 13.660 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.770 13.960 46.200 14.260 ;
    END
  END D1
  PIN N0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.290 2.180 48.600 2.480 ;
    END
  END N0
  PIN N1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.770 2.780 49.200 3.080 ;
    END
  END N1
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 51.350 0.630 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT 0.030 21.260 51.350 21.860 ;
      RECT 0.030 42.490 51.350 43.090 ;
      RECT 50.750 21.860 51.350 42.490 ;
      RECT 28.110 25.340 28.410 25.640 ;
      RECT 28.180 25.640 28.340 31.340 ;
      RECT 28.830 25.340 29.130 25.640 ;
      RECT 28.900 25.640 29.060 31.340 ;
      RECT 31.210 25.340 31.510 25.640 ;
      RECT 31.280 25.640 31.440 31.340 ;
      RECT 33.590 25.340 33.890 25.640 ;
      RECT 33.660 25.640 33.820 31.340 ;
      RECT 34.310 25.340 34.610 25.640 ;
      RECT 34.380 25.640 34.540 31.340 ;
      RECT 36.690 25.340 36.990 25.640 ;
      RECT 36.760 25.640 36.920 31.340 ;
      RECT 39.070 25.340 39.370 25.640 ;
      RECT 39.140 25.640 39.300 31.340 ;
      RECT 39.790 25.340 40.090 25.640 ;
      RECT 39.860 25.640 40.020 31.340 ;
      RECT 42.170 25.340 42.470 25.640 ;
      RECT 42.240 25.640 42.400 31.340 ;
      RECT 44.550 25.340 44.850 25.640 ;
      RECT 44.620 25.640 44.780 31.340 ;
      RECT 25.730 31.530 26.030 31.830 ;
      RECT 31.210 31.530 31.510 31.830 ;
      RECT 36.690 31.530 36.990 31.830 ;
      RECT 42.170 31.530 42.470 31.830 ;
      RECT 25.790 37.120 26.090 37.420 ;
      RECT 25.860 37.420 26.020 38.790 ;
      RECT 27.170 37.120 27.470 37.420 ;
      RECT 27.240 37.420 27.400 38.790 ;
      RECT 28.550 37.120 28.850 37.420 ;
      RECT 28.620 37.420 28.780 38.790 ;
      RECT 27.170 38.980 27.470 39.280 ;
      RECT 25.730 25.340 26.030 25.640 ;
      RECT 25.800 25.640 25.960 31.340 ;
      RECT 0.030 21.860 0.630 42.490 ;
      RECT 14.770 25.340 15.070 25.640 ;
      RECT 14.840 25.640 15.000 31.340 ;
      RECT 17.150 25.340 17.450 25.640 ;
      RECT 17.220 25.640 17.380 31.340 ;
      RECT 17.870 25.340 18.170 25.640 ;
      RECT 17.940 25.640 18.100 31.340 ;
      RECT 20.250 25.340 20.550 25.640 ;
      RECT 20.320 25.640 20.480 31.340 ;
      RECT 3.810 31.530 4.110 31.830 ;
      RECT 9.290 31.530 9.590 31.830 ;
      RECT 14.770 31.530 15.070 31.830 ;
      RECT 20.250 31.530 20.550 31.830 ;
      RECT 22.630 25.340 22.930 25.640 ;
      RECT 22.700 25.640 22.860 31.340 ;
      RECT 23.350 25.340 23.650 25.640 ;
      RECT 23.420 25.640 23.580 31.340 ;
      RECT 1.430 25.340 1.730 25.640 ;
      RECT 1.500 25.640 1.660 31.340 ;
      RECT 3.810 25.340 4.110 25.640 ;
      RECT 3.880 25.640 4.040 31.340 ;
      RECT 1.430 37.120 1.730 37.420 ;
      RECT 1.500 37.420 1.660 38.790 ;
      RECT 2.810 37.120 3.110 37.420 ;
      RECT 2.880 37.420 3.040 38.790 ;
      RECT 4.190 37.120 4.490 37.420 ;
      RECT 4.260 37.420 4.420 38.790 ;
      RECT 4.910 37.120 5.210 37.420 ;
      RECT 4.980 37.420 5.140 38.790 ;
      RECT 6.290 37.120 6.590 37.420 ;
      RECT 6.360 37.420 6.520 38.790 ;
      RECT 7.670 37.120 7.970 37.420 ;
      RECT 7.740 37.420 7.900 38.790 ;
      RECT 8.390 37.120 8.690 37.420 ;
      RECT 8.460 37.420 8.620 38.790 ;
      RECT 9.770 37.120 10.070 37.420 ;
      RECT 9.840 37.420 10.000 38.790 ;
      RECT 11.150 37.120 11.450 37.420 ;
      RECT 11.220 37.420 11.380 38.790 ;
      RECT 11.870 37.120 12.170 37.420 ;
      RECT 11.940 37.420 12.100 38.790 ;
      RECT 13.250 37.120 13.550 37.420 ;
      RECT 13.320 37.420 13.480 38.790 ;
      RECT 14.630 37.120 14.930 37.420 ;
      RECT 14.700 37.420 14.860 38.790 ;
      RECT 15.350 37.120 15.650 37.420 ;
      RECT 15.420 37.420 15.580 38.790 ;
      RECT 16.730 37.120 17.030 37.420 ;
      RECT 16.800 37.420 16.960 38.790 ;
      RECT 18.110 37.120 18.410 37.420 ;
      RECT 18.180 37.420 18.340 38.790 ;
      RECT 18.830 37.120 19.130 37.420 ;
      RECT 18.900 37.420 19.060 38.790 ;
      RECT 20.210 37.120 20.510 37.420 ;
      RECT 20.280 37.420 20.440 38.790 ;
      RECT 21.590 37.120 21.890 37.420 ;
      RECT 21.660 37.420 21.820 38.790 ;
      RECT 22.310 37.120 22.610 37.420 ;
      RECT 22.380 37.420 22.540 38.790 ;
      RECT 23.690 37.120 23.990 37.420 ;
      RECT 23.760 37.420 23.920 38.790 ;
      RECT 25.070 37.120 25.370 37.420 ;
      RECT 25.140 37.420 25.300 38.790 ;
      RECT 6.190 25.340 6.490 25.640 ;
      RECT 6.260 25.640 6.420 31.340 ;
      RECT 6.910 25.340 7.210 25.640 ;
      RECT 6.980 25.640 7.140 31.340 ;
      RECT 9.290 25.340 9.590 25.640 ;
      RECT 9.360 25.640 9.520 31.340 ;
      RECT 2.810 38.980 3.110 39.280 ;
      RECT 6.290 38.980 6.590 39.280 ;
      RECT 9.770 38.980 10.070 39.280 ;
      RECT 13.250 38.980 13.550 39.280 ;
      RECT 16.730 38.980 17.030 39.280 ;
      RECT 20.210 38.980 20.510 39.280 ;
      RECT 23.690 38.980 23.990 39.280 ;
      RECT 11.670 25.340 11.970 25.640 ;
      RECT 11.740 25.640 11.900 31.340 ;
      RECT 12.390 25.340 12.690 25.640 ;
      RECT 12.460 25.640 12.620 31.340 ;
      RECT 0.030 0.630 0.630 21.260 ;
      RECT 4.910 16.090 5.210 16.390 ;
      RECT 4.980 16.390 5.140 17.760 ;
      RECT 6.290 16.090 6.590 16.390 ;
      RECT 6.360 16.390 6.520 17.760 ;
      RECT 7.670 16.090 7.970 16.390 ;
      RECT 7.740 16.390 7.900 17.760 ;
      RECT 8.390 16.090 8.690 16.390 ;
      RECT 8.460 16.390 8.620 17.760 ;
      RECT 9.770 16.090 10.070 16.390 ;
      RECT 9.840 16.390 10.000 17.760 ;
      RECT 11.150 16.090 11.450 16.390 ;
      RECT 11.220 16.390 11.380 17.760 ;
      RECT 11.870 16.090 12.170 16.390 ;
      RECT 11.940 16.390 12.100 17.760 ;
      RECT 13.250 16.090 13.550 16.390 ;
      RECT 13.320 16.390 13.480 17.760 ;
      RECT 14.630 16.090 14.930 16.390 ;
      RECT 14.700 16.390 14.860 17.760 ;
      RECT 15.350 16.090 15.650 16.390 ;
      RECT 15.420 16.390 15.580 17.760 ;
      RECT 16.730 16.090 17.030 16.390 ;
      RECT 16.800 16.390 16.960 17.760 ;
      RECT 18.110 16.090 18.410 16.390 ;
      RECT 18.180 16.390 18.340 17.760 ;
      RECT 18.830 16.090 19.130 16.390 ;
      RECT 18.900 16.390 19.060 17.760 ;
      RECT 20.210 16.090 20.510 16.390 ;
      RECT 20.280 16.390 20.440 17.760 ;
      RECT 21.590 16.090 21.890 16.390 ;
      RECT 21.660 16.390 21.820 17.760 ;
      RECT 22.310 16.090 22.610 16.390 ;
      RECT 22.380 16.390 22.540 17.760 ;
      RECT 23.690 16.090 23.990 16.390 ;
      RECT 23.760 16.390 23.920 17.760 ;
      RECT 25.070 16.090 25.370 16.390 ;
      RECT 25.140 16.390 25.300 17.760 ;
      RECT 2.810 17.950 3.110 18.250 ;
      RECT 6.290 17.950 6.590 18.250 ;
      RECT 9.770 17.950 10.070 18.250 ;
      RECT 13.250 17.950 13.550 18.250 ;
      RECT 16.730 17.950 17.030 18.250 ;
      RECT 20.210 17.950 20.510 18.250 ;
      RECT 23.690 17.950 23.990 18.250 ;
      RECT 1.430 4.310 1.730 4.610 ;
      RECT 1.500 4.610 1.660 10.310 ;
      RECT 3.810 4.310 4.110 4.610 ;
      RECT 3.880 4.610 4.040 10.310 ;
      RECT 6.190 4.310 6.490 4.610 ;
      RECT 6.260 4.610 6.420 10.310 ;
      RECT 6.910 4.310 7.210 4.610 ;
      RECT 6.980 4.610 7.140 10.310 ;
      RECT 9.290 4.310 9.590 4.610 ;
      RECT 9.360 4.610 9.520 10.310 ;
      RECT 11.670 4.310 11.970 4.610 ;
      RECT 11.740 4.610 11.900 10.310 ;
      RECT 12.390 4.310 12.690 4.610 ;
      RECT 12.460 4.610 12.620 10.310 ;
      RECT 14.770 4.310 15.070 4.610 ;
      RECT 14.840 4.610 15.000 10.310 ;
      RECT 17.150 4.310 17.450 4.610 ;
      RECT 17.220 4.610 17.380 10.310 ;
      RECT 17.870 4.310 18.170 4.610 ;
      RECT 17.940 4.610 18.100 10.310 ;
      RECT 20.250 4.310 20.550 4.610 ;
      RECT 20.320 4.610 20.480 10.310 ;
      RECT 22.630 4.310 22.930 4.610 ;
      RECT 22.700 4.610 22.860 10.310 ;
      RECT 23.350 4.310 23.650 4.610 ;
      RECT 23.420 4.610 23.580 10.310 ;
      RECT 3.810 10.500 4.110 10.800 ;
      RECT 9.290 10.500 9.590 10.800 ;
      RECT 14.770 10.500 15.070 10.800 ;
      RECT 20.250 10.500 20.550 10.800 ;
      RECT 1.430 16.090 1.730 16.390 ;
      RECT 1.500 16.390 1.660 17.760 ;
      RECT 2.810 16.090 3.110 16.390 ;
      RECT 2.880 16.390 3.040 17.760 ;
      RECT 4.190 16.090 4.490 16.390 ;
      RECT 4.260 16.390 4.420 17.760 ;
      RECT 50.750 0.630 51.350 21.260 ;
      RECT 25.790 16.090 26.090 16.390 ;
      RECT 25.860 16.390 26.020 17.760 ;
      RECT 27.170 16.090 27.470 16.390 ;
      RECT 27.240 16.390 27.400 17.760 ;
      RECT 28.550 16.090 28.850 16.390 ;
      RECT 28.620 16.390 28.780 17.760 ;
      RECT 44.550 4.310 44.850 4.610 ;
      RECT 44.620 4.610 44.780 10.310 ;
      RECT 25.730 4.310 26.030 4.610 ;
      RECT 25.800 4.610 25.960 10.310 ;
      RECT 28.110 4.310 28.410 4.610 ;
      RECT 28.180 4.610 28.340 10.310 ;
      RECT 28.830 4.310 29.130 4.610 ;
      RECT 28.900 4.610 29.060 10.310 ;
      RECT 31.210 4.310 31.510 4.610 ;
      RECT 31.280 4.610 31.440 10.310 ;
      RECT 25.730 10.500 26.030 10.800 ;
      RECT 31.210 10.500 31.510 10.800 ;
      RECT 27.170 17.950 27.470 18.250 ;
      RECT 36.690 10.500 36.990 10.800 ;
      RECT 42.170 10.500 42.470 10.800 ;
      RECT 33.590 4.310 33.890 4.610 ;
      RECT 33.660 4.610 33.820 10.310 ;
      RECT 34.310 4.310 34.610 4.610 ;
      RECT 34.380 4.610 34.540 10.310 ;
      RECT 36.690 4.310 36.990 4.610 ;
      RECT 36.760 4.610 36.920 10.310 ;
      RECT 39.070 4.310 39.370 4.610 ;
      RECT 39.140 4.610 39.300 10.310 ;
      RECT 39.790 4.310 40.090 4.610 ;
      RECT 39.860 4.610 40.020 10.310 ;
      RECT 42.170 4.310 42.470 4.610 ;
      RECT 42.240 4.610 42.400 10.310 ;
    LAYER Metal2 ;
      RECT 22.310 15.160 22.610 16.390 ;
      RECT 22.310 35.590 22.610 37.420 ;
      RECT 23.350 24.410 23.650 25.640 ;
      RECT 25.730 23.210 26.030 25.640 ;
      RECT 28.110 24.410 28.410 25.640 ;
      RECT 28.830 24.410 29.130 25.640 ;
      RECT 31.210 23.810 31.510 25.640 ;
      RECT 33.590 24.410 33.890 25.640 ;
      RECT 34.310 24.410 34.610 25.640 ;
      RECT 36.690 23.210 36.990 25.640 ;
      RECT 39.070 24.410 39.370 25.640 ;
      RECT 39.790 22.610 40.090 25.640 ;
      RECT 42.170 22.610 42.470 25.640 ;
      RECT 44.550 22.610 44.850 25.640 ;
      RECT 42.170 31.530 42.470 32.590 ;
      RECT 25.730 31.530 26.030 33.190 ;
      RECT 31.210 31.530 31.510 33.190 ;
      RECT 36.690 31.530 36.990 33.190 ;
      RECT 22.630 24.410 22.930 25.640 ;
      RECT 23.690 34.390 23.990 37.420 ;
      RECT 25.070 35.590 25.370 37.420 ;
      RECT 25.790 33.790 26.090 37.420 ;
      RECT 27.170 33.790 27.470 37.420 ;
      RECT 28.550 33.790 28.850 37.420 ;
      RECT 27.170 38.980 27.470 40.040 ;
      RECT 23.690 38.980 23.990 40.640 ;
      RECT 3.810 31.530 4.110 32.590 ;
      RECT 1.430 22.610 1.730 25.640 ;
      RECT 0.140 32.250 0.520 32.630 ;
      RECT 9.290 31.530 9.590 33.190 ;
      RECT 14.770 31.530 15.070 33.190 ;
      RECT 20.250 31.530 20.550 33.190 ;
      RECT 3.810 22.610 4.110 25.640 ;
      RECT 6.190 22.610 6.490 25.640 ;
      RECT 6.910 24.410 7.210 25.640 ;
      RECT 0.140 33.750 0.520 34.130 ;
      RECT 1.430 33.790 1.730 37.420 ;
      RECT 2.810 33.790 3.110 37.420 ;
      RECT 4.190 33.790 4.490 37.420 ;
      RECT 4.910 36.190 5.210 37.420 ;
      RECT 6.290 34.990 6.590 37.420 ;
      RECT 7.670 36.190 7.970 37.420 ;
      RECT 8.390 35.590 8.690 37.420 ;
      RECT 9.770 34.390 10.070 37.420 ;
      RECT 11.150 35.590 11.450 37.420 ;
      RECT 11.870 36.190 12.170 37.420 ;
      RECT 13.250 34.990 13.550 37.420 ;
      RECT 14.630 36.190 14.930 37.420 ;
      RECT 15.350 35.590 15.650 37.420 ;
      RECT 16.730 34.390 17.030 37.420 ;
      RECT 18.110 35.590 18.410 37.420 ;
      RECT 18.830 36.190 19.130 37.420 ;
      RECT 20.210 34.990 20.510 37.420 ;
      RECT 21.590 36.190 21.890 37.420 ;
      RECT 9.290 23.810 9.590 25.640 ;
      RECT 11.670 24.410 11.970 25.640 ;
      RECT 12.390 24.410 12.690 25.640 ;
      RECT 14.770 23.210 15.070 25.640 ;
      RECT 17.150 24.410 17.450 25.640 ;
      RECT 17.870 24.410 18.170 25.640 ;
      RECT 2.810 38.980 3.110 40.040 ;
      RECT 20.250 23.810 20.550 25.640 ;
      RECT 0.140 39.700 0.520 40.080 ;
      RECT 9.770 38.980 10.070 40.640 ;
      RECT 16.730 38.980 17.030 40.640 ;
      RECT 0.140 22.570 0.520 22.950 ;
      RECT 6.290 38.980 6.590 41.240 ;
      RECT 13.250 38.980 13.550 41.240 ;
      RECT 20.210 38.980 20.510 41.240 ;
      RECT 11.150 15.160 11.450 16.390 ;
      RECT 11.870 14.560 12.170 16.390 ;
      RECT 13.250 13.360 13.550 16.390 ;
      RECT 14.630 14.560 14.930 16.390 ;
      RECT 15.350 15.160 15.650 16.390 ;
      RECT 16.730 13.960 17.030 16.390 ;
      RECT 18.110 15.160 18.410 16.390 ;
      RECT 18.830 14.560 19.130 16.390 ;
      RECT 20.210 13.360 20.510 16.390 ;
      RECT 21.590 14.560 21.890 16.390 ;
      RECT 0.140 1.540 0.520 1.920 ;
      RECT 2.810 17.950 3.110 19.010 ;
      RECT 0.140 18.670 0.520 19.050 ;
      RECT 6.290 17.950 6.590 19.610 ;
      RECT 13.250 17.950 13.550 19.610 ;
      RECT 20.210 17.950 20.510 19.610 ;
      RECT 9.770 17.950 10.070 20.210 ;
      RECT 16.730 17.950 17.030 20.210 ;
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
      RECT 20.250 2.180 20.550 4.610 ;
      RECT 3.810 10.500 4.110 11.560 ;
      RECT 0.140 11.220 0.520 11.600 ;
      RECT 9.290 10.500 9.590 12.160 ;
      RECT 14.770 10.500 15.070 12.160 ;
      RECT 20.250 10.500 20.550 12.160 ;
      RECT 0.140 12.720 0.520 13.100 ;
      RECT 1.430 12.760 1.730 16.390 ;
      RECT 2.810 12.760 3.110 16.390 ;
      RECT 4.190 12.760 4.490 16.390 ;
      RECT 4.910 14.560 5.210 16.390 ;
      RECT 6.290 13.360 6.590 16.390 ;
      RECT 7.670 14.560 7.970 16.390 ;
      RECT 8.390 15.160 8.690 16.390 ;
      RECT 9.770 13.960 10.070 16.390 ;
      RECT 44.550 1.580 44.850 4.610 ;
      RECT 22.630 3.380 22.930 4.610 ;
      RECT 42.170 10.500 42.470 11.560 ;
      RECT 23.690 17.950 23.990 20.210 ;
      RECT 23.350 3.380 23.650 4.610 ;
      RECT 25.730 2.780 26.030 4.610 ;
      RECT 28.110 3.380 28.410 4.610 ;
      RECT 28.830 3.380 29.130 4.610 ;
      RECT 25.730 10.500 26.030 12.160 ;
      RECT 31.210 10.500 31.510 12.160 ;
      RECT 36.690 10.500 36.990 12.160 ;
      RECT 31.210 2.180 31.510 4.610 ;
      RECT 33.590 3.380 33.890 4.610 ;
      RECT 34.310 3.380 34.610 4.610 ;
      RECT 23.690 13.960 23.990 16.390 ;
      RECT 25.070 15.160 25.370 16.390 ;
      RECT 25.790 12.760 26.090 16.390 ;
      RECT 27.170 12.760 27.470 16.390 ;
      RECT 28.550 12.760 28.850 16.390 ;
      RECT 36.690 2.780 36.990 4.610 ;
      RECT 27.170 17.950 27.470 19.010 ;
      RECT 39.070 3.380 39.370 4.610 ;
      RECT 39.790 1.580 40.090 4.610 ;
      RECT 42.170 1.580 42.470 4.610 ;
    LAYER Metal3 ;
      RECT 0.140 1.540 0.520 1.580 ;
      RECT 0.140 1.580 44.850 1.880 ;
      RECT 0.140 1.880 0.520 1.920 ;
      RECT 48.260 2.140 48.640 2.180 ;
      RECT 48.600 2.180 48.640 2.480 ;
      RECT 48.260 2.480 48.640 2.520 ;
      RECT 48.860 2.740 49.240 2.780 ;
      RECT 49.200 2.780 49.240 3.080 ;
      RECT 48.860 3.080 49.240 3.120 ;
      RECT 49.460 3.340 49.840 3.380 ;
      RECT 49.800 3.380 49.840 3.680 ;
      RECT 49.460 3.680 49.840 3.720 ;
      RECT 0.140 11.220 0.520 11.260 ;
      RECT 0.140 11.260 42.470 11.560 ;
      RECT 0.140 11.560 0.520 11.600 ;
      RECT 46.460 11.820 46.840 11.860 ;
      RECT 46.800 11.860 46.840 12.160 ;
      RECT 46.460 12.160 46.840 12.200 ;
      RECT 0.140 12.720 0.520 12.760 ;
      RECT 0.140 12.760 28.850 13.060 ;
      RECT 0.140 13.060 0.520 13.100 ;
      RECT 45.260 13.320 45.640 13.360 ;
      RECT 45.600 13.360 45.640 13.660 ;
      RECT 45.260 13.660 45.640 13.700 ;
      RECT 45.860 13.920 46.240 13.960 ;
      RECT 46.200 13.960 46.240 14.260 ;
      RECT 45.860 14.260 46.240 14.300 ;
      RECT 48.260 14.520 48.640 14.560 ;
      RECT 4.910 14.560 48.640 14.860 ;
      RECT 48.260 14.860 48.640 14.900 ;
      RECT 48.860 15.120 49.240 15.160 ;
      RECT 8.390 15.160 49.240 15.460 ;
      RECT 48.860 15.460 49.240 15.500 ;
      RECT 0.140 18.670 0.520 18.710 ;
      RECT 0.140 18.710 27.470 19.010 ;
      RECT 0.140 19.010 0.520 19.050 ;
      RECT 47.060 19.270 47.440 19.310 ;
      RECT 47.400 19.310 47.440 19.610 ;
      RECT 47.060 19.610 47.440 19.650 ;
      RECT 47.660 19.870 48.040 19.910 ;
      RECT 48.000 19.910 48.040 20.210 ;
      RECT 47.660 20.210 48.040 20.250 ;
      RECT 0.140 22.570 0.520 22.610 ;
      RECT 0.140 22.610 44.850 22.910 ;
      RECT 0.140 22.910 0.520 22.950 ;
      RECT 48.260 23.170 48.640 23.210 ;
      RECT 14.770 23.210 48.640 23.510 ;
      RECT 48.260 23.510 48.640 23.550 ;
      RECT 48.860 23.770 49.240 23.810 ;
      RECT 9.290 23.810 49.240 24.110 ;
      RECT 48.860 24.110 49.240 24.150 ;
      RECT 49.460 24.370 49.840 24.410 ;
      RECT 6.910 24.410 49.840 24.710 ;
      RECT 49.460 24.710 49.840 24.750 ;
      RECT 0.140 32.250 0.520 32.290 ;
      RECT 0.140 32.290 42.470 32.590 ;
      RECT 0.140 32.590 0.520 32.630 ;
      RECT 46.460 32.850 46.840 32.890 ;
      RECT 9.290 32.890 46.840 33.190 ;
      RECT 46.460 33.190 46.840 33.230 ;
      RECT 0.140 33.750 0.520 33.790 ;
      RECT 0.140 33.790 28.850 34.090 ;
      RECT 0.140 34.090 0.520 34.130 ;
      RECT 45.260 34.350 45.640 34.390 ;
      RECT 9.770 34.390 45.640 34.690 ;
      RECT 45.260 34.690 45.640 34.730 ;
      RECT 45.860 34.950 46.240 34.990 ;
      RECT 6.290 34.990 46.240 35.290 ;
      RECT 45.860 35.290 46.240 35.330 ;
      RECT 48.260 35.550 48.640 35.590 ;
      RECT 8.390 35.590 48.640 35.890 ;
      RECT 48.260 35.890 48.640 35.930 ;
      RECT 48.860 36.150 49.240 36.190 ;
      RECT 4.910 36.190 49.240 36.490 ;
      RECT 48.860 36.490 49.240 36.530 ;
      RECT 0.140 39.700 0.520 39.740 ;
      RECT 0.140 39.740 27.470 40.040 ;
      RECT 0.140 40.040 0.520 40.080 ;
      RECT 47.060 40.300 47.440 40.340 ;
      RECT 9.770 40.340 47.440 40.640 ;
      RECT 47.060 40.640 47.440 40.680 ;
      RECT 47.660 40.900 48.040 40.940 ;
      RECT 6.290 40.940 48.040 41.240 ;
      RECT 47.660 41.240 48.040 41.280 ;
    LAYER Metal4 ;
      RECT 49.460 3.340 49.840 3.720 ;
      RECT 49.500 3.720 49.800 24.370 ;
      RECT 49.460 24.370 49.840 24.750 ;
      RECT 46.460 11.820 46.840 12.200 ;
      RECT 46.500 12.200 46.800 32.850 ;
      RECT 46.460 32.850 46.840 33.230 ;
      RECT 45.260 13.320 45.640 13.700 ;
      RECT 45.300 13.700 45.600 34.350 ;
      RECT 45.260 34.350 45.640 34.730 ;
      RECT 45.860 13.920 46.240 14.300 ;
      RECT 45.900 14.300 46.200 34.950 ;
      RECT 45.860 34.950 46.240 35.330 ;
      RECT 48.260 2.140 48.640 2.520 ;
      RECT 48.300 2.520 48.600 14.520 ;
      RECT 48.260 14.520 48.640 14.900 ;
      RECT 48.300 14.900 48.600 23.170 ;
      RECT 48.260 23.170 48.640 23.550 ;
      RECT 48.300 23.550 48.600 35.550 ;
      RECT 48.260 35.550 48.640 35.930 ;
      RECT 48.860 2.740 49.240 3.120 ;
      RECT 48.900 3.120 49.200 15.120 ;
      RECT 48.860 15.120 49.240 15.500 ;
      RECT 48.900 15.500 49.200 23.770 ;
      RECT 48.860 23.770 49.240 24.150 ;
      RECT 48.900 24.150 49.200 36.150 ;
      RECT 48.860 36.150 49.240 36.530 ;
      RECT 47.060 19.270 47.440 19.650 ;
      RECT 47.100 19.650 47.400 40.300 ;
      RECT 47.060 40.300 47.440 40.680 ;
      RECT 47.660 19.870 48.040 20.250 ;
      RECT 47.700 20.250 48.000 40.900 ;
      RECT 47.660 40.900 48.040 41.280 ;
  END
END cascode_mirror_n_w6_l2_wc1p67_lc1_r3_3_taps_split_rp2

END LIBRARY
