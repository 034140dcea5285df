# Written by matchcells (matchcells); rebuild with make views, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cap_array_u6_cax8_cbx6_ccx6_d1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cap_array_u6_cax8_cbx6_ccx6_d1 0 0 ;
  SIZE 77.590 BY 126.870 ;
  SYMMETRY X Y ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 1.950 0.040 77.550 0.340 ;
    END
  END VSS
  PIN CAP_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.950 16.850 77.550 17.150 ;
    END
  END CAP_B
  PIN CAP_T
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.950 16.250 77.550 16.550 ;
    END
  END CAP_T
  PIN CBP_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.950 15.650 77.550 15.950 ;
    END
  END CBP_B
  PIN CBP_T
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.950 15.050 77.550 15.350 ;
    END
  END CBP_T
  PIN CCP_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.950 14.450 77.550 14.750 ;
    END
  END CCP_B
  PIN CCP_T
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.950 13.850 77.550 14.150 ;
    END
  END CCP_T
  PIN CCM_T
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.950 12.650 77.550 12.950 ;
    END
  END CCM_T
  PIN CCM_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.950 12.050 77.550 12.350 ;
    END
  END CCM_B
  PIN CBM_T
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.950 11.450 77.550 11.750 ;
    END
  END CBM_T
  PIN CBM_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.950 10.850 77.550 11.150 ;
    END
  END CBM_B
  PIN CAM_T
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.950 10.250 77.550 10.550 ;
    END
  END CAM_T
  PIN CAM_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.950 9.650 77.550 9.950 ;
    END
  END CAM_B
  OBS
    LAYER Metal3 ;
      RECT 77.250 43.610 77.550 60.040 ;
      RECT 76.650 44.210 76.950 60.640 ;
      RECT 76.050 44.810 76.350 61.240 ;
      RECT 75.450 45.410 75.750 61.840 ;
      RECT 74.850 46.010 75.150 62.440 ;
      RECT 74.250 46.610 74.550 63.040 ;
      RECT 73.050 47.810 73.350 64.240 ;
      RECT 72.450 48.410 72.750 64.840 ;
      RECT 71.850 49.010 72.150 65.440 ;
      RECT 71.250 49.610 71.550 66.040 ;
      RECT 70.650 50.210 70.950 66.640 ;
      RECT 70.050 50.810 70.350 67.240 ;
      RECT 73.650 47.210 73.950 63.640 ;
      RECT 76.010 61.240 76.390 61.620 ;
      RECT 76.050 61.620 76.350 78.050 ;
      RECT 76.010 78.050 76.390 78.430 ;
      RECT 76.050 78.430 76.350 94.860 ;
      RECT 76.010 94.860 76.390 95.240 ;
      RECT 77.210 76.850 77.590 77.230 ;
      RECT 75.410 61.840 75.790 62.220 ;
      RECT 75.450 62.220 75.750 78.650 ;
      RECT 75.410 78.650 75.790 79.030 ;
      RECT 75.450 79.030 75.750 95.460 ;
      RECT 75.410 95.460 75.790 95.840 ;
      RECT 77.250 77.230 77.550 93.660 ;
      RECT 74.810 62.440 75.190 62.820 ;
      RECT 74.850 62.820 75.150 79.250 ;
      RECT 74.810 79.250 75.190 79.630 ;
      RECT 74.850 79.630 75.150 96.060 ;
      RECT 74.810 96.060 75.190 96.440 ;
      RECT 77.210 93.660 77.590 94.040 ;
      RECT 74.210 63.040 74.590 63.420 ;
      RECT 74.250 63.420 74.550 79.850 ;
      RECT 74.210 79.850 74.590 80.230 ;
      RECT 74.250 80.230 74.550 96.660 ;
      RECT 74.210 96.660 74.590 97.040 ;
      RECT 77.210 60.040 77.590 60.420 ;
      RECT 73.010 64.240 73.390 64.620 ;
      RECT 73.050 64.620 73.350 81.050 ;
      RECT 73.010 81.050 73.390 81.430 ;
      RECT 73.050 81.430 73.350 97.860 ;
      RECT 73.010 97.860 73.390 98.240 ;
      RECT 76.610 60.640 76.990 61.020 ;
      RECT 72.410 64.840 72.790 65.220 ;
      RECT 72.450 65.220 72.750 81.650 ;
      RECT 72.410 81.650 72.790 82.030 ;
      RECT 72.450 82.030 72.750 98.460 ;
      RECT 72.410 98.460 72.790 98.840 ;
      RECT 76.650 61.020 76.950 77.450 ;
      RECT 71.810 65.440 72.190 65.820 ;
      RECT 71.850 65.820 72.150 82.250 ;
      RECT 71.810 82.250 72.190 82.630 ;
      RECT 71.850 82.630 72.150 99.060 ;
      RECT 71.810 99.060 72.190 99.440 ;
      RECT 76.610 77.450 76.990 77.830 ;
      RECT 71.210 66.040 71.590 66.420 ;
      RECT 71.250 66.420 71.550 82.850 ;
      RECT 71.210 82.850 71.590 83.230 ;
      RECT 71.250 83.230 71.550 99.660 ;
      RECT 71.210 99.660 71.590 100.040 ;
      RECT 76.650 77.830 76.950 94.260 ;
      RECT 70.610 66.640 70.990 67.020 ;
      RECT 70.650 67.020 70.950 83.450 ;
      RECT 70.610 83.450 70.990 83.830 ;
      RECT 70.650 83.830 70.950 100.260 ;
      RECT 70.610 100.260 70.990 100.640 ;
      RECT 76.610 94.260 76.990 94.640 ;
      RECT 70.010 67.240 70.390 67.620 ;
      RECT 70.050 67.620 70.350 84.050 ;
      RECT 70.010 84.050 70.390 84.430 ;
      RECT 70.050 84.430 70.350 100.860 ;
      RECT 70.010 100.860 70.390 101.240 ;
      RECT 77.250 60.420 77.550 76.850 ;
      RECT 73.610 63.640 73.990 64.020 ;
      RECT 73.650 64.020 73.950 80.450 ;
      RECT 73.610 80.450 73.990 80.830 ;
      RECT 73.650 80.830 73.950 97.260 ;
      RECT 73.610 97.260 73.990 97.640 ;
      RECT 73.650 97.640 73.950 117.670 ;
      RECT 73.610 117.670 73.990 118.050 ;
      RECT 72.450 31.600 72.750 48.030 ;
      RECT 72.410 48.030 72.790 48.410 ;
      RECT 76.010 10.810 76.390 11.190 ;
      RECT 76.050 11.190 76.350 27.620 ;
      RECT 74.810 12.010 75.190 12.390 ;
      RECT 74.850 12.390 75.150 28.820 ;
      RECT 74.810 28.820 75.190 29.200 ;
      RECT 74.850 29.200 75.150 45.630 ;
      RECT 71.810 15.010 72.190 15.390 ;
      RECT 71.850 15.390 72.150 31.820 ;
      RECT 71.810 31.820 72.190 32.200 ;
      RECT 71.850 32.200 72.150 48.630 ;
      RECT 71.810 48.630 72.190 49.010 ;
      RECT 74.810 45.630 75.190 46.010 ;
      RECT 76.010 27.620 76.390 28.000 ;
      RECT 76.050 28.000 76.350 44.430 ;
      RECT 76.010 44.430 76.390 44.810 ;
      RECT 76.650 10.590 76.950 27.020 ;
      RECT 76.610 27.020 76.990 27.400 ;
      RECT 71.210 15.610 71.590 15.990 ;
      RECT 71.250 15.990 71.550 32.420 ;
      RECT 71.210 32.420 71.590 32.800 ;
      RECT 71.250 32.800 71.550 49.230 ;
      RECT 71.210 49.230 71.590 49.610 ;
      RECT 76.650 27.400 76.950 43.830 ;
      RECT 74.210 12.610 74.590 12.990 ;
      RECT 74.250 12.990 74.550 29.420 ;
      RECT 74.210 29.420 74.590 29.800 ;
      RECT 74.250 29.800 74.550 46.230 ;
      RECT 74.210 46.230 74.590 46.610 ;
      RECT 70.610 16.210 70.990 16.590 ;
      RECT 70.650 16.590 70.950 33.020 ;
      RECT 70.610 33.020 70.990 33.400 ;
      RECT 70.650 33.400 70.950 49.830 ;
      RECT 70.610 49.830 70.990 50.210 ;
      RECT 76.610 43.830 76.990 44.210 ;
      RECT 77.250 9.990 77.550 26.420 ;
      RECT 77.210 26.420 77.590 26.800 ;
      RECT 75.410 11.410 75.790 11.790 ;
      RECT 75.450 11.790 75.750 28.220 ;
      RECT 75.410 28.220 75.790 28.600 ;
      RECT 70.010 16.810 70.390 17.190 ;
      RECT 70.050 17.190 70.350 33.620 ;
      RECT 70.010 33.620 70.390 34.000 ;
      RECT 70.050 34.000 70.350 50.430 ;
      RECT 70.010 50.430 70.390 50.810 ;
      RECT 73.010 13.810 73.390 14.190 ;
      RECT 73.050 14.190 73.350 30.620 ;
      RECT 73.010 30.620 73.390 31.000 ;
      RECT 73.050 31.000 73.350 47.430 ;
      RECT 73.010 47.430 73.390 47.810 ;
      RECT 75.450 28.600 75.750 45.030 ;
      RECT 73.610 0.000 73.990 0.380 ;
      RECT 73.650 0.380 73.950 13.210 ;
      RECT 73.610 13.210 73.990 13.590 ;
      RECT 73.650 13.590 73.950 30.020 ;
      RECT 73.610 30.020 73.990 30.400 ;
      RECT 73.650 30.400 73.950 46.830 ;
      RECT 73.610 46.830 73.990 47.210 ;
      RECT 75.410 45.030 75.790 45.410 ;
      RECT 77.250 26.800 77.550 43.230 ;
      RECT 77.210 43.230 77.590 43.610 ;
      RECT 77.210 9.610 77.590 9.990 ;
      RECT 76.610 10.210 76.990 10.590 ;
      RECT 72.410 14.410 72.790 14.790 ;
      RECT 72.450 14.790 72.750 31.220 ;
      RECT 72.410 31.220 72.790 31.600 ;
    LAYER Metal4 ;
      RECT 1.950 13.250 77.550 13.550 ;
      RECT 1.950 26.460 77.590 26.760 ;
      RECT 1.950 27.060 77.550 27.360 ;
      RECT 1.950 27.660 77.550 27.960 ;
      RECT 1.950 28.260 77.550 28.560 ;
      RECT 1.950 28.860 77.550 29.160 ;
      RECT 1.950 29.460 77.550 29.760 ;
      RECT 1.950 30.060 77.550 30.360 ;
      RECT 1.950 30.660 77.550 30.960 ;
      RECT 1.950 31.260 77.550 31.560 ;
      RECT 1.950 31.860 77.550 32.160 ;
      RECT 1.950 32.460 77.550 32.760 ;
      RECT 1.950 33.060 77.550 33.360 ;
      RECT 1.950 33.660 77.550 33.960 ;
      RECT 1.950 43.270 77.590 43.570 ;
      RECT 1.950 43.870 77.550 44.170 ;
      RECT 1.950 44.470 77.550 44.770 ;
      RECT 1.950 45.070 77.550 45.370 ;
      RECT 1.950 45.670 77.550 45.970 ;
      RECT 1.950 46.270 77.550 46.570 ;
      RECT 1.950 46.870 77.550 47.170 ;
      RECT 1.950 47.470 77.550 47.770 ;
      RECT 1.950 48.070 77.550 48.370 ;
      RECT 1.950 48.670 77.550 48.970 ;
      RECT 1.950 49.270 77.550 49.570 ;
      RECT 1.950 49.870 77.550 50.170 ;
      RECT 1.950 50.470 77.550 50.770 ;
      RECT 1.950 60.080 77.590 60.380 ;
      RECT 1.950 60.680 77.550 60.980 ;
      RECT 1.950 61.280 77.550 61.580 ;
      RECT 1.950 61.880 77.550 62.180 ;
      RECT 1.950 62.480 77.550 62.780 ;
      RECT 1.950 63.080 77.550 63.380 ;
      RECT 1.950 63.680 77.550 63.980 ;
      RECT 1.950 64.280 77.550 64.580 ;
      RECT 1.950 64.880 77.550 65.180 ;
      RECT 1.950 65.480 77.550 65.780 ;
      RECT 1.950 66.080 77.550 66.380 ;
      RECT 1.950 66.680 77.550 66.980 ;
      RECT 1.950 67.280 77.550 67.580 ;
      RECT 1.950 76.890 77.590 77.190 ;
      RECT 1.950 77.490 77.550 77.790 ;
      RECT 1.950 78.090 77.550 78.390 ;
      RECT 1.950 78.690 77.550 78.990 ;
      RECT 1.950 79.290 77.550 79.590 ;
      RECT 1.950 79.890 77.550 80.190 ;
      RECT 1.950 80.490 77.550 80.790 ;
      RECT 1.950 81.090 77.550 81.390 ;
      RECT 1.950 81.690 77.550 81.990 ;
      RECT 1.950 82.290 77.550 82.590 ;
      RECT 1.950 82.890 77.550 83.190 ;
      RECT 1.950 83.490 77.550 83.790 ;
      RECT 1.950 84.090 77.550 84.390 ;
      RECT 1.950 93.700 77.590 94.000 ;
      RECT 1.950 94.300 77.550 94.600 ;
      RECT 1.950 94.900 77.550 95.200 ;
      RECT 1.950 95.500 77.550 95.800 ;
      RECT 1.950 96.100 77.550 96.400 ;
      RECT 1.950 96.700 77.550 97.000 ;
      RECT 1.950 97.300 77.550 97.600 ;
      RECT 1.950 97.900 77.550 98.200 ;
      RECT 1.950 98.500 77.550 98.800 ;
      RECT 1.950 99.100 77.550 99.400 ;
      RECT 1.950 99.700 77.550 100.000 ;
      RECT 1.950 100.300 77.550 100.600 ;
      RECT 1.950 100.900 77.550 101.200 ;
      RECT 1.950 117.710 77.550 118.010 ;
      RECT 77.210 60.040 77.590 60.080 ;
      RECT 77.210 77.190 77.590 77.230 ;
      RECT 76.610 77.450 76.990 77.490 ;
      RECT 74.810 62.780 75.190 62.820 ;
      RECT 76.610 77.790 76.990 77.830 ;
      RECT 76.010 78.050 76.390 78.090 ;
      RECT 74.210 63.040 74.590 63.080 ;
      RECT 76.010 78.390 76.390 78.430 ;
      RECT 75.410 78.650 75.790 78.690 ;
      RECT 76.610 60.980 76.990 61.020 ;
      RECT 75.410 78.990 75.790 79.030 ;
      RECT 74.810 79.250 75.190 79.290 ;
      RECT 74.210 63.380 74.590 63.420 ;
      RECT 74.810 79.590 75.190 79.630 ;
      RECT 74.210 79.850 74.590 79.890 ;
      RECT 73.610 63.640 73.990 63.680 ;
      RECT 74.210 80.190 74.590 80.230 ;
      RECT 73.610 80.450 73.990 80.490 ;
      RECT 76.010 61.240 76.390 61.280 ;
      RECT 73.610 80.790 73.990 80.830 ;
      RECT 73.010 81.050 73.390 81.090 ;
      RECT 73.610 63.980 73.990 64.020 ;
      RECT 73.010 81.390 73.390 81.430 ;
      RECT 72.410 81.650 72.790 81.690 ;
      RECT 73.010 64.240 73.390 64.280 ;
      RECT 72.410 81.990 72.790 82.030 ;
      RECT 71.810 82.250 72.190 82.290 ;
      RECT 77.210 60.380 77.590 60.420 ;
      RECT 71.810 82.590 72.190 82.630 ;
      RECT 71.210 82.850 71.590 82.890 ;
      RECT 73.010 64.580 73.390 64.620 ;
      RECT 71.210 83.190 71.590 83.230 ;
      RECT 70.610 83.450 70.990 83.490 ;
      RECT 72.410 64.840 72.790 64.880 ;
      RECT 70.610 83.790 70.990 83.830 ;
      RECT 70.010 84.050 70.390 84.090 ;
      RECT 76.010 61.580 76.390 61.620 ;
      RECT 70.010 84.390 70.390 84.430 ;
      RECT 77.210 93.660 77.590 93.700 ;
      RECT 72.410 65.180 72.790 65.220 ;
      RECT 77.210 94.000 77.590 94.040 ;
      RECT 76.610 94.260 76.990 94.300 ;
      RECT 71.810 65.440 72.190 65.480 ;
      RECT 76.610 94.600 76.990 94.640 ;
      RECT 76.010 94.860 76.390 94.900 ;
      RECT 75.410 61.840 75.790 61.880 ;
      RECT 76.010 95.200 76.390 95.240 ;
      RECT 75.410 95.460 75.790 95.500 ;
      RECT 71.810 65.780 72.190 65.820 ;
      RECT 75.410 95.800 75.790 95.840 ;
      RECT 74.810 96.060 75.190 96.100 ;
      RECT 71.210 66.040 71.590 66.080 ;
      RECT 74.810 96.400 75.190 96.440 ;
      RECT 74.210 96.660 74.590 96.700 ;
      RECT 76.610 60.640 76.990 60.680 ;
      RECT 74.210 97.000 74.590 97.040 ;
      RECT 73.610 97.260 73.990 97.300 ;
      RECT 71.210 66.380 71.590 66.420 ;
      RECT 73.610 97.600 73.990 97.640 ;
      RECT 73.010 97.860 73.390 97.900 ;
      RECT 70.610 66.640 70.990 66.680 ;
      RECT 73.010 98.200 73.390 98.240 ;
      RECT 72.410 98.460 72.790 98.500 ;
      RECT 75.410 62.180 75.790 62.220 ;
      RECT 72.410 98.800 72.790 98.840 ;
      RECT 71.810 99.060 72.190 99.100 ;
      RECT 70.610 66.980 70.990 67.020 ;
      RECT 71.810 99.400 72.190 99.440 ;
      RECT 71.210 99.660 71.590 99.700 ;
      RECT 70.010 67.240 70.390 67.280 ;
      RECT 71.210 100.000 71.590 100.040 ;
      RECT 70.610 100.260 70.990 100.300 ;
      RECT 74.810 62.440 75.190 62.480 ;
      RECT 70.610 100.600 70.990 100.640 ;
      RECT 70.010 100.860 70.390 100.900 ;
      RECT 70.010 67.580 70.390 67.620 ;
      RECT 70.010 101.200 70.390 101.240 ;
      RECT 73.610 117.670 73.990 117.710 ;
      RECT 77.210 76.850 77.590 76.890 ;
      RECT 73.610 118.010 73.990 118.050 ;
      RECT 70.010 33.620 70.390 33.660 ;
      RECT 74.210 12.610 74.590 12.650 ;
      RECT 70.010 33.960 70.390 34.000 ;
      RECT 77.210 43.230 77.590 43.270 ;
      RECT 74.210 12.950 74.590 12.990 ;
      RECT 77.210 43.570 77.590 43.610 ;
      RECT 76.610 43.830 76.990 43.870 ;
      RECT 73.610 13.210 73.990 13.250 ;
      RECT 76.610 44.170 76.990 44.210 ;
      RECT 76.010 44.430 76.390 44.470 ;
      RECT 73.610 0.000 73.990 0.040 ;
      RECT 76.010 44.770 76.390 44.810 ;
      RECT 75.410 45.030 75.790 45.070 ;
      RECT 73.610 13.550 73.990 13.590 ;
      RECT 75.410 45.370 75.790 45.410 ;
      RECT 74.810 45.630 75.190 45.670 ;
      RECT 73.010 13.810 73.390 13.850 ;
      RECT 74.810 45.970 75.190 46.010 ;
      RECT 74.210 46.230 74.590 46.270 ;
      RECT 73.010 14.150 73.390 14.190 ;
      RECT 74.210 46.570 74.590 46.610 ;
      RECT 73.610 46.830 73.990 46.870 ;
      RECT 72.410 14.410 72.790 14.450 ;
      RECT 73.610 47.170 73.990 47.210 ;
      RECT 73.010 47.430 73.390 47.470 ;
      RECT 72.410 14.750 72.790 14.790 ;
      RECT 73.010 47.770 73.390 47.810 ;
      RECT 72.410 48.030 72.790 48.070 ;
      RECT 71.810 15.010 72.190 15.050 ;
      RECT 72.410 48.370 72.790 48.410 ;
      RECT 71.810 48.630 72.190 48.670 ;
      RECT 71.810 15.350 72.190 15.390 ;
      RECT 71.810 48.970 72.190 49.010 ;
      RECT 71.210 49.230 71.590 49.270 ;
      RECT 71.210 15.610 71.590 15.650 ;
      RECT 71.210 49.570 71.590 49.610 ;
      RECT 70.610 49.830 70.990 49.870 ;
      RECT 71.210 15.950 71.590 15.990 ;
      RECT 70.610 50.170 70.990 50.210 ;
      RECT 70.010 50.430 70.390 50.470 ;
      RECT 70.610 16.210 70.990 16.250 ;
      RECT 70.010 50.770 70.390 50.810 ;
      RECT 70.610 16.550 70.990 16.590 ;
      RECT 70.010 16.810 70.390 16.850 ;
      RECT 70.010 17.150 70.390 17.190 ;
      RECT 77.210 26.420 77.590 26.460 ;
      RECT 73.610 0.340 73.990 0.380 ;
      RECT 77.210 26.760 77.590 26.800 ;
      RECT 76.610 27.020 76.990 27.060 ;
      RECT 77.210 9.610 77.590 9.650 ;
      RECT 76.610 27.360 76.990 27.400 ;
      RECT 76.010 27.620 76.390 27.660 ;
      RECT 77.550 9.650 77.590 9.950 ;
      RECT 76.010 27.960 76.390 28.000 ;
      RECT 75.410 28.220 75.790 28.260 ;
      RECT 77.210 9.950 77.590 9.990 ;
      RECT 75.410 28.560 75.790 28.600 ;
      RECT 74.810 28.820 75.190 28.860 ;
      RECT 76.610 10.210 76.990 10.250 ;
      RECT 74.810 29.160 75.190 29.200 ;
      RECT 74.210 29.420 74.590 29.460 ;
      RECT 76.610 10.550 76.990 10.590 ;
      RECT 74.210 29.760 74.590 29.800 ;
      RECT 73.610 30.020 73.990 30.060 ;
      RECT 76.010 10.810 76.390 10.850 ;
      RECT 73.610 30.360 73.990 30.400 ;
      RECT 73.010 30.620 73.390 30.660 ;
      RECT 76.010 11.150 76.390 11.190 ;
      RECT 73.010 30.960 73.390 31.000 ;
      RECT 72.410 31.220 72.790 31.260 ;
      RECT 75.410 11.410 75.790 11.450 ;
      RECT 72.410 31.560 72.790 31.600 ;
      RECT 71.810 31.820 72.190 31.860 ;
      RECT 75.410 11.750 75.790 11.790 ;
      RECT 71.810 32.160 72.190 32.200 ;
      RECT 71.210 32.420 71.590 32.460 ;
      RECT 74.810 12.010 75.190 12.050 ;
      RECT 71.210 32.760 71.590 32.800 ;
      RECT 70.610 33.020 70.990 33.060 ;
      RECT 74.810 12.350 75.190 12.390 ;
      RECT 70.610 33.360 70.990 33.400 ;
    LAYER Metal5 ;
      RECT 31.200 2.000 38.400 9.200 ;
      RECT 31.200 18.810 38.400 26.010 ;
      RECT 31.200 35.620 38.400 42.820 ;
      RECT 31.200 52.430 38.400 59.630 ;
      RECT 12.750 63.080 13.050 68.350 ;
      RECT 28.350 60.680 28.650 68.350 ;
      RECT 43.950 61.880 44.250 68.350 ;
      RECT 59.550 60.680 59.850 68.350 ;
      RECT 9.750 62.480 10.050 69.240 ;
      RECT 25.350 60.080 25.650 69.240 ;
      RECT 31.200 69.240 38.400 76.440 ;
      RECT 40.950 61.280 41.250 69.240 ;
      RECT 56.550 60.080 56.850 69.240 ;
      RECT 31.200 86.050 38.400 93.250 ;
      RECT 31.200 102.860 38.400 110.060 ;
      RECT 31.200 119.670 38.400 126.870 ;
      RECT 54.600 69.240 61.800 76.440 ;
      RECT 59.380 68.350 60.020 68.990 ;
      RECT 39.000 69.240 46.200 76.440 ;
      RECT 43.780 68.350 44.420 68.990 ;
      RECT 36.150 64.280 36.450 68.350 ;
      RECT 35.980 68.350 36.620 68.990 ;
      RECT 64.350 63.680 64.650 69.240 ;
      RECT 62.400 69.240 69.600 76.440 ;
      RECT 36.150 83.490 36.450 85.160 ;
      RECT 35.980 85.160 36.620 85.800 ;
      RECT 43.950 80.490 44.250 85.160 ;
      RECT 43.780 85.160 44.420 85.800 ;
      RECT 51.750 79.890 52.050 85.160 ;
      RECT 51.580 85.160 52.220 85.800 ;
      RECT 59.550 81.090 59.850 85.160 ;
      RECT 59.380 85.160 60.020 85.800 ;
      RECT 67.350 80.490 67.650 85.160 ;
      RECT 67.180 85.160 67.820 85.800 ;
      RECT 67.350 63.680 67.650 68.350 ;
      RECT 67.180 68.350 67.820 68.990 ;
      RECT 40.950 80.490 41.250 86.050 ;
      RECT 39.000 86.050 46.200 93.250 ;
      RECT 48.750 79.290 49.050 86.050 ;
      RECT 46.800 86.050 54.000 93.250 ;
      RECT 56.550 81.690 56.850 86.050 ;
      RECT 54.600 86.050 61.800 93.250 ;
      RECT 64.350 80.490 64.650 86.050 ;
      RECT 62.400 86.050 69.600 93.250 ;
      RECT 36.150 95.500 36.450 101.970 ;
      RECT 35.980 101.970 36.620 102.610 ;
      RECT 43.950 99.100 44.250 101.970 ;
      RECT 43.780 101.970 44.420 102.610 ;
      RECT 51.750 94.300 52.050 101.970 ;
      RECT 51.580 101.970 52.220 102.610 ;
      RECT 59.550 100.300 59.850 101.970 ;
      RECT 59.380 101.970 60.020 102.610 ;
      RECT 67.350 97.300 67.650 101.970 ;
      RECT 67.180 101.970 67.820 102.610 ;
      RECT 51.750 65.480 52.050 68.350 ;
      RECT 51.580 68.350 52.220 68.990 ;
      RECT 40.950 99.700 41.250 102.860 ;
      RECT 39.000 102.860 46.200 110.060 ;
      RECT 48.750 93.700 49.050 102.860 ;
      RECT 46.800 102.860 54.000 110.060 ;
      RECT 56.550 100.900 56.850 102.860 ;
      RECT 54.600 102.860 61.800 110.060 ;
      RECT 64.350 97.300 64.650 102.860 ;
      RECT 62.400 102.860 69.600 110.060 ;
      RECT 36.150 117.710 36.450 118.780 ;
      RECT 35.980 118.780 36.620 119.420 ;
      RECT 43.950 117.710 44.250 118.780 ;
      RECT 43.780 118.780 44.420 119.420 ;
      RECT 51.750 117.710 52.050 118.780 ;
      RECT 51.580 118.780 52.220 119.420 ;
      RECT 59.550 117.710 59.850 118.780 ;
      RECT 59.380 118.780 60.020 119.420 ;
      RECT 67.350 117.710 67.650 118.780 ;
      RECT 67.180 118.780 67.820 119.420 ;
      RECT 48.750 66.080 49.050 69.240 ;
      RECT 46.800 69.240 54.000 76.440 ;
      RECT 40.950 117.710 41.250 119.670 ;
      RECT 39.000 119.670 46.200 126.870 ;
      RECT 48.750 117.710 49.050 119.670 ;
      RECT 46.800 119.670 54.000 126.870 ;
      RECT 56.550 117.710 56.850 119.670 ;
      RECT 54.600 119.670 61.800 126.870 ;
      RECT 64.350 117.710 64.650 119.670 ;
      RECT 62.400 119.670 69.600 126.870 ;
      RECT 23.400 69.240 30.600 76.440 ;
      RECT 33.150 64.880 33.450 69.240 ;
      RECT 33.150 84.090 33.450 86.050 ;
      RECT 12.580 68.350 13.220 68.990 ;
      RECT 33.150 94.900 33.450 102.860 ;
      RECT 7.800 69.240 15.000 76.440 ;
      RECT 33.150 117.710 33.450 119.670 ;
      RECT 28.180 68.350 28.820 68.990 ;
      RECT 9.750 82.890 10.050 86.050 ;
      RECT 7.800 86.050 15.000 93.250 ;
      RECT 1.950 97.300 2.250 102.860 ;
      RECT 0.000 102.860 7.200 110.060 ;
      RECT 9.750 96.100 10.050 102.860 ;
      RECT 7.800 102.860 15.000 110.060 ;
      RECT 17.550 100.900 17.850 102.860 ;
      RECT 15.600 102.860 22.800 110.060 ;
      RECT 25.350 93.700 25.650 102.860 ;
      RECT 23.400 102.860 30.600 110.060 ;
      RECT 17.550 78.090 17.850 86.050 ;
      RECT 15.600 86.050 22.800 93.250 ;
      RECT 25.350 81.690 25.650 86.050 ;
      RECT 23.400 86.050 30.600 93.250 ;
      RECT 12.750 82.290 13.050 85.160 ;
      RECT 12.580 85.160 13.220 85.800 ;
      RECT 20.550 78.690 20.850 85.160 ;
      RECT 20.380 85.160 21.020 85.800 ;
      RECT 28.350 81.090 28.650 85.160 ;
      RECT 28.180 85.160 28.820 85.800 ;
      RECT 4.950 117.710 5.250 118.780 ;
      RECT 4.780 118.780 5.420 119.420 ;
      RECT 12.750 117.710 13.050 118.780 ;
      RECT 12.580 118.780 13.220 119.420 ;
      RECT 20.550 117.710 20.850 118.780 ;
      RECT 20.380 118.780 21.020 119.420 ;
      RECT 28.350 117.710 28.650 118.780 ;
      RECT 28.180 118.780 28.820 119.420 ;
      RECT 4.950 63.680 5.250 68.350 ;
      RECT 4.780 68.350 5.420 68.990 ;
      RECT 17.550 67.280 17.850 69.240 ;
      RECT 15.600 69.240 22.800 76.440 ;
      RECT 4.950 97.300 5.250 101.970 ;
      RECT 4.780 101.970 5.420 102.610 ;
      RECT 12.750 96.700 13.050 101.970 ;
      RECT 12.580 101.970 13.220 102.610 ;
      RECT 20.550 100.300 20.850 101.970 ;
      RECT 20.380 101.970 21.020 102.610 ;
      RECT 1.950 117.710 2.250 119.670 ;
      RECT 0.000 119.670 7.200 126.870 ;
      RECT 9.750 117.710 10.050 119.670 ;
      RECT 7.800 119.670 15.000 126.870 ;
      RECT 17.550 117.710 17.850 119.670 ;
      RECT 15.600 119.670 22.800 126.870 ;
      RECT 25.350 117.710 25.650 119.670 ;
      RECT 23.400 119.670 30.600 126.870 ;
      RECT 28.350 94.300 28.650 101.970 ;
      RECT 28.180 101.970 28.820 102.610 ;
      RECT 20.550 66.680 20.850 68.350 ;
      RECT 20.380 68.350 21.020 68.990 ;
      RECT 1.950 63.680 2.250 69.240 ;
      RECT 0.000 69.240 7.200 76.440 ;
      RECT 4.950 80.490 5.250 85.160 ;
      RECT 4.780 85.160 5.420 85.800 ;
      RECT 1.950 80.490 2.250 86.050 ;
      RECT 0.000 86.050 7.200 93.250 ;
      RECT 33.150 33.660 33.450 35.620 ;
      RECT 33.150 10.850 33.450 18.810 ;
      RECT 33.150 48.070 33.450 52.430 ;
      RECT 33.150 0.040 33.450 2.000 ;
      RECT 28.350 15.050 28.650 17.920 ;
      RECT 28.180 17.920 28.820 18.560 ;
      RECT 1.950 13.250 2.250 18.810 ;
      RECT 0.000 18.810 7.200 26.010 ;
      RECT 9.750 16.850 10.050 18.810 ;
      RECT 7.800 18.810 15.000 26.010 ;
      RECT 17.550 9.650 17.850 18.810 ;
      RECT 15.600 18.810 22.800 26.010 ;
      RECT 25.350 15.650 25.650 18.810 ;
      RECT 23.400 18.810 30.600 26.010 ;
      RECT 12.750 0.040 13.050 1.110 ;
      RECT 12.580 1.110 13.220 1.750 ;
      RECT 4.950 30.060 5.250 34.730 ;
      RECT 4.780 34.730 5.420 35.370 ;
      RECT 12.750 30.660 13.050 34.730 ;
      RECT 12.580 34.730 13.220 35.370 ;
      RECT 20.550 29.460 20.850 34.730 ;
      RECT 20.380 34.730 21.020 35.370 ;
      RECT 28.350 30.060 28.650 34.730 ;
      RECT 28.180 34.730 28.820 35.370 ;
      RECT 1.950 30.060 2.250 35.620 ;
      RECT 0.000 35.620 7.200 42.820 ;
      RECT 9.750 31.260 10.050 35.620 ;
      RECT 7.800 35.620 15.000 42.820 ;
      RECT 17.550 28.860 17.850 35.620 ;
      RECT 15.600 35.620 22.800 42.820 ;
      RECT 25.350 30.060 25.650 35.620 ;
      RECT 23.400 35.620 30.600 42.820 ;
      RECT 20.550 0.040 20.850 1.110 ;
      RECT 20.380 1.110 21.020 1.750 ;
      RECT 4.950 46.870 5.250 51.540 ;
      RECT 4.780 51.540 5.420 52.180 ;
      RECT 12.750 43.870 13.050 51.540 ;
      RECT 12.580 51.540 13.220 52.180 ;
      RECT 20.550 48.670 20.850 51.540 ;
      RECT 20.380 51.540 21.020 52.180 ;
      RECT 28.350 45.070 28.650 51.540 ;
      RECT 28.180 51.540 28.820 52.180 ;
      RECT 1.950 46.870 2.250 52.430 ;
      RECT 0.000 52.430 7.200 59.630 ;
      RECT 9.750 43.270 10.050 52.430 ;
      RECT 7.800 52.430 15.000 59.630 ;
      RECT 17.550 49.270 17.850 52.430 ;
      RECT 15.600 52.430 22.800 59.630 ;
      RECT 25.350 44.470 25.650 52.430 ;
      RECT 23.400 52.430 30.600 59.630 ;
      RECT 28.350 0.040 28.650 1.110 ;
      RECT 28.180 1.110 28.820 1.750 ;
      RECT 1.950 0.040 2.250 2.000 ;
      RECT 0.000 2.000 7.200 9.200 ;
      RECT 9.750 0.040 10.050 2.000 ;
      RECT 7.800 2.000 15.000 9.200 ;
      RECT 17.550 0.040 17.850 2.000 ;
      RECT 15.600 2.000 22.800 9.200 ;
      RECT 25.350 0.040 25.650 2.000 ;
      RECT 23.400 2.000 30.600 9.200 ;
      RECT 4.950 0.040 5.250 1.110 ;
      RECT 4.780 1.110 5.420 1.750 ;
      RECT 4.950 13.250 5.250 17.920 ;
      RECT 4.780 17.920 5.420 18.560 ;
      RECT 12.750 16.250 13.050 17.920 ;
      RECT 12.580 17.920 13.220 18.560 ;
      RECT 20.550 10.250 20.850 17.920 ;
      RECT 20.380 17.920 21.020 18.560 ;
      RECT 36.150 0.040 36.450 1.110 ;
      RECT 35.980 1.110 36.620 1.750 ;
      RECT 43.950 0.040 44.250 1.110 ;
      RECT 43.780 1.110 44.420 1.750 ;
      RECT 51.750 0.040 52.050 1.110 ;
      RECT 51.580 1.110 52.220 1.750 ;
      RECT 59.550 0.040 59.850 1.110 ;
      RECT 59.380 1.110 60.020 1.750 ;
      RECT 36.150 33.060 36.450 34.730 ;
      RECT 35.980 34.730 36.620 35.370 ;
      RECT 43.950 30.660 44.250 34.730 ;
      RECT 43.780 34.730 44.420 35.370 ;
      RECT 51.750 28.260 52.050 34.730 ;
      RECT 51.580 34.730 52.220 35.370 ;
      RECT 59.550 31.860 59.850 34.730 ;
      RECT 59.380 34.730 60.020 35.370 ;
      RECT 67.350 30.060 67.650 34.730 ;
      RECT 67.180 34.730 67.820 35.370 ;
      RECT 36.150 11.450 36.450 17.920 ;
      RECT 35.980 17.920 36.620 18.560 ;
      RECT 43.950 10.250 44.250 17.920 ;
      RECT 43.780 17.920 44.420 18.560 ;
      RECT 51.750 16.250 52.050 17.920 ;
      RECT 51.580 17.920 52.220 18.560 ;
      RECT 59.550 12.650 59.850 17.920 ;
      RECT 59.380 17.920 60.020 18.560 ;
      RECT 67.350 13.250 67.650 17.920 ;
      RECT 67.180 17.920 67.820 18.560 ;
      RECT 40.950 31.260 41.250 35.620 ;
      RECT 39.000 35.620 46.200 42.820 ;
      RECT 48.750 27.660 49.050 35.620 ;
      RECT 46.800 35.620 54.000 42.820 ;
      RECT 56.550 32.460 56.850 35.620 ;
      RECT 54.600 35.620 61.800 42.820 ;
      RECT 64.350 30.060 64.650 35.620 ;
      RECT 62.400 35.620 69.600 42.820 ;
      RECT 67.350 0.040 67.650 1.110 ;
      RECT 67.180 1.110 67.820 1.750 ;
      RECT 40.950 0.040 41.250 2.000 ;
      RECT 39.000 2.000 46.200 9.200 ;
      RECT 48.750 0.040 49.050 2.000 ;
      RECT 46.800 2.000 54.000 9.200 ;
      RECT 56.550 0.040 56.850 2.000 ;
      RECT 54.600 2.000 61.800 9.200 ;
      RECT 36.150 47.470 36.450 51.540 ;
      RECT 35.980 51.540 36.620 52.180 ;
      RECT 43.950 43.870 44.250 51.540 ;
      RECT 43.780 51.540 44.420 52.180 ;
      RECT 51.750 49.870 52.050 51.540 ;
      RECT 51.580 51.540 52.220 52.180 ;
      RECT 59.550 46.270 59.850 51.540 ;
      RECT 59.380 51.540 60.020 52.180 ;
      RECT 67.350 46.870 67.650 51.540 ;
      RECT 67.180 51.540 67.820 52.180 ;
      RECT 64.350 0.040 64.650 2.000 ;
      RECT 62.400 2.000 69.600 9.200 ;
      RECT 40.950 9.650 41.250 18.810 ;
      RECT 39.000 18.810 46.200 26.010 ;
      RECT 48.750 16.850 49.050 18.810 ;
      RECT 46.800 18.810 54.000 26.010 ;
      RECT 56.550 12.050 56.850 18.810 ;
      RECT 54.600 18.810 61.800 26.010 ;
      RECT 64.350 13.250 64.650 18.810 ;
      RECT 62.400 18.810 69.600 26.010 ;
      RECT 40.950 43.270 41.250 52.430 ;
      RECT 39.000 52.430 46.200 59.630 ;
      RECT 48.750 50.470 49.050 52.430 ;
      RECT 46.800 52.430 54.000 59.630 ;
      RECT 56.550 45.670 56.850 52.430 ;
      RECT 54.600 52.430 61.800 59.630 ;
      RECT 64.350 46.870 64.650 52.430 ;
      RECT 62.400 52.430 69.600 59.630 ;
    LAYER TopMetal1 ;
      RECT 32.280 3.080 37.320 8.120 ;
      RECT 32.280 19.890 37.320 24.930 ;
      RECT 32.280 36.700 37.320 41.740 ;
      RECT 32.280 53.510 37.320 58.550 ;
      RECT 32.280 70.320 37.320 75.360 ;
      RECT 32.280 87.130 37.320 92.170 ;
      RECT 32.280 103.940 37.320 108.980 ;
      RECT 32.280 120.750 37.320 125.790 ;
      RECT 51.080 68.030 52.720 70.320 ;
      RECT 47.880 70.320 52.920 75.360 ;
      RECT 58.880 68.030 60.520 70.320 ;
      RECT 55.680 70.320 60.720 75.360 ;
      RECT 66.680 68.030 68.320 70.320 ;
      RECT 63.480 70.320 68.520 75.360 ;
      RECT 35.480 84.840 37.120 87.130 ;
      RECT 35.480 68.030 37.120 70.320 ;
      RECT 43.280 84.840 44.920 87.130 ;
      RECT 40.080 87.130 45.120 92.170 ;
      RECT 51.080 84.840 52.720 87.130 ;
      RECT 47.880 87.130 52.920 92.170 ;
      RECT 58.880 84.840 60.520 87.130 ;
      RECT 55.680 87.130 60.720 92.170 ;
      RECT 66.680 84.840 68.320 87.130 ;
      RECT 63.480 87.130 68.520 92.170 ;
      RECT 35.480 101.650 37.120 103.940 ;
      RECT 43.280 68.030 44.920 70.320 ;
      RECT 43.280 101.650 44.920 103.940 ;
      RECT 40.080 103.940 45.120 108.980 ;
      RECT 51.080 101.650 52.720 103.940 ;
      RECT 47.880 103.940 52.920 108.980 ;
      RECT 58.880 101.650 60.520 103.940 ;
      RECT 55.680 103.940 60.720 108.980 ;
      RECT 66.680 101.650 68.320 103.940 ;
      RECT 63.480 103.940 68.520 108.980 ;
      RECT 35.480 118.460 37.120 120.750 ;
      RECT 40.080 70.320 45.120 75.360 ;
      RECT 43.280 118.460 44.920 120.750 ;
      RECT 40.080 120.750 45.120 125.790 ;
      RECT 51.080 118.460 52.720 120.750 ;
      RECT 47.880 120.750 52.920 125.790 ;
      RECT 58.880 118.460 60.520 120.750 ;
      RECT 55.680 120.750 60.720 125.790 ;
      RECT 66.680 118.460 68.320 120.750 ;
      RECT 63.480 120.750 68.520 125.790 ;
      RECT 19.880 101.650 21.520 103.940 ;
      RECT 16.680 103.940 21.720 108.980 ;
      RECT 27.680 101.650 29.320 103.940 ;
      RECT 24.480 103.940 29.520 108.980 ;
      RECT 12.080 84.840 13.720 87.130 ;
      RECT 8.880 87.130 13.920 92.170 ;
      RECT 19.880 84.840 21.520 87.130 ;
      RECT 16.680 87.130 21.720 92.170 ;
      RECT 27.680 84.840 29.320 87.130 ;
      RECT 24.480 87.130 29.520 92.170 ;
      RECT 12.080 68.030 13.720 70.320 ;
      RECT 8.880 70.320 13.920 75.360 ;
      RECT 19.880 68.030 21.520 70.320 ;
      RECT 16.680 70.320 21.720 75.360 ;
      RECT 4.280 118.460 5.920 120.750 ;
      RECT 1.080 120.750 6.120 125.790 ;
      RECT 12.080 118.460 13.720 120.750 ;
      RECT 8.880 120.750 13.920 125.790 ;
      RECT 19.880 118.460 21.520 120.750 ;
      RECT 16.680 120.750 21.720 125.790 ;
      RECT 27.680 118.460 29.320 120.750 ;
      RECT 24.480 120.750 29.520 125.790 ;
      RECT 27.680 68.030 29.320 70.320 ;
      RECT 24.480 70.320 29.520 75.360 ;
      RECT 4.280 68.030 5.920 70.320 ;
      RECT 1.080 70.320 6.120 75.360 ;
      RECT 4.280 84.840 5.920 87.130 ;
      RECT 1.080 87.130 6.120 92.170 ;
      RECT 4.280 101.650 5.920 103.940 ;
      RECT 1.080 103.940 6.120 108.980 ;
      RECT 12.080 101.650 13.720 103.940 ;
      RECT 8.880 103.940 13.920 108.980 ;
      RECT 8.880 19.890 13.920 24.930 ;
      RECT 19.880 17.600 21.520 19.890 ;
      RECT 16.680 19.890 21.720 24.930 ;
      RECT 27.680 17.600 29.320 19.890 ;
      RECT 24.480 19.890 29.520 24.930 ;
      RECT 1.080 3.080 6.120 8.120 ;
      RECT 4.280 34.410 5.920 36.700 ;
      RECT 1.080 36.700 6.120 41.740 ;
      RECT 12.080 34.410 13.720 36.700 ;
      RECT 8.880 36.700 13.920 41.740 ;
      RECT 19.880 34.410 21.520 36.700 ;
      RECT 16.680 36.700 21.720 41.740 ;
      RECT 27.680 34.410 29.320 36.700 ;
      RECT 24.480 36.700 29.520 41.740 ;
      RECT 12.080 0.790 13.720 3.080 ;
      RECT 4.280 51.220 5.920 53.510 ;
      RECT 1.080 53.510 6.120 58.550 ;
      RECT 12.080 51.220 13.720 53.510 ;
      RECT 8.880 53.510 13.920 58.550 ;
      RECT 19.880 51.220 21.520 53.510 ;
      RECT 16.680 53.510 21.720 58.550 ;
      RECT 27.680 51.220 29.320 53.510 ;
      RECT 24.480 53.510 29.520 58.550 ;
      RECT 8.880 3.080 13.920 8.120 ;
      RECT 19.880 0.790 21.520 3.080 ;
      RECT 16.680 3.080 21.720 8.120 ;
      RECT 27.680 0.790 29.320 3.080 ;
      RECT 24.480 3.080 29.520 8.120 ;
      RECT 4.280 0.790 5.920 3.080 ;
      RECT 4.280 17.600 5.920 19.890 ;
      RECT 1.080 19.890 6.120 24.930 ;
      RECT 12.080 17.600 13.720 19.890 ;
      RECT 35.480 0.790 37.120 3.080 ;
      RECT 43.280 0.790 44.920 3.080 ;
      RECT 40.080 3.080 45.120 8.120 ;
      RECT 51.080 0.790 52.720 3.080 ;
      RECT 47.880 3.080 52.920 8.120 ;
      RECT 58.880 0.790 60.520 3.080 ;
      RECT 55.680 3.080 60.720 8.120 ;
      RECT 66.680 0.790 68.320 3.080 ;
      RECT 35.480 34.410 37.120 36.700 ;
      RECT 35.480 17.600 37.120 19.890 ;
      RECT 43.280 34.410 44.920 36.700 ;
      RECT 40.080 36.700 45.120 41.740 ;
      RECT 51.080 34.410 52.720 36.700 ;
      RECT 47.880 36.700 52.920 41.740 ;
      RECT 58.880 34.410 60.520 36.700 ;
      RECT 55.680 36.700 60.720 41.740 ;
      RECT 66.680 34.410 68.320 36.700 ;
      RECT 63.480 36.700 68.520 41.740 ;
      RECT 63.480 3.080 68.520 8.120 ;
      RECT 43.280 17.600 44.920 19.890 ;
      RECT 40.080 19.890 45.120 24.930 ;
      RECT 51.080 17.600 52.720 19.890 ;
      RECT 47.880 19.890 52.920 24.930 ;
      RECT 58.880 17.600 60.520 19.890 ;
      RECT 55.680 19.890 60.720 24.930 ;
      RECT 66.680 17.600 68.320 19.890 ;
      RECT 35.480 51.220 37.120 53.510 ;
      RECT 63.480 19.890 68.520 24.930 ;
      RECT 43.280 51.220 44.920 53.510 ;
      RECT 40.080 53.510 45.120 58.550 ;
      RECT 51.080 51.220 52.720 53.510 ;
      RECT 47.880 53.510 52.920 58.550 ;
      RECT 58.880 51.220 60.520 53.510 ;
      RECT 55.680 53.510 60.720 58.550 ;
      RECT 66.680 51.220 68.320 53.510 ;
      RECT 63.480 53.510 68.520 58.550 ;
  END
END cap_array_u6_cax8_cbx6_ccx6_d1

END LIBRARY
