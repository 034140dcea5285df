# Written by matchcells (matchcells); rebuild with make views, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cc_pair_p_w8p75_l1_f8_2d_u4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cc_pair_p_w8p75_l1_f8_2d_u4 0 0 ;
  SIZE 31.120 BY 32.340 ;
  SYMMETRY X Y ;
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.260 2.390 26.930 2.690 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 15.500 2.990 27.530 3.290 ;
    END
  END D2
  PIN G1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.545 14.820 28.130 15.120 ;
    END
  END G1
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 16.785 15.420 28.730 15.720 ;
    END
  END G2
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.880 3.590 29.330 3.890 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.240 30.880 0.840 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT 1.640 4.520 1.940 4.820 ;
      RECT 1.710 4.820 1.870 13.270 ;
      RECT 3.020 4.520 3.320 4.820 ;
      RECT 3.090 4.820 3.250 13.270 ;
      RECT 4.400 4.520 4.700 4.820 ;
      RECT 4.470 4.820 4.630 13.270 ;
      RECT 5.780 4.520 6.080 4.820 ;
      RECT 5.850 4.820 6.010 13.270 ;
      RECT 7.160 4.520 7.460 4.820 ;
      RECT 7.230 4.820 7.390 13.270 ;
      RECT 7.880 4.520 8.180 4.820 ;
      RECT 7.950 4.820 8.110 13.270 ;
      RECT 9.260 4.520 9.560 4.820 ;
      RECT 9.330 4.820 9.490 13.270 ;
      RECT 10.640 4.520 10.940 4.820 ;
      RECT 10.710 4.820 10.870 13.270 ;
      RECT 12.020 4.520 12.320 4.820 ;
      RECT 12.090 4.820 12.250 13.270 ;
      RECT 13.400 4.520 13.700 4.820 ;
      RECT 13.470 4.820 13.630 13.270 ;
      RECT 14.120 4.520 14.420 4.820 ;
      RECT 14.190 4.820 14.350 13.270 ;
      RECT 15.500 4.520 15.800 4.820 ;
      RECT 15.570 4.820 15.730 13.270 ;
      RECT 16.880 4.520 17.180 4.820 ;
      RECT 16.950 4.820 17.110 13.270 ;
      RECT 18.260 4.520 18.560 4.820 ;
      RECT 18.330 4.820 18.490 13.270 ;
      RECT 19.640 4.520 19.940 4.820 ;
      RECT 19.710 4.820 19.870 13.270 ;
      RECT 20.360 4.520 20.660 4.820 ;
      RECT 20.430 4.820 20.590 13.270 ;
      RECT 21.740 4.520 22.040 4.820 ;
      RECT 21.810 4.820 21.970 13.270 ;
      RECT 23.120 4.520 23.420 4.820 ;
      RECT 23.190 4.820 23.350 13.270 ;
      RECT 24.500 4.520 24.800 4.820 ;
      RECT 24.570 4.820 24.730 13.270 ;
      RECT 25.880 4.520 26.180 4.820 ;
      RECT 25.950 4.820 26.110 13.270 ;
      RECT 4.400 13.460 4.700 13.760 ;
      RECT 10.640 13.460 10.940 13.760 ;
      RECT 16.880 13.460 17.180 13.760 ;
      RECT 23.120 13.460 23.420 13.760 ;
      RECT 1.640 19.050 1.940 19.350 ;
      RECT 1.710 19.350 1.870 27.800 ;
      RECT 3.020 19.050 3.320 19.350 ;
      RECT 3.090 19.350 3.250 27.800 ;
      RECT 4.400 19.050 4.700 19.350 ;
      RECT 4.470 19.350 4.630 27.800 ;
      RECT 5.780 19.050 6.080 19.350 ;
      RECT 5.850 19.350 6.010 27.800 ;
      RECT 7.160 19.050 7.460 19.350 ;
      RECT 7.230 19.350 7.390 27.800 ;
      RECT 7.880 19.050 8.180 19.350 ;
      RECT 7.950 19.350 8.110 27.800 ;
      RECT 9.260 19.050 9.560 19.350 ;
      RECT 9.330 19.350 9.490 27.800 ;
      RECT 10.640 19.050 10.940 19.350 ;
      RECT 10.710 19.350 10.870 27.800 ;
      RECT 12.020 19.050 12.320 19.350 ;
      RECT 12.090 19.350 12.250 27.800 ;
      RECT 13.400 19.050 13.700 19.350 ;
      RECT 13.470 19.350 13.630 27.800 ;
      RECT 14.120 19.050 14.420 19.350 ;
      RECT 14.190 19.350 14.350 27.800 ;
      RECT 15.500 19.050 15.800 19.350 ;
      RECT 15.570 19.350 15.730 27.800 ;
      RECT 16.880 19.050 17.180 19.350 ;
      RECT 16.950 19.350 17.110 27.800 ;
      RECT 18.260 19.050 18.560 19.350 ;
      RECT 18.330 19.350 18.490 27.800 ;
      RECT 19.640 19.050 19.940 19.350 ;
      RECT 19.710 19.350 19.870 27.800 ;
      RECT 20.360 19.050 20.660 19.350 ;
      RECT 20.430 19.350 20.590 27.800 ;
      RECT 21.740 19.050 22.040 19.350 ;
      RECT 21.810 19.350 21.970 27.800 ;
      RECT 23.120 19.050 23.420 19.350 ;
      RECT 23.190 19.350 23.350 27.800 ;
      RECT 24.500 19.050 24.800 19.350 ;
      RECT 24.570 19.350 24.730 27.800 ;
      RECT 25.880 19.050 26.180 19.350 ;
      RECT 25.950 19.350 26.110 27.800 ;
      RECT 4.400 27.990 4.700 28.290 ;
      RECT 10.640 27.990 10.940 28.290 ;
      RECT 16.880 27.990 17.180 28.290 ;
      RECT 23.120 27.990 23.420 28.290 ;
      RECT 0.240 0.840 0.840 31.500 ;
      RECT 30.280 0.840 30.880 31.500 ;
      RECT 0.240 31.500 30.880 32.100 ;
    LAYER Metal2 ;
      RECT 0.350 1.750 0.730 2.130 ;
      RECT 1.640 1.790 1.940 4.820 ;
      RECT 3.020 1.790 3.320 4.820 ;
      RECT 4.400 1.790 4.700 4.820 ;
      RECT 5.780 1.790 6.080 4.820 ;
      RECT 7.160 1.790 7.460 4.820 ;
      RECT 7.880 3.590 8.180 4.820 ;
      RECT 9.260 2.390 9.560 4.820 ;
      RECT 10.640 3.590 10.940 4.820 ;
      RECT 12.020 2.390 12.320 4.820 ;
      RECT 13.400 3.590 13.700 4.820 ;
      RECT 14.120 3.590 14.420 4.820 ;
      RECT 15.500 2.990 15.800 4.820 ;
      RECT 16.880 3.590 17.180 4.820 ;
      RECT 18.260 2.990 18.560 4.820 ;
      RECT 19.640 3.590 19.940 4.820 ;
      RECT 20.360 1.790 20.660 4.820 ;
      RECT 21.740 1.790 22.040 4.820 ;
      RECT 23.120 1.790 23.420 4.820 ;
      RECT 24.500 1.790 24.800 4.820 ;
      RECT 25.880 1.790 26.180 4.820 ;
      RECT 4.400 13.460 4.700 14.520 ;
      RECT 23.120 13.460 23.420 14.520 ;
      RECT 0.350 14.180 0.730 14.560 ;
      RECT 10.640 13.460 10.940 15.120 ;
      RECT 16.880 13.460 17.180 15.720 ;
      RECT 0.350 16.280 0.730 16.660 ;
      RECT 1.640 16.320 1.940 19.350 ;
      RECT 3.020 16.320 3.320 19.350 ;
      RECT 4.400 16.320 4.700 19.350 ;
      RECT 5.780 16.320 6.080 19.350 ;
      RECT 7.160 16.320 7.460 19.350 ;
      RECT 7.880 18.120 8.180 19.350 ;
      RECT 9.260 17.520 9.560 19.350 ;
      RECT 10.640 18.120 10.940 19.350 ;
      RECT 12.020 17.520 12.320 19.350 ;
      RECT 13.400 18.120 13.700 19.350 ;
      RECT 14.120 18.120 14.420 19.350 ;
      RECT 15.500 16.920 15.800 19.350 ;
      RECT 16.880 18.120 17.180 19.350 ;
      RECT 18.260 16.920 18.560 19.350 ;
      RECT 19.640 18.120 19.940 19.350 ;
      RECT 20.360 16.320 20.660 19.350 ;
      RECT 21.740 16.320 22.040 19.350 ;
      RECT 23.120 16.320 23.420 19.350 ;
      RECT 24.500 16.320 24.800 19.350 ;
      RECT 25.880 16.320 26.180 19.350 ;
      RECT 4.400 27.990 4.700 29.050 ;
      RECT 23.120 27.990 23.420 29.050 ;
      RECT 0.350 28.710 0.730 29.090 ;
      RECT 16.880 27.990 17.180 29.650 ;
      RECT 10.640 27.990 10.940 30.250 ;
    LAYER Metal3 ;
      RECT 0.350 1.750 0.730 1.790 ;
      RECT 0.350 1.790 26.180 2.090 ;
      RECT 0.350 2.090 0.730 2.130 ;
      RECT 26.590 2.350 26.970 2.390 ;
      RECT 26.930 2.390 26.970 2.690 ;
      RECT 26.590 2.690 26.970 2.730 ;
      RECT 27.190 2.950 27.570 2.990 ;
      RECT 27.530 2.990 27.570 3.290 ;
      RECT 27.190 3.290 27.570 3.330 ;
      RECT 28.990 3.550 29.370 3.590 ;
      RECT 29.330 3.590 29.370 3.890 ;
      RECT 28.990 3.890 29.370 3.930 ;
      RECT 0.350 14.180 0.730 14.220 ;
      RECT 0.350 14.220 23.420 14.520 ;
      RECT 0.350 14.520 0.730 14.560 ;
      RECT 27.790 14.780 28.170 14.820 ;
      RECT 28.130 14.820 28.170 15.120 ;
      RECT 27.790 15.120 28.170 15.160 ;
      RECT 28.390 15.380 28.770 15.420 ;
      RECT 28.730 15.420 28.770 15.720 ;
      RECT 28.390 15.720 28.770 15.760 ;
      RECT 0.350 16.280 0.730 16.320 ;
      RECT 0.350 16.320 26.180 16.620 ;
      RECT 0.350 16.620 0.730 16.660 ;
      RECT 26.590 16.880 26.970 16.920 ;
      RECT 15.500 16.920 26.970 17.220 ;
      RECT 26.590 17.220 26.970 17.260 ;
      RECT 27.190 17.480 27.570 17.520 ;
      RECT 9.260 17.520 27.570 17.820 ;
      RECT 27.190 17.820 27.570 17.860 ;
      RECT 28.990 18.080 29.370 18.120 ;
      RECT 7.880 18.120 29.370 18.420 ;
      RECT 28.990 18.420 29.370 18.460 ;
      RECT 0.350 28.710 0.730 28.750 ;
      RECT 0.350 28.750 23.420 29.050 ;
      RECT 0.350 29.050 0.730 29.090 ;
      RECT 27.790 29.310 28.170 29.350 ;
      RECT 16.785 29.350 28.170 29.650 ;
      RECT 27.790 29.650 28.170 29.690 ;
      RECT 28.390 29.910 28.770 29.950 ;
      RECT 10.545 29.950 28.770 30.250 ;
      RECT 28.390 30.250 28.770 30.290 ;
    LAYER Metal4 ;
      RECT 26.590 2.350 26.970 2.730 ;
      RECT 26.630 2.730 26.930 16.880 ;
      RECT 26.590 16.880 26.970 17.260 ;
      RECT 27.190 2.950 27.570 3.330 ;
      RECT 27.230 3.330 27.530 17.480 ;
      RECT 27.190 17.480 27.570 17.860 ;
      RECT 28.990 3.550 29.370 3.930 ;
      RECT 29.030 3.930 29.330 18.080 ;
      RECT 28.990 18.080 29.370 18.460 ;
      RECT 27.790 14.780 28.170 15.160 ;
      RECT 27.830 15.160 28.130 29.310 ;
      RECT 27.790 29.310 28.170 29.690 ;
      RECT 28.390 15.380 28.770 15.760 ;
      RECT 28.430 15.760 28.730 29.910 ;
      RECT 28.390 29.910 28.770 30.290 ;
  END
END cc_pair_p_w8p75_l1_f8_2d_u4

END LIBRARY
