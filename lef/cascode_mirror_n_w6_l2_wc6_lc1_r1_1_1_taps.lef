# Written by matchcells (matchcells); rebuild with make views, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cascode_mirror_n_w6_l2_wc6_lc1_r1_1_1_taps
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cascode_mirror_n_w6_l2_wc6_lc1_r1_1_1_taps 0 0 ;
  SIZE 48.380 BY 27.620 ;
  SYMMETRY X Y ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.290 12.460 36.990 12.760 ;
    END
  END G
  PIN GC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.290 25.440 23.990 25.740 ;
    END
  END GC
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.910 3.980 39.370 4.280 ;
    END
  END S
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.290 13.960 23.990 14.260 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.770 14.560 20.510 14.860 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.250 15.160 17.030 15.460 ;
    END
  END D2
  PIN N0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.290 2.180 45.600 2.480 ;
    END
  END N0
  PIN N1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.770 2.780 46.200 3.080 ;
    END
  END N1
  PIN N2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 20.250 3.380 46.800 3.680 ;
    END
  END N2
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 48.350 0.630 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.630 0.630 26.990 ;
      RECT 47.750 0.630 48.350 26.990 ;
      RECT 0.030 26.990 48.350 27.590 ;
      RECT 25.860 18.190 26.020 23.890 ;
      RECT 27.170 17.890 27.470 18.190 ;
      RECT 27.240 18.190 27.400 23.890 ;
      RECT 28.550 17.890 28.850 18.190 ;
      RECT 28.620 18.190 28.780 23.890 ;
      RECT 27.170 24.080 27.470 24.380 ;
      RECT 25.070 17.890 25.370 18.190 ;
      RECT 25.140 18.190 25.300 23.890 ;
      RECT 25.790 17.890 26.090 18.190 ;
      RECT 8.390 17.890 8.690 18.190 ;
      RECT 8.460 18.190 8.620 23.890 ;
      RECT 9.770 17.890 10.070 18.190 ;
      RECT 9.840 18.190 10.000 23.890 ;
      RECT 11.150 17.890 11.450 18.190 ;
      RECT 11.220 18.190 11.380 23.890 ;
      RECT 11.870 17.890 12.170 18.190 ;
      RECT 11.940 18.190 12.100 23.890 ;
      RECT 13.250 17.890 13.550 18.190 ;
      RECT 13.320 18.190 13.480 23.890 ;
      RECT 14.630 17.890 14.930 18.190 ;
      RECT 14.700 18.190 14.860 23.890 ;
      RECT 15.350 17.890 15.650 18.190 ;
      RECT 15.420 18.190 15.580 23.890 ;
      RECT 16.730 17.890 17.030 18.190 ;
      RECT 16.800 18.190 16.960 23.890 ;
      RECT 18.110 17.890 18.410 18.190 ;
      RECT 18.180 18.190 18.340 23.890 ;
      RECT 18.830 17.890 19.130 18.190 ;
      RECT 18.900 18.190 19.060 23.890 ;
      RECT 20.210 17.890 20.510 18.190 ;
      RECT 20.280 18.190 20.440 23.890 ;
      RECT 21.590 17.890 21.890 18.190 ;
      RECT 21.660 18.190 21.820 23.890 ;
      RECT 22.310 17.890 22.610 18.190 ;
      RECT 22.380 18.190 22.540 23.890 ;
      RECT 23.690 17.890 23.990 18.190 ;
      RECT 23.760 18.190 23.920 23.890 ;
      RECT 1.430 17.890 1.730 18.190 ;
      RECT 1.500 18.190 1.660 23.890 ;
      RECT 2.810 17.890 3.110 18.190 ;
      RECT 2.880 18.190 3.040 23.890 ;
      RECT 4.190 17.890 4.490 18.190 ;
      RECT 4.260 18.190 4.420 23.890 ;
      RECT 4.910 17.890 5.210 18.190 ;
      RECT 4.980 18.190 5.140 23.890 ;
      RECT 2.810 24.080 3.110 24.380 ;
      RECT 6.290 24.080 6.590 24.380 ;
      RECT 9.770 24.080 10.070 24.380 ;
      RECT 13.250 24.080 13.550 24.380 ;
      RECT 16.730 24.080 17.030 24.380 ;
      RECT 20.210 24.080 20.510 24.380 ;
      RECT 23.690 24.080 23.990 24.380 ;
      RECT 6.290 17.890 6.590 18.190 ;
      RECT 6.360 18.190 6.520 23.890 ;
      RECT 7.670 17.890 7.970 18.190 ;
      RECT 7.740 18.190 7.900 23.890 ;
      RECT 20.250 11.100 20.550 11.400 ;
      RECT 1.430 4.910 1.730 5.210 ;
      RECT 1.500 5.210 1.660 10.910 ;
      RECT 3.810 4.910 4.110 5.210 ;
      RECT 3.880 5.210 4.040 10.910 ;
      RECT 6.190 4.910 6.490 5.210 ;
      RECT 6.260 5.210 6.420 10.910 ;
      RECT 6.910 4.910 7.210 5.210 ;
      RECT 6.980 5.210 7.140 10.910 ;
      RECT 9.290 4.910 9.590 5.210 ;
      RECT 9.360 5.210 9.520 10.910 ;
      RECT 11.670 4.910 11.970 5.210 ;
      RECT 11.740 5.210 11.900 10.910 ;
      RECT 12.390 4.910 12.690 5.210 ;
      RECT 12.460 5.210 12.620 10.910 ;
      RECT 14.770 4.910 15.070 5.210 ;
      RECT 14.840 5.210 15.000 10.910 ;
      RECT 17.150 4.910 17.450 5.210 ;
      RECT 17.220 5.210 17.380 10.910 ;
      RECT 17.870 4.910 18.170 5.210 ;
      RECT 17.940 5.210 18.100 10.910 ;
      RECT 20.250 4.910 20.550 5.210 ;
      RECT 20.320 5.210 20.480 10.910 ;
      RECT 22.630 4.910 22.930 5.210 ;
      RECT 22.700 5.210 22.860 10.910 ;
      RECT 23.350 4.910 23.650 5.210 ;
      RECT 23.420 5.210 23.580 10.910 ;
      RECT 3.810 11.100 4.110 11.400 ;
      RECT 9.290 11.100 9.590 11.400 ;
      RECT 14.770 11.100 15.070 11.400 ;
      RECT 34.380 5.210 34.540 10.910 ;
      RECT 36.690 4.910 36.990 5.210 ;
      RECT 36.760 5.210 36.920 10.910 ;
      RECT 39.070 4.910 39.370 5.210 ;
      RECT 39.140 5.210 39.300 10.910 ;
      RECT 39.790 4.910 40.090 5.210 ;
      RECT 39.860 5.210 40.020 10.910 ;
      RECT 42.170 4.910 42.470 5.210 ;
      RECT 42.240 5.210 42.400 10.910 ;
      RECT 44.550 4.910 44.850 5.210 ;
      RECT 44.620 5.210 44.780 10.910 ;
      RECT 25.730 4.910 26.030 5.210 ;
      RECT 25.800 5.210 25.960 10.910 ;
      RECT 28.110 4.910 28.410 5.210 ;
      RECT 28.180 5.210 28.340 10.910 ;
      RECT 25.730 11.100 26.030 11.400 ;
      RECT 31.210 11.100 31.510 11.400 ;
      RECT 36.690 11.100 36.990 11.400 ;
      RECT 42.170 11.100 42.470 11.400 ;
      RECT 28.830 4.910 29.130 5.210 ;
      RECT 28.900 5.210 29.060 10.910 ;
      RECT 31.210 4.910 31.510 5.210 ;
      RECT 31.280 5.210 31.440 10.910 ;
      RECT 33.590 4.910 33.890 5.210 ;
      RECT 33.660 5.210 33.820 10.910 ;
      RECT 34.310 4.910 34.610 5.210 ;
    LAYER Metal2 ;
      RECT 0.140 1.540 0.520 1.920 ;
      RECT 1.430 1.580 1.730 5.210 ;
      RECT 3.810 1.580 4.110 5.210 ;
      RECT 6.190 1.580 6.490 5.210 ;
      RECT 6.910 3.980 7.210 5.210 ;
      RECT 9.290 2.180 9.590 5.210 ;
      RECT 11.670 3.980 11.970 5.210 ;
      RECT 12.390 3.980 12.690 5.210 ;
      RECT 14.770 2.780 15.070 5.210 ;
      RECT 17.150 3.980 17.450 5.210 ;
      RECT 17.870 3.980 18.170 5.210 ;
      RECT 20.250 3.380 20.550 5.210 ;
      RECT 22.630 3.980 22.930 5.210 ;
      RECT 23.350 3.980 23.650 5.210 ;
      RECT 25.730 3.380 26.030 5.210 ;
      RECT 28.110 3.980 28.410 5.210 ;
      RECT 28.830 3.980 29.130 5.210 ;
      RECT 31.210 2.780 31.510 5.210 ;
      RECT 33.590 3.980 33.890 5.210 ;
      RECT 34.310 3.980 34.610 5.210 ;
      RECT 36.690 2.180 36.990 5.210 ;
      RECT 39.070 3.980 39.370 5.210 ;
      RECT 39.790 1.580 40.090 5.210 ;
      RECT 42.170 1.580 42.470 5.210 ;
      RECT 44.550 1.580 44.850 5.210 ;
      RECT 3.810 11.100 4.110 12.160 ;
      RECT 42.170 11.100 42.470 12.160 ;
      RECT 0.140 11.820 0.520 12.200 ;
      RECT 9.290 11.100 9.590 12.760 ;
      RECT 14.770 11.100 15.070 12.760 ;
      RECT 20.250 11.100 20.550 12.760 ;
      RECT 25.730 11.100 26.030 12.760 ;
      RECT 31.210 11.100 31.510 12.760 ;
      RECT 36.690 11.100 36.990 12.760 ;
      RECT 0.140 13.320 0.520 13.700 ;
      RECT 1.430 13.360 1.730 18.190 ;
      RECT 2.810 13.360 3.110 18.190 ;
      RECT 4.190 13.360 4.490 18.190 ;
      RECT 4.910 15.760 5.210 18.190 ;
      RECT 6.290 13.960 6.590 18.190 ;
      RECT 7.670 15.760 7.970 18.190 ;
      RECT 8.390 16.360 8.690 18.190 ;
      RECT 9.770 14.560 10.070 18.190 ;
      RECT 11.150 16.360 11.450 18.190 ;
      RECT 11.870 16.960 12.170 18.190 ;
      RECT 13.250 15.160 13.550 18.190 ;
      RECT 14.630 16.960 14.930 18.190 ;
      RECT 15.350 16.960 15.650 18.190 ;
      RECT 16.730 15.160 17.030 18.190 ;
      RECT 18.110 16.960 18.410 18.190 ;
      RECT 18.830 16.360 19.130 18.190 ;
      RECT 20.210 14.560 20.510 18.190 ;
      RECT 21.590 16.360 21.890 18.190 ;
      RECT 22.310 15.760 22.610 18.190 ;
      RECT 23.690 13.960 23.990 18.190 ;
      RECT 25.070 15.760 25.370 18.190 ;
      RECT 25.790 13.360 26.090 18.190 ;
      RECT 27.170 13.360 27.470 18.190 ;
      RECT 28.550 13.360 28.850 18.190 ;
      RECT 2.810 24.080 3.110 25.140 ;
      RECT 27.170 24.080 27.470 25.140 ;
      RECT 0.140 24.800 0.520 25.180 ;
      RECT 6.290 24.080 6.590 25.740 ;
      RECT 9.770 24.080 10.070 25.740 ;
      RECT 13.250 24.080 13.550 25.740 ;
      RECT 16.730 24.080 17.030 25.740 ;
      RECT 20.210 24.080 20.510 25.740 ;
      RECT 23.690 24.080 23.990 25.740 ;
    LAYER Metal3 ;
      RECT 0.140 1.540 0.520 1.580 ;
      RECT 0.140 1.580 44.850 1.880 ;
      RECT 0.140 1.880 0.520 1.920 ;
      RECT 45.260 2.140 45.640 2.180 ;
      RECT 45.600 2.180 45.640 2.480 ;
      RECT 45.260 2.480 45.640 2.520 ;
      RECT 45.860 2.740 46.240 2.780 ;
      RECT 46.200 2.780 46.240 3.080 ;
      RECT 45.860 3.080 46.240 3.120 ;
      RECT 46.460 3.340 46.840 3.380 ;
      RECT 46.800 3.380 46.840 3.680 ;
      RECT 46.460 3.680 46.840 3.720 ;
      RECT 0.140 11.820 0.520 11.860 ;
      RECT 0.140 11.860 42.470 12.160 ;
      RECT 0.140 12.160 0.520 12.200 ;
      RECT 0.140 13.320 0.520 13.360 ;
      RECT 0.140 13.360 28.850 13.660 ;
      RECT 0.140 13.660 0.520 13.700 ;
      RECT 45.260 15.720 45.640 15.760 ;
      RECT 4.910 15.760 45.640 16.060 ;
      RECT 45.260 16.060 45.640 16.100 ;
      RECT 45.860 16.320 46.240 16.360 ;
      RECT 8.390 16.360 46.240 16.660 ;
      RECT 45.860 16.660 46.240 16.700 ;
      RECT 46.460 16.920 46.840 16.960 ;
      RECT 11.870 16.960 46.840 17.260 ;
      RECT 46.460 17.260 46.840 17.300 ;
      RECT 0.140 24.800 0.520 24.840 ;
      RECT 0.140 24.840 27.470 25.140 ;
      RECT 0.140 25.140 0.520 25.180 ;
    LAYER Metal4 ;
      RECT 45.260 2.140 45.640 2.520 ;
      RECT 45.300 2.520 45.600 15.720 ;
      RECT 45.260 15.720 45.640 16.100 ;
      RECT 45.860 2.740 46.240 3.120 ;
      RECT 45.900 3.120 46.200 16.320 ;
      RECT 45.860 16.320 46.240 16.700 ;
      RECT 46.460 3.340 46.840 3.720 ;
      RECT 46.500 3.720 46.800 16.920 ;
      RECT 46.460 16.920 46.840 17.300 ;
  END
END cascode_mirror_n_w6_l2_wc6_lc1_r1_1_1_taps

END LIBRARY
