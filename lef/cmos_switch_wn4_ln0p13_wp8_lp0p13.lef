# Written by matchcells (matchcells); rebuild with make views, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cmos_switch_wn4_ln0p13_wp8_lp0p13
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cmos_switch_wn4_ln0p13_wp8_lp0p13 0 0 ;
  SIZE 10.780 BY 21.330 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.640 1.580 7.190 1.880 ;
    END
  END A
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.890 2.180 7.790 2.480 ;
    END
  END B
  PIN PH
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.795 6.060 8.390 6.360 ;
    END
  END PH
  PIN PHB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.150 6.660 8.990 6.960 ;
    END
  END PHB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.030 10.540 0.630 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 10.310 10.540 10.910 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 1.640 3.110 1.940 3.410 ;
      RECT 1.710 3.410 1.870 4.110 ;
      RECT 2.150 3.110 2.450 3.410 ;
      RECT 2.220 3.410 2.380 4.110 ;
      RECT 2.660 3.110 2.960 3.410 ;
      RECT 2.730 3.410 2.890 4.110 ;
      RECT 5.120 3.110 5.420 3.410 ;
      RECT 5.190 3.410 5.350 4.110 ;
      RECT 5.630 3.110 5.930 3.410 ;
      RECT 5.700 3.410 5.860 4.110 ;
      RECT 6.140 3.110 6.440 3.410 ;
      RECT 6.210 3.410 6.370 4.110 ;
      RECT 2.150 4.300 2.450 4.600 ;
      RECT 5.630 4.300 5.930 4.600 ;
      RECT 3.380 3.110 3.680 3.410 ;
      RECT 3.450 3.410 3.610 5.110 ;
      RECT 3.890 3.110 4.190 3.410 ;
      RECT 3.960 3.410 4.120 5.110 ;
      RECT 4.400 3.110 4.700 3.410 ;
      RECT 4.470 3.410 4.630 5.110 ;
      RECT 3.890 5.300 4.190 5.600 ;
      RECT 0.240 0.630 0.840 8.210 ;
      RECT 9.940 0.630 10.540 8.210 ;
      RECT 0.240 8.210 10.540 8.810 ;
      RECT 1.640 13.390 1.940 13.690 ;
      RECT 1.710 13.690 1.870 15.390 ;
      RECT 2.150 13.390 2.450 13.690 ;
      RECT 2.220 13.690 2.380 15.390 ;
      RECT 2.660 13.390 2.960 13.690 ;
      RECT 2.730 13.690 2.890 15.390 ;
      RECT 5.120 13.390 5.420 13.690 ;
      RECT 5.190 13.690 5.350 15.390 ;
      RECT 5.630 13.390 5.930 13.690 ;
      RECT 5.700 13.690 5.860 15.390 ;
      RECT 6.140 13.390 6.440 13.690 ;
      RECT 6.210 13.690 6.370 15.390 ;
      RECT 2.150 15.580 2.450 15.880 ;
      RECT 5.630 15.580 5.930 15.880 ;
      RECT 3.380 13.390 3.680 13.690 ;
      RECT 3.450 13.690 3.610 17.390 ;
      RECT 3.890 13.390 4.190 13.690 ;
      RECT 3.960 13.690 4.120 17.390 ;
      RECT 4.400 13.390 4.700 13.690 ;
      RECT 4.470 13.690 4.630 17.390 ;
      RECT 3.890 17.580 4.190 17.880 ;
      RECT 0.240 10.910 0.840 20.490 ;
      RECT 9.940 10.910 10.540 20.490 ;
      RECT 0.240 20.490 10.540 21.090 ;
    LAYER Metal2 ;
      RECT 1.640 1.580 1.940 3.410 ;
      RECT 2.150 1.580 2.450 3.410 ;
      RECT 2.660 1.580 2.960 3.410 ;
      RECT 3.380 1.580 3.680 3.410 ;
      RECT 3.890 2.180 4.190 3.410 ;
      RECT 4.400 1.580 4.700 3.410 ;
      RECT 5.120 2.180 5.420 3.410 ;
      RECT 5.630 2.180 5.930 3.410 ;
      RECT 6.140 2.180 6.440 3.410 ;
      RECT 3.890 5.300 4.190 6.360 ;
      RECT 2.150 4.300 2.450 6.960 ;
      RECT 5.630 4.300 5.930 6.960 ;
      RECT 1.640 11.860 1.940 13.690 ;
      RECT 2.150 11.860 2.450 13.690 ;
      RECT 2.660 11.860 2.960 13.690 ;
      RECT 3.380 11.860 3.680 13.690 ;
      RECT 3.890 12.460 4.190 13.690 ;
      RECT 4.400 11.860 4.700 13.690 ;
      RECT 5.120 12.460 5.420 13.690 ;
      RECT 5.630 12.460 5.930 13.690 ;
      RECT 6.140 12.460 6.440 13.690 ;
      RECT 2.150 15.580 2.450 18.640 ;
      RECT 5.630 15.580 5.930 18.640 ;
      RECT 3.890 17.580 4.190 19.240 ;
    LAYER Metal3 ;
      RECT 6.850 1.540 7.230 1.580 ;
      RECT 7.190 1.580 7.230 1.880 ;
      RECT 6.850 1.880 7.230 1.920 ;
      RECT 7.450 2.140 7.830 2.180 ;
      RECT 7.790 2.180 7.830 2.480 ;
      RECT 7.450 2.480 7.830 2.520 ;
      RECT 8.050 6.020 8.430 6.060 ;
      RECT 8.390 6.060 8.430 6.360 ;
      RECT 8.050 6.360 8.430 6.400 ;
      RECT 8.650 6.620 9.030 6.660 ;
      RECT 8.990 6.660 9.030 6.960 ;
      RECT 8.650 6.960 9.030 7.000 ;
      RECT 6.850 11.820 7.230 11.860 ;
      RECT 1.640 11.860 7.230 12.160 ;
      RECT 6.850 12.160 7.230 12.200 ;
      RECT 7.450 12.420 7.830 12.460 ;
      RECT 3.890 12.460 7.830 12.760 ;
      RECT 7.450 12.760 7.830 12.800 ;
      RECT 8.050 18.300 8.430 18.340 ;
      RECT 2.150 18.340 8.430 18.640 ;
      RECT 8.050 18.640 8.430 18.680 ;
      RECT 8.650 18.900 9.030 18.940 ;
      RECT 3.795 18.940 9.030 19.240 ;
      RECT 8.650 19.240 9.030 19.280 ;
    LAYER Metal4 ;
      RECT 6.850 1.540 7.230 1.920 ;
      RECT 6.890 1.920 7.190 11.820 ;
      RECT 6.850 11.820 7.230 12.200 ;
      RECT 7.450 2.140 7.830 2.520 ;
      RECT 7.490 2.520 7.790 12.420 ;
      RECT 7.450 12.420 7.830 12.800 ;
      RECT 8.050 6.020 8.430 6.400 ;
      RECT 8.090 6.400 8.390 18.300 ;
      RECT 8.050 18.300 8.430 18.680 ;
      RECT 8.650 6.620 9.030 7.000 ;
      RECT 8.690 7.000 8.990 18.900 ;
      RECT 8.650 18.900 9.030 19.280 ;
  END
END cmos_switch_wn4_ln0p13_wp8_lp0p13

END LIBRARY
