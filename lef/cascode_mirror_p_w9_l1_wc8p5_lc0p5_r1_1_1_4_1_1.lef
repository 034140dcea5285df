# Written by matchcells (matchcells); rebuild with make views, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cascode_mirror_p_w9_l1_wc8p5_lc0p5_r1_1_1_4_1_1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cascode_mirror_p_w9_l1_wc8p5_lc0p5_r1_1_1_4_1_1 0 0 ;
  SIZE 76.360 BY 38.940 ;
  SYMMETRY X Y ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.500 17.470 65.960 17.770 ;
    END
  END G
  PIN GC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.000 36.550 47.460 36.850 ;
    END
  END GC
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.120 5.990 67.340 6.290 ;
    END
  END S
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.480 18.970 44.980 19.270 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.960 19.570 42.500 19.870 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.920 20.170 37.540 20.470 ;
    END
  END D2
  PIN D3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.000 20.770 47.460 21.070 ;
    END
  END D3
  PIN D4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 17.400 21.370 35.060 21.670 ;
    END
  END D4
  PIN D5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 22.360 21.970 30.100 22.270 ;
    END
  END D5
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.240 76.120 0.840 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT 38.120 26.500 38.420 26.800 ;
      RECT 0.240 0.840 0.840 38.100 ;
      RECT 75.520 0.840 76.120 38.100 ;
      RECT 0.240 38.100 76.120 38.700 ;
      RECT 38.190 26.800 38.350 35.000 ;
      RECT 39.720 26.500 40.020 26.800 ;
      RECT 39.790 26.800 39.950 35.000 ;
      RECT 40.600 26.500 40.900 26.800 ;
      RECT 40.670 26.800 40.830 35.000 ;
      RECT 41.320 26.500 41.620 26.800 ;
      RECT 41.390 26.800 41.550 35.000 ;
      RECT 42.200 26.500 42.500 26.800 ;
      RECT 42.270 26.800 42.430 35.000 ;
      RECT 43.080 26.500 43.380 26.800 ;
      RECT 43.150 26.800 43.310 35.000 ;
      RECT 43.800 26.500 44.100 26.800 ;
      RECT 43.870 26.800 44.030 35.000 ;
      RECT 44.680 26.500 44.980 26.800 ;
      RECT 44.750 26.800 44.910 35.000 ;
      RECT 45.560 26.500 45.860 26.800 ;
      RECT 45.630 26.800 45.790 35.000 ;
      RECT 46.280 26.500 46.580 26.800 ;
      RECT 46.350 26.800 46.510 35.000 ;
      RECT 47.160 26.500 47.460 26.800 ;
      RECT 47.230 26.800 47.390 35.000 ;
      RECT 48.040 26.500 48.340 26.800 ;
      RECT 48.110 26.800 48.270 35.000 ;
      RECT 48.760 26.500 49.060 26.800 ;
      RECT 48.830 26.800 48.990 35.000 ;
      RECT 49.640 26.500 49.940 26.800 ;
      RECT 49.710 26.800 49.870 35.000 ;
      RECT 50.520 26.500 50.820 26.800 ;
      RECT 50.590 26.800 50.750 35.000 ;
      RECT 39.720 35.190 40.020 35.490 ;
      RECT 42.200 35.190 42.500 35.490 ;
      RECT 44.680 35.190 44.980 35.490 ;
      RECT 47.160 35.190 47.460 35.490 ;
      RECT 49.640 35.190 49.940 35.490 ;
      RECT 38.840 26.500 39.140 26.800 ;
      RECT 38.910 26.800 39.070 35.000 ;
      RECT 19.950 26.800 20.110 35.000 ;
      RECT 20.830 26.800 20.990 35.000 ;
      RECT 21.550 26.800 21.710 35.000 ;
      RECT 22.430 26.800 22.590 35.000 ;
      RECT 23.310 26.800 23.470 35.000 ;
      RECT 24.030 26.800 24.190 35.000 ;
      RECT 24.910 26.800 25.070 35.000 ;
      RECT 25.790 26.800 25.950 35.000 ;
      RECT 26.510 26.800 26.670 35.000 ;
      RECT 27.390 26.800 27.550 35.000 ;
      RECT 28.270 26.800 28.430 35.000 ;
      RECT 28.990 26.800 29.150 35.000 ;
      RECT 29.870 26.800 30.030 35.000 ;
      RECT 30.750 26.800 30.910 35.000 ;
      RECT 31.470 26.800 31.630 35.000 ;
      RECT 32.350 26.800 32.510 35.000 ;
      RECT 33.230 26.800 33.390 35.000 ;
      RECT 33.950 26.800 34.110 35.000 ;
      RECT 34.830 26.800 34.990 35.000 ;
      RECT 35.710 26.800 35.870 35.000 ;
      RECT 36.430 26.800 36.590 35.000 ;
      RECT 37.310 26.800 37.470 35.000 ;
      RECT 1.710 26.800 1.870 35.000 ;
      RECT 2.590 26.800 2.750 35.000 ;
      RECT 3.470 26.800 3.630 35.000 ;
      RECT 4.190 26.800 4.350 35.000 ;
      RECT 5.070 26.800 5.230 35.000 ;
      RECT 5.950 26.800 6.110 35.000 ;
      RECT 6.670 26.800 6.830 35.000 ;
      RECT 7.550 26.800 7.710 35.000 ;
      RECT 8.430 26.800 8.590 35.000 ;
      RECT 9.150 26.800 9.310 35.000 ;
      RECT 10.030 26.800 10.190 35.000 ;
      RECT 10.910 26.800 11.070 35.000 ;
      RECT 11.630 26.800 11.790 35.000 ;
      RECT 12.510 26.800 12.670 35.000 ;
      RECT 13.390 26.800 13.550 35.000 ;
      RECT 14.110 26.800 14.270 35.000 ;
      RECT 14.990 26.800 15.150 35.000 ;
      RECT 15.870 26.800 16.030 35.000 ;
      RECT 16.590 26.800 16.750 35.000 ;
      RECT 17.470 26.800 17.630 35.000 ;
      RECT 18.350 26.800 18.510 35.000 ;
      RECT 19.000 26.500 19.300 26.800 ;
      RECT 19.070 26.800 19.230 35.000 ;
      RECT 37.240 35.190 37.540 35.490 ;
      RECT 19.880 35.190 20.180 35.490 ;
      RECT 22.360 35.190 22.660 35.490 ;
      RECT 24.840 35.190 25.140 35.490 ;
      RECT 27.320 35.190 27.620 35.490 ;
      RECT 29.800 35.190 30.100 35.490 ;
      RECT 32.280 35.190 32.580 35.490 ;
      RECT 34.760 35.190 35.060 35.490 ;
      RECT 5.000 35.190 5.300 35.490 ;
      RECT 7.480 35.190 7.780 35.490 ;
      RECT 9.960 35.190 10.260 35.490 ;
      RECT 12.440 35.190 12.740 35.490 ;
      RECT 14.920 35.190 15.220 35.490 ;
      RECT 17.400 35.190 17.700 35.490 ;
      RECT 2.520 35.190 2.820 35.490 ;
      RECT 10.840 26.500 11.140 26.800 ;
      RECT 2.520 26.500 2.820 26.800 ;
      RECT 11.560 26.500 11.860 26.800 ;
      RECT 6.600 26.500 6.900 26.800 ;
      RECT 12.440 26.500 12.740 26.800 ;
      RECT 4.120 26.500 4.420 26.800 ;
      RECT 13.320 26.500 13.620 26.800 ;
      RECT 7.480 26.500 7.780 26.800 ;
      RECT 14.040 26.500 14.340 26.800 ;
      RECT 14.920 26.500 15.220 26.800 ;
      RECT 1.640 26.500 1.940 26.800 ;
      RECT 15.800 26.500 16.100 26.800 ;
      RECT 8.360 26.500 8.660 26.800 ;
      RECT 16.520 26.500 16.820 26.800 ;
      RECT 5.000 26.500 5.300 26.800 ;
      RECT 17.400 26.500 17.700 26.800 ;
      RECT 9.080 26.500 9.380 26.800 ;
      RECT 18.280 26.500 18.580 26.800 ;
      RECT 3.400 26.500 3.700 26.800 ;
      RECT 9.960 26.500 10.260 26.800 ;
      RECT 5.880 26.500 6.180 26.800 ;
      RECT 27.320 26.500 27.620 26.800 ;
      RECT 35.640 26.500 35.940 26.800 ;
      RECT 21.480 26.500 21.780 26.800 ;
      RECT 36.360 26.500 36.660 26.800 ;
      RECT 28.200 26.500 28.500 26.800 ;
      RECT 37.240 26.500 37.540 26.800 ;
      RECT 23.960 26.500 24.260 26.800 ;
      RECT 28.920 26.500 29.220 26.800 ;
      RECT 20.760 26.500 21.060 26.800 ;
      RECT 29.800 26.500 30.100 26.800 ;
      RECT 24.840 26.500 25.140 26.800 ;
      RECT 30.680 26.500 30.980 26.800 ;
      RECT 22.360 26.500 22.660 26.800 ;
      RECT 31.400 26.500 31.700 26.800 ;
      RECT 25.720 26.500 26.020 26.800 ;
      RECT 32.280 26.500 32.580 26.800 ;
      RECT 19.880 26.500 20.180 26.800 ;
      RECT 33.160 26.500 33.460 26.800 ;
      RECT 26.440 26.500 26.740 26.800 ;
      RECT 33.880 26.500 34.180 26.800 ;
      RECT 23.240 26.500 23.540 26.800 ;
      RECT 34.760 26.500 35.060 26.800 ;
      RECT 23.900 16.110 24.200 16.410 ;
      RECT 27.380 16.110 27.680 16.410 ;
      RECT 30.860 16.110 31.160 16.410 ;
      RECT 34.340 16.110 34.640 16.410 ;
      RECT 37.820 16.110 38.120 16.410 ;
      RECT 1.640 6.920 1.940 7.220 ;
      RECT 1.710 7.220 1.870 15.920 ;
      RECT 3.020 6.920 3.320 7.220 ;
      RECT 3.090 7.220 3.250 15.920 ;
      RECT 4.400 6.920 4.700 7.220 ;
      RECT 4.470 7.220 4.630 15.920 ;
      RECT 5.120 6.920 5.420 7.220 ;
      RECT 5.190 7.220 5.350 15.920 ;
      RECT 6.500 6.920 6.800 7.220 ;
      RECT 6.570 7.220 6.730 15.920 ;
      RECT 7.880 6.920 8.180 7.220 ;
      RECT 7.950 7.220 8.110 15.920 ;
      RECT 8.600 6.920 8.900 7.220 ;
      RECT 8.670 7.220 8.830 15.920 ;
      RECT 9.980 6.920 10.280 7.220 ;
      RECT 10.050 7.220 10.210 15.920 ;
      RECT 11.360 6.920 11.660 7.220 ;
      RECT 11.430 7.220 11.590 15.920 ;
      RECT 12.080 6.920 12.380 7.220 ;
      RECT 12.150 7.220 12.310 15.920 ;
      RECT 13.460 6.920 13.760 7.220 ;
      RECT 13.530 7.220 13.690 15.920 ;
      RECT 14.840 6.920 15.140 7.220 ;
      RECT 14.910 7.220 15.070 15.920 ;
      RECT 15.560 6.920 15.860 7.220 ;
      RECT 15.630 7.220 15.790 15.920 ;
      RECT 16.940 6.920 17.240 7.220 ;
      RECT 17.010 7.220 17.170 15.920 ;
      RECT 18.320 6.920 18.620 7.220 ;
      RECT 18.390 7.220 18.550 15.920 ;
      RECT 19.040 6.920 19.340 7.220 ;
      RECT 19.110 7.220 19.270 15.920 ;
      RECT 20.420 6.920 20.720 7.220 ;
      RECT 20.490 7.220 20.650 15.920 ;
      RECT 21.800 6.920 22.100 7.220 ;
      RECT 21.870 7.220 22.030 15.920 ;
      RECT 22.520 6.920 22.820 7.220 ;
      RECT 22.590 7.220 22.750 15.920 ;
      RECT 23.900 6.920 24.200 7.220 ;
      RECT 23.970 7.220 24.130 15.920 ;
      RECT 25.280 6.920 25.580 7.220 ;
      RECT 25.350 7.220 25.510 15.920 ;
      RECT 26.000 6.920 26.300 7.220 ;
      RECT 26.070 7.220 26.230 15.920 ;
      RECT 27.380 6.920 27.680 7.220 ;
      RECT 27.450 7.220 27.610 15.920 ;
      RECT 28.760 6.920 29.060 7.220 ;
      RECT 28.830 7.220 28.990 15.920 ;
      RECT 29.480 6.920 29.780 7.220 ;
      RECT 29.550 7.220 29.710 15.920 ;
      RECT 30.860 6.920 31.160 7.220 ;
      RECT 30.930 7.220 31.090 15.920 ;
      RECT 32.240 6.920 32.540 7.220 ;
      RECT 32.310 7.220 32.470 15.920 ;
      RECT 32.960 6.920 33.260 7.220 ;
      RECT 33.030 7.220 33.190 15.920 ;
      RECT 34.340 6.920 34.640 7.220 ;
      RECT 34.410 7.220 34.570 15.920 ;
      RECT 35.720 6.920 36.020 7.220 ;
      RECT 35.790 7.220 35.950 15.920 ;
      RECT 36.440 6.920 36.740 7.220 ;
      RECT 36.510 7.220 36.670 15.920 ;
      RECT 37.820 6.920 38.120 7.220 ;
      RECT 37.890 7.220 38.050 15.920 ;
      RECT 3.020 16.110 3.320 16.410 ;
      RECT 6.500 16.110 6.800 16.410 ;
      RECT 9.980 16.110 10.280 16.410 ;
      RECT 13.460 16.110 13.760 16.410 ;
      RECT 16.940 16.110 17.240 16.410 ;
      RECT 20.420 16.110 20.720 16.410 ;
      RECT 60.080 6.920 60.380 7.220 ;
      RECT 60.150 7.220 60.310 15.920 ;
      RECT 60.800 6.920 61.100 7.220 ;
      RECT 60.870 7.220 61.030 15.920 ;
      RECT 62.180 6.920 62.480 7.220 ;
      RECT 62.250 7.220 62.410 15.920 ;
      RECT 63.560 6.920 63.860 7.220 ;
      RECT 63.630 7.220 63.790 15.920 ;
      RECT 64.280 6.920 64.580 7.220 ;
      RECT 64.350 7.220 64.510 15.920 ;
      RECT 65.660 6.920 65.960 7.220 ;
      RECT 65.730 7.220 65.890 15.920 ;
      RECT 67.040 6.920 67.340 7.220 ;
      RECT 67.110 7.220 67.270 15.920 ;
      RECT 67.760 6.920 68.060 7.220 ;
      RECT 67.830 7.220 67.990 15.920 ;
      RECT 69.140 6.920 69.440 7.220 ;
      RECT 69.210 7.220 69.370 15.920 ;
      RECT 70.520 6.920 70.820 7.220 ;
      RECT 70.590 7.220 70.750 15.920 ;
      RECT 39.200 6.920 39.500 7.220 ;
      RECT 39.270 7.220 39.430 15.920 ;
      RECT 39.920 6.920 40.220 7.220 ;
      RECT 39.990 7.220 40.150 15.920 ;
      RECT 41.300 6.920 41.600 7.220 ;
      RECT 41.370 7.220 41.530 15.920 ;
      RECT 42.680 6.920 42.980 7.220 ;
      RECT 42.750 7.220 42.910 15.920 ;
      RECT 43.400 6.920 43.700 7.220 ;
      RECT 43.470 7.220 43.630 15.920 ;
      RECT 44.780 6.920 45.080 7.220 ;
      RECT 44.850 7.220 45.010 15.920 ;
      RECT 46.160 6.920 46.460 7.220 ;
      RECT 46.230 7.220 46.390 15.920 ;
      RECT 46.880 6.920 47.180 7.220 ;
      RECT 46.950 7.220 47.110 15.920 ;
      RECT 48.260 6.920 48.560 7.220 ;
      RECT 48.330 7.220 48.490 15.920 ;
      RECT 49.640 6.920 49.940 7.220 ;
      RECT 49.710 7.220 49.870 15.920 ;
      RECT 50.360 6.920 50.660 7.220 ;
      RECT 50.430 7.220 50.590 15.920 ;
      RECT 41.300 16.110 41.600 16.410 ;
      RECT 44.780 16.110 45.080 16.410 ;
      RECT 48.260 16.110 48.560 16.410 ;
      RECT 51.740 16.110 52.040 16.410 ;
      RECT 55.220 16.110 55.520 16.410 ;
      RECT 58.700 16.110 59.000 16.410 ;
      RECT 62.180 16.110 62.480 16.410 ;
      RECT 65.660 16.110 65.960 16.410 ;
      RECT 69.140 16.110 69.440 16.410 ;
      RECT 51.740 6.920 52.040 7.220 ;
      RECT 51.810 7.220 51.970 15.920 ;
      RECT 53.120 6.920 53.420 7.220 ;
      RECT 53.190 7.220 53.350 15.920 ;
      RECT 53.840 6.920 54.140 7.220 ;
      RECT 53.910 7.220 54.070 15.920 ;
      RECT 55.220 6.920 55.520 7.220 ;
      RECT 55.290 7.220 55.450 15.920 ;
      RECT 56.600 6.920 56.900 7.220 ;
      RECT 56.670 7.220 56.830 15.920 ;
      RECT 57.320 6.920 57.620 7.220 ;
      RECT 57.390 7.220 57.550 15.920 ;
      RECT 58.700 6.920 59.000 7.220 ;
      RECT 58.770 7.220 58.930 15.920 ;
    LAYER Metal2 ;
      RECT 1.640 18.370 1.940 26.800 ;
      RECT 2.520 18.370 2.820 26.800 ;
      RECT 3.400 18.370 3.700 26.800 ;
      RECT 7.480 18.970 7.780 26.800 ;
      RECT 44.680 18.970 44.980 26.800 ;
      RECT 48.760 18.370 49.060 26.800 ;
      RECT 49.640 18.370 49.940 26.800 ;
      RECT 50.520 18.370 50.820 26.800 ;
      RECT 38.840 24.370 39.140 26.800 ;
      RECT 39.720 20.770 40.020 26.800 ;
      RECT 40.600 24.370 40.900 26.800 ;
      RECT 41.320 23.170 41.620 26.800 ;
      RECT 42.200 19.570 42.500 26.800 ;
      RECT 43.080 23.170 43.380 26.800 ;
      RECT 43.800 22.570 44.100 26.800 ;
      RECT 35.640 24.970 35.940 26.800 ;
      RECT 45.560 22.570 45.860 26.800 ;
      RECT 46.280 24.370 46.580 26.800 ;
      RECT 47.160 20.770 47.460 26.800 ;
      RECT 48.040 24.370 48.340 26.800 ;
      RECT 36.360 23.770 36.660 26.800 ;
      RECT 37.240 20.170 37.540 26.800 ;
      RECT 38.120 23.770 38.420 26.800 ;
      RECT 49.640 35.190 49.940 36.250 ;
      RECT 37.240 35.190 37.540 36.850 ;
      RECT 39.720 35.190 40.020 36.850 ;
      RECT 42.200 35.190 42.500 36.850 ;
      RECT 44.680 35.190 44.980 36.850 ;
      RECT 47.160 35.190 47.460 36.850 ;
      RECT 25.720 24.370 26.020 26.800 ;
      RECT 26.440 24.370 26.740 26.800 ;
      RECT 27.320 20.770 27.620 26.800 ;
      RECT 28.200 24.370 28.500 26.800 ;
      RECT 28.920 25.570 29.220 26.800 ;
      RECT 29.800 21.970 30.100 26.800 ;
      RECT 30.680 25.570 30.980 26.800 ;
      RECT 31.400 24.370 31.700 26.800 ;
      RECT 32.280 20.770 32.580 26.800 ;
      RECT 33.160 24.370 33.460 26.800 ;
      RECT 33.880 24.970 34.180 26.800 ;
      RECT 34.760 21.370 35.060 26.800 ;
      RECT 5.000 20.770 5.300 26.800 ;
      RECT 5.880 24.370 6.180 26.800 ;
      RECT 6.600 22.570 6.900 26.800 ;
      RECT 4.120 24.370 4.420 26.800 ;
      RECT 8.360 22.570 8.660 26.800 ;
      RECT 9.080 23.170 9.380 26.800 ;
      RECT 9.960 19.570 10.260 26.800 ;
      RECT 10.840 23.170 11.140 26.800 ;
      RECT 11.560 24.370 11.860 26.800 ;
      RECT 12.440 20.770 12.740 26.800 ;
      RECT 13.320 24.370 13.620 26.800 ;
      RECT 14.040 23.770 14.340 26.800 ;
      RECT 14.920 20.170 15.220 26.800 ;
      RECT 15.800 23.770 16.100 26.800 ;
      RECT 16.520 24.970 16.820 26.800 ;
      RECT 17.400 21.370 17.700 26.800 ;
      RECT 18.280 24.970 18.580 26.800 ;
      RECT 19.000 24.370 19.300 26.800 ;
      RECT 19.880 20.770 20.180 26.800 ;
      RECT 2.520 35.190 2.820 36.250 ;
      RECT 20.760 24.370 21.060 26.800 ;
      RECT 0.350 35.910 0.730 36.290 ;
      RECT 5.000 35.190 5.300 36.850 ;
      RECT 7.480 35.190 7.780 36.850 ;
      RECT 9.960 35.190 10.260 36.850 ;
      RECT 12.440 35.190 12.740 36.850 ;
      RECT 14.920 35.190 15.220 36.850 ;
      RECT 17.400 35.190 17.700 36.850 ;
      RECT 19.880 35.190 20.180 36.850 ;
      RECT 22.360 35.190 22.660 36.850 ;
      RECT 24.840 35.190 25.140 36.850 ;
      RECT 27.320 35.190 27.620 36.850 ;
      RECT 29.800 35.190 30.100 36.850 ;
      RECT 32.280 35.190 32.580 36.850 ;
      RECT 34.760 35.190 35.060 36.850 ;
      RECT 21.480 25.570 21.780 26.800 ;
      RECT 22.360 21.970 22.660 26.800 ;
      RECT 23.240 25.570 23.540 26.800 ;
      RECT 23.960 24.370 24.260 26.800 ;
      RECT 24.840 20.770 25.140 26.800 ;
      RECT 30.860 16.110 31.160 17.770 ;
      RECT 34.340 16.110 34.640 17.770 ;
      RECT 0.350 18.330 0.730 18.710 ;
      RECT 0.350 1.750 0.730 2.130 ;
      RECT 1.640 1.790 1.940 7.220 ;
      RECT 3.020 1.790 3.320 7.220 ;
      RECT 4.400 1.790 4.700 7.220 ;
      RECT 5.120 5.990 5.420 7.220 ;
      RECT 6.500 4.190 6.800 7.220 ;
      RECT 7.880 5.990 8.180 7.220 ;
      RECT 8.600 5.990 8.900 7.220 ;
      RECT 9.980 2.390 10.280 7.220 ;
      RECT 11.360 5.990 11.660 7.220 ;
      RECT 12.080 5.990 12.380 7.220 ;
      RECT 13.460 2.990 13.760 7.220 ;
      RECT 14.840 5.990 15.140 7.220 ;
      RECT 15.560 5.990 15.860 7.220 ;
      RECT 16.940 4.190 17.240 7.220 ;
      RECT 18.320 5.990 18.620 7.220 ;
      RECT 19.040 5.990 19.340 7.220 ;
      RECT 20.420 3.590 20.720 7.220 ;
      RECT 21.800 5.990 22.100 7.220 ;
      RECT 22.520 5.990 22.820 7.220 ;
      RECT 23.900 4.790 24.200 7.220 ;
      RECT 25.280 5.990 25.580 7.220 ;
      RECT 26.000 5.990 26.300 7.220 ;
      RECT 27.380 4.190 27.680 7.220 ;
      RECT 28.760 5.990 29.060 7.220 ;
      RECT 29.480 5.990 29.780 7.220 ;
      RECT 30.860 5.390 31.160 7.220 ;
      RECT 32.240 5.990 32.540 7.220 ;
      RECT 32.960 5.990 33.260 7.220 ;
      RECT 34.340 4.190 34.640 7.220 ;
      RECT 3.020 16.110 3.320 17.170 ;
      RECT 0.350 16.830 0.730 17.210 ;
      RECT 6.500 16.110 6.800 17.770 ;
      RECT 9.980 16.110 10.280 17.770 ;
      RECT 13.460 16.110 13.760 17.770 ;
      RECT 16.940 16.110 17.240 17.770 ;
      RECT 20.420 16.110 20.720 17.770 ;
      RECT 23.900 16.110 24.200 17.770 ;
      RECT 27.380 16.110 27.680 17.770 ;
      RECT 48.260 4.790 48.560 7.220 ;
      RECT 49.640 5.990 49.940 7.220 ;
      RECT 50.360 5.990 50.660 7.220 ;
      RECT 51.740 3.590 52.040 7.220 ;
      RECT 53.120 5.990 53.420 7.220 ;
      RECT 53.840 5.990 54.140 7.220 ;
      RECT 55.220 4.190 55.520 7.220 ;
      RECT 56.600 5.990 56.900 7.220 ;
      RECT 57.320 5.990 57.620 7.220 ;
      RECT 58.700 2.990 59.000 7.220 ;
      RECT 60.080 5.990 60.380 7.220 ;
      RECT 60.800 5.990 61.100 7.220 ;
      RECT 62.180 2.390 62.480 7.220 ;
      RECT 63.560 5.990 63.860 7.220 ;
      RECT 64.280 5.990 64.580 7.220 ;
      RECT 65.660 4.190 65.960 7.220 ;
      RECT 67.040 5.990 67.340 7.220 ;
      RECT 67.760 1.790 68.060 7.220 ;
      RECT 69.140 1.790 69.440 7.220 ;
      RECT 70.520 1.790 70.820 7.220 ;
      RECT 35.720 5.990 36.020 7.220 ;
      RECT 69.140 16.110 69.440 17.170 ;
      RECT 36.440 5.990 36.740 7.220 ;
      RECT 37.820 4.190 38.120 7.220 ;
      RECT 39.200 5.990 39.500 7.220 ;
      RECT 39.920 5.990 40.220 7.220 ;
      RECT 41.300 5.390 41.600 7.220 ;
      RECT 42.680 5.990 42.980 7.220 ;
      RECT 43.400 5.990 43.700 7.220 ;
      RECT 44.780 4.190 45.080 7.220 ;
      RECT 46.160 5.990 46.460 7.220 ;
      RECT 46.880 5.990 47.180 7.220 ;
      RECT 37.820 16.110 38.120 17.770 ;
      RECT 41.300 16.110 41.600 17.770 ;
      RECT 44.780 16.110 45.080 17.770 ;
      RECT 48.260 16.110 48.560 17.770 ;
      RECT 51.740 16.110 52.040 17.770 ;
      RECT 55.220 16.110 55.520 17.770 ;
      RECT 58.700 16.110 59.000 17.770 ;
      RECT 62.180 16.110 62.480 17.770 ;
      RECT 65.660 16.110 65.960 17.770 ;
    LAYER Metal3 ;
      RECT 0.350 1.750 0.730 1.790 ;
      RECT 0.350 1.790 70.820 2.090 ;
      RECT 0.350 2.090 0.730 2.130 ;
      RECT 71.230 2.350 71.610 2.390 ;
      RECT 9.980 2.390 71.610 2.690 ;
      RECT 71.230 2.690 71.610 2.730 ;
      RECT 71.830 2.950 72.210 2.990 ;
      RECT 13.460 2.990 72.210 3.290 ;
      RECT 71.830 3.290 72.210 3.330 ;
      RECT 72.430 3.550 72.810 3.590 ;
      RECT 20.420 3.590 72.810 3.890 ;
      RECT 72.430 3.890 72.810 3.930 ;
      RECT 73.030 4.150 73.410 4.190 ;
      RECT 6.500 4.190 73.410 4.490 ;
      RECT 73.030 4.490 73.410 4.530 ;
      RECT 73.630 4.750 74.010 4.790 ;
      RECT 23.900 4.790 74.010 5.090 ;
      RECT 73.630 5.090 74.010 5.130 ;
      RECT 74.230 5.350 74.610 5.390 ;
      RECT 30.860 5.390 74.610 5.690 ;
      RECT 74.230 5.690 74.610 5.730 ;
      RECT 0.350 16.830 0.730 16.870 ;
      RECT 0.350 16.870 69.440 17.170 ;
      RECT 0.350 17.170 0.730 17.210 ;
      RECT 0.350 18.330 0.730 18.370 ;
      RECT 0.350 18.370 50.820 18.670 ;
      RECT 0.350 18.670 0.730 18.710 ;
      RECT 71.230 22.530 71.610 22.570 ;
      RECT 6.600 22.570 71.610 22.870 ;
      RECT 71.230 22.870 71.610 22.910 ;
      RECT 71.830 23.130 72.210 23.170 ;
      RECT 9.080 23.170 72.210 23.470 ;
      RECT 71.830 23.470 72.210 23.510 ;
      RECT 72.430 23.730 72.810 23.770 ;
      RECT 14.040 23.770 72.810 24.070 ;
      RECT 72.430 24.070 72.810 24.110 ;
      RECT 73.030 24.330 73.410 24.370 ;
      RECT 4.120 24.370 73.410 24.670 ;
      RECT 73.030 24.670 73.410 24.710 ;
      RECT 73.630 24.930 74.010 24.970 ;
      RECT 16.520 24.970 74.010 25.270 ;
      RECT 73.630 25.270 74.010 25.310 ;
      RECT 74.230 25.530 74.610 25.570 ;
      RECT 21.480 25.570 74.610 25.870 ;
      RECT 74.230 25.870 74.610 25.910 ;
      RECT 0.350 35.910 0.730 35.950 ;
      RECT 0.350 35.950 49.940 36.250 ;
      RECT 0.350 36.250 0.730 36.290 ;
    LAYER Metal4 ;
      RECT 71.230 2.350 71.610 2.730 ;
      RECT 71.270 2.730 71.570 22.530 ;
      RECT 71.230 22.530 71.610 22.910 ;
      RECT 71.830 2.950 72.210 3.330 ;
      RECT 71.870 3.330 72.170 23.130 ;
      RECT 71.830 23.130 72.210 23.510 ;
      RECT 72.430 3.550 72.810 3.930 ;
      RECT 72.470 3.930 72.770 23.730 ;
      RECT 72.430 23.730 72.810 24.110 ;
      RECT 73.030 4.150 73.410 4.530 ;
      RECT 73.070 4.530 73.370 24.330 ;
      RECT 73.030 24.330 73.410 24.710 ;
      RECT 73.630 4.750 74.010 5.130 ;
      RECT 73.670 5.130 73.970 24.930 ;
      RECT 73.630 24.930 74.010 25.310 ;
      RECT 74.230 5.350 74.610 5.730 ;
      RECT 74.270 5.730 74.570 25.530 ;
      RECT 74.230 25.530 74.610 25.910 ;
  END
END cascode_mirror_p_w9_l1_wc8p5_lc0p5_r1_1_1_4_1_1

END LIBRARY
