# Written by matchcells (matchcells); rebuild with make views, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cascode_mirror_p_w9_l1_wc8p5_lc0p5_r1_1_1_4_1_1_rp2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cascode_mirror_p_w9_l1_wc8p5_lc0p5_r1_1_1_4_1_1_rp2 0 0 ;
  SIZE 50.440 BY 76.400 ;
  SYMMETRY X Y ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.500 17.470 43.850 17.770 ;
    END
  END G
  PIN GC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.000 36.550 44.450 36.850 ;
    END
  END GC
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.120 5.990 48.650 6.290 ;
    END
  END S
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.385 18.970 40.250 19.270 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.865 19.570 40.850 19.870 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.825 20.170 41.450 20.470 ;
    END
  END D2
  PIN D3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.000 20.770 42.050 21.070 ;
    END
  END D3
  PIN D4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 17.305 21.370 42.650 21.670 ;
    END
  END D4
  PIN D5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 22.265 21.970 43.250 22.270 ;
    END
  END D5
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.240 50.200 0.840 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT 0.240 37.900 50.200 38.500 ;
      RECT 0.240 75.560 50.200 76.160 ;
      RECT 49.600 38.500 50.200 75.560 ;
      RECT 26.000 44.380 26.300 44.680 ;
      RECT 26.070 44.680 26.230 53.380 ;
      RECT 27.380 44.380 27.680 44.680 ;
      RECT 27.450 44.680 27.610 53.380 ;
      RECT 28.760 44.380 29.060 44.680 ;
      RECT 28.830 44.680 28.990 53.380 ;
      RECT 29.480 44.380 29.780 44.680 ;
      RECT 29.550 44.680 29.710 53.380 ;
      RECT 30.860 44.380 31.160 44.680 ;
      RECT 30.930 44.680 31.090 53.380 ;
      RECT 32.240 44.380 32.540 44.680 ;
      RECT 32.310 44.680 32.470 53.380 ;
      RECT 32.960 44.380 33.260 44.680 ;
      RECT 33.030 44.680 33.190 53.380 ;
      RECT 34.340 44.380 34.640 44.680 ;
      RECT 34.410 44.680 34.570 53.380 ;
      RECT 35.720 44.380 36.020 44.680 ;
      RECT 35.790 44.680 35.950 53.380 ;
      RECT 36.440 44.380 36.740 44.680 ;
      RECT 36.510 44.680 36.670 53.380 ;
      RECT 37.820 44.380 38.120 44.680 ;
      RECT 37.890 44.680 38.050 53.380 ;
      RECT 39.200 44.380 39.500 44.680 ;
      RECT 39.270 44.680 39.430 53.380 ;
      RECT 27.380 53.570 27.680 53.870 ;
      RECT 30.860 53.570 31.160 53.870 ;
      RECT 34.340 53.570 34.640 53.870 ;
      RECT 37.820 53.570 38.120 53.870 ;
      RECT 25.720 63.960 26.020 64.260 ;
      RECT 25.790 64.260 25.950 72.460 ;
      RECT 26.440 63.960 26.740 64.260 ;
      RECT 26.510 64.260 26.670 72.460 ;
      RECT 27.320 63.960 27.620 64.260 ;
      RECT 27.390 64.260 27.550 72.460 ;
      RECT 28.200 63.960 28.500 64.260 ;
      RECT 28.270 64.260 28.430 72.460 ;
      RECT 27.320 72.650 27.620 72.950 ;
      RECT 25.280 44.380 25.580 44.680 ;
      RECT 25.350 44.680 25.510 53.380 ;
      RECT 0.240 38.500 0.840 75.560 ;
      RECT 12.440 63.960 12.740 64.260 ;
      RECT 12.440 72.650 12.740 72.950 ;
      RECT 13.390 64.260 13.550 72.460 ;
      RECT 14.040 63.960 14.340 64.260 ;
      RECT 14.110 64.260 14.270 72.460 ;
      RECT 14.920 63.960 15.220 64.260 ;
      RECT 14.990 64.260 15.150 72.460 ;
      RECT 15.800 63.960 16.100 64.260 ;
      RECT 15.870 64.260 16.030 72.460 ;
      RECT 16.520 63.960 16.820 64.260 ;
      RECT 16.590 64.260 16.750 72.460 ;
      RECT 17.400 63.960 17.700 64.260 ;
      RECT 17.470 64.260 17.630 72.460 ;
      RECT 18.280 63.960 18.580 64.260 ;
      RECT 18.350 64.260 18.510 72.460 ;
      RECT 19.000 63.960 19.300 64.260 ;
      RECT 19.070 64.260 19.230 72.460 ;
      RECT 19.880 63.960 20.180 64.260 ;
      RECT 19.950 64.260 20.110 72.460 ;
      RECT 20.760 63.960 21.060 64.260 ;
      RECT 20.830 64.260 20.990 72.460 ;
      RECT 21.480 63.960 21.780 64.260 ;
      RECT 21.550 64.260 21.710 72.460 ;
      RECT 22.360 63.960 22.660 64.260 ;
      RECT 22.430 64.260 22.590 72.460 ;
      RECT 23.240 63.960 23.540 64.260 ;
      RECT 23.310 64.260 23.470 72.460 ;
      RECT 23.960 63.960 24.260 64.260 ;
      RECT 24.030 64.260 24.190 72.460 ;
      RECT 24.840 63.960 25.140 64.260 ;
      RECT 24.910 64.260 25.070 72.460 ;
      RECT 13.320 63.960 13.620 64.260 ;
      RECT 14.920 72.650 15.220 72.950 ;
      RECT 17.400 72.650 17.700 72.950 ;
      RECT 19.880 72.650 20.180 72.950 ;
      RECT 22.360 72.650 22.660 72.950 ;
      RECT 24.840 72.650 25.140 72.950 ;
      RECT 5.880 63.960 6.180 64.260 ;
      RECT 5.950 64.260 6.110 72.460 ;
      RECT 6.600 63.960 6.900 64.260 ;
      RECT 6.670 64.260 6.830 72.460 ;
      RECT 7.480 63.960 7.780 64.260 ;
      RECT 7.550 64.260 7.710 72.460 ;
      RECT 8.360 63.960 8.660 64.260 ;
      RECT 8.430 64.260 8.590 72.460 ;
      RECT 9.080 63.960 9.380 64.260 ;
      RECT 9.150 64.260 9.310 72.460 ;
      RECT 9.960 63.960 10.260 64.260 ;
      RECT 10.030 64.260 10.190 72.460 ;
      RECT 10.840 63.960 11.140 64.260 ;
      RECT 10.910 64.260 11.070 72.460 ;
      RECT 11.560 63.960 11.860 64.260 ;
      RECT 11.630 64.260 11.790 72.460 ;
      RECT 1.640 63.960 1.940 64.260 ;
      RECT 12.510 64.260 12.670 72.460 ;
      RECT 1.710 64.260 1.870 72.460 ;
      RECT 2.520 63.960 2.820 64.260 ;
      RECT 2.590 64.260 2.750 72.460 ;
      RECT 2.520 72.650 2.820 72.950 ;
      RECT 5.000 72.650 5.300 72.950 ;
      RECT 7.480 72.650 7.780 72.950 ;
      RECT 9.960 72.650 10.260 72.950 ;
      RECT 3.400 63.960 3.700 64.260 ;
      RECT 3.470 64.260 3.630 72.460 ;
      RECT 4.120 63.960 4.420 64.260 ;
      RECT 4.190 64.260 4.350 72.460 ;
      RECT 5.000 63.960 5.300 64.260 ;
      RECT 5.070 64.260 5.230 72.460 ;
      RECT 5.120 44.380 5.420 44.680 ;
      RECT 5.190 44.680 5.350 53.380 ;
      RECT 6.500 44.380 6.800 44.680 ;
      RECT 6.570 44.680 6.730 53.380 ;
      RECT 7.880 44.380 8.180 44.680 ;
      RECT 7.950 44.680 8.110 53.380 ;
      RECT 8.600 44.380 8.900 44.680 ;
      RECT 1.640 44.380 1.940 44.680 ;
      RECT 1.710 44.680 1.870 53.380 ;
      RECT 8.670 44.680 8.830 53.380 ;
      RECT 9.980 44.380 10.280 44.680 ;
      RECT 10.050 44.680 10.210 53.380 ;
      RECT 11.360 44.380 11.660 44.680 ;
      RECT 11.430 44.680 11.590 53.380 ;
      RECT 12.080 44.380 12.380 44.680 ;
      RECT 12.150 44.680 12.310 53.380 ;
      RECT 3.020 53.570 3.320 53.870 ;
      RECT 6.500 53.570 6.800 53.870 ;
      RECT 9.980 53.570 10.280 53.870 ;
      RECT 3.020 44.380 3.320 44.680 ;
      RECT 3.090 44.680 3.250 53.380 ;
      RECT 4.400 44.380 4.700 44.680 ;
      RECT 4.470 44.680 4.630 53.380 ;
      RECT 15.630 44.680 15.790 53.380 ;
      RECT 13.460 44.380 13.760 44.680 ;
      RECT 21.800 44.380 22.100 44.680 ;
      RECT 21.870 44.680 22.030 53.380 ;
      RECT 22.520 44.380 22.820 44.680 ;
      RECT 22.590 44.680 22.750 53.380 ;
      RECT 23.900 44.380 24.200 44.680 ;
      RECT 23.970 44.680 24.130 53.380 ;
      RECT 13.530 44.680 13.690 53.380 ;
      RECT 14.840 44.380 15.140 44.680 ;
      RECT 13.460 53.570 13.760 53.870 ;
      RECT 16.940 53.570 17.240 53.870 ;
      RECT 20.420 53.570 20.720 53.870 ;
      RECT 23.900 53.570 24.200 53.870 ;
      RECT 16.940 44.380 17.240 44.680 ;
      RECT 17.010 44.680 17.170 53.380 ;
      RECT 18.320 44.380 18.620 44.680 ;
      RECT 18.390 44.680 18.550 53.380 ;
      RECT 19.040 44.380 19.340 44.680 ;
      RECT 19.110 44.680 19.270 53.380 ;
      RECT 20.420 44.380 20.720 44.680 ;
      RECT 20.490 44.680 20.650 53.380 ;
      RECT 14.910 44.680 15.070 53.380 ;
      RECT 15.560 44.380 15.860 44.680 ;
      RECT 0.240 0.840 0.840 37.900 ;
      RECT 12.440 26.500 12.740 26.800 ;
      RECT 12.440 35.190 12.740 35.490 ;
      RECT 13.390 26.800 13.550 35.000 ;
      RECT 14.040 26.500 14.340 26.800 ;
      RECT 14.110 26.800 14.270 35.000 ;
      RECT 14.920 26.500 15.220 26.800 ;
      RECT 14.990 26.800 15.150 35.000 ;
      RECT 15.800 26.500 16.100 26.800 ;
      RECT 15.870 26.800 16.030 35.000 ;
      RECT 16.520 26.500 16.820 26.800 ;
      RECT 16.590 26.800 16.750 35.000 ;
      RECT 17.400 26.500 17.700 26.800 ;
      RECT 17.470 26.800 17.630 35.000 ;
      RECT 18.280 26.500 18.580 26.800 ;
      RECT 18.350 26.800 18.510 35.000 ;
      RECT 19.000 26.500 19.300 26.800 ;
      RECT 19.070 26.800 19.230 35.000 ;
      RECT 19.880 26.500 20.180 26.800 ;
      RECT 19.950 26.800 20.110 35.000 ;
      RECT 20.760 26.500 21.060 26.800 ;
      RECT 20.830 26.800 20.990 35.000 ;
      RECT 21.480 26.500 21.780 26.800 ;
      RECT 21.550 26.800 21.710 35.000 ;
      RECT 22.360 26.500 22.660 26.800 ;
      RECT 22.430 26.800 22.590 35.000 ;
      RECT 23.240 26.500 23.540 26.800 ;
      RECT 23.310 26.800 23.470 35.000 ;
      RECT 23.960 26.500 24.260 26.800 ;
      RECT 24.030 26.800 24.190 35.000 ;
      RECT 24.840 26.500 25.140 26.800 ;
      RECT 24.910 26.800 25.070 35.000 ;
      RECT 13.320 26.500 13.620 26.800 ;
      RECT 14.920 35.190 15.220 35.490 ;
      RECT 17.400 35.190 17.700 35.490 ;
      RECT 19.880 35.190 20.180 35.490 ;
      RECT 22.360 35.190 22.660 35.490 ;
      RECT 24.840 35.190 25.140 35.490 ;
      RECT 5.880 26.500 6.180 26.800 ;
      RECT 5.950 26.800 6.110 35.000 ;
      RECT 6.600 26.500 6.900 26.800 ;
      RECT 6.670 26.800 6.830 35.000 ;
      RECT 7.480 26.500 7.780 26.800 ;
      RECT 7.550 26.800 7.710 35.000 ;
      RECT 8.360 26.500 8.660 26.800 ;
      RECT 8.430 26.800 8.590 35.000 ;
      RECT 9.080 26.500 9.380 26.800 ;
      RECT 9.150 26.800 9.310 35.000 ;
      RECT 9.960 26.500 10.260 26.800 ;
      RECT 10.030 26.800 10.190 35.000 ;
      RECT 10.840 26.500 11.140 26.800 ;
      RECT 10.910 26.800 11.070 35.000 ;
      RECT 11.560 26.500 11.860 26.800 ;
      RECT 11.630 26.800 11.790 35.000 ;
      RECT 1.640 26.500 1.940 26.800 ;
      RECT 12.510 26.800 12.670 35.000 ;
      RECT 1.710 26.800 1.870 35.000 ;
      RECT 2.520 26.500 2.820 26.800 ;
      RECT 2.590 26.800 2.750 35.000 ;
      RECT 2.520 35.190 2.820 35.490 ;
      RECT 5.000 35.190 5.300 35.490 ;
      RECT 7.480 35.190 7.780 35.490 ;
      RECT 9.960 35.190 10.260 35.490 ;
      RECT 3.400 26.500 3.700 26.800 ;
      RECT 3.470 26.800 3.630 35.000 ;
      RECT 4.120 26.500 4.420 26.800 ;
      RECT 4.190 26.800 4.350 35.000 ;
      RECT 5.000 26.500 5.300 26.800 ;
      RECT 5.070 26.800 5.230 35.000 ;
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
      RECT 3.020 16.110 3.320 16.410 ;
      RECT 6.500 16.110 6.800 16.410 ;
      RECT 9.980 16.110 10.280 16.410 ;
      RECT 23.900 16.110 24.200 16.410 ;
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
      RECT 13.460 16.110 13.760 16.410 ;
      RECT 16.940 16.110 17.240 16.410 ;
      RECT 20.420 16.110 20.720 16.410 ;
      RECT 49.600 0.840 50.200 37.900 ;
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
      RECT 25.720 26.500 26.020 26.800 ;
      RECT 25.790 26.800 25.950 35.000 ;
      RECT 26.440 26.500 26.740 26.800 ;
      RECT 26.510 26.800 26.670 35.000 ;
      RECT 27.320 26.500 27.620 26.800 ;
      RECT 27.390 26.800 27.550 35.000 ;
      RECT 28.200 26.500 28.500 26.800 ;
      RECT 28.270 26.800 28.430 35.000 ;
      RECT 32.240 6.920 32.540 7.220 ;
      RECT 32.310 7.220 32.470 15.920 ;
      RECT 27.380 16.110 27.680 16.410 ;
      RECT 30.860 16.110 31.160 16.410 ;
      RECT 34.340 16.110 34.640 16.410 ;
      RECT 37.820 16.110 38.120 16.410 ;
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
      RECT 27.320 35.190 27.620 35.490 ;
      RECT 39.200 6.920 39.500 7.220 ;
      RECT 39.270 7.220 39.430 15.920 ;
    LAYER Metal2 ;
      RECT 19.880 20.770 20.180 26.800 ;
      RECT 19.880 35.190 20.180 36.850 ;
      RECT 19.880 57.030 20.180 64.260 ;
      RECT 19.880 72.650 20.180 74.310 ;
      RECT 22.520 43.450 22.820 44.680 ;
      RECT 23.900 41.650 24.200 44.680 ;
      RECT 25.280 43.450 25.580 44.680 ;
      RECT 26.000 43.450 26.300 44.680 ;
      RECT 27.380 40.450 27.680 44.680 ;
      RECT 28.760 43.450 29.060 44.680 ;
      RECT 29.480 43.450 29.780 44.680 ;
      RECT 30.860 39.850 31.160 44.680 ;
      RECT 32.240 43.450 32.540 44.680 ;
      RECT 32.960 43.450 33.260 44.680 ;
      RECT 34.340 41.650 34.640 44.680 ;
      RECT 35.720 43.450 36.020 44.680 ;
      RECT 36.440 39.250 36.740 44.680 ;
      RECT 37.820 39.250 38.120 44.680 ;
      RECT 39.200 39.250 39.500 44.680 ;
      RECT 37.820 53.570 38.120 54.630 ;
      RECT 20.420 53.570 20.720 55.230 ;
      RECT 23.900 53.570 24.200 55.230 ;
      RECT 27.380 53.570 27.680 55.230 ;
      RECT 30.860 53.570 31.160 55.230 ;
      RECT 34.340 53.570 34.640 55.230 ;
      RECT 20.420 41.050 20.720 44.680 ;
      RECT 20.760 60.630 21.060 64.260 ;
      RECT 21.480 60.030 21.780 64.260 ;
      RECT 22.360 56.430 22.660 64.260 ;
      RECT 23.240 60.030 23.540 64.260 ;
      RECT 23.960 61.830 24.260 64.260 ;
      RECT 24.840 58.230 25.140 64.260 ;
      RECT 25.720 61.830 26.020 64.260 ;
      RECT 26.440 55.830 26.740 64.260 ;
      RECT 27.320 55.830 27.620 64.260 ;
      RECT 28.200 55.830 28.500 64.260 ;
      RECT 27.320 72.650 27.620 73.710 ;
      RECT 21.800 43.450 22.100 44.680 ;
      RECT 22.360 72.650 22.660 74.310 ;
      RECT 24.840 72.650 25.140 74.310 ;
      RECT 9.980 53.570 10.280 55.230 ;
      RECT 13.460 53.570 13.760 55.230 ;
      RECT 16.940 53.570 17.240 55.230 ;
      RECT 1.640 39.250 1.940 44.680 ;
      RECT 3.020 39.250 3.320 44.680 ;
      RECT 4.400 39.250 4.700 44.680 ;
      RECT 5.120 43.450 5.420 44.680 ;
      RECT 6.500 41.650 6.800 44.680 ;
      RECT 0.350 55.790 0.730 56.170 ;
      RECT 1.640 55.830 1.940 64.260 ;
      RECT 2.520 55.830 2.820 64.260 ;
      RECT 3.400 55.830 3.700 64.260 ;
      RECT 4.120 61.830 4.420 64.260 ;
      RECT 5.000 58.230 5.300 64.260 ;
      RECT 5.880 61.830 6.180 64.260 ;
      RECT 6.600 63.030 6.900 64.260 ;
      RECT 7.480 59.430 7.780 64.260 ;
      RECT 8.360 63.030 8.660 64.260 ;
      RECT 9.080 61.830 9.380 64.260 ;
      RECT 9.960 58.230 10.260 64.260 ;
      RECT 10.840 61.830 11.140 64.260 ;
      RECT 11.560 62.430 11.860 64.260 ;
      RECT 12.440 58.830 12.740 64.260 ;
      RECT 13.320 62.430 13.620 64.260 ;
      RECT 14.040 61.230 14.340 64.260 ;
      RECT 14.920 57.630 15.220 64.260 ;
      RECT 15.800 61.230 16.100 64.260 ;
      RECT 16.520 61.830 16.820 64.260 ;
      RECT 17.400 58.230 17.700 64.260 ;
      RECT 18.280 61.830 18.580 64.260 ;
      RECT 19.000 60.630 19.300 64.260 ;
      RECT 7.880 43.450 8.180 44.680 ;
      RECT 8.600 43.450 8.900 44.680 ;
      RECT 9.980 42.850 10.280 44.680 ;
      RECT 11.360 43.450 11.660 44.680 ;
      RECT 12.080 43.450 12.380 44.680 ;
      RECT 13.460 41.650 13.760 44.680 ;
      RECT 14.840 43.450 15.140 44.680 ;
      RECT 15.560 43.450 15.860 44.680 ;
      RECT 16.940 42.250 17.240 44.680 ;
      RECT 18.320 43.450 18.620 44.680 ;
      RECT 19.040 43.450 19.340 44.680 ;
      RECT 2.520 72.650 2.820 73.710 ;
      RECT 3.020 53.570 3.320 54.630 ;
      RECT 0.350 73.370 0.730 73.750 ;
      RECT 5.000 72.650 5.300 74.310 ;
      RECT 7.480 72.650 7.780 74.310 ;
      RECT 9.960 72.650 10.260 74.310 ;
      RECT 12.440 72.650 12.740 74.310 ;
      RECT 14.920 72.650 15.220 74.310 ;
      RECT 17.400 72.650 17.700 74.310 ;
      RECT 0.350 39.210 0.730 39.590 ;
      RECT 0.350 54.290 0.730 54.670 ;
      RECT 6.500 53.570 6.800 55.230 ;
      RECT 14.920 20.170 15.220 26.800 ;
      RECT 15.800 23.770 16.100 26.800 ;
      RECT 16.520 24.970 16.820 26.800 ;
      RECT 17.400 21.370 17.700 26.800 ;
      RECT 18.280 24.970 18.580 26.800 ;
      RECT 19.000 24.370 19.300 26.800 ;
      RECT 0.350 1.750 0.730 2.130 ;
      RECT 2.520 35.190 2.820 36.250 ;
      RECT 0.350 35.910 0.730 36.290 ;
      RECT 5.000 35.190 5.300 36.850 ;
      RECT 7.480 35.190 7.780 36.850 ;
      RECT 9.960 35.190 10.260 36.850 ;
      RECT 12.440 35.190 12.740 36.850 ;
      RECT 14.920 35.190 15.220 36.850 ;
      RECT 17.400 35.190 17.700 36.850 ;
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
      RECT 3.020 16.110 3.320 17.170 ;
      RECT 0.350 16.830 0.730 17.210 ;
      RECT 6.500 16.110 6.800 17.770 ;
      RECT 9.980 16.110 10.280 17.770 ;
      RECT 13.460 16.110 13.760 17.770 ;
      RECT 16.940 16.110 17.240 17.770 ;
      RECT 0.350 18.330 0.730 18.710 ;
      RECT 1.640 18.370 1.940 26.800 ;
      RECT 2.520 18.370 2.820 26.800 ;
      RECT 3.400 18.370 3.700 26.800 ;
      RECT 4.120 24.370 4.420 26.800 ;
      RECT 5.000 20.770 5.300 26.800 ;
      RECT 5.880 24.370 6.180 26.800 ;
      RECT 6.600 22.570 6.900 26.800 ;
      RECT 7.480 18.970 7.780 26.800 ;
      RECT 8.360 22.570 8.660 26.800 ;
      RECT 9.080 23.170 9.380 26.800 ;
      RECT 9.960 19.570 10.260 26.800 ;
      RECT 10.840 23.170 11.140 26.800 ;
      RECT 11.560 24.370 11.860 26.800 ;
      RECT 12.440 20.770 12.740 26.800 ;
      RECT 13.320 24.370 13.620 26.800 ;
      RECT 14.040 23.770 14.340 26.800 ;
      RECT 25.720 24.370 26.020 26.800 ;
      RECT 26.440 18.370 26.740 26.800 ;
      RECT 27.320 18.370 27.620 26.800 ;
      RECT 28.200 18.370 28.500 26.800 ;
      RECT 28.760 5.990 29.060 7.220 ;
      RECT 27.320 35.190 27.620 36.250 ;
      RECT 29.480 5.990 29.780 7.220 ;
      RECT 30.860 5.390 31.160 7.220 ;
      RECT 32.240 5.990 32.540 7.220 ;
      RECT 32.960 5.990 33.260 7.220 ;
      RECT 34.340 4.190 34.640 7.220 ;
      RECT 35.720 5.990 36.020 7.220 ;
      RECT 36.440 1.790 36.740 7.220 ;
      RECT 37.820 1.790 38.120 7.220 ;
      RECT 22.360 35.190 22.660 36.850 ;
      RECT 24.840 35.190 25.140 36.850 ;
      RECT 39.200 1.790 39.500 7.220 ;
      RECT 20.420 3.590 20.720 7.220 ;
      RECT 37.820 16.110 38.120 17.170 ;
      RECT 21.800 5.990 22.100 7.220 ;
      RECT 22.520 5.990 22.820 7.220 ;
      RECT 23.900 4.790 24.200 7.220 ;
      RECT 25.280 5.990 25.580 7.220 ;
      RECT 26.000 5.990 26.300 7.220 ;
      RECT 20.420 16.110 20.720 17.770 ;
      RECT 23.900 16.110 24.200 17.770 ;
      RECT 27.380 16.110 27.680 17.770 ;
      RECT 30.860 16.110 31.160 17.770 ;
      RECT 34.340 16.110 34.640 17.770 ;
      RECT 27.380 4.190 27.680 7.220 ;
      RECT 20.760 24.370 21.060 26.800 ;
      RECT 21.480 25.570 21.780 26.800 ;
      RECT 22.360 21.970 22.660 26.800 ;
      RECT 23.240 25.570 23.540 26.800 ;
      RECT 23.960 24.370 24.260 26.800 ;
      RECT 24.840 20.770 25.140 26.800 ;
    LAYER Metal3 ;
      RECT 0.350 1.790 39.500 2.090 ;
      RECT 9.885 2.390 45.090 2.690 ;
      RECT 13.365 2.990 45.690 3.290 ;
      RECT 20.325 3.590 46.290 3.890 ;
      RECT 6.500 4.190 46.890 4.490 ;
      RECT 23.805 4.790 47.490 5.090 ;
      RECT 0.350 16.870 38.120 17.170 ;
      RECT 0.350 18.370 28.500 18.670 ;
      RECT 6.600 22.570 45.090 22.870 ;
      RECT 9.080 23.170 45.690 23.470 ;
      RECT 14.040 23.770 46.290 24.070 ;
      RECT 4.120 24.370 46.890 24.670 ;
      RECT 16.520 24.970 47.490 25.270 ;
      RECT 21.480 25.570 48.090 25.870 ;
      RECT 0.350 35.950 27.620 36.250 ;
      RECT 0.350 39.250 39.500 39.550 ;
      RECT 20.325 41.050 46.290 41.350 ;
      RECT 6.500 41.650 46.890 41.950 ;
      RECT 16.845 42.250 47.490 42.550 ;
      RECT 9.885 42.850 48.090 43.150 ;
      RECT 5.120 43.450 48.690 43.750 ;
      RECT 0.350 54.330 38.120 54.630 ;
      RECT 6.500 54.930 43.890 55.230 ;
      RECT 0.350 55.830 28.500 56.130 ;
      RECT 22.265 56.430 40.290 56.730 ;
      RECT 19.785 57.030 40.890 57.330 ;
      RECT 14.825 57.630 41.490 57.930 ;
      RECT 5.000 58.230 42.090 58.530 ;
      RECT 12.345 58.830 42.690 59.130 ;
      RECT 7.385 59.430 43.290 59.730 ;
      RECT 21.480 60.030 45.090 60.330 ;
      RECT 19.000 60.630 45.690 60.930 ;
      RECT 14.040 61.230 46.290 61.530 ;
      RECT 4.120 61.830 46.890 62.130 ;
      RECT 11.560 62.430 47.490 62.730 ;
      RECT 6.600 63.030 48.090 63.330 ;
      RECT 0.350 73.410 27.620 73.710 ;
      RECT 5.000 74.010 44.490 74.310 ;
      RECT 43.510 54.890 43.890 54.930 ;
      RECT 45.910 41.010 46.290 41.050 ;
      RECT 43.510 55.230 43.890 55.270 ;
      RECT 44.710 39.810 45.090 39.850 ;
      RECT 39.910 56.390 40.290 56.430 ;
      RECT 45.910 41.350 46.290 41.390 ;
      RECT 39.910 56.730 40.290 56.770 ;
      RECT 40.510 56.990 40.890 57.030 ;
      RECT 46.510 41.610 46.890 41.650 ;
      RECT 40.510 57.330 40.890 57.370 ;
      RECT 41.110 57.590 41.490 57.630 ;
      RECT 30.765 39.850 45.090 40.150 ;
      RECT 41.110 57.930 41.490 57.970 ;
      RECT 41.710 58.190 42.090 58.230 ;
      RECT 46.510 41.950 46.890 41.990 ;
      RECT 41.710 58.530 42.090 58.570 ;
      RECT 42.310 58.790 42.690 58.830 ;
      RECT 47.110 42.210 47.490 42.250 ;
      RECT 42.310 59.130 42.690 59.170 ;
      RECT 42.910 59.390 43.290 59.430 ;
      RECT 44.710 40.150 45.090 40.190 ;
      RECT 42.910 59.730 43.290 59.770 ;
      RECT 44.710 59.990 45.090 60.030 ;
      RECT 47.110 42.550 47.490 42.590 ;
      RECT 44.710 60.330 45.090 60.370 ;
      RECT 45.310 60.590 45.690 60.630 ;
      RECT 47.710 42.810 48.090 42.850 ;
      RECT 45.310 60.930 45.690 60.970 ;
      RECT 45.910 61.190 46.290 61.230 ;
      RECT 45.310 40.410 45.690 40.450 ;
      RECT 45.910 61.530 46.290 61.570 ;
      RECT 46.510 61.790 46.890 61.830 ;
      RECT 47.710 43.150 48.090 43.190 ;
      RECT 46.510 62.130 46.890 62.170 ;
      RECT 47.110 62.390 47.490 62.430 ;
      RECT 48.310 43.410 48.690 43.450 ;
      RECT 47.110 62.730 47.490 62.770 ;
      RECT 47.710 62.990 48.090 63.030 ;
      RECT 27.285 40.450 45.690 40.750 ;
      RECT 47.710 63.330 48.090 63.370 ;
      RECT 48.310 43.750 48.690 43.790 ;
      RECT 44.110 73.970 44.490 74.010 ;
      RECT 45.310 40.750 45.690 40.790 ;
      RECT 44.110 74.310 44.490 74.350 ;
      RECT 0.350 54.630 0.730 54.670 ;
      RECT 0.350 56.130 0.730 56.170 ;
      RECT 0.350 73.370 0.730 73.410 ;
      RECT 0.350 39.210 0.730 39.250 ;
      RECT 0.350 73.710 0.730 73.750 ;
      RECT 0.350 54.290 0.730 54.330 ;
      RECT 0.350 39.550 0.730 39.590 ;
      RECT 0.350 55.790 0.730 55.830 ;
      RECT 0.350 1.750 0.730 1.790 ;
      RECT 0.350 18.670 0.730 18.710 ;
      RECT 0.350 35.910 0.730 35.950 ;
      RECT 0.350 16.830 0.730 16.870 ;
      RECT 0.350 36.250 0.730 36.290 ;
      RECT 0.350 2.090 0.730 2.130 ;
      RECT 0.350 17.170 0.730 17.210 ;
      RECT 0.350 18.330 0.730 18.370 ;
      RECT 42.650 21.370 42.690 21.670 ;
      RECT 42.310 21.670 42.690 21.710 ;
      RECT 42.910 21.930 43.290 21.970 ;
      RECT 43.250 21.970 43.290 22.270 ;
      RECT 42.910 22.270 43.290 22.310 ;
      RECT 44.710 22.530 45.090 22.570 ;
      RECT 46.510 4.490 46.890 4.530 ;
      RECT 44.710 22.870 45.090 22.910 ;
      RECT 45.310 23.130 45.690 23.170 ;
      RECT 47.110 4.750 47.490 4.790 ;
      RECT 45.310 23.470 45.690 23.510 ;
      RECT 45.910 23.730 46.290 23.770 ;
      RECT 44.710 2.350 45.090 2.390 ;
      RECT 45.910 24.070 46.290 24.110 ;
      RECT 46.510 24.330 46.890 24.370 ;
      RECT 47.110 5.090 47.490 5.130 ;
      RECT 46.510 24.670 46.890 24.710 ;
      RECT 47.110 24.930 47.490 24.970 ;
      RECT 47.710 5.350 48.090 5.390 ;
      RECT 47.110 25.270 47.490 25.310 ;
      RECT 47.710 25.530 48.090 25.570 ;
      RECT 30.765 5.390 48.090 5.690 ;
      RECT 47.710 25.870 48.090 25.910 ;
      RECT 47.710 5.690 48.090 5.730 ;
      RECT 48.310 5.950 48.690 5.990 ;
      RECT 48.650 5.990 48.690 6.290 ;
      RECT 44.110 36.510 44.490 36.550 ;
      RECT 44.450 36.550 44.490 36.850 ;
      RECT 44.110 36.850 44.490 36.890 ;
      RECT 48.310 6.290 48.690 6.330 ;
      RECT 45.310 3.290 45.690 3.330 ;
      RECT 45.910 3.550 46.290 3.590 ;
      RECT 44.710 2.690 45.090 2.730 ;
      RECT 43.510 17.430 43.890 17.470 ;
      RECT 43.850 17.470 43.890 17.770 ;
      RECT 43.510 17.770 43.890 17.810 ;
      RECT 45.910 3.890 46.290 3.930 ;
      RECT 46.510 4.150 46.890 4.190 ;
      RECT 45.310 2.950 45.690 2.990 ;
      RECT 39.910 18.930 40.290 18.970 ;
      RECT 40.250 18.970 40.290 19.270 ;
      RECT 39.910 19.270 40.290 19.310 ;
      RECT 40.510 19.530 40.890 19.570 ;
      RECT 40.850 19.570 40.890 19.870 ;
      RECT 40.510 19.870 40.890 19.910 ;
      RECT 41.110 20.130 41.490 20.170 ;
      RECT 41.450 20.170 41.490 20.470 ;
      RECT 41.110 20.470 41.490 20.510 ;
      RECT 41.710 20.730 42.090 20.770 ;
      RECT 42.050 20.770 42.090 21.070 ;
      RECT 41.710 21.070 42.090 21.110 ;
      RECT 42.310 21.330 42.690 21.370 ;
    LAYER Metal4 ;
      RECT 48.310 5.950 48.690 6.330 ;
      RECT 48.350 6.330 48.650 43.410 ;
      RECT 48.310 43.410 48.690 43.790 ;
      RECT 43.510 17.430 43.890 17.810 ;
      RECT 43.550 17.810 43.850 54.890 ;
      RECT 43.510 54.890 43.890 55.270 ;
      RECT 39.910 18.930 40.290 19.310 ;
      RECT 39.950 19.310 40.250 56.390 ;
      RECT 39.910 56.390 40.290 56.770 ;
      RECT 40.510 19.530 40.890 19.910 ;
      RECT 40.550 19.910 40.850 56.990 ;
      RECT 40.510 56.990 40.890 57.370 ;
      RECT 41.110 20.130 41.490 20.510 ;
      RECT 41.150 20.510 41.450 57.590 ;
      RECT 41.110 57.590 41.490 57.970 ;
      RECT 41.710 20.730 42.090 21.110 ;
      RECT 41.750 21.110 42.050 58.190 ;
      RECT 41.710 58.190 42.090 58.570 ;
      RECT 42.310 21.330 42.690 21.710 ;
      RECT 42.350 21.710 42.650 58.790 ;
      RECT 42.310 58.790 42.690 59.170 ;
      RECT 42.910 21.930 43.290 22.310 ;
      RECT 42.950 22.310 43.250 59.390 ;
      RECT 42.910 59.390 43.290 59.770 ;
      RECT 44.710 2.350 45.090 2.730 ;
      RECT 44.750 2.730 45.050 22.530 ;
      RECT 44.710 22.530 45.090 22.910 ;
      RECT 44.750 22.910 45.050 39.810 ;
      RECT 44.710 39.810 45.090 40.190 ;
      RECT 44.750 40.190 45.050 59.990 ;
      RECT 44.710 59.990 45.090 60.370 ;
      RECT 45.310 2.950 45.690 3.330 ;
      RECT 45.350 3.330 45.650 23.130 ;
      RECT 45.310 23.130 45.690 23.510 ;
      RECT 45.350 23.510 45.650 40.410 ;
      RECT 45.310 40.410 45.690 40.790 ;
      RECT 45.350 40.790 45.650 60.590 ;
      RECT 45.310 60.590 45.690 60.970 ;
      RECT 45.910 3.550 46.290 3.930 ;
      RECT 45.950 3.930 46.250 23.730 ;
      RECT 45.910 23.730 46.290 24.110 ;
      RECT 45.950 24.110 46.250 41.010 ;
      RECT 45.910 41.010 46.290 41.390 ;
      RECT 45.950 41.390 46.250 61.190 ;
      RECT 45.910 61.190 46.290 61.570 ;
      RECT 46.510 4.150 46.890 4.530 ;
      RECT 46.550 4.530 46.850 24.330 ;
      RECT 46.510 24.330 46.890 24.710 ;
      RECT 46.550 24.710 46.850 41.610 ;
      RECT 46.510 41.610 46.890 41.990 ;
      RECT 46.550 41.990 46.850 61.790 ;
      RECT 46.510 61.790 46.890 62.170 ;
      RECT 47.110 4.750 47.490 5.130 ;
      RECT 47.150 5.130 47.450 24.930 ;
      RECT 47.110 24.930 47.490 25.310 ;
      RECT 47.150 25.310 47.450 42.210 ;
      RECT 47.110 42.210 47.490 42.590 ;
      RECT 47.150 42.590 47.450 62.390 ;
      RECT 47.110 62.390 47.490 62.770 ;
      RECT 47.710 5.350 48.090 5.730 ;
      RECT 47.750 5.730 48.050 25.530 ;
      RECT 47.710 25.530 48.090 25.910 ;
      RECT 47.750 25.910 48.050 42.810 ;
      RECT 47.710 42.810 48.090 43.190 ;
      RECT 47.750 43.190 48.050 62.990 ;
      RECT 47.710 62.990 48.090 63.370 ;
      RECT 44.110 36.510 44.490 36.890 ;
      RECT 44.150 36.890 44.450 73.970 ;
      RECT 44.110 73.970 44.490 74.350 ;
  END
END cascode_mirror_p_w9_l1_wc8p5_lc0p5_r1_1_1_4_1_1_rp2

END LIBRARY
