# Written by matchcells (matchcells); rebuild with make views, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cc_pair_p_w2_l1_f8_2d
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cc_pair_p_w2_l1_f8_2d 0 0 ;
  SIZE 27.040 BY 18.840 ;
  SYMMETRY X Y ;
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.500 2.390 22.850 2.690 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.980 2.990 23.450 3.290 ;
    END
  END D2
  PIN G1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.500 8.070 24.050 8.370 ;
    END
  END G1
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.980 8.670 24.650 8.970 ;
    END
  END G2
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.120 3.590 25.250 3.890 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.240 26.800 0.840 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT 1.640 4.520 1.940 4.820 ;
      RECT 1.710 4.820 1.870 6.520 ;
      RECT 3.020 4.520 3.320 4.820 ;
      RECT 3.090 4.820 3.250 6.520 ;
      RECT 4.400 4.520 4.700 4.820 ;
      RECT 4.470 4.820 4.630 6.520 ;
      RECT 5.120 4.520 5.420 4.820 ;
      RECT 5.190 4.820 5.350 6.520 ;
      RECT 6.500 4.520 6.800 4.820 ;
      RECT 6.570 4.820 6.730 6.520 ;
      RECT 7.880 4.520 8.180 4.820 ;
      RECT 7.950 4.820 8.110 6.520 ;
      RECT 8.600 4.520 8.900 4.820 ;
      RECT 8.670 4.820 8.830 6.520 ;
      RECT 9.980 4.520 10.280 4.820 ;
      RECT 10.050 4.820 10.210 6.520 ;
      RECT 11.360 4.520 11.660 4.820 ;
      RECT 11.430 4.820 11.590 6.520 ;
      RECT 12.080 4.520 12.380 4.820 ;
      RECT 12.150 4.820 12.310 6.520 ;
      RECT 13.460 4.520 13.760 4.820 ;
      RECT 13.530 4.820 13.690 6.520 ;
      RECT 14.840 4.520 15.140 4.820 ;
      RECT 14.910 4.820 15.070 6.520 ;
      RECT 15.560 4.520 15.860 4.820 ;
      RECT 15.630 4.820 15.790 6.520 ;
      RECT 16.940 4.520 17.240 4.820 ;
      RECT 17.010 4.820 17.170 6.520 ;
      RECT 18.320 4.520 18.620 4.820 ;
      RECT 18.390 4.820 18.550 6.520 ;
      RECT 19.040 4.520 19.340 4.820 ;
      RECT 19.110 4.820 19.270 6.520 ;
      RECT 20.420 4.520 20.720 4.820 ;
      RECT 20.490 4.820 20.650 6.520 ;
      RECT 21.800 4.520 22.100 4.820 ;
      RECT 21.870 4.820 22.030 6.520 ;
      RECT 3.020 6.710 3.320 7.010 ;
      RECT 6.500 6.710 6.800 7.010 ;
      RECT 9.980 6.710 10.280 7.010 ;
      RECT 13.460 6.710 13.760 7.010 ;
      RECT 16.940 6.710 17.240 7.010 ;
      RECT 20.420 6.710 20.720 7.010 ;
      RECT 1.640 12.300 1.940 12.600 ;
      RECT 1.710 12.600 1.870 14.300 ;
      RECT 3.020 12.300 3.320 12.600 ;
      RECT 3.090 12.600 3.250 14.300 ;
      RECT 4.400 12.300 4.700 12.600 ;
      RECT 4.470 12.600 4.630 14.300 ;
      RECT 5.120 12.300 5.420 12.600 ;
      RECT 5.190 12.600 5.350 14.300 ;
      RECT 6.500 12.300 6.800 12.600 ;
      RECT 6.570 12.600 6.730 14.300 ;
      RECT 7.880 12.300 8.180 12.600 ;
      RECT 7.950 12.600 8.110 14.300 ;
      RECT 8.600 12.300 8.900 12.600 ;
      RECT 8.670 12.600 8.830 14.300 ;
      RECT 9.980 12.300 10.280 12.600 ;
      RECT 10.050 12.600 10.210 14.300 ;
      RECT 11.360 12.300 11.660 12.600 ;
      RECT 11.430 12.600 11.590 14.300 ;
      RECT 12.080 12.300 12.380 12.600 ;
      RECT 12.150 12.600 12.310 14.300 ;
      RECT 13.460 12.300 13.760 12.600 ;
      RECT 13.530 12.600 13.690 14.300 ;
      RECT 14.840 12.300 15.140 12.600 ;
      RECT 14.910 12.600 15.070 14.300 ;
      RECT 15.560 12.300 15.860 12.600 ;
      RECT 15.630 12.600 15.790 14.300 ;
      RECT 16.940 12.300 17.240 12.600 ;
      RECT 17.010 12.600 17.170 14.300 ;
      RECT 18.320 12.300 18.620 12.600 ;
      RECT 18.390 12.600 18.550 14.300 ;
      RECT 19.040 12.300 19.340 12.600 ;
      RECT 19.110 12.600 19.270 14.300 ;
      RECT 20.420 12.300 20.720 12.600 ;
      RECT 20.490 12.600 20.650 14.300 ;
      RECT 21.800 12.300 22.100 12.600 ;
      RECT 21.870 12.600 22.030 14.300 ;
      RECT 3.020 14.490 3.320 14.790 ;
      RECT 6.500 14.490 6.800 14.790 ;
      RECT 9.980 14.490 10.280 14.790 ;
      RECT 13.460 14.490 13.760 14.790 ;
      RECT 16.940 14.490 17.240 14.790 ;
      RECT 20.420 14.490 20.720 14.790 ;
      RECT 0.240 0.840 0.840 18.000 ;
      RECT 26.200 0.840 26.800 18.000 ;
      RECT 0.240 18.000 26.800 18.600 ;
    LAYER Metal2 ;
      RECT 0.350 1.750 0.730 2.130 ;
      RECT 1.640 1.790 1.940 4.820 ;
      RECT 3.020 1.790 3.320 4.820 ;
      RECT 4.400 1.790 4.700 4.820 ;
      RECT 5.120 3.590 5.420 4.820 ;
      RECT 6.500 2.390 6.800 4.820 ;
      RECT 7.880 3.590 8.180 4.820 ;
      RECT 8.600 3.590 8.900 4.820 ;
      RECT 9.980 2.990 10.280 4.820 ;
      RECT 11.360 3.590 11.660 4.820 ;
      RECT 12.080 3.590 12.380 4.820 ;
      RECT 13.460 2.390 13.760 4.820 ;
      RECT 14.840 3.590 15.140 4.820 ;
      RECT 15.560 3.590 15.860 4.820 ;
      RECT 16.940 2.990 17.240 4.820 ;
      RECT 18.320 3.590 18.620 4.820 ;
      RECT 19.040 1.790 19.340 4.820 ;
      RECT 20.420 1.790 20.720 4.820 ;
      RECT 21.800 1.790 22.100 4.820 ;
      RECT 3.020 6.710 3.320 7.770 ;
      RECT 20.420 6.710 20.720 7.770 ;
      RECT 0.350 7.430 0.730 7.810 ;
      RECT 6.500 6.710 6.800 8.370 ;
      RECT 13.460 6.710 13.760 8.370 ;
      RECT 9.980 6.710 10.280 8.970 ;
      RECT 16.940 6.710 17.240 8.970 ;
      RECT 0.350 9.530 0.730 9.910 ;
      RECT 1.640 9.570 1.940 12.600 ;
      RECT 3.020 9.570 3.320 12.600 ;
      RECT 4.400 9.570 4.700 12.600 ;
      RECT 5.120 11.370 5.420 12.600 ;
      RECT 6.500 10.770 6.800 12.600 ;
      RECT 7.880 11.370 8.180 12.600 ;
      RECT 8.600 11.370 8.900 12.600 ;
      RECT 9.980 10.170 10.280 12.600 ;
      RECT 11.360 11.370 11.660 12.600 ;
      RECT 12.080 11.370 12.380 12.600 ;
      RECT 13.460 10.770 13.760 12.600 ;
      RECT 14.840 11.370 15.140 12.600 ;
      RECT 15.560 11.370 15.860 12.600 ;
      RECT 16.940 10.170 17.240 12.600 ;
      RECT 18.320 11.370 18.620 12.600 ;
      RECT 19.040 9.570 19.340 12.600 ;
      RECT 20.420 9.570 20.720 12.600 ;
      RECT 21.800 9.570 22.100 12.600 ;
      RECT 3.020 14.490 3.320 15.550 ;
      RECT 20.420 14.490 20.720 15.550 ;
      RECT 0.350 15.210 0.730 15.590 ;
      RECT 9.980 14.490 10.280 16.150 ;
      RECT 16.940 14.490 17.240 16.150 ;
      RECT 6.500 14.490 6.800 16.750 ;
      RECT 13.460 14.490 13.760 16.750 ;
    LAYER Metal3 ;
      RECT 0.350 1.750 0.730 1.790 ;
      RECT 0.350 1.790 22.100 2.090 ;
      RECT 0.350 2.090 0.730 2.130 ;
      RECT 22.510 2.350 22.890 2.390 ;
      RECT 22.850 2.390 22.890 2.690 ;
      RECT 22.510 2.690 22.890 2.730 ;
      RECT 23.110 2.950 23.490 2.990 ;
      RECT 23.450 2.990 23.490 3.290 ;
      RECT 23.110 3.290 23.490 3.330 ;
      RECT 24.910 3.550 25.290 3.590 ;
      RECT 25.250 3.590 25.290 3.890 ;
      RECT 24.910 3.890 25.290 3.930 ;
      RECT 0.350 7.430 0.730 7.470 ;
      RECT 0.350 7.470 20.720 7.770 ;
      RECT 0.350 7.770 0.730 7.810 ;
      RECT 23.710 8.030 24.090 8.070 ;
      RECT 24.050 8.070 24.090 8.370 ;
      RECT 23.710 8.370 24.090 8.410 ;
      RECT 24.310 8.630 24.690 8.670 ;
      RECT 24.650 8.670 24.690 8.970 ;
      RECT 24.310 8.970 24.690 9.010 ;
      RECT 0.350 9.530 0.730 9.570 ;
      RECT 0.350 9.570 22.100 9.870 ;
      RECT 0.350 9.870 0.730 9.910 ;
      RECT 22.510 10.130 22.890 10.170 ;
      RECT 9.980 10.170 22.890 10.470 ;
      RECT 22.510 10.470 22.890 10.510 ;
      RECT 23.110 10.730 23.490 10.770 ;
      RECT 6.500 10.770 23.490 11.070 ;
      RECT 23.110 11.070 23.490 11.110 ;
      RECT 24.910 11.330 25.290 11.370 ;
      RECT 5.120 11.370 25.290 11.670 ;
      RECT 24.910 11.670 25.290 11.710 ;
      RECT 0.350 15.210 0.730 15.250 ;
      RECT 0.350 15.250 20.720 15.550 ;
      RECT 0.350 15.550 0.730 15.590 ;
      RECT 23.710 15.810 24.090 15.850 ;
      RECT 9.980 15.850 24.090 16.150 ;
      RECT 23.710 16.150 24.090 16.190 ;
      RECT 24.310 16.410 24.690 16.450 ;
      RECT 6.500 16.450 24.690 16.750 ;
      RECT 24.310 16.750 24.690 16.790 ;
    LAYER Metal4 ;
      RECT 22.510 2.350 22.890 2.730 ;
      RECT 22.550 2.730 22.850 10.130 ;
      RECT 22.510 10.130 22.890 10.510 ;
      RECT 23.110 2.950 23.490 3.330 ;
      RECT 23.150 3.330 23.450 10.730 ;
      RECT 23.110 10.730 23.490 11.110 ;
      RECT 24.910 3.550 25.290 3.930 ;
      RECT 24.950 3.930 25.250 11.330 ;
      RECT 24.910 11.330 25.290 11.710 ;
      RECT 23.710 8.030 24.090 8.410 ;
      RECT 23.750 8.410 24.050 15.810 ;
      RECT 23.710 15.810 24.090 16.190 ;
      RECT 24.310 8.630 24.690 9.010 ;
      RECT 24.350 9.010 24.650 16.410 ;
      RECT 24.310 16.410 24.690 16.790 ;
  END
END cc_pair_p_w2_l1_f8_2d

END LIBRARY
