# Written by matchcells (matchcells); rebuild with make views, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cascode_mirror_n_w6_l2_wc1p67_lc1_r3_3_taps_split
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cascode_mirror_n_w6_l2_wc1p67_lc1_r3_3_taps_split 0 0 ;
  SIZE 80.660 BY 22.090 ;
  SYMMETRY X Y ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.290 11.860 69.870 12.160 ;
    END
  END G
  PIN GC0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.290 19.310 44.870 19.610 ;
    END
  END GC0
  PIN GC1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.770 19.910 41.390 20.210 ;
    END
  END GC1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.910 3.380 72.250 3.680 ;
    END
  END S
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.290 13.360 44.870 13.660 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.770 13.960 41.390 14.260 ;
    END
  END D1
  PIN N0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.290 2.180 78.480 2.480 ;
    END
  END N0
  PIN N1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.770 2.780 79.080 3.080 ;
    END
  END N1
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 80.630 0.630 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.630 0.630 21.460 ;
      RECT 80.030 0.630 80.630 21.460 ;
      RECT 0.030 21.460 80.630 22.060 ;
      RECT 42.470 16.090 42.770 16.390 ;
      RECT 42.540 16.390 42.700 17.760 ;
      RECT 43.190 16.090 43.490 16.390 ;
      RECT 43.260 16.390 43.420 17.760 ;
      RECT 44.570 16.090 44.870 16.390 ;
      RECT 44.640 16.390 44.800 17.760 ;
      RECT 45.950 16.090 46.250 16.390 ;
      RECT 46.020 16.390 46.180 17.760 ;
      RECT 46.670 16.090 46.970 16.390 ;
      RECT 46.740 16.390 46.900 17.760 ;
      RECT 48.050 16.090 48.350 16.390 ;
      RECT 48.120 16.390 48.280 17.760 ;
      RECT 49.430 16.090 49.730 16.390 ;
      RECT 49.500 16.390 49.660 17.760 ;
      RECT 41.090 17.950 41.390 18.250 ;
      RECT 44.570 17.950 44.870 18.250 ;
      RECT 48.050 17.950 48.350 18.250 ;
      RECT 41.090 16.090 41.390 16.390 ;
      RECT 41.160 16.390 41.320 17.760 ;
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
      RECT 25.790 16.090 26.090 16.390 ;
      RECT 25.860 16.390 26.020 17.760 ;
      RECT 27.170 16.090 27.470 16.390 ;
      RECT 27.240 16.390 27.400 17.760 ;
      RECT 28.550 16.090 28.850 16.390 ;
      RECT 28.620 16.390 28.780 17.760 ;
      RECT 29.270 16.090 29.570 16.390 ;
      RECT 29.340 16.390 29.500 17.760 ;
      RECT 30.650 16.090 30.950 16.390 ;
      RECT 30.720 16.390 30.880 17.760 ;
      RECT 32.030 16.090 32.330 16.390 ;
      RECT 32.100 16.390 32.260 17.760 ;
      RECT 32.750 16.090 33.050 16.390 ;
      RECT 32.820 16.390 32.980 17.760 ;
      RECT 34.130 16.090 34.430 16.390 ;
      RECT 34.200 16.390 34.360 17.760 ;
      RECT 35.510 16.090 35.810 16.390 ;
      RECT 35.580 16.390 35.740 17.760 ;
      RECT 36.230 16.090 36.530 16.390 ;
      RECT 36.300 16.390 36.460 17.760 ;
      RECT 37.610 16.090 37.910 16.390 ;
      RECT 37.680 16.390 37.840 17.760 ;
      RECT 38.990 16.090 39.290 16.390 ;
      RECT 39.060 16.390 39.220 17.760 ;
      RECT 39.710 16.090 40.010 16.390 ;
      RECT 39.780 16.390 39.940 17.760 ;
      RECT 1.430 16.090 1.730 16.390 ;
      RECT 1.500 16.390 1.660 17.760 ;
      RECT 2.810 16.090 3.110 16.390 ;
      RECT 2.880 16.390 3.040 17.760 ;
      RECT 4.190 16.090 4.490 16.390 ;
      RECT 4.260 16.390 4.420 17.760 ;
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
      RECT 2.810 17.950 3.110 18.250 ;
      RECT 6.290 17.950 6.590 18.250 ;
      RECT 9.770 17.950 10.070 18.250 ;
      RECT 13.250 17.950 13.550 18.250 ;
      RECT 16.730 17.950 17.030 18.250 ;
      RECT 20.210 17.950 20.510 18.250 ;
      RECT 23.690 17.950 23.990 18.250 ;
      RECT 27.170 17.950 27.470 18.250 ;
      RECT 30.650 17.950 30.950 18.250 ;
      RECT 34.130 17.950 34.430 18.250 ;
      RECT 37.610 17.950 37.910 18.250 ;
      RECT 11.150 16.090 11.450 16.390 ;
      RECT 11.220 16.390 11.380 17.760 ;
      RECT 11.870 16.090 12.170 16.390 ;
      RECT 11.940 16.390 12.100 17.760 ;
      RECT 13.250 16.090 13.550 16.390 ;
      RECT 13.320 16.390 13.480 17.760 ;
      RECT 14.630 16.090 14.930 16.390 ;
      RECT 14.700 16.390 14.860 17.760 ;
      RECT 36.690 10.500 36.990 10.800 ;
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
      RECT 25.730 4.310 26.030 4.610 ;
      RECT 25.800 4.610 25.960 10.310 ;
      RECT 28.110 4.310 28.410 4.610 ;
      RECT 28.180 4.610 28.340 10.310 ;
      RECT 28.830 4.310 29.130 4.610 ;
      RECT 28.900 4.610 29.060 10.310 ;
      RECT 31.210 4.310 31.510 4.610 ;
      RECT 31.280 4.610 31.440 10.310 ;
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
      RECT 3.810 10.500 4.110 10.800 ;
      RECT 9.290 10.500 9.590 10.800 ;
      RECT 14.770 10.500 15.070 10.800 ;
      RECT 20.250 10.500 20.550 10.800 ;
      RECT 25.730 10.500 26.030 10.800 ;
      RECT 31.210 10.500 31.510 10.800 ;
      RECT 60.990 4.310 61.290 4.610 ;
      RECT 61.060 4.610 61.220 10.310 ;
      RECT 61.710 4.310 62.010 4.610 ;
      RECT 61.780 4.610 61.940 10.310 ;
      RECT 64.090 4.310 64.390 4.610 ;
      RECT 64.160 4.610 64.320 10.310 ;
      RECT 66.470 4.310 66.770 4.610 ;
      RECT 66.540 4.610 66.700 10.310 ;
      RECT 67.190 4.310 67.490 4.610 ;
      RECT 67.260 4.610 67.420 10.310 ;
      RECT 69.570 4.310 69.870 4.610 ;
      RECT 69.640 4.610 69.800 10.310 ;
      RECT 71.950 4.310 72.250 4.610 ;
      RECT 72.020 4.610 72.180 10.310 ;
      RECT 72.670 4.310 72.970 4.610 ;
      RECT 72.740 4.610 72.900 10.310 ;
      RECT 75.050 4.310 75.350 4.610 ;
      RECT 75.120 4.610 75.280 10.310 ;
      RECT 77.430 4.310 77.730 4.610 ;
      RECT 77.500 4.610 77.660 10.310 ;
      RECT 42.170 4.310 42.470 4.610 ;
      RECT 42.240 4.610 42.400 10.310 ;
      RECT 44.550 4.310 44.850 4.610 ;
      RECT 44.620 4.610 44.780 10.310 ;
      RECT 45.270 4.310 45.570 4.610 ;
      RECT 45.340 4.610 45.500 10.310 ;
      RECT 47.650 4.310 47.950 4.610 ;
      RECT 47.720 4.610 47.880 10.310 ;
      RECT 50.030 4.310 50.330 4.610 ;
      RECT 50.100 4.610 50.260 10.310 ;
      RECT 50.750 4.310 51.050 4.610 ;
      RECT 50.820 4.610 50.980 10.310 ;
      RECT 53.130 4.310 53.430 4.610 ;
      RECT 53.200 4.610 53.360 10.310 ;
      RECT 42.170 10.500 42.470 10.800 ;
      RECT 47.650 10.500 47.950 10.800 ;
      RECT 53.130 10.500 53.430 10.800 ;
      RECT 58.610 10.500 58.910 10.800 ;
      RECT 64.090 10.500 64.390 10.800 ;
      RECT 69.570 10.500 69.870 10.800 ;
      RECT 75.050 10.500 75.350 10.800 ;
      RECT 55.510 4.310 55.810 4.610 ;
      RECT 55.580 4.610 55.740 10.310 ;
      RECT 56.230 4.310 56.530 4.610 ;
      RECT 56.300 4.610 56.460 10.310 ;
      RECT 58.610 4.310 58.910 4.610 ;
      RECT 58.680 4.610 58.840 10.310 ;
    LAYER Metal2 ;
      RECT 39.070 3.380 39.370 4.610 ;
      RECT 39.790 3.380 40.090 4.610 ;
      RECT 42.170 2.780 42.470 4.610 ;
      RECT 44.550 3.380 44.850 4.610 ;
      RECT 45.270 3.380 45.570 4.610 ;
      RECT 47.650 2.180 47.950 4.610 ;
      RECT 50.030 3.380 50.330 4.610 ;
      RECT 50.750 3.380 51.050 4.610 ;
      RECT 53.130 2.780 53.430 4.610 ;
      RECT 55.510 3.380 55.810 4.610 ;
      RECT 56.230 3.380 56.530 4.610 ;
      RECT 58.610 2.180 58.910 4.610 ;
      RECT 60.990 3.380 61.290 4.610 ;
      RECT 61.710 3.380 62.010 4.610 ;
      RECT 64.090 2.780 64.390 4.610 ;
      RECT 66.470 3.380 66.770 4.610 ;
      RECT 67.190 3.380 67.490 4.610 ;
      RECT 69.570 2.180 69.870 4.610 ;
      RECT 71.950 3.380 72.250 4.610 ;
      RECT 72.670 1.580 72.970 4.610 ;
      RECT 75.050 1.580 75.350 4.610 ;
      RECT 77.430 1.580 77.730 4.610 ;
      RECT 75.050 10.500 75.350 11.560 ;
      RECT 42.170 10.500 42.470 12.160 ;
      RECT 47.650 10.500 47.950 12.160 ;
      RECT 53.130 10.500 53.430 12.160 ;
      RECT 58.610 10.500 58.910 12.160 ;
      RECT 64.090 10.500 64.390 12.160 ;
      RECT 69.570 10.500 69.870 12.160 ;
      RECT 38.990 14.560 39.290 16.390 ;
      RECT 39.710 15.160 40.010 16.390 ;
      RECT 41.090 13.960 41.390 16.390 ;
      RECT 42.470 15.160 42.770 16.390 ;
      RECT 43.190 14.560 43.490 16.390 ;
      RECT 44.570 13.360 44.870 16.390 ;
      RECT 45.950 14.560 46.250 16.390 ;
      RECT 46.670 12.760 46.970 16.390 ;
      RECT 48.050 12.760 48.350 16.390 ;
      RECT 49.430 12.760 49.730 16.390 ;
      RECT 48.050 17.950 48.350 19.010 ;
      RECT 44.570 17.950 44.870 19.610 ;
      RECT 41.090 17.950 41.390 20.210 ;
      RECT 0.140 1.540 0.520 1.920 ;
      RECT 3.810 10.500 4.110 11.560 ;
      RECT 1.430 1.580 1.730 4.610 ;
      RECT 0.140 11.220 0.520 11.600 ;
      RECT 9.290 10.500 9.590 12.160 ;
      RECT 14.770 10.500 15.070 12.160 ;
      RECT 20.250 10.500 20.550 12.160 ;
      RECT 25.730 10.500 26.030 12.160 ;
      RECT 31.210 10.500 31.510 12.160 ;
      RECT 36.690 10.500 36.990 12.160 ;
      RECT 3.810 1.580 4.110 4.610 ;
      RECT 6.190 1.580 6.490 4.610 ;
      RECT 6.910 3.380 7.210 4.610 ;
      RECT 9.290 2.180 9.590 4.610 ;
      RECT 11.670 3.380 11.970 4.610 ;
      RECT 12.390 3.380 12.690 4.610 ;
      RECT 0.140 12.720 0.520 13.100 ;
      RECT 1.430 12.760 1.730 16.390 ;
      RECT 2.810 12.760 3.110 16.390 ;
      RECT 4.190 12.760 4.490 16.390 ;
      RECT 4.910 14.560 5.210 16.390 ;
      RECT 6.290 13.360 6.590 16.390 ;
      RECT 7.670 14.560 7.970 16.390 ;
      RECT 8.390 15.160 8.690 16.390 ;
      RECT 9.770 13.960 10.070 16.390 ;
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
      RECT 22.310 15.160 22.610 16.390 ;
      RECT 23.690 13.960 23.990 16.390 ;
      RECT 25.070 15.160 25.370 16.390 ;
      RECT 25.790 15.160 26.090 16.390 ;
      RECT 27.170 13.960 27.470 16.390 ;
      RECT 28.550 15.160 28.850 16.390 ;
      RECT 29.270 14.560 29.570 16.390 ;
      RECT 30.650 13.360 30.950 16.390 ;
      RECT 32.030 14.560 32.330 16.390 ;
      RECT 32.750 15.160 33.050 16.390 ;
      RECT 34.130 13.960 34.430 16.390 ;
      RECT 35.510 15.160 35.810 16.390 ;
      RECT 36.230 14.560 36.530 16.390 ;
      RECT 37.610 13.360 37.910 16.390 ;
      RECT 14.770 2.780 15.070 4.610 ;
      RECT 17.150 3.380 17.450 4.610 ;
      RECT 17.870 3.380 18.170 4.610 ;
      RECT 20.250 2.180 20.550 4.610 ;
      RECT 22.630 3.380 22.930 4.610 ;
      RECT 23.350 3.380 23.650 4.610 ;
      RECT 25.730 2.780 26.030 4.610 ;
      RECT 28.110 3.380 28.410 4.610 ;
      RECT 28.830 3.380 29.130 4.610 ;
      RECT 31.210 2.180 31.510 4.610 ;
      RECT 2.810 17.950 3.110 19.010 ;
      RECT 33.590 3.380 33.890 4.610 ;
      RECT 0.140 18.670 0.520 19.050 ;
      RECT 6.290 17.950 6.590 19.610 ;
      RECT 13.250 17.950 13.550 19.610 ;
      RECT 20.210 17.950 20.510 19.610 ;
      RECT 30.650 17.950 30.950 19.610 ;
      RECT 37.610 17.950 37.910 19.610 ;
      RECT 34.310 3.380 34.610 4.610 ;
      RECT 9.770 17.950 10.070 20.210 ;
      RECT 16.730 17.950 17.030 20.210 ;
      RECT 23.690 17.950 23.990 20.210 ;
      RECT 27.170 17.950 27.470 20.210 ;
      RECT 34.130 17.950 34.430 20.210 ;
      RECT 36.690 2.780 36.990 4.610 ;
    LAYER Metal3 ;
      RECT 0.140 1.540 0.520 1.580 ;
      RECT 0.140 1.580 77.730 1.880 ;
      RECT 0.140 1.880 0.520 1.920 ;
      RECT 78.140 2.140 78.520 2.180 ;
      RECT 78.480 2.180 78.520 2.480 ;
      RECT 78.140 2.480 78.520 2.520 ;
      RECT 78.740 2.740 79.120 2.780 ;
      RECT 79.080 2.780 79.120 3.080 ;
      RECT 78.740 3.080 79.120 3.120 ;
      RECT 0.140 11.220 0.520 11.260 ;
      RECT 0.140 11.260 75.350 11.560 ;
      RECT 0.140 11.560 0.520 11.600 ;
      RECT 0.140 12.720 0.520 12.760 ;
      RECT 0.140 12.760 49.730 13.060 ;
      RECT 0.140 13.060 0.520 13.100 ;
      RECT 78.140 14.520 78.520 14.560 ;
      RECT 4.910 14.560 78.520 14.860 ;
      RECT 78.140 14.860 78.520 14.900 ;
      RECT 78.740 15.120 79.120 15.160 ;
      RECT 8.390 15.160 79.120 15.460 ;
      RECT 78.740 15.460 79.120 15.500 ;
      RECT 0.140 18.670 0.520 18.710 ;
      RECT 0.140 18.710 48.350 19.010 ;
      RECT 0.140 19.010 0.520 19.050 ;
    LAYER Metal4 ;
      RECT 78.140 2.140 78.520 2.520 ;
      RECT 78.180 2.520 78.480 14.520 ;
      RECT 78.140 14.520 78.520 14.900 ;
      RECT 78.740 2.740 79.120 3.120 ;
      RECT 78.780 3.120 79.080 15.120 ;
      RECT 78.740 15.120 79.120 15.500 ;
  END
END cascode_mirror_n_w6_l2_wc1p67_lc1_r3_3_taps_split

END LIBRARY
