# Written by matchcells (matchcells); rebuild with make views, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cap_array_u3p405_cx4_d1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cap_array_u3p405_cx4_d1 0 0 ;
  SIZE 28.615 BY 44.285 ;
  SYMMETRY X Y ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 1.300 0.040 28.575 0.340 ;
    END
  END VSS
  PIN CP_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.300 9.460 28.575 9.760 ;
    END
  END CP_B
  PIN CP_T
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.300 8.860 28.575 9.160 ;
    END
  END CP_T
  PIN CM_T
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.300 7.660 28.575 7.960 ;
    END
  END CM_T
  PIN CM_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.300 7.060 28.575 7.360 ;
    END
  END CM_B
  OBS
    LAYER Metal3 ;
      RECT 28.235 7.020 28.615 7.400 ;
      RECT 28.275 7.400 28.575 16.440 ;
      RECT 28.235 16.440 28.615 16.820 ;
      RECT 28.275 16.820 28.575 25.860 ;
      RECT 28.235 25.860 28.615 26.240 ;
      RECT 27.635 7.620 28.015 8.000 ;
      RECT 27.675 8.000 27.975 17.040 ;
      RECT 27.635 17.040 28.015 17.420 ;
      RECT 27.675 17.420 27.975 26.460 ;
      RECT 27.635 26.460 28.015 26.840 ;
      RECT 26.435 8.820 26.815 9.200 ;
      RECT 26.475 9.200 26.775 18.240 ;
      RECT 26.435 18.240 26.815 18.620 ;
      RECT 26.475 18.620 26.775 27.660 ;
      RECT 26.435 27.660 26.815 28.040 ;
      RECT 25.835 9.420 26.215 9.800 ;
      RECT 25.875 9.800 26.175 18.840 ;
      RECT 25.835 18.840 26.215 19.220 ;
      RECT 25.875 19.220 26.175 28.260 ;
      RECT 25.835 28.260 26.215 28.640 ;
      RECT 27.035 0.000 27.415 0.380 ;
      RECT 27.075 0.380 27.375 8.220 ;
      RECT 27.035 8.220 27.415 8.600 ;
      RECT 27.075 8.600 27.375 17.640 ;
      RECT 27.035 17.640 27.415 18.020 ;
      RECT 27.075 18.020 27.375 27.060 ;
      RECT 27.035 27.060 27.415 27.440 ;
      RECT 27.075 27.440 27.375 37.680 ;
      RECT 27.035 37.680 27.415 38.060 ;
    LAYER Metal4 ;
      RECT 27.035 0.000 27.415 0.040 ;
      RECT 27.035 0.340 27.415 0.380 ;
      RECT 28.235 7.020 28.615 7.060 ;
      RECT 28.575 7.060 28.615 7.360 ;
      RECT 28.235 7.360 28.615 7.400 ;
      RECT 27.635 7.620 28.015 7.660 ;
      RECT 27.635 7.960 28.015 8.000 ;
      RECT 27.035 8.220 27.415 8.260 ;
      RECT 1.300 8.260 28.575 8.560 ;
      RECT 27.035 8.560 27.415 8.600 ;
      RECT 26.435 8.820 26.815 8.860 ;
      RECT 26.435 9.160 26.815 9.200 ;
      RECT 25.835 9.420 26.215 9.460 ;
      RECT 25.835 9.760 26.215 9.800 ;
      RECT 28.235 16.440 28.615 16.480 ;
      RECT 1.300 16.480 28.615 16.780 ;
      RECT 28.235 16.780 28.615 16.820 ;
      RECT 27.635 17.040 28.015 17.080 ;
      RECT 1.300 17.080 28.575 17.380 ;
      RECT 27.635 17.380 28.015 17.420 ;
      RECT 27.035 17.640 27.415 17.680 ;
      RECT 1.300 17.680 28.575 17.980 ;
      RECT 27.035 17.980 27.415 18.020 ;
      RECT 26.435 18.240 26.815 18.280 ;
      RECT 1.300 18.280 28.575 18.580 ;
      RECT 26.435 18.580 26.815 18.620 ;
      RECT 25.835 18.840 26.215 18.880 ;
      RECT 1.300 18.880 28.575 19.180 ;
      RECT 25.835 19.180 26.215 19.220 ;
      RECT 28.235 25.860 28.615 25.900 ;
      RECT 1.300 25.900 28.615 26.200 ;
      RECT 28.235 26.200 28.615 26.240 ;
      RECT 27.635 26.460 28.015 26.500 ;
      RECT 1.300 26.500 28.575 26.800 ;
      RECT 27.635 26.800 28.015 26.840 ;
      RECT 27.035 27.060 27.415 27.100 ;
      RECT 1.300 27.100 28.575 27.400 ;
      RECT 27.035 27.400 27.415 27.440 ;
      RECT 26.435 27.660 26.815 27.700 ;
      RECT 1.300 27.700 28.575 28.000 ;
      RECT 26.435 28.000 26.815 28.040 ;
      RECT 25.835 28.260 26.215 28.300 ;
      RECT 1.300 28.300 28.575 28.600 ;
      RECT 25.835 28.600 26.215 28.640 ;
      RECT 27.035 37.680 27.415 37.720 ;
      RECT 1.300 37.720 28.575 38.020 ;
      RECT 27.035 38.020 27.415 38.060 ;
    LAYER Metal5 ;
      RECT 2.590 0.040 2.890 1.110 ;
      RECT 2.420 1.110 3.060 1.750 ;
      RECT 7.795 0.040 8.095 1.110 ;
      RECT 7.625 1.110 8.265 1.750 ;
      RECT 13.000 0.040 13.300 1.110 ;
      RECT 12.830 1.110 13.470 1.750 ;
      RECT 18.205 0.040 18.505 1.110 ;
      RECT 18.035 1.110 18.675 1.750 ;
      RECT 23.410 0.040 23.710 1.110 ;
      RECT 23.240 1.110 23.880 1.750 ;
      RECT 1.300 0.040 1.600 2.000 ;
      RECT 0.000 2.000 4.605 6.605 ;
      RECT 6.505 0.040 6.805 2.000 ;
      RECT 5.205 2.000 9.810 6.605 ;
      RECT 11.710 0.040 12.010 2.000 ;
      RECT 10.410 2.000 15.015 6.605 ;
      RECT 16.915 0.040 17.215 2.000 ;
      RECT 15.615 2.000 20.220 6.605 ;
      RECT 22.120 0.040 22.420 2.000 ;
      RECT 20.820 2.000 25.425 6.605 ;
      RECT 2.590 8.260 2.890 10.530 ;
      RECT 2.420 10.530 3.060 11.170 ;
      RECT 7.795 8.860 8.095 10.530 ;
      RECT 7.625 10.530 8.265 11.170 ;
      RECT 13.000 7.660 13.300 10.530 ;
      RECT 12.830 10.530 13.470 11.170 ;
      RECT 18.205 7.660 18.505 10.530 ;
      RECT 18.035 10.530 18.675 11.170 ;
      RECT 23.410 8.260 23.710 10.530 ;
      RECT 23.240 10.530 23.880 11.170 ;
      RECT 1.300 8.260 1.600 11.420 ;
      RECT 0.000 11.420 4.605 16.025 ;
      RECT 6.505 9.460 6.805 11.420 ;
      RECT 5.205 11.420 9.810 16.025 ;
      RECT 11.710 7.060 12.010 11.420 ;
      RECT 10.410 11.420 15.015 16.025 ;
      RECT 16.915 7.060 17.215 11.420 ;
      RECT 15.615 11.420 20.220 16.025 ;
      RECT 22.120 8.260 22.420 11.420 ;
      RECT 20.820 11.420 25.425 16.025 ;
      RECT 2.590 17.680 2.890 19.950 ;
      RECT 2.420 19.950 3.060 20.590 ;
      RECT 7.795 18.280 8.095 19.950 ;
      RECT 7.625 19.950 8.265 20.590 ;
      RECT 13.000 17.680 13.300 19.950 ;
      RECT 12.830 19.950 13.470 20.590 ;
      RECT 18.205 18.280 18.505 19.950 ;
      RECT 18.035 19.950 18.675 20.590 ;
      RECT 23.410 17.680 23.710 19.950 ;
      RECT 23.240 19.950 23.880 20.590 ;
      RECT 1.300 17.680 1.600 20.840 ;
      RECT 0.000 20.840 4.605 25.445 ;
      RECT 6.505 18.880 6.805 20.840 ;
      RECT 5.205 20.840 9.810 25.445 ;
      RECT 11.710 17.680 12.010 20.840 ;
      RECT 10.410 20.840 15.015 25.445 ;
      RECT 16.915 18.880 17.215 20.840 ;
      RECT 15.615 20.840 20.220 25.445 ;
      RECT 22.120 17.680 22.420 20.840 ;
      RECT 20.820 20.840 25.425 25.445 ;
      RECT 2.590 27.100 2.890 29.370 ;
      RECT 2.420 29.370 3.060 30.010 ;
      RECT 7.795 26.500 8.095 29.370 ;
      RECT 7.625 29.370 8.265 30.010 ;
      RECT 13.000 26.500 13.300 29.370 ;
      RECT 12.830 29.370 13.470 30.010 ;
      RECT 18.205 27.700 18.505 29.370 ;
      RECT 18.035 29.370 18.675 30.010 ;
      RECT 23.410 27.100 23.710 29.370 ;
      RECT 23.240 29.370 23.880 30.010 ;
      RECT 1.300 27.100 1.600 30.260 ;
      RECT 0.000 30.260 4.605 34.865 ;
      RECT 6.505 25.900 6.805 30.260 ;
      RECT 5.205 30.260 9.810 34.865 ;
      RECT 11.710 25.900 12.010 30.260 ;
      RECT 10.410 30.260 15.015 34.865 ;
      RECT 16.915 28.300 17.215 30.260 ;
      RECT 15.615 30.260 20.220 34.865 ;
      RECT 22.120 27.100 22.420 30.260 ;
      RECT 20.820 30.260 25.425 34.865 ;
      RECT 2.590 37.720 2.890 38.790 ;
      RECT 2.420 38.790 3.060 39.430 ;
      RECT 7.795 37.720 8.095 38.790 ;
      RECT 7.625 38.790 8.265 39.430 ;
      RECT 13.000 37.720 13.300 38.790 ;
      RECT 12.830 38.790 13.470 39.430 ;
      RECT 18.205 37.720 18.505 38.790 ;
      RECT 18.035 38.790 18.675 39.430 ;
      RECT 23.410 37.720 23.710 38.790 ;
      RECT 23.240 38.790 23.880 39.430 ;
      RECT 1.300 37.720 1.600 39.680 ;
      RECT 0.000 39.680 4.605 44.285 ;
      RECT 6.505 37.720 6.805 39.680 ;
      RECT 5.205 39.680 9.810 44.285 ;
      RECT 11.710 37.720 12.010 39.680 ;
      RECT 10.410 39.680 15.015 44.285 ;
      RECT 16.915 37.720 17.215 39.680 ;
      RECT 15.615 39.680 20.220 44.285 ;
      RECT 22.120 37.720 22.420 39.680 ;
      RECT 20.820 39.680 25.425 44.285 ;
    LAYER TopMetal1 ;
      RECT 1.920 0.790 3.560 3.040 ;
      RECT 1.040 3.040 3.560 5.560 ;
      RECT 7.125 0.790 8.765 3.040 ;
      RECT 6.245 3.040 8.765 5.560 ;
      RECT 12.330 0.790 13.970 3.040 ;
      RECT 11.450 3.040 13.970 5.560 ;
      RECT 17.535 0.790 19.175 3.040 ;
      RECT 16.655 3.040 19.175 5.560 ;
      RECT 22.740 0.790 24.380 3.040 ;
      RECT 21.860 3.040 24.380 5.560 ;
      RECT 1.920 10.210 3.560 12.460 ;
      RECT 1.040 12.460 3.560 14.980 ;
      RECT 7.125 10.210 8.765 12.460 ;
      RECT 6.245 12.460 8.765 14.980 ;
      RECT 12.330 10.210 13.970 12.460 ;
      RECT 11.450 12.460 13.970 14.980 ;
      RECT 17.535 10.210 19.175 12.460 ;
      RECT 16.655 12.460 19.175 14.980 ;
      RECT 22.740 10.210 24.380 12.460 ;
      RECT 21.860 12.460 24.380 14.980 ;
      RECT 1.920 19.630 3.560 21.880 ;
      RECT 1.040 21.880 3.560 24.400 ;
      RECT 7.125 19.630 8.765 21.880 ;
      RECT 6.245 21.880 8.765 24.400 ;
      RECT 12.330 19.630 13.970 21.880 ;
      RECT 11.450 21.880 13.970 24.400 ;
      RECT 17.535 19.630 19.175 21.880 ;
      RECT 16.655 21.880 19.175 24.400 ;
      RECT 22.740 19.630 24.380 21.880 ;
      RECT 21.860 21.880 24.380 24.400 ;
      RECT 1.920 29.050 3.560 31.300 ;
      RECT 1.040 31.300 3.560 33.820 ;
      RECT 7.125 29.050 8.765 31.300 ;
      RECT 6.245 31.300 8.765 33.820 ;
      RECT 12.330 29.050 13.970 31.300 ;
      RECT 11.450 31.300 13.970 33.820 ;
      RECT 17.535 29.050 19.175 31.300 ;
      RECT 16.655 31.300 19.175 33.820 ;
      RECT 22.740 29.050 24.380 31.300 ;
      RECT 21.860 31.300 24.380 33.820 ;
      RECT 1.920 38.470 3.560 40.720 ;
      RECT 1.040 40.720 3.560 43.240 ;
      RECT 7.125 38.470 8.765 40.720 ;
      RECT 6.245 40.720 8.765 43.240 ;
      RECT 12.330 38.470 13.970 40.720 ;
      RECT 11.450 40.720 13.970 43.240 ;
      RECT 17.535 38.470 19.175 40.720 ;
      RECT 16.655 40.720 19.175 43.240 ;
      RECT 22.740 38.470 24.380 40.720 ;
      RECT 21.860 40.720 24.380 43.240 ;
  END
END cap_array_u3p405_cx4_d1

END LIBRARY
