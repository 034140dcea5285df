# Written by matchcells (matchcells); rebuild with make views, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cascode_mirror_p_w2_l2_wc2_lc0p5_r1_1_1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cascode_mirror_p_w2_l2_wc2_lc0p5_r1_1_1 0 0 ;
  SIZE 48.800 BY 20.040 ;
  SYMMETRY X Y ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.500 8.670 37.200 8.970 ;
    END
  END G
  PIN GC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.000 17.650 17.700 17.950 ;
    END
  END GC
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.120 4.190 39.580 4.490 ;
    END
  END S
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.000 10.170 17.700 10.470 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.480 10.770 15.220 11.070 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.960 11.370 12.740 11.670 ;
    END
  END D2
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.240 48.560 0.840 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT 0.240 0.840 0.840 19.200 ;
      RECT 47.960 0.840 48.560 19.200 ;
      RECT 0.240 19.200 48.560 19.800 ;
      RECT 2.590 14.400 2.750 16.100 ;
      RECT 3.400 14.100 3.700 14.400 ;
      RECT 3.470 14.400 3.630 16.100 ;
      RECT 4.120 14.100 4.420 14.400 ;
      RECT 4.190 14.400 4.350 16.100 ;
      RECT 5.000 14.100 5.300 14.400 ;
      RECT 5.070 14.400 5.230 16.100 ;
      RECT 5.880 14.100 6.180 14.400 ;
      RECT 5.950 14.400 6.110 16.100 ;
      RECT 6.600 14.100 6.900 14.400 ;
      RECT 6.670 14.400 6.830 16.100 ;
      RECT 7.480 14.100 7.780 14.400 ;
      RECT 7.550 14.400 7.710 16.100 ;
      RECT 8.360 14.100 8.660 14.400 ;
      RECT 8.430 14.400 8.590 16.100 ;
      RECT 9.080 14.100 9.380 14.400 ;
      RECT 9.150 14.400 9.310 16.100 ;
      RECT 9.960 14.100 10.260 14.400 ;
      RECT 10.030 14.400 10.190 16.100 ;
      RECT 10.840 14.100 11.140 14.400 ;
      RECT 10.910 14.400 11.070 16.100 ;
      RECT 11.560 14.100 11.860 14.400 ;
      RECT 11.630 14.400 11.790 16.100 ;
      RECT 12.440 14.100 12.740 14.400 ;
      RECT 12.510 14.400 12.670 16.100 ;
      RECT 13.320 14.100 13.620 14.400 ;
      RECT 13.390 14.400 13.550 16.100 ;
      RECT 14.040 14.100 14.340 14.400 ;
      RECT 14.110 14.400 14.270 16.100 ;
      RECT 14.920 14.100 15.220 14.400 ;
      RECT 14.990 14.400 15.150 16.100 ;
      RECT 15.800 14.100 16.100 14.400 ;
      RECT 15.870 14.400 16.030 16.100 ;
      RECT 16.520 14.100 16.820 14.400 ;
      RECT 16.590 14.400 16.750 16.100 ;
      RECT 17.400 14.100 17.700 14.400 ;
      RECT 17.470 14.400 17.630 16.100 ;
      RECT 18.280 14.100 18.580 14.400 ;
      RECT 18.350 14.400 18.510 16.100 ;
      RECT 19.000 14.100 19.300 14.400 ;
      RECT 19.070 14.400 19.230 16.100 ;
      RECT 19.880 14.100 20.180 14.400 ;
      RECT 19.950 14.400 20.110 16.100 ;
      RECT 20.760 14.100 21.060 14.400 ;
      RECT 20.830 14.400 20.990 16.100 ;
      RECT 2.520 16.290 2.820 16.590 ;
      RECT 5.000 16.290 5.300 16.590 ;
      RECT 7.480 16.290 7.780 16.590 ;
      RECT 9.960 16.290 10.260 16.590 ;
      RECT 12.440 16.290 12.740 16.590 ;
      RECT 14.920 16.290 15.220 16.590 ;
      RECT 17.400 16.290 17.700 16.590 ;
      RECT 19.880 16.290 20.180 16.590 ;
      RECT 1.640 14.100 1.940 14.400 ;
      RECT 1.710 14.400 1.870 16.100 ;
      RECT 2.520 14.100 2.820 14.400 ;
      RECT 20.460 7.310 20.760 7.610 ;
      RECT 1.640 5.120 1.940 5.420 ;
      RECT 1.710 5.420 1.870 7.120 ;
      RECT 4.020 5.120 4.320 5.420 ;
      RECT 4.090 5.420 4.250 7.120 ;
      RECT 6.400 5.120 6.700 5.420 ;
      RECT 6.470 5.420 6.630 7.120 ;
      RECT 7.120 5.120 7.420 5.420 ;
      RECT 7.190 5.420 7.350 7.120 ;
      RECT 9.500 5.120 9.800 5.420 ;
      RECT 9.570 5.420 9.730 7.120 ;
      RECT 11.880 5.120 12.180 5.420 ;
      RECT 11.950 5.420 12.110 7.120 ;
      RECT 12.600 5.120 12.900 5.420 ;
      RECT 12.670 5.420 12.830 7.120 ;
      RECT 14.980 5.120 15.280 5.420 ;
      RECT 15.050 5.420 15.210 7.120 ;
      RECT 17.360 5.120 17.660 5.420 ;
      RECT 17.430 5.420 17.590 7.120 ;
      RECT 18.080 5.120 18.380 5.420 ;
      RECT 18.150 5.420 18.310 7.120 ;
      RECT 20.460 5.120 20.760 5.420 ;
      RECT 20.530 5.420 20.690 7.120 ;
      RECT 22.840 5.120 23.140 5.420 ;
      RECT 22.910 5.420 23.070 7.120 ;
      RECT 23.560 5.120 23.860 5.420 ;
      RECT 23.630 5.420 23.790 7.120 ;
      RECT 4.020 7.310 4.320 7.610 ;
      RECT 9.500 7.310 9.800 7.610 ;
      RECT 14.980 7.310 15.280 7.610 ;
      RECT 34.590 5.420 34.750 7.120 ;
      RECT 36.900 5.120 37.200 5.420 ;
      RECT 36.970 5.420 37.130 7.120 ;
      RECT 39.280 5.120 39.580 5.420 ;
      RECT 39.350 5.420 39.510 7.120 ;
      RECT 40.000 5.120 40.300 5.420 ;
      RECT 40.070 5.420 40.230 7.120 ;
      RECT 42.380 5.120 42.680 5.420 ;
      RECT 42.450 5.420 42.610 7.120 ;
      RECT 44.760 5.120 45.060 5.420 ;
      RECT 44.830 5.420 44.990 7.120 ;
      RECT 25.940 5.120 26.240 5.420 ;
      RECT 26.010 5.420 26.170 7.120 ;
      RECT 28.320 5.120 28.620 5.420 ;
      RECT 28.390 5.420 28.550 7.120 ;
      RECT 25.940 7.310 26.240 7.610 ;
      RECT 31.420 7.310 31.720 7.610 ;
      RECT 36.900 7.310 37.200 7.610 ;
      RECT 42.380 7.310 42.680 7.610 ;
      RECT 29.040 5.120 29.340 5.420 ;
      RECT 29.110 5.420 29.270 7.120 ;
      RECT 31.420 5.120 31.720 5.420 ;
      RECT 31.490 5.420 31.650 7.120 ;
      RECT 33.800 5.120 34.100 5.420 ;
      RECT 33.870 5.420 34.030 7.120 ;
      RECT 34.520 5.120 34.820 5.420 ;
    LAYER Metal2 ;
      RECT 0.350 1.750 0.730 2.130 ;
      RECT 1.640 1.790 1.940 5.420 ;
      RECT 4.020 1.790 4.320 5.420 ;
      RECT 6.400 1.790 6.700 5.420 ;
      RECT 7.120 4.190 7.420 5.420 ;
      RECT 9.500 2.390 9.800 5.420 ;
      RECT 11.880 4.190 12.180 5.420 ;
      RECT 12.600 4.190 12.900 5.420 ;
      RECT 14.980 2.990 15.280 5.420 ;
      RECT 17.360 4.190 17.660 5.420 ;
      RECT 18.080 4.190 18.380 5.420 ;
      RECT 20.460 3.590 20.760 5.420 ;
      RECT 22.840 4.190 23.140 5.420 ;
      RECT 23.560 4.190 23.860 5.420 ;
      RECT 25.940 3.590 26.240 5.420 ;
      RECT 28.320 4.190 28.620 5.420 ;
      RECT 29.040 4.190 29.340 5.420 ;
      RECT 31.420 2.990 31.720 5.420 ;
      RECT 33.800 4.190 34.100 5.420 ;
      RECT 34.520 4.190 34.820 5.420 ;
      RECT 36.900 2.390 37.200 5.420 ;
      RECT 39.280 4.190 39.580 5.420 ;
      RECT 40.000 1.790 40.300 5.420 ;
      RECT 42.380 1.790 42.680 5.420 ;
      RECT 44.760 1.790 45.060 5.420 ;
      RECT 4.020 7.310 4.320 8.370 ;
      RECT 42.380 7.310 42.680 8.370 ;
      RECT 0.350 8.030 0.730 8.410 ;
      RECT 9.500 7.310 9.800 8.970 ;
      RECT 14.980 7.310 15.280 8.970 ;
      RECT 20.460 7.310 20.760 8.970 ;
      RECT 25.940 7.310 26.240 8.970 ;
      RECT 31.420 7.310 31.720 8.970 ;
      RECT 36.900 7.310 37.200 8.970 ;
      RECT 0.350 9.530 0.730 9.910 ;
      RECT 1.640 9.570 1.940 14.400 ;
      RECT 2.520 9.570 2.820 14.400 ;
      RECT 3.400 9.570 3.700 14.400 ;
      RECT 4.120 11.970 4.420 14.400 ;
      RECT 5.000 10.170 5.300 14.400 ;
      RECT 5.880 11.970 6.180 14.400 ;
      RECT 6.600 12.570 6.900 14.400 ;
      RECT 7.480 10.770 7.780 14.400 ;
      RECT 8.360 12.570 8.660 14.400 ;
      RECT 9.080 13.170 9.380 14.400 ;
      RECT 9.960 11.370 10.260 14.400 ;
      RECT 10.840 13.170 11.140 14.400 ;
      RECT 11.560 13.170 11.860 14.400 ;
      RECT 12.440 11.370 12.740 14.400 ;
      RECT 13.320 13.170 13.620 14.400 ;
      RECT 14.040 12.570 14.340 14.400 ;
      RECT 14.920 10.770 15.220 14.400 ;
      RECT 15.800 12.570 16.100 14.400 ;
      RECT 16.520 11.970 16.820 14.400 ;
      RECT 17.400 10.170 17.700 14.400 ;
      RECT 18.280 11.970 18.580 14.400 ;
      RECT 19.000 9.570 19.300 14.400 ;
      RECT 19.880 9.570 20.180 14.400 ;
      RECT 20.760 9.570 21.060 14.400 ;
      RECT 2.520 16.290 2.820 17.350 ;
      RECT 19.880 16.290 20.180 17.350 ;
      RECT 0.350 17.010 0.730 17.390 ;
      RECT 5.000 16.290 5.300 17.950 ;
      RECT 7.480 16.290 7.780 17.950 ;
      RECT 9.960 16.290 10.260 17.950 ;
      RECT 12.440 16.290 12.740 17.950 ;
      RECT 14.920 16.290 15.220 17.950 ;
      RECT 17.400 16.290 17.700 17.950 ;
    LAYER Metal3 ;
      RECT 0.350 1.750 0.730 1.790 ;
      RECT 0.350 1.790 45.060 2.090 ;
      RECT 0.350 2.090 0.730 2.130 ;
      RECT 45.470 2.350 45.850 2.390 ;
      RECT 9.500 2.390 45.850 2.690 ;
      RECT 45.470 2.690 45.850 2.730 ;
      RECT 46.070 2.950 46.450 2.990 ;
      RECT 14.980 2.990 46.450 3.290 ;
      RECT 46.070 3.290 46.450 3.330 ;
      RECT 46.670 3.550 47.050 3.590 ;
      RECT 20.460 3.590 47.050 3.890 ;
      RECT 46.670 3.890 47.050 3.930 ;
      RECT 0.350 8.030 0.730 8.070 ;
      RECT 0.350 8.070 42.680 8.370 ;
      RECT 0.350 8.370 0.730 8.410 ;
      RECT 0.350 9.530 0.730 9.570 ;
      RECT 0.350 9.570 21.060 9.870 ;
      RECT 0.350 9.870 0.730 9.910 ;
      RECT 45.470 11.930 45.850 11.970 ;
      RECT 4.120 11.970 45.850 12.270 ;
      RECT 45.470 12.270 45.850 12.310 ;
      RECT 46.070 12.530 46.450 12.570 ;
      RECT 6.600 12.570 46.450 12.870 ;
      RECT 46.070 12.870 46.450 12.910 ;
      RECT 46.670 13.130 47.050 13.170 ;
      RECT 9.080 13.170 47.050 13.470 ;
      RECT 46.670 13.470 47.050 13.510 ;
      RECT 0.350 17.010 0.730 17.050 ;
      RECT 0.350 17.050 20.180 17.350 ;
      RECT 0.350 17.350 0.730 17.390 ;
    LAYER Metal4 ;
      RECT 45.470 2.350 45.850 2.730 ;
      RECT 45.510 2.730 45.810 11.930 ;
      RECT 45.470 11.930 45.850 12.310 ;
      RECT 46.070 2.950 46.450 3.330 ;
      RECT 46.110 3.330 46.410 12.530 ;
      RECT 46.070 12.530 46.450 12.910 ;
      RECT 46.670 3.550 47.050 3.930 ;
      RECT 46.710 3.930 47.010 13.130 ;
      RECT 46.670 13.130 47.050 13.510 ;
  END
END cascode_mirror_p_w2_l2_wc2_lc0p5_r1_1_1

END LIBRARY
