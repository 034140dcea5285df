# Written by matchcells (matchcells); rebuild with make views, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cascode_mirror_n_w5p335_l2_wc1p67_lc1_r3_3_taps_split_u4_rp2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cascode_mirror_n_w5p335_l2_wc1p67_lc1_r3_3_taps_split_u4_rp2 0 0 ;
  SIZE 89.460 BY 41.790 ;
  SYMMETRY X Y ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 16.430 11.195 84.880 11.495 ;
    END
  END G
  PIN GC0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.430 18.645 85.480 18.945 ;
    END
  END GC0
  PIN GC1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 16.670 19.245 86.080 19.545 ;
    END
  END GC1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.670 3.380 87.880 3.680 ;
    END
  END S
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.050 12.695 83.680 12.995 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 15.290 13.295 84.280 13.595 ;
    END
  END D1
  PIN N0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.050 2.180 86.680 2.480 ;
    END
  END N0
  PIN N1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 24.290 2.780 87.280 3.080 ;
    END
  END N1
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 89.430 0.630 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT 0.030 20.595 89.430 21.195 ;
      RECT 0.030 41.160 89.430 41.760 ;
      RECT 88.830 21.195 89.430 41.160 ;
      RECT 47.150 24.675 47.450 24.975 ;
      RECT 47.220 24.975 47.380 30.010 ;
      RECT 49.530 24.675 49.830 24.975 ;
      RECT 49.600 24.975 49.760 30.010 ;
      RECT 51.910 24.675 52.210 24.975 ;
      RECT 51.980 24.975 52.140 30.010 ;
      RECT 52.630 24.675 52.930 24.975 ;
      RECT 52.700 24.975 52.860 30.010 ;
      RECT 55.010 24.675 55.310 24.975 ;
      RECT 55.080 24.975 55.240 30.010 ;
      RECT 57.390 24.675 57.690 24.975 ;
      RECT 57.460 24.975 57.620 30.010 ;
      RECT 59.770 24.675 60.070 24.975 ;
      RECT 59.840 24.975 60.000 30.010 ;
      RECT 62.150 24.675 62.450 24.975 ;
      RECT 62.220 24.975 62.380 30.010 ;
      RECT 62.870 24.675 63.170 24.975 ;
      RECT 62.940 24.975 63.100 30.010 ;
      RECT 65.250 24.675 65.550 24.975 ;
      RECT 65.320 24.975 65.480 30.010 ;
      RECT 67.630 24.675 67.930 24.975 ;
      RECT 67.700 24.975 67.860 30.010 ;
      RECT 70.010 24.675 70.310 24.975 ;
      RECT 70.080 24.975 70.240 30.010 ;
      RECT 72.390 24.675 72.690 24.975 ;
      RECT 72.460 24.975 72.620 30.010 ;
      RECT 73.110 24.675 73.410 24.975 ;
      RECT 73.180 24.975 73.340 30.010 ;
      RECT 75.490 24.675 75.790 24.975 ;
      RECT 75.560 24.975 75.720 30.010 ;
      RECT 77.870 24.675 78.170 24.975 ;
      RECT 77.940 24.975 78.100 30.010 ;
      RECT 80.250 24.675 80.550 24.975 ;
      RECT 80.320 24.975 80.480 30.010 ;
      RECT 82.630 24.675 82.930 24.975 ;
      RECT 82.700 24.975 82.860 30.010 ;
      RECT 47.150 30.200 47.450 30.500 ;
      RECT 57.390 30.200 57.690 30.500 ;
      RECT 67.630 30.200 67.930 30.500 ;
      RECT 77.870 30.200 78.170 30.500 ;
      RECT 45.110 35.790 45.410 36.090 ;
      RECT 45.180 36.090 45.340 37.460 ;
      RECT 46.490 35.790 46.790 36.090 ;
      RECT 46.560 36.090 46.720 37.460 ;
      RECT 47.870 35.790 48.170 36.090 ;
      RECT 47.940 36.090 48.100 37.460 ;
      RECT 49.250 35.790 49.550 36.090 ;
      RECT 49.320 36.090 49.480 37.460 ;
      RECT 50.630 35.790 50.930 36.090 ;
      RECT 50.700 36.090 50.860 37.460 ;
      RECT 47.870 37.650 48.170 37.950 ;
      RECT 44.770 24.675 45.070 24.975 ;
      RECT 44.840 24.975 45.000 30.010 ;
      RECT 0.030 21.195 0.630 41.160 ;
      RECT 22.910 35.790 23.210 36.090 ;
      RECT 22.980 36.090 23.140 37.460 ;
      RECT 24.290 35.790 24.590 36.090 ;
      RECT 24.360 36.090 24.520 37.460 ;
      RECT 25.670 35.790 25.970 36.090 ;
      RECT 25.740 36.090 25.900 37.460 ;
      RECT 26.390 35.790 26.690 36.090 ;
      RECT 26.460 36.090 26.620 37.460 ;
      RECT 27.770 35.790 28.070 36.090 ;
      RECT 27.840 36.090 28.000 37.460 ;
      RECT 29.150 35.790 29.450 36.090 ;
      RECT 29.220 36.090 29.380 37.460 ;
      RECT 30.530 35.790 30.830 36.090 ;
      RECT 30.600 36.090 30.760 37.460 ;
      RECT 31.910 35.790 32.210 36.090 ;
      RECT 31.980 36.090 32.140 37.460 ;
      RECT 32.630 35.790 32.930 36.090 ;
      RECT 32.700 36.090 32.860 37.460 ;
      RECT 34.010 35.790 34.310 36.090 ;
      RECT 34.080 36.090 34.240 37.460 ;
      RECT 35.390 35.790 35.690 36.090 ;
      RECT 35.460 36.090 35.620 37.460 ;
      RECT 36.770 35.790 37.070 36.090 ;
      RECT 36.840 36.090 37.000 37.460 ;
      RECT 38.150 35.790 38.450 36.090 ;
      RECT 38.220 36.090 38.380 37.460 ;
      RECT 38.870 35.790 39.170 36.090 ;
      RECT 38.940 36.090 39.100 37.460 ;
      RECT 40.250 35.790 40.550 36.090 ;
      RECT 40.320 36.090 40.480 37.460 ;
      RECT 41.630 35.790 41.930 36.090 ;
      RECT 41.700 36.090 41.860 37.460 ;
      RECT 43.010 35.790 43.310 36.090 ;
      RECT 43.080 36.090 43.240 37.460 ;
      RECT 44.390 35.790 44.690 36.090 ;
      RECT 44.460 36.090 44.620 37.460 ;
      RECT 22.910 37.650 23.210 37.950 ;
      RECT 29.150 37.650 29.450 37.950 ;
      RECT 35.390 37.650 35.690 37.950 ;
      RECT 41.630 37.650 41.930 37.950 ;
      RECT 5.570 35.790 5.870 36.090 ;
      RECT 5.640 36.090 5.800 37.460 ;
      RECT 6.950 35.790 7.250 36.090 ;
      RECT 7.020 36.090 7.180 37.460 ;
      RECT 7.670 35.790 7.970 36.090 ;
      RECT 7.740 36.090 7.900 37.460 ;
      RECT 9.050 35.790 9.350 36.090 ;
      RECT 9.120 36.090 9.280 37.460 ;
      RECT 10.430 35.790 10.730 36.090 ;
      RECT 10.500 36.090 10.660 37.460 ;
      RECT 11.810 35.790 12.110 36.090 ;
      RECT 11.880 36.090 12.040 37.460 ;
      RECT 13.190 35.790 13.490 36.090 ;
      RECT 13.260 36.090 13.420 37.460 ;
      RECT 13.910 35.790 14.210 36.090 ;
      RECT 13.980 36.090 14.140 37.460 ;
      RECT 15.290 35.790 15.590 36.090 ;
      RECT 15.360 36.090 15.520 37.460 ;
      RECT 16.670 35.790 16.970 36.090 ;
      RECT 16.740 36.090 16.900 37.460 ;
      RECT 18.050 35.790 18.350 36.090 ;
      RECT 18.120 36.090 18.280 37.460 ;
      RECT 19.430 35.790 19.730 36.090 ;
      RECT 19.500 36.090 19.660 37.460 ;
      RECT 20.150 35.790 20.450 36.090 ;
      RECT 20.220 36.090 20.380 37.460 ;
      RECT 21.530 35.790 21.830 36.090 ;
      RECT 21.600 36.090 21.760 37.460 ;
      RECT 1.430 35.790 1.730 36.090 ;
      RECT 1.500 36.090 1.660 37.460 ;
      RECT 4.190 37.650 4.490 37.950 ;
      RECT 10.430 37.650 10.730 37.950 ;
      RECT 16.670 37.650 16.970 37.950 ;
      RECT 2.810 35.790 3.110 36.090 ;
      RECT 2.880 36.090 3.040 37.460 ;
      RECT 4.190 35.790 4.490 36.090 ;
      RECT 4.260 36.090 4.420 37.460 ;
      RECT 1.500 24.975 1.660 30.010 ;
      RECT 3.810 24.675 4.110 24.975 ;
      RECT 3.880 24.975 4.040 30.010 ;
      RECT 6.190 24.675 6.490 24.975 ;
      RECT 6.260 24.975 6.420 30.010 ;
      RECT 8.570 24.675 8.870 24.975 ;
      RECT 8.640 24.975 8.800 30.010 ;
      RECT 10.950 24.675 11.250 24.975 ;
      RECT 11.020 24.975 11.180 30.010 ;
      RECT 11.670 24.675 11.970 24.975 ;
      RECT 11.740 24.975 11.900 30.010 ;
      RECT 14.050 24.675 14.350 24.975 ;
      RECT 14.120 24.975 14.280 30.010 ;
      RECT 21.190 24.675 21.490 24.975 ;
      RECT 21.260 24.975 21.420 30.010 ;
      RECT 21.910 24.675 22.210 24.975 ;
      RECT 21.980 24.975 22.140 30.010 ;
      RECT 6.190 30.200 6.490 30.500 ;
      RECT 16.430 30.200 16.730 30.500 ;
      RECT 1.430 24.675 1.730 24.975 ;
      RECT 16.430 24.675 16.730 24.975 ;
      RECT 16.500 24.975 16.660 30.010 ;
      RECT 18.810 24.675 19.110 24.975 ;
      RECT 18.880 24.975 19.040 30.010 ;
      RECT 32.220 24.975 32.380 30.010 ;
      RECT 34.530 24.675 34.830 24.975 ;
      RECT 34.600 24.975 34.760 30.010 ;
      RECT 36.910 24.675 37.210 24.975 ;
      RECT 36.980 24.975 37.140 30.010 ;
      RECT 39.290 24.675 39.590 24.975 ;
      RECT 39.360 24.975 39.520 30.010 ;
      RECT 24.290 24.675 24.590 24.975 ;
      RECT 24.360 24.975 24.520 30.010 ;
      RECT 26.670 30.200 26.970 30.500 ;
      RECT 36.910 30.200 37.210 30.500 ;
      RECT 41.670 24.675 41.970 24.975 ;
      RECT 41.740 24.975 41.900 30.010 ;
      RECT 42.390 24.675 42.690 24.975 ;
      RECT 42.460 24.975 42.620 30.010 ;
      RECT 26.670 24.675 26.970 24.975 ;
      RECT 26.740 24.975 26.900 30.010 ;
      RECT 29.050 24.675 29.350 24.975 ;
      RECT 29.120 24.975 29.280 30.010 ;
      RECT 31.430 24.675 31.730 24.975 ;
      RECT 31.500 24.975 31.660 30.010 ;
      RECT 32.150 24.675 32.450 24.975 ;
      RECT 0.030 0.630 0.630 20.595 ;
      RECT 22.910 15.425 23.210 15.725 ;
      RECT 22.980 15.725 23.140 17.095 ;
      RECT 24.290 15.425 24.590 15.725 ;
      RECT 24.360 15.725 24.520 17.095 ;
      RECT 25.670 15.425 25.970 15.725 ;
      RECT 25.740 15.725 25.900 17.095 ;
      RECT 26.390 15.425 26.690 15.725 ;
      RECT 26.460 15.725 26.620 17.095 ;
      RECT 27.770 15.425 28.070 15.725 ;
      RECT 27.840 15.725 28.000 17.095 ;
      RECT 29.150 15.425 29.450 15.725 ;
      RECT 29.220 15.725 29.380 17.095 ;
      RECT 30.530 15.425 30.830 15.725 ;
      RECT 30.600 15.725 30.760 17.095 ;
      RECT 31.910 15.425 32.210 15.725 ;
      RECT 31.980 15.725 32.140 17.095 ;
      RECT 32.630 15.425 32.930 15.725 ;
      RECT 32.700 15.725 32.860 17.095 ;
      RECT 34.010 15.425 34.310 15.725 ;
      RECT 34.080 15.725 34.240 17.095 ;
      RECT 35.390 15.425 35.690 15.725 ;
      RECT 35.460 15.725 35.620 17.095 ;
      RECT 36.770 15.425 37.070 15.725 ;
      RECT 36.840 15.725 37.000 17.095 ;
      RECT 38.150 15.425 38.450 15.725 ;
      RECT 38.220 15.725 38.380 17.095 ;
      RECT 38.870 15.425 39.170 15.725 ;
      RECT 38.940 15.725 39.100 17.095 ;
      RECT 40.250 15.425 40.550 15.725 ;
      RECT 40.320 15.725 40.480 17.095 ;
      RECT 41.630 15.425 41.930 15.725 ;
      RECT 41.700 15.725 41.860 17.095 ;
      RECT 43.010 15.425 43.310 15.725 ;
      RECT 43.080 15.725 43.240 17.095 ;
      RECT 44.390 15.425 44.690 15.725 ;
      RECT 44.460 15.725 44.620 17.095 ;
      RECT 22.910 17.285 23.210 17.585 ;
      RECT 29.150 17.285 29.450 17.585 ;
      RECT 35.390 17.285 35.690 17.585 ;
      RECT 41.630 17.285 41.930 17.585 ;
      RECT 18.050 15.425 18.350 15.725 ;
      RECT 18.120 15.725 18.280 17.095 ;
      RECT 19.430 15.425 19.730 15.725 ;
      RECT 19.500 15.725 19.660 17.095 ;
      RECT 20.150 15.425 20.450 15.725 ;
      RECT 20.220 15.725 20.380 17.095 ;
      RECT 21.530 15.425 21.830 15.725 ;
      RECT 21.600 15.725 21.760 17.095 ;
      RECT 7.670 15.425 7.970 15.725 ;
      RECT 7.740 15.725 7.900 17.095 ;
      RECT 9.050 15.425 9.350 15.725 ;
      RECT 9.120 15.725 9.280 17.095 ;
      RECT 10.430 15.425 10.730 15.725 ;
      RECT 10.500 15.725 10.660 17.095 ;
      RECT 11.810 15.425 12.110 15.725 ;
      RECT 11.880 15.725 12.040 17.095 ;
      RECT 13.190 15.425 13.490 15.725 ;
      RECT 13.260 15.725 13.420 17.095 ;
      RECT 13.910 15.425 14.210 15.725 ;
      RECT 13.980 15.725 14.140 17.095 ;
      RECT 4.190 17.285 4.490 17.585 ;
      RECT 10.430 17.285 10.730 17.585 ;
      RECT 16.670 17.285 16.970 17.585 ;
      RECT 15.290 15.425 15.590 15.725 ;
      RECT 15.360 15.725 15.520 17.095 ;
      RECT 16.670 15.425 16.970 15.725 ;
      RECT 16.740 15.725 16.900 17.095 ;
      RECT 1.430 15.425 1.730 15.725 ;
      RECT 1.500 15.725 1.660 17.095 ;
      RECT 2.810 15.425 3.110 15.725 ;
      RECT 2.880 15.725 3.040 17.095 ;
      RECT 4.190 15.425 4.490 15.725 ;
      RECT 4.260 15.725 4.420 17.095 ;
      RECT 5.570 15.425 5.870 15.725 ;
      RECT 5.640 15.725 5.800 17.095 ;
      RECT 6.950 15.425 7.250 15.725 ;
      RECT 7.020 15.725 7.180 17.095 ;
      RECT 11.670 4.310 11.970 4.610 ;
      RECT 11.740 4.610 11.900 9.645 ;
      RECT 14.050 4.310 14.350 4.610 ;
      RECT 14.120 4.610 14.280 9.645 ;
      RECT 16.430 4.310 16.730 4.610 ;
      RECT 16.500 4.610 16.660 9.645 ;
      RECT 18.810 4.310 19.110 4.610 ;
      RECT 18.880 4.610 19.040 9.645 ;
      RECT 21.190 4.310 21.490 4.610 ;
      RECT 21.260 4.610 21.420 9.645 ;
      RECT 21.910 4.310 22.210 4.610 ;
      RECT 21.980 4.610 22.140 9.645 ;
      RECT 6.190 9.835 6.490 10.135 ;
      RECT 16.430 9.835 16.730 10.135 ;
      RECT 1.430 4.310 1.730 4.610 ;
      RECT 1.500 4.610 1.660 9.645 ;
      RECT 3.810 4.310 4.110 4.610 ;
      RECT 3.880 4.610 4.040 9.645 ;
      RECT 6.190 4.310 6.490 4.610 ;
      RECT 6.260 4.610 6.420 9.645 ;
      RECT 8.570 4.310 8.870 4.610 ;
      RECT 8.640 4.610 8.800 9.645 ;
      RECT 10.950 4.310 11.250 4.610 ;
      RECT 11.020 4.610 11.180 9.645 ;
      RECT 36.910 4.310 37.210 4.610 ;
      RECT 36.980 4.610 37.140 9.645 ;
      RECT 39.290 4.310 39.590 4.610 ;
      RECT 39.360 4.610 39.520 9.645 ;
      RECT 41.670 4.310 41.970 4.610 ;
      RECT 41.740 4.610 41.900 9.645 ;
      RECT 42.390 4.310 42.690 4.610 ;
      RECT 42.460 4.610 42.620 9.645 ;
      RECT 24.290 4.310 24.590 4.610 ;
      RECT 24.360 4.610 24.520 9.645 ;
      RECT 26.670 9.835 26.970 10.135 ;
      RECT 36.910 9.835 37.210 10.135 ;
      RECT 26.670 4.310 26.970 4.610 ;
      RECT 26.740 4.610 26.900 9.645 ;
      RECT 29.050 4.310 29.350 4.610 ;
      RECT 29.120 4.610 29.280 9.645 ;
      RECT 31.430 4.310 31.730 4.610 ;
      RECT 31.500 4.610 31.660 9.645 ;
      RECT 32.150 4.310 32.450 4.610 ;
      RECT 32.220 4.610 32.380 9.645 ;
      RECT 34.530 4.310 34.830 4.610 ;
      RECT 34.600 4.610 34.760 9.645 ;
      RECT 88.830 0.630 89.430 20.595 ;
      RECT 65.250 4.310 65.550 4.610 ;
      RECT 65.320 4.610 65.480 9.645 ;
      RECT 67.630 4.310 67.930 4.610 ;
      RECT 67.700 4.610 67.860 9.645 ;
      RECT 70.010 4.310 70.310 4.610 ;
      RECT 70.080 4.610 70.240 9.645 ;
      RECT 72.390 4.310 72.690 4.610 ;
      RECT 72.460 4.610 72.620 9.645 ;
      RECT 73.110 4.310 73.410 4.610 ;
      RECT 73.180 4.610 73.340 9.645 ;
      RECT 75.490 4.310 75.790 4.610 ;
      RECT 75.560 4.610 75.720 9.645 ;
      RECT 45.110 15.425 45.410 15.725 ;
      RECT 45.180 15.725 45.340 17.095 ;
      RECT 46.490 15.425 46.790 15.725 ;
      RECT 46.560 15.725 46.720 17.095 ;
      RECT 47.870 15.425 48.170 15.725 ;
      RECT 47.940 15.725 48.100 17.095 ;
      RECT 49.250 15.425 49.550 15.725 ;
      RECT 49.320 15.725 49.480 17.095 ;
      RECT 50.630 15.425 50.930 15.725 ;
      RECT 50.700 15.725 50.860 17.095 ;
      RECT 77.870 4.310 78.170 4.610 ;
      RECT 77.940 4.610 78.100 9.645 ;
      RECT 80.250 4.310 80.550 4.610 ;
      RECT 80.320 4.610 80.480 9.645 ;
      RECT 82.630 4.310 82.930 4.610 ;
      RECT 82.700 4.610 82.860 9.645 ;
      RECT 44.770 4.310 45.070 4.610 ;
      RECT 44.840 4.610 45.000 9.645 ;
      RECT 47.150 4.310 47.450 4.610 ;
      RECT 47.220 4.610 47.380 9.645 ;
      RECT 49.530 4.310 49.830 4.610 ;
      RECT 49.600 4.610 49.760 9.645 ;
      RECT 51.910 4.310 52.210 4.610 ;
      RECT 51.980 4.610 52.140 9.645 ;
      RECT 47.870 17.285 48.170 17.585 ;
      RECT 47.150 9.835 47.450 10.135 ;
      RECT 57.390 9.835 57.690 10.135 ;
      RECT 67.630 9.835 67.930 10.135 ;
      RECT 77.870 9.835 78.170 10.135 ;
      RECT 52.630 4.310 52.930 4.610 ;
      RECT 52.700 4.610 52.860 9.645 ;
      RECT 55.010 4.310 55.310 4.610 ;
      RECT 55.080 4.610 55.240 9.645 ;
      RECT 57.390 4.310 57.690 4.610 ;
      RECT 57.460 4.610 57.620 9.645 ;
      RECT 59.770 4.310 60.070 4.610 ;
      RECT 59.840 4.610 60.000 9.645 ;
      RECT 62.150 4.310 62.450 4.610 ;
      RECT 62.220 4.610 62.380 9.645 ;
      RECT 62.870 4.310 63.170 4.610 ;
      RECT 62.940 4.610 63.100 9.645 ;
    LAYER Metal2 ;
      RECT 41.670 23.745 41.970 24.975 ;
      RECT 42.390 23.745 42.690 24.975 ;
      RECT 44.770 22.545 45.070 24.975 ;
      RECT 47.150 23.745 47.450 24.975 ;
      RECT 49.530 22.545 49.830 24.975 ;
      RECT 51.910 23.745 52.210 24.975 ;
      RECT 52.630 23.745 52.930 24.975 ;
      RECT 55.010 23.145 55.310 24.975 ;
      RECT 57.390 23.745 57.690 24.975 ;
      RECT 59.770 23.145 60.070 24.975 ;
      RECT 62.150 23.745 62.450 24.975 ;
      RECT 62.870 23.745 63.170 24.975 ;
      RECT 65.250 22.545 65.550 24.975 ;
      RECT 67.630 23.745 67.930 24.975 ;
      RECT 70.010 22.545 70.310 24.975 ;
      RECT 72.390 23.745 72.690 24.975 ;
      RECT 73.110 21.945 73.410 24.975 ;
      RECT 75.490 21.945 75.790 24.975 ;
      RECT 77.870 21.945 78.170 24.975 ;
      RECT 80.250 21.945 80.550 24.975 ;
      RECT 82.630 21.945 82.930 24.975 ;
      RECT 77.870 30.200 78.170 31.260 ;
      RECT 47.150 30.200 47.450 31.860 ;
      RECT 57.390 30.200 57.690 31.860 ;
      RECT 67.630 30.200 67.930 31.860 ;
      RECT 41.630 34.260 41.930 36.090 ;
      RECT 43.010 33.060 43.310 36.090 ;
      RECT 44.390 34.260 44.690 36.090 ;
      RECT 45.110 32.460 45.410 36.090 ;
      RECT 46.490 32.460 46.790 36.090 ;
      RECT 47.870 32.460 48.170 36.090 ;
      RECT 49.250 32.460 49.550 36.090 ;
      RECT 50.630 32.460 50.930 36.090 ;
      RECT 47.870 37.650 48.170 38.710 ;
      RECT 41.630 37.650 41.930 39.310 ;
      RECT 31.430 23.745 31.730 24.975 ;
      RECT 32.150 23.745 32.450 24.975 ;
      RECT 34.530 23.145 34.830 24.975 ;
      RECT 36.910 23.745 37.210 24.975 ;
      RECT 39.290 23.145 39.590 24.975 ;
      RECT 0.140 21.905 0.520 22.285 ;
      RECT 6.190 30.200 6.490 31.260 ;
      RECT 1.430 21.945 1.730 24.975 ;
      RECT 0.140 30.920 0.520 31.300 ;
      RECT 16.430 30.200 16.730 31.860 ;
      RECT 26.670 30.200 26.970 31.860 ;
      RECT 36.910 30.200 37.210 31.860 ;
      RECT 3.810 21.945 4.110 24.975 ;
      RECT 6.190 21.945 6.490 24.975 ;
      RECT 8.570 21.945 8.870 24.975 ;
      RECT 0.140 32.420 0.520 32.800 ;
      RECT 1.430 32.460 1.730 36.090 ;
      RECT 2.810 32.460 3.110 36.090 ;
      RECT 4.190 32.460 4.490 36.090 ;
      RECT 5.570 32.460 5.870 36.090 ;
      RECT 6.950 32.460 7.250 36.090 ;
      RECT 7.670 34.860 7.970 36.090 ;
      RECT 9.050 33.660 9.350 36.090 ;
      RECT 10.430 34.860 10.730 36.090 ;
      RECT 11.810 33.660 12.110 36.090 ;
      RECT 13.190 34.860 13.490 36.090 ;
      RECT 13.910 34.260 14.210 36.090 ;
      RECT 15.290 33.060 15.590 36.090 ;
      RECT 16.670 34.260 16.970 36.090 ;
      RECT 18.050 33.060 18.350 36.090 ;
      RECT 19.430 34.260 19.730 36.090 ;
      RECT 20.150 34.860 20.450 36.090 ;
      RECT 21.530 33.660 21.830 36.090 ;
      RECT 22.910 34.860 23.210 36.090 ;
      RECT 24.290 33.660 24.590 36.090 ;
      RECT 25.670 34.860 25.970 36.090 ;
      RECT 26.390 34.260 26.690 36.090 ;
      RECT 27.770 33.060 28.070 36.090 ;
      RECT 29.150 34.260 29.450 36.090 ;
      RECT 30.530 33.060 30.830 36.090 ;
      RECT 31.910 34.260 32.210 36.090 ;
      RECT 32.630 34.860 32.930 36.090 ;
      RECT 34.010 33.660 34.310 36.090 ;
      RECT 35.390 34.860 35.690 36.090 ;
      RECT 36.770 33.660 37.070 36.090 ;
      RECT 38.150 34.860 38.450 36.090 ;
      RECT 38.870 34.260 39.170 36.090 ;
      RECT 40.250 33.060 40.550 36.090 ;
      RECT 10.950 21.945 11.250 24.975 ;
      RECT 11.670 23.745 11.970 24.975 ;
      RECT 14.050 23.145 14.350 24.975 ;
      RECT 16.430 23.745 16.730 24.975 ;
      RECT 18.810 23.145 19.110 24.975 ;
      RECT 21.190 23.745 21.490 24.975 ;
      RECT 21.910 23.745 22.210 24.975 ;
      RECT 24.290 22.545 24.590 24.975 ;
      RECT 4.190 37.650 4.490 38.710 ;
      RECT 26.670 23.745 26.970 24.975 ;
      RECT 0.140 38.370 0.520 38.750 ;
      RECT 16.670 37.650 16.970 39.310 ;
      RECT 29.150 37.650 29.450 39.310 ;
      RECT 29.050 22.545 29.350 24.975 ;
      RECT 10.430 37.650 10.730 39.910 ;
      RECT 22.910 37.650 23.210 39.910 ;
      RECT 35.390 37.650 35.690 39.910 ;
      RECT 13.190 13.895 13.490 15.725 ;
      RECT 13.910 14.495 14.210 15.725 ;
      RECT 15.290 13.295 15.590 15.725 ;
      RECT 16.670 14.495 16.970 15.725 ;
      RECT 18.050 13.295 18.350 15.725 ;
      RECT 19.430 14.495 19.730 15.725 ;
      RECT 20.150 13.895 20.450 15.725 ;
      RECT 21.530 12.695 21.830 15.725 ;
      RECT 22.910 13.895 23.210 15.725 ;
      RECT 24.290 12.695 24.590 15.725 ;
      RECT 25.670 13.895 25.970 15.725 ;
      RECT 26.390 14.495 26.690 15.725 ;
      RECT 27.770 13.295 28.070 15.725 ;
      RECT 29.150 14.495 29.450 15.725 ;
      RECT 30.530 13.295 30.830 15.725 ;
      RECT 31.910 14.495 32.210 15.725 ;
      RECT 32.630 13.895 32.930 15.725 ;
      RECT 34.010 12.695 34.310 15.725 ;
      RECT 35.390 13.895 35.690 15.725 ;
      RECT 36.770 12.695 37.070 15.725 ;
      RECT 38.150 13.895 38.450 15.725 ;
      RECT 38.870 14.495 39.170 15.725 ;
      RECT 40.250 13.295 40.550 15.725 ;
      RECT 4.190 17.285 4.490 18.345 ;
      RECT 0.140 18.005 0.520 18.385 ;
      RECT 10.430 17.285 10.730 18.945 ;
      RECT 22.910 17.285 23.210 18.945 ;
      RECT 35.390 17.285 35.690 18.945 ;
      RECT 16.670 17.285 16.970 19.545 ;
      RECT 29.150 17.285 29.450 19.545 ;
      RECT 0.140 1.540 0.520 1.920 ;
      RECT 1.430 1.580 1.730 4.610 ;
      RECT 3.810 1.580 4.110 4.610 ;
      RECT 6.190 1.580 6.490 4.610 ;
      RECT 8.570 1.580 8.870 4.610 ;
      RECT 10.950 1.580 11.250 4.610 ;
      RECT 11.670 3.380 11.970 4.610 ;
      RECT 14.050 2.180 14.350 4.610 ;
      RECT 16.430 3.380 16.730 4.610 ;
      RECT 18.810 2.180 19.110 4.610 ;
      RECT 21.190 3.380 21.490 4.610 ;
      RECT 21.910 3.380 22.210 4.610 ;
      RECT 24.290 2.780 24.590 4.610 ;
      RECT 26.670 3.380 26.970 4.610 ;
      RECT 29.050 2.780 29.350 4.610 ;
      RECT 31.430 3.380 31.730 4.610 ;
      RECT 32.150 3.380 32.450 4.610 ;
      RECT 34.530 2.180 34.830 4.610 ;
      RECT 36.910 3.380 37.210 4.610 ;
      RECT 39.290 2.180 39.590 4.610 ;
      RECT 6.190 9.835 6.490 10.895 ;
      RECT 0.140 10.555 0.520 10.935 ;
      RECT 16.430 9.835 16.730 11.495 ;
      RECT 26.670 9.835 26.970 11.495 ;
      RECT 36.910 9.835 37.210 11.495 ;
      RECT 0.140 12.055 0.520 12.435 ;
      RECT 1.430 12.095 1.730 15.725 ;
      RECT 2.810 12.095 3.110 15.725 ;
      RECT 4.190 12.095 4.490 15.725 ;
      RECT 5.570 12.095 5.870 15.725 ;
      RECT 6.950 12.095 7.250 15.725 ;
      RECT 7.670 13.895 7.970 15.725 ;
      RECT 9.050 12.695 9.350 15.725 ;
      RECT 10.430 13.895 10.730 15.725 ;
      RECT 11.810 12.695 12.110 15.725 ;
      RECT 73.110 1.580 73.410 4.610 ;
      RECT 75.490 1.580 75.790 4.610 ;
      RECT 77.870 1.580 78.170 4.610 ;
      RECT 80.250 1.580 80.550 4.610 ;
      RECT 41.630 17.285 41.930 19.545 ;
      RECT 82.630 1.580 82.930 4.610 ;
      RECT 41.670 3.380 41.970 4.610 ;
      RECT 77.870 9.835 78.170 10.895 ;
      RECT 42.390 3.380 42.690 4.610 ;
      RECT 44.770 2.780 45.070 4.610 ;
      RECT 47.150 3.380 47.450 4.610 ;
      RECT 49.530 2.780 49.830 4.610 ;
      RECT 47.150 9.835 47.450 11.495 ;
      RECT 57.390 9.835 57.690 11.495 ;
      RECT 67.630 9.835 67.930 11.495 ;
      RECT 51.910 3.380 52.210 4.610 ;
      RECT 52.630 3.380 52.930 4.610 ;
      RECT 55.010 2.180 55.310 4.610 ;
      RECT 57.390 3.380 57.690 4.610 ;
      RECT 59.770 2.180 60.070 4.610 ;
      RECT 62.150 3.380 62.450 4.610 ;
      RECT 62.870 3.380 63.170 4.610 ;
      RECT 65.250 2.780 65.550 4.610 ;
      RECT 41.630 14.495 41.930 15.725 ;
      RECT 43.010 13.295 43.310 15.725 ;
      RECT 44.390 14.495 44.690 15.725 ;
      RECT 45.110 12.095 45.410 15.725 ;
      RECT 46.490 12.095 46.790 15.725 ;
      RECT 47.870 12.095 48.170 15.725 ;
      RECT 49.250 12.095 49.550 15.725 ;
      RECT 50.630 12.095 50.930 15.725 ;
      RECT 67.630 3.380 67.930 4.610 ;
      RECT 47.870 17.285 48.170 18.345 ;
      RECT 70.010 2.780 70.310 4.610 ;
      RECT 72.390 3.380 72.690 4.610 ;
    LAYER Metal3 ;
      RECT 0.140 1.540 0.520 1.580 ;
      RECT 0.140 1.580 82.930 1.880 ;
      RECT 0.140 1.880 0.520 1.920 ;
      RECT 86.340 2.140 86.720 2.180 ;
      RECT 86.680 2.180 86.720 2.480 ;
      RECT 86.340 2.480 86.720 2.520 ;
      RECT 86.940 2.740 87.320 2.780 ;
      RECT 87.280 2.780 87.320 3.080 ;
      RECT 86.940 3.080 87.320 3.120 ;
      RECT 87.540 3.340 87.920 3.380 ;
      RECT 87.880 3.380 87.920 3.680 ;
      RECT 87.540 3.680 87.920 3.720 ;
      RECT 0.140 10.555 0.520 10.595 ;
      RECT 0.140 10.595 78.170 10.895 ;
      RECT 0.140 10.895 0.520 10.935 ;
      RECT 84.540 11.155 84.920 11.195 ;
      RECT 84.880 11.195 84.920 11.495 ;
      RECT 84.540 11.495 84.920 11.535 ;
      RECT 0.140 12.055 0.520 12.095 ;
      RECT 0.140 12.095 50.930 12.395 ;
      RECT 0.140 12.395 0.520 12.435 ;
      RECT 83.340 12.655 83.720 12.695 ;
      RECT 83.680 12.695 83.720 12.995 ;
      RECT 83.340 12.995 83.720 13.035 ;
      RECT 83.940 13.255 84.320 13.295 ;
      RECT 84.280 13.295 84.320 13.595 ;
      RECT 83.940 13.595 84.320 13.635 ;
      RECT 86.340 13.855 86.720 13.895 ;
      RECT 7.670 13.895 86.720 14.195 ;
      RECT 86.340 14.195 86.720 14.235 ;
      RECT 86.940 14.455 87.320 14.495 ;
      RECT 13.910 14.495 87.320 14.795 ;
      RECT 86.940 14.795 87.320 14.835 ;
      RECT 0.140 18.005 0.520 18.045 ;
      RECT 0.140 18.045 48.170 18.345 ;
      RECT 0.140 18.345 0.520 18.385 ;
      RECT 85.140 18.605 85.520 18.645 ;
      RECT 85.480 18.645 85.520 18.945 ;
      RECT 85.140 18.945 85.520 18.985 ;
      RECT 85.740 19.205 86.120 19.245 ;
      RECT 86.080 19.245 86.120 19.545 ;
      RECT 85.740 19.545 86.120 19.585 ;
      RECT 0.140 21.905 0.520 21.945 ;
      RECT 0.140 21.945 82.930 22.245 ;
      RECT 0.140 22.245 0.520 22.285 ;
      RECT 86.340 22.505 86.720 22.545 ;
      RECT 24.290 22.545 86.720 22.845 ;
      RECT 86.340 22.845 86.720 22.885 ;
      RECT 86.940 23.105 87.320 23.145 ;
      RECT 14.050 23.145 87.320 23.445 ;
      RECT 86.940 23.445 87.320 23.485 ;
      RECT 87.540 23.705 87.920 23.745 ;
      RECT 11.670 23.745 87.920 24.045 ;
      RECT 87.540 24.045 87.920 24.085 ;
      RECT 0.140 30.920 0.520 30.960 ;
      RECT 0.140 30.960 78.170 31.260 ;
      RECT 0.140 31.260 0.520 31.300 ;
      RECT 84.540 31.520 84.920 31.560 ;
      RECT 16.430 31.560 84.920 31.860 ;
      RECT 84.540 31.860 84.920 31.900 ;
      RECT 0.140 32.420 0.520 32.460 ;
      RECT 0.140 32.460 50.930 32.760 ;
      RECT 0.140 32.760 0.520 32.800 ;
      RECT 83.340 33.020 83.720 33.060 ;
      RECT 15.290 33.060 83.720 33.360 ;
      RECT 83.340 33.360 83.720 33.400 ;
      RECT 83.940 33.620 84.320 33.660 ;
      RECT 9.050 33.660 84.320 33.960 ;
      RECT 83.940 33.960 84.320 34.000 ;
      RECT 86.340 34.220 86.720 34.260 ;
      RECT 13.910 34.260 86.720 34.560 ;
      RECT 86.340 34.560 86.720 34.600 ;
      RECT 86.940 34.820 87.320 34.860 ;
      RECT 7.670 34.860 87.320 35.160 ;
      RECT 86.940 35.160 87.320 35.200 ;
      RECT 0.140 38.370 0.520 38.410 ;
      RECT 0.140 38.410 48.170 38.710 ;
      RECT 0.140 38.710 0.520 38.750 ;
      RECT 85.140 38.970 85.520 39.010 ;
      RECT 16.670 39.010 85.520 39.310 ;
      RECT 85.140 39.310 85.520 39.350 ;
      RECT 85.740 39.570 86.120 39.610 ;
      RECT 10.430 39.610 86.120 39.910 ;
      RECT 85.740 39.910 86.120 39.950 ;
    LAYER Metal4 ;
      RECT 87.540 3.340 87.920 3.720 ;
      RECT 87.580 3.720 87.880 23.705 ;
      RECT 87.540 23.705 87.920 24.085 ;
      RECT 84.540 11.155 84.920 11.535 ;
      RECT 84.580 11.535 84.880 31.520 ;
      RECT 84.540 31.520 84.920 31.900 ;
      RECT 83.340 12.655 83.720 13.035 ;
      RECT 83.380 13.035 83.680 33.020 ;
      RECT 83.340 33.020 83.720 33.400 ;
      RECT 83.940 13.255 84.320 13.635 ;
      RECT 83.980 13.635 84.280 33.620 ;
      RECT 83.940 33.620 84.320 34.000 ;
      RECT 86.340 2.140 86.720 2.520 ;
      RECT 86.380 2.520 86.680 13.855 ;
      RECT 86.340 13.855 86.720 14.235 ;
      RECT 86.380 14.235 86.680 22.505 ;
      RECT 86.340 22.505 86.720 22.885 ;
      RECT 86.380 22.885 86.680 34.220 ;
      RECT 86.340 34.220 86.720 34.600 ;
      RECT 86.940 2.740 87.320 3.120 ;
      RECT 86.980 3.120 87.280 14.455 ;
      RECT 86.940 14.455 87.320 14.835 ;
      RECT 86.980 14.835 87.280 23.105 ;
      RECT 86.940 23.105 87.320 23.485 ;
      RECT 86.980 23.485 87.280 34.820 ;
      RECT 86.940 34.820 87.320 35.200 ;
      RECT 85.140 18.605 85.520 18.985 ;
      RECT 85.180 18.985 85.480 38.970 ;
      RECT 85.140 38.970 85.520 39.350 ;
      RECT 85.740 19.205 86.120 19.585 ;
      RECT 85.780 19.585 86.080 39.570 ;
      RECT 85.740 39.570 86.120 39.950 ;
  END
END cascode_mirror_n_w5p335_l2_wc1p67_lc1_r3_3_taps_split_u4_rp2

END LIBRARY
