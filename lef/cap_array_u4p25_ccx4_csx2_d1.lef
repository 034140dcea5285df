# Written by matchcells (matchcells); rebuild with make views, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cap_array_u4p25_ccx4_csx2_d1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cap_array_u4p25_ccx4_csx2_d1 0 0 ;
  SIZE 41.290 BY 48.490 ;
  SYMMETRY X Y ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 1.510 0.040 41.250 0.340 ;
    END
  END VSS
  PIN CCP_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.510 10.300 41.250 10.600 ;
    END
  END CCP_B
  PIN CCP_T
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.510 9.700 41.250 10.000 ;
    END
  END CCP_T
  PIN CCM_T
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.510 8.500 41.250 8.800 ;
    END
  END CCM_T
  PIN CCM_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.510 7.900 41.250 8.200 ;
    END
  END CCM_B
  PIN CSP_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.510 20.560 41.250 20.860 ;
    END
  END CSP_B
  PIN CSP_T
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.510 19.960 41.250 20.260 ;
    END
  END CSP_T
  PIN CSM_T
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.510 18.760 41.250 19.060 ;
    END
  END CSM_T
  PIN CSM_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.510 18.160 41.250 18.460 ;
    END
  END CSM_B
  OBS
    LAYER Metal3 ;
      RECT 39.710 18.120 40.090 18.500 ;
      RECT 39.110 18.720 39.490 19.100 ;
      RECT 37.910 19.920 38.290 20.300 ;
      RECT 37.310 20.520 37.690 20.900 ;
      RECT 40.910 7.860 41.290 8.240 ;
      RECT 40.950 8.240 41.250 28.380 ;
      RECT 40.910 28.380 41.290 28.760 ;
      RECT 40.310 8.460 40.690 8.840 ;
      RECT 40.350 8.840 40.650 28.980 ;
      RECT 40.310 28.980 40.690 29.360 ;
      RECT 36.710 9.660 37.090 10.040 ;
      RECT 36.750 10.040 37.050 30.180 ;
      RECT 36.710 30.180 37.090 30.560 ;
      RECT 36.110 10.260 36.490 10.640 ;
      RECT 36.150 10.640 36.450 30.780 ;
      RECT 36.110 30.780 36.490 31.160 ;
      RECT 38.510 0.000 38.890 0.380 ;
      RECT 38.550 0.380 38.850 9.060 ;
      RECT 38.510 9.060 38.890 9.440 ;
      RECT 38.550 9.440 38.850 19.320 ;
      RECT 38.510 19.320 38.890 19.700 ;
      RECT 38.550 19.700 38.850 29.580 ;
      RECT 38.510 29.580 38.890 29.960 ;
      RECT 38.550 29.960 38.850 41.040 ;
      RECT 38.510 41.040 38.890 41.420 ;
    LAYER Metal4 ;
      RECT 38.510 0.000 38.890 0.040 ;
      RECT 38.510 0.340 38.890 0.380 ;
      RECT 40.910 7.860 41.290 7.900 ;
      RECT 41.250 7.900 41.290 8.200 ;
      RECT 40.910 8.200 41.290 8.240 ;
      RECT 40.310 8.460 40.690 8.500 ;
      RECT 40.310 8.800 40.690 8.840 ;
      RECT 38.510 9.060 38.890 9.100 ;
      RECT 1.510 9.100 41.250 9.400 ;
      RECT 38.510 9.400 38.890 9.440 ;
      RECT 36.710 9.660 37.090 9.700 ;
      RECT 36.710 10.000 37.090 10.040 ;
      RECT 36.110 10.260 36.490 10.300 ;
      RECT 36.110 10.600 36.490 10.640 ;
      RECT 39.710 18.120 40.090 18.160 ;
      RECT 39.710 18.460 40.090 18.500 ;
      RECT 39.110 18.720 39.490 18.760 ;
      RECT 39.110 19.060 39.490 19.100 ;
      RECT 38.510 19.320 38.890 19.360 ;
      RECT 1.510 19.360 41.250 19.660 ;
      RECT 38.510 19.660 38.890 19.700 ;
      RECT 37.910 19.920 38.290 19.960 ;
      RECT 37.910 20.260 38.290 20.300 ;
      RECT 37.310 20.520 37.690 20.560 ;
      RECT 37.310 20.860 37.690 20.900 ;
      RECT 40.910 28.380 41.290 28.420 ;
      RECT 1.510 28.420 41.290 28.720 ;
      RECT 40.910 28.720 41.290 28.760 ;
      RECT 40.310 28.980 40.690 29.020 ;
      RECT 1.510 29.020 41.250 29.320 ;
      RECT 40.310 29.320 40.690 29.360 ;
      RECT 38.510 29.580 38.890 29.620 ;
      RECT 1.510 29.620 41.250 29.920 ;
      RECT 38.510 29.920 38.890 29.960 ;
      RECT 36.710 30.180 37.090 30.220 ;
      RECT 1.510 30.220 41.250 30.520 ;
      RECT 36.710 30.520 37.090 30.560 ;
      RECT 36.110 30.780 36.490 30.820 ;
      RECT 1.510 30.820 41.250 31.120 ;
      RECT 36.110 31.120 36.490 31.160 ;
      RECT 38.510 41.040 38.890 41.080 ;
      RECT 1.510 41.080 41.250 41.380 ;
      RECT 38.510 41.380 38.890 41.420 ;
    LAYER Metal5 ;
      RECT 0.000 22.520 5.450 27.970 ;
      RECT 6.050 22.520 11.500 27.970 ;
      RECT 12.100 22.520 17.550 27.970 ;
      RECT 18.150 22.520 23.600 27.970 ;
      RECT 24.200 22.520 29.650 27.970 ;
      RECT 30.250 22.520 35.700 27.970 ;
      RECT 21.785 29.020 22.085 31.890 ;
      RECT 21.615 31.890 22.255 32.530 ;
      RECT 27.835 30.220 28.135 31.890 ;
      RECT 27.665 31.890 28.305 32.530 ;
      RECT 33.885 29.620 34.185 31.890 ;
      RECT 33.715 31.890 34.355 32.530 ;
      RECT 19.660 28.420 19.960 32.780 ;
      RECT 18.150 32.780 23.600 38.230 ;
      RECT 25.710 30.820 26.010 32.780 ;
      RECT 24.200 32.780 29.650 38.230 ;
      RECT 31.760 29.620 32.060 32.780 ;
      RECT 30.250 32.780 35.700 38.230 ;
      RECT 21.785 41.080 22.085 42.150 ;
      RECT 21.615 42.150 22.255 42.790 ;
      RECT 27.835 41.080 28.135 42.150 ;
      RECT 27.665 42.150 28.305 42.790 ;
      RECT 33.885 41.080 34.185 42.150 ;
      RECT 33.715 42.150 34.355 42.790 ;
      RECT 19.660 41.080 19.960 43.040 ;
      RECT 18.150 43.040 23.600 48.490 ;
      RECT 25.710 41.080 26.010 43.040 ;
      RECT 24.200 43.040 29.650 48.490 ;
      RECT 31.760 41.080 32.060 43.040 ;
      RECT 30.250 43.040 35.700 48.490 ;
      RECT 3.635 41.080 3.935 42.150 ;
      RECT 3.465 42.150 4.105 42.790 ;
      RECT 9.685 41.080 9.985 42.150 ;
      RECT 9.515 42.150 10.155 42.790 ;
      RECT 15.735 41.080 16.035 42.150 ;
      RECT 15.565 42.150 16.205 42.790 ;
      RECT 1.510 29.620 1.810 32.780 ;
      RECT 0.000 32.780 5.450 38.230 ;
      RECT 7.560 30.820 7.860 32.780 ;
      RECT 6.050 32.780 11.500 38.230 ;
      RECT 13.610 28.420 13.910 32.780 ;
      RECT 12.100 32.780 17.550 38.230 ;
      RECT 1.510 41.080 1.810 43.040 ;
      RECT 0.000 43.040 5.450 48.490 ;
      RECT 7.560 41.080 7.860 43.040 ;
      RECT 6.050 43.040 11.500 48.490 ;
      RECT 13.610 41.080 13.910 43.040 ;
      RECT 12.100 43.040 17.550 48.490 ;
      RECT 3.635 29.620 3.935 31.890 ;
      RECT 3.465 31.890 4.105 32.530 ;
      RECT 9.685 30.220 9.985 31.890 ;
      RECT 9.515 31.890 10.155 32.530 ;
      RECT 15.735 29.020 16.035 31.890 ;
      RECT 15.565 31.890 16.205 32.530 ;
      RECT 6.050 12.260 11.500 17.710 ;
      RECT 13.610 7.900 13.910 12.260 ;
      RECT 12.100 12.260 17.550 17.710 ;
      RECT 3.635 19.360 3.935 21.630 ;
      RECT 3.465 21.630 4.105 22.270 ;
      RECT 9.685 19.960 9.985 21.630 ;
      RECT 9.515 21.630 10.155 22.270 ;
      RECT 15.735 18.760 16.035 21.630 ;
      RECT 15.565 21.630 16.205 22.270 ;
      RECT 1.510 19.360 1.810 22.520 ;
      RECT 3.635 0.040 3.935 1.110 ;
      RECT 7.560 20.560 7.860 22.520 ;
      RECT 3.465 1.110 4.105 1.750 ;
      RECT 13.610 18.160 13.910 22.520 ;
      RECT 9.685 0.040 9.985 1.110 ;
      RECT 9.515 1.110 10.155 1.750 ;
      RECT 15.735 0.040 16.035 1.110 ;
      RECT 15.565 1.110 16.205 1.750 ;
      RECT 1.510 0.040 1.810 2.000 ;
      RECT 0.000 2.000 5.450 7.450 ;
      RECT 7.560 0.040 7.860 2.000 ;
      RECT 6.050 2.000 11.500 7.450 ;
      RECT 13.610 0.040 13.910 2.000 ;
      RECT 12.100 2.000 17.550 7.450 ;
      RECT 3.635 9.100 3.935 11.370 ;
      RECT 3.465 11.370 4.105 12.010 ;
      RECT 9.685 9.700 9.985 11.370 ;
      RECT 9.515 11.370 10.155 12.010 ;
      RECT 15.735 8.500 16.035 11.370 ;
      RECT 15.565 11.370 16.205 12.010 ;
      RECT 1.510 9.100 1.810 12.260 ;
      RECT 0.000 12.260 5.450 17.710 ;
      RECT 7.560 10.300 7.860 12.260 ;
      RECT 21.785 18.760 22.085 21.630 ;
      RECT 21.615 21.630 22.255 22.270 ;
      RECT 27.835 19.960 28.135 21.630 ;
      RECT 27.665 21.630 28.305 22.270 ;
      RECT 33.885 19.360 34.185 21.630 ;
      RECT 33.715 21.630 34.355 22.270 ;
      RECT 21.785 8.500 22.085 11.370 ;
      RECT 21.615 11.370 22.255 12.010 ;
      RECT 27.835 9.700 28.135 11.370 ;
      RECT 27.665 11.370 28.305 12.010 ;
      RECT 33.885 9.100 34.185 11.370 ;
      RECT 33.715 11.370 34.355 12.010 ;
      RECT 19.660 18.160 19.960 22.520 ;
      RECT 19.660 0.040 19.960 2.000 ;
      RECT 25.710 20.560 26.010 22.520 ;
      RECT 18.150 2.000 23.600 7.450 ;
      RECT 31.760 19.360 32.060 22.520 ;
      RECT 25.710 0.040 26.010 2.000 ;
      RECT 24.200 2.000 29.650 7.450 ;
      RECT 31.760 0.040 32.060 2.000 ;
      RECT 30.250 2.000 35.700 7.450 ;
      RECT 19.660 7.900 19.960 12.260 ;
      RECT 18.150 12.260 23.600 17.710 ;
      RECT 25.710 10.300 26.010 12.260 ;
      RECT 24.200 12.260 29.650 17.710 ;
      RECT 31.760 9.100 32.060 12.260 ;
      RECT 30.250 12.260 35.700 17.710 ;
      RECT 21.785 0.040 22.085 1.110 ;
      RECT 21.615 1.110 22.255 1.750 ;
      RECT 27.835 0.040 28.135 1.110 ;
      RECT 27.665 1.110 28.305 1.750 ;
      RECT 33.885 0.040 34.185 1.110 ;
      RECT 33.715 1.110 34.355 1.750 ;
    LAYER TopMetal1 ;
      RECT 2.965 0.790 4.605 2.835 ;
      RECT 0.835 2.835 4.615 6.615 ;
      RECT 9.015 0.790 10.655 2.835 ;
      RECT 6.885 2.835 10.665 6.615 ;
      RECT 15.065 0.790 16.705 2.835 ;
      RECT 12.935 2.835 16.715 6.615 ;
      RECT 21.115 0.790 22.755 2.835 ;
      RECT 18.985 2.835 22.765 6.615 ;
      RECT 27.165 0.790 28.805 2.835 ;
      RECT 25.035 2.835 28.815 6.615 ;
      RECT 33.215 0.790 34.855 2.835 ;
      RECT 31.085 2.835 34.865 6.615 ;
      RECT 2.965 11.050 4.605 13.095 ;
      RECT 0.835 13.095 4.615 16.875 ;
      RECT 9.015 11.050 10.655 13.095 ;
      RECT 6.885 13.095 10.665 16.875 ;
      RECT 15.065 11.050 16.705 13.095 ;
      RECT 12.935 13.095 16.715 16.875 ;
      RECT 21.115 11.050 22.755 13.095 ;
      RECT 18.985 13.095 22.765 16.875 ;
      RECT 27.165 11.050 28.805 13.095 ;
      RECT 25.035 13.095 28.815 16.875 ;
      RECT 33.215 11.050 34.855 13.095 ;
      RECT 31.085 13.095 34.865 16.875 ;
      RECT 2.965 21.310 4.605 23.355 ;
      RECT 0.835 23.355 4.615 27.135 ;
      RECT 9.015 21.310 10.655 23.355 ;
      RECT 6.885 23.355 10.665 27.135 ;
      RECT 15.065 21.310 16.705 23.355 ;
      RECT 12.935 23.355 16.715 27.135 ;
      RECT 21.115 21.310 22.755 23.355 ;
      RECT 18.985 23.355 22.765 27.135 ;
      RECT 27.165 21.310 28.805 23.355 ;
      RECT 25.035 23.355 28.815 27.135 ;
      RECT 33.215 21.310 34.855 23.355 ;
      RECT 31.085 23.355 34.865 27.135 ;
      RECT 2.965 31.570 4.605 33.615 ;
      RECT 0.835 33.615 4.615 37.395 ;
      RECT 9.015 31.570 10.655 33.615 ;
      RECT 6.885 33.615 10.665 37.395 ;
      RECT 15.065 31.570 16.705 33.615 ;
      RECT 12.935 33.615 16.715 37.395 ;
      RECT 21.115 31.570 22.755 33.615 ;
      RECT 18.985 33.615 22.765 37.395 ;
      RECT 27.165 31.570 28.805 33.615 ;
      RECT 25.035 33.615 28.815 37.395 ;
      RECT 33.215 31.570 34.855 33.615 ;
      RECT 31.085 33.615 34.865 37.395 ;
      RECT 2.965 41.830 4.605 43.875 ;
      RECT 0.835 43.875 4.615 47.655 ;
      RECT 9.015 41.830 10.655 43.875 ;
      RECT 6.885 43.875 10.665 47.655 ;
      RECT 15.065 41.830 16.705 43.875 ;
      RECT 12.935 43.875 16.715 47.655 ;
      RECT 21.115 41.830 22.755 43.875 ;
      RECT 18.985 43.875 22.765 47.655 ;
      RECT 27.165 41.830 28.805 43.875 ;
      RECT 25.035 43.875 28.815 47.655 ;
      RECT 33.215 41.830 34.855 43.875 ;
      RECT 31.085 43.875 34.865 47.655 ;
  END
END cap_array_u4p25_ccx4_csx2_d1

END LIBRARY
