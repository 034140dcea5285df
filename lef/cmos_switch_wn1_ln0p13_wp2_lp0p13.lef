# Written by matchcells (matchcells); rebuild with make views, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cmos_switch_wn1_ln0p13_wp2_lp0p13
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cmos_switch_wn1_ln0p13_wp2_lp0p13 0 0 ;
  SIZE 11.020 BY 16.830 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.640 1.580 7.430 1.880 ;
    END
  END A
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.010 2.180 8.030 2.480 ;
    END
  END B
  PIN PH
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.915 4.560 8.630 4.860 ;
    END
  END PH
  PIN PHB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.210 5.160 9.230 5.460 ;
    END
  END PHB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.030 10.780 0.630 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 8.810 10.780 9.410 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 1.640 3.110 1.940 3.410 ;
      RECT 2.210 3.110 2.510 3.410 ;
      RECT 2.780 3.110 3.080 3.410 ;
      RECT 5.240 3.110 5.540 3.410 ;
      RECT 5.810 3.110 6.110 3.410 ;
      RECT 6.380 3.110 6.680 3.410 ;
      RECT 3.500 3.110 3.800 3.410 ;
      RECT 3.570 3.410 3.730 3.610 ;
      RECT 4.010 3.110 4.310 3.410 ;
      RECT 4.080 3.410 4.240 3.610 ;
      RECT 4.520 3.110 4.820 3.410 ;
      RECT 4.590 3.410 4.750 3.610 ;
      RECT 2.210 3.620 2.510 3.920 ;
      RECT 5.810 3.620 6.110 3.920 ;
      RECT 4.010 3.800 4.310 4.100 ;
      RECT 0.240 0.630 0.840 6.710 ;
      RECT 10.180 0.630 10.780 6.710 ;
      RECT 0.240 6.710 10.780 7.310 ;
      RECT 1.640 11.890 1.940 12.190 ;
      RECT 1.710 12.190 1.870 12.390 ;
      RECT 2.150 11.890 2.450 12.190 ;
      RECT 2.220 12.190 2.380 12.390 ;
      RECT 2.660 11.890 2.960 12.190 ;
      RECT 2.730 12.190 2.890 12.390 ;
      RECT 5.120 11.890 5.420 12.190 ;
      RECT 5.190 12.190 5.350 12.390 ;
      RECT 5.630 11.890 5.930 12.190 ;
      RECT 5.700 12.190 5.860 12.390 ;
      RECT 6.140 11.890 6.440 12.190 ;
      RECT 6.210 12.190 6.370 12.390 ;
      RECT 2.150 12.580 2.450 12.880 ;
      RECT 5.630 12.580 5.930 12.880 ;
      RECT 3.380 11.890 3.680 12.190 ;
      RECT 3.450 12.190 3.610 12.890 ;
      RECT 3.890 11.890 4.190 12.190 ;
      RECT 3.960 12.190 4.120 12.890 ;
      RECT 4.400 11.890 4.700 12.190 ;
      RECT 4.470 12.190 4.630 12.890 ;
      RECT 3.890 13.080 4.190 13.380 ;
      RECT 0.240 9.410 0.840 15.990 ;
      RECT 10.180 9.410 10.780 15.990 ;
      RECT 0.240 15.990 10.780 16.590 ;
    LAYER Metal2 ;
      RECT 1.640 1.580 1.940 3.410 ;
      RECT 2.210 1.580 2.510 3.410 ;
      RECT 2.780 1.580 3.080 3.410 ;
      RECT 3.500 1.580 3.800 3.410 ;
      RECT 4.010 2.180 4.310 3.410 ;
      RECT 4.520 1.580 4.820 3.410 ;
      RECT 5.240 2.180 5.540 3.410 ;
      RECT 5.810 2.180 6.110 3.410 ;
      RECT 6.380 2.180 6.680 3.410 ;
      RECT 4.010 3.800 4.310 4.860 ;
      RECT 2.210 3.620 2.510 5.460 ;
      RECT 5.810 3.620 6.110 5.460 ;
      RECT 1.640 10.360 1.940 12.190 ;
      RECT 2.150 10.360 2.450 12.190 ;
      RECT 2.660 10.360 2.960 12.190 ;
      RECT 3.380 10.360 3.680 12.190 ;
      RECT 3.890 10.960 4.190 12.190 ;
      RECT 4.400 10.360 4.700 12.190 ;
      RECT 5.120 10.960 5.420 12.190 ;
      RECT 5.630 10.960 5.930 12.190 ;
      RECT 6.140 10.960 6.440 12.190 ;
      RECT 2.150 12.580 2.450 14.140 ;
      RECT 5.630 12.580 5.930 14.140 ;
      RECT 3.890 13.080 4.190 14.740 ;
    LAYER Metal3 ;
      RECT 7.090 1.540 7.470 1.580 ;
      RECT 7.430 1.580 7.470 1.880 ;
      RECT 7.090 1.880 7.470 1.920 ;
      RECT 7.690 2.140 8.070 2.180 ;
      RECT 8.030 2.180 8.070 2.480 ;
      RECT 7.690 2.480 8.070 2.520 ;
      RECT 8.290 4.520 8.670 4.560 ;
      RECT 8.630 4.560 8.670 4.860 ;
      RECT 8.290 4.860 8.670 4.900 ;
      RECT 8.890 5.120 9.270 5.160 ;
      RECT 9.230 5.160 9.270 5.460 ;
      RECT 8.890 5.460 9.270 5.500 ;
      RECT 7.090 10.320 7.470 10.360 ;
      RECT 1.640 10.360 7.470 10.660 ;
      RECT 7.090 10.660 7.470 10.700 ;
      RECT 7.690 10.920 8.070 10.960 ;
      RECT 3.890 10.960 8.070 11.260 ;
      RECT 7.690 11.260 8.070 11.300 ;
      RECT 8.290 13.800 8.670 13.840 ;
      RECT 2.150 13.840 8.670 14.140 ;
      RECT 8.290 14.140 8.670 14.180 ;
      RECT 8.890 14.400 9.270 14.440 ;
      RECT 3.795 14.440 9.270 14.740 ;
      RECT 8.890 14.740 9.270 14.780 ;
    LAYER Metal4 ;
      RECT 7.090 1.540 7.470 1.920 ;
      RECT 7.130 1.920 7.430 10.320 ;
      RECT 7.090 10.320 7.470 10.700 ;
      RECT 7.690 2.140 8.070 2.520 ;
      RECT 7.730 2.520 8.030 10.920 ;
      RECT 7.690 10.920 8.070 11.300 ;
      RECT 8.290 4.520 8.670 4.900 ;
      RECT 8.330 4.900 8.630 13.800 ;
      RECT 8.290 13.800 8.670 14.180 ;
      RECT 8.890 5.120 9.270 5.500 ;
      RECT 8.930 5.500 9.230 14.400 ;
      RECT 8.890 14.400 9.270 14.780 ;
  END
END cmos_switch_wn1_ln0p13_wp2_lp0p13

END LIBRARY
