# Written by matchcells (matchcells); rebuild with make views, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cap_array_u6_cx4_d1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cap_array_u6_cx4_d1 0 0 ;
  SIZE 41.590 BY 57.240 ;
  SYMMETRY X Y ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 1.950 0.040 41.550 0.340 ;
    END
  END VSS
  PIN CP_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.950 12.050 41.550 12.350 ;
    END
  END CP_B
  PIN CP_T
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.950 11.450 41.550 11.750 ;
    END
  END CP_T
  PIN CM_T
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.950 10.250 41.550 10.550 ;
    END
  END CM_T
  PIN CM_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.950 9.650 41.550 9.950 ;
    END
  END CM_B
  OBS
    LAYER Metal3 ;
      RECT 41.210 9.610 41.590 9.990 ;
      RECT 41.250 9.990 41.550 21.620 ;
      RECT 41.210 21.620 41.590 22.000 ;
      RECT 41.250 22.000 41.550 33.630 ;
      RECT 41.210 33.630 41.590 34.010 ;
      RECT 40.610 10.210 40.990 10.590 ;
      RECT 40.650 10.590 40.950 22.220 ;
      RECT 40.610 22.220 40.990 22.600 ;
      RECT 40.650 22.600 40.950 34.230 ;
      RECT 40.610 34.230 40.990 34.610 ;
      RECT 39.410 11.410 39.790 11.790 ;
      RECT 39.450 11.790 39.750 23.420 ;
      RECT 39.410 23.420 39.790 23.800 ;
      RECT 39.450 23.800 39.750 35.430 ;
      RECT 39.410 35.430 39.790 35.810 ;
      RECT 38.810 12.010 39.190 12.390 ;
      RECT 38.850 12.390 39.150 24.020 ;
      RECT 38.810 24.020 39.190 24.400 ;
      RECT 38.850 24.400 39.150 36.030 ;
      RECT 38.810 36.030 39.190 36.410 ;
      RECT 40.010 0.000 40.390 0.380 ;
      RECT 40.050 0.380 40.350 10.810 ;
      RECT 40.010 10.810 40.390 11.190 ;
      RECT 40.050 11.190 40.350 22.820 ;
      RECT 40.010 22.820 40.390 23.200 ;
      RECT 40.050 23.200 40.350 34.830 ;
      RECT 40.010 34.830 40.390 35.210 ;
      RECT 40.050 35.210 40.350 48.040 ;
      RECT 40.010 48.040 40.390 48.420 ;
    LAYER Metal4 ;
      RECT 40.010 0.000 40.390 0.040 ;
      RECT 40.010 0.340 40.390 0.380 ;
      RECT 41.210 9.610 41.590 9.650 ;
      RECT 41.550 9.650 41.590 9.950 ;
      RECT 41.210 9.950 41.590 9.990 ;
      RECT 40.610 10.210 40.990 10.250 ;
      RECT 40.610 10.550 40.990 10.590 ;
      RECT 40.010 10.810 40.390 10.850 ;
      RECT 1.950 10.850 41.550 11.150 ;
      RECT 40.010 11.150 40.390 11.190 ;
      RECT 39.410 11.410 39.790 11.450 ;
      RECT 39.410 11.750 39.790 11.790 ;
      RECT 38.810 12.010 39.190 12.050 ;
      RECT 38.810 12.350 39.190 12.390 ;
      RECT 41.210 21.620 41.590 21.660 ;
      RECT 1.950 21.660 41.590 21.960 ;
      RECT 41.210 21.960 41.590 22.000 ;
      RECT 40.610 22.220 40.990 22.260 ;
      RECT 1.950 22.260 41.550 22.560 ;
      RECT 40.610 22.560 40.990 22.600 ;
      RECT 40.010 22.820 40.390 22.860 ;
      RECT 1.950 22.860 41.550 23.160 ;
      RECT 40.010 23.160 40.390 23.200 ;
      RECT 39.410 23.420 39.790 23.460 ;
      RECT 1.950 23.460 41.550 23.760 ;
      RECT 39.410 23.760 39.790 23.800 ;
      RECT 38.810 24.020 39.190 24.060 ;
      RECT 1.950 24.060 41.550 24.360 ;
      RECT 38.810 24.360 39.190 24.400 ;
      RECT 41.210 33.630 41.590 33.670 ;
      RECT 1.950 33.670 41.590 33.970 ;
      RECT 41.210 33.970 41.590 34.010 ;
      RECT 40.610 34.230 40.990 34.270 ;
      RECT 1.950 34.270 41.550 34.570 ;
      RECT 40.610 34.570 40.990 34.610 ;
      RECT 40.010 34.830 40.390 34.870 ;
      RECT 1.950 34.870 41.550 35.170 ;
      RECT 40.010 35.170 40.390 35.210 ;
      RECT 39.410 35.430 39.790 35.470 ;
      RECT 1.950 35.470 41.550 35.770 ;
      RECT 39.410 35.770 39.790 35.810 ;
      RECT 38.810 36.030 39.190 36.070 ;
      RECT 1.950 36.070 41.550 36.370 ;
      RECT 38.810 36.370 39.190 36.410 ;
      RECT 40.010 48.040 40.390 48.080 ;
      RECT 1.950 48.080 41.550 48.380 ;
      RECT 40.010 48.380 40.390 48.420 ;
    LAYER Metal5 ;
      RECT 4.950 0.040 5.250 1.110 ;
      RECT 4.780 1.110 5.420 1.750 ;
      RECT 12.750 0.040 13.050 1.110 ;
      RECT 12.580 1.110 13.220 1.750 ;
      RECT 20.550 0.040 20.850 1.110 ;
      RECT 20.380 1.110 21.020 1.750 ;
      RECT 28.350 0.040 28.650 1.110 ;
      RECT 28.180 1.110 28.820 1.750 ;
      RECT 36.150 0.040 36.450 1.110 ;
      RECT 35.980 1.110 36.620 1.750 ;
      RECT 1.950 0.040 2.250 2.000 ;
      RECT 0.000 2.000 7.200 9.200 ;
      RECT 9.750 0.040 10.050 2.000 ;
      RECT 7.800 2.000 15.000 9.200 ;
      RECT 17.550 0.040 17.850 2.000 ;
      RECT 15.600 2.000 22.800 9.200 ;
      RECT 25.350 0.040 25.650 2.000 ;
      RECT 23.400 2.000 30.600 9.200 ;
      RECT 33.150 0.040 33.450 2.000 ;
      RECT 31.200 2.000 38.400 9.200 ;
      RECT 4.950 10.850 5.250 13.120 ;
      RECT 4.780 13.120 5.420 13.760 ;
      RECT 12.750 11.450 13.050 13.120 ;
      RECT 12.580 13.120 13.220 13.760 ;
      RECT 20.550 10.250 20.850 13.120 ;
      RECT 20.380 13.120 21.020 13.760 ;
      RECT 28.350 10.250 28.650 13.120 ;
      RECT 28.180 13.120 28.820 13.760 ;
      RECT 36.150 10.850 36.450 13.120 ;
      RECT 35.980 13.120 36.620 13.760 ;
      RECT 1.950 10.850 2.250 14.010 ;
      RECT 0.000 14.010 7.200 21.210 ;
      RECT 9.750 12.050 10.050 14.010 ;
      RECT 7.800 14.010 15.000 21.210 ;
      RECT 17.550 9.650 17.850 14.010 ;
      RECT 15.600 14.010 22.800 21.210 ;
      RECT 25.350 9.650 25.650 14.010 ;
      RECT 23.400 14.010 30.600 21.210 ;
      RECT 33.150 10.850 33.450 14.010 ;
      RECT 31.200 14.010 38.400 21.210 ;
      RECT 4.950 22.860 5.250 25.130 ;
      RECT 4.780 25.130 5.420 25.770 ;
      RECT 12.750 23.460 13.050 25.130 ;
      RECT 12.580 25.130 13.220 25.770 ;
      RECT 20.550 22.860 20.850 25.130 ;
      RECT 20.380 25.130 21.020 25.770 ;
      RECT 28.350 23.460 28.650 25.130 ;
      RECT 28.180 25.130 28.820 25.770 ;
      RECT 36.150 22.860 36.450 25.130 ;
      RECT 35.980 25.130 36.620 25.770 ;
      RECT 1.950 22.860 2.250 26.020 ;
      RECT 0.000 26.020 7.200 33.220 ;
      RECT 9.750 24.060 10.050 26.020 ;
      RECT 7.800 26.020 15.000 33.220 ;
      RECT 17.550 22.860 17.850 26.020 ;
      RECT 15.600 26.020 22.800 33.220 ;
      RECT 25.350 24.060 25.650 26.020 ;
      RECT 23.400 26.020 30.600 33.220 ;
      RECT 33.150 22.860 33.450 26.020 ;
      RECT 31.200 26.020 38.400 33.220 ;
      RECT 4.950 34.870 5.250 37.140 ;
      RECT 4.780 37.140 5.420 37.780 ;
      RECT 12.750 34.270 13.050 37.140 ;
      RECT 12.580 37.140 13.220 37.780 ;
      RECT 20.550 34.270 20.850 37.140 ;
      RECT 20.380 37.140 21.020 37.780 ;
      RECT 28.350 35.470 28.650 37.140 ;
      RECT 28.180 37.140 28.820 37.780 ;
      RECT 36.150 34.870 36.450 37.140 ;
      RECT 35.980 37.140 36.620 37.780 ;
      RECT 1.950 34.870 2.250 38.030 ;
      RECT 0.000 38.030 7.200 45.230 ;
      RECT 9.750 33.670 10.050 38.030 ;
      RECT 7.800 38.030 15.000 45.230 ;
      RECT 17.550 33.670 17.850 38.030 ;
      RECT 15.600 38.030 22.800 45.230 ;
      RECT 25.350 36.070 25.650 38.030 ;
      RECT 23.400 38.030 30.600 45.230 ;
      RECT 33.150 34.870 33.450 38.030 ;
      RECT 31.200 38.030 38.400 45.230 ;
      RECT 4.950 48.080 5.250 49.150 ;
      RECT 4.780 49.150 5.420 49.790 ;
      RECT 12.750 48.080 13.050 49.150 ;
      RECT 12.580 49.150 13.220 49.790 ;
      RECT 20.550 48.080 20.850 49.150 ;
      RECT 20.380 49.150 21.020 49.790 ;
      RECT 28.350 48.080 28.650 49.150 ;
      RECT 28.180 49.150 28.820 49.790 ;
      RECT 36.150 48.080 36.450 49.150 ;
      RECT 35.980 49.150 36.620 49.790 ;
      RECT 1.950 48.080 2.250 50.040 ;
      RECT 0.000 50.040 7.200 57.240 ;
      RECT 9.750 48.080 10.050 50.040 ;
      RECT 7.800 50.040 15.000 57.240 ;
      RECT 17.550 48.080 17.850 50.040 ;
      RECT 15.600 50.040 22.800 57.240 ;
      RECT 25.350 48.080 25.650 50.040 ;
      RECT 23.400 50.040 30.600 57.240 ;
      RECT 33.150 48.080 33.450 50.040 ;
      RECT 31.200 50.040 38.400 57.240 ;
    LAYER TopMetal1 ;
      RECT 4.280 0.790 5.920 3.080 ;
      RECT 1.080 3.080 6.120 8.120 ;
      RECT 12.080 0.790 13.720 3.080 ;
      RECT 8.880 3.080 13.920 8.120 ;
      RECT 19.880 0.790 21.520 3.080 ;
      RECT 16.680 3.080 21.720 8.120 ;
      RECT 27.680 0.790 29.320 3.080 ;
      RECT 24.480 3.080 29.520 8.120 ;
      RECT 35.480 0.790 37.120 3.080 ;
      RECT 32.280 3.080 37.320 8.120 ;
      RECT 4.280 12.800 5.920 15.090 ;
      RECT 1.080 15.090 6.120 20.130 ;
      RECT 12.080 12.800 13.720 15.090 ;
      RECT 8.880 15.090 13.920 20.130 ;
      RECT 19.880 12.800 21.520 15.090 ;
      RECT 16.680 15.090 21.720 20.130 ;
      RECT 27.680 12.800 29.320 15.090 ;
      RECT 24.480 15.090 29.520 20.130 ;
      RECT 35.480 12.800 37.120 15.090 ;
      RECT 32.280 15.090 37.320 20.130 ;
      RECT 4.280 24.810 5.920 27.100 ;
      RECT 1.080 27.100 6.120 32.140 ;
      RECT 12.080 24.810 13.720 27.100 ;
      RECT 8.880 27.100 13.920 32.140 ;
      RECT 19.880 24.810 21.520 27.100 ;
      RECT 16.680 27.100 21.720 32.140 ;
      RECT 27.680 24.810 29.320 27.100 ;
      RECT 24.480 27.100 29.520 32.140 ;
      RECT 35.480 24.810 37.120 27.100 ;
      RECT 32.280 27.100 37.320 32.140 ;
      RECT 4.280 36.820 5.920 39.110 ;
      RECT 1.080 39.110 6.120 44.150 ;
      RECT 12.080 36.820 13.720 39.110 ;
      RECT 8.880 39.110 13.920 44.150 ;
      RECT 19.880 36.820 21.520 39.110 ;
      RECT 16.680 39.110 21.720 44.150 ;
      RECT 27.680 36.820 29.320 39.110 ;
      RECT 24.480 39.110 29.520 44.150 ;
      RECT 35.480 36.820 37.120 39.110 ;
      RECT 32.280 39.110 37.320 44.150 ;
      RECT 4.280 48.830 5.920 51.120 ;
      RECT 1.080 51.120 6.120 56.160 ;
      RECT 12.080 48.830 13.720 51.120 ;
      RECT 8.880 51.120 13.920 56.160 ;
      RECT 19.880 48.830 21.520 51.120 ;
      RECT 16.680 51.120 21.720 56.160 ;
      RECT 27.680 48.830 29.320 51.120 ;
      RECT 24.480 51.120 29.520 56.160 ;
      RECT 35.480 48.830 37.120 51.120 ;
      RECT 32.280 51.120 37.320 56.160 ;
  END
END cap_array_u6_cx4_d1

END LIBRARY
