# Written by matchcells (matchcells); rebuild with make views, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cc_pair_n_w2_l0p5_f4_1d_rw1p115
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cc_pair_n_w2_l0p5_f4_1d_rw1p115 0 0 ;
  SIZE 18.350 BY 11.670 ;
  SYMMETRY X Y ;
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.305 2.695 13.045 2.995 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.785 3.295 10.565 3.595 ;
    END
  END D2
  PIN G1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.305 8.375 13.045 8.675 ;
    END
  END G1
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.785 8.975 10.565 9.275 ;
    END
  END G2
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.425 3.895 13.925 4.195 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 18.320 1.145 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT 1.945 4.825 2.245 5.125 ;
      RECT 2.015 5.125 2.175 6.825 ;
      RECT 2.825 4.825 3.125 5.125 ;
      RECT 2.895 5.125 3.055 6.825 ;
      RECT 3.705 4.825 4.005 5.125 ;
      RECT 3.775 5.125 3.935 6.825 ;
      RECT 4.425 4.825 4.725 5.125 ;
      RECT 4.495 5.125 4.655 6.825 ;
      RECT 5.305 4.825 5.605 5.125 ;
      RECT 5.375 5.125 5.535 6.825 ;
      RECT 6.185 4.825 6.485 5.125 ;
      RECT 6.255 5.125 6.415 6.825 ;
      RECT 6.905 4.825 7.205 5.125 ;
      RECT 6.975 5.125 7.135 6.825 ;
      RECT 7.785 4.825 8.085 5.125 ;
      RECT 7.855 5.125 8.015 6.825 ;
      RECT 8.665 4.825 8.965 5.125 ;
      RECT 8.735 5.125 8.895 6.825 ;
      RECT 9.385 4.825 9.685 5.125 ;
      RECT 9.455 5.125 9.615 6.825 ;
      RECT 10.265 4.825 10.565 5.125 ;
      RECT 10.335 5.125 10.495 6.825 ;
      RECT 11.145 4.825 11.445 5.125 ;
      RECT 11.215 5.125 11.375 6.825 ;
      RECT 11.865 4.825 12.165 5.125 ;
      RECT 11.935 5.125 12.095 6.825 ;
      RECT 12.745 4.825 13.045 5.125 ;
      RECT 12.815 5.125 12.975 6.825 ;
      RECT 13.625 4.825 13.925 5.125 ;
      RECT 13.695 5.125 13.855 6.825 ;
      RECT 14.345 4.825 14.645 5.125 ;
      RECT 14.415 5.125 14.575 6.825 ;
      RECT 15.225 4.825 15.525 5.125 ;
      RECT 15.295 5.125 15.455 6.825 ;
      RECT 16.105 4.825 16.405 5.125 ;
      RECT 16.175 5.125 16.335 6.825 ;
      RECT 2.825 7.015 3.125 7.315 ;
      RECT 5.305 7.015 5.605 7.315 ;
      RECT 7.785 7.015 8.085 7.315 ;
      RECT 10.265 7.015 10.565 7.315 ;
      RECT 12.745 7.015 13.045 7.315 ;
      RECT 15.225 7.015 15.525 7.315 ;
      RECT 0.030 1.145 1.145 10.525 ;
      RECT 17.205 1.145 18.320 10.525 ;
      RECT 0.030 10.525 18.320 11.640 ;
    LAYER Metal2 ;
      RECT 0.400 2.055 0.780 2.435 ;
      RECT 1.945 2.095 2.245 5.125 ;
      RECT 2.825 2.095 3.125 5.125 ;
      RECT 3.705 2.095 4.005 5.125 ;
      RECT 4.425 3.895 4.725 5.125 ;
      RECT 5.305 2.695 5.605 5.125 ;
      RECT 6.185 3.895 6.485 5.125 ;
      RECT 6.905 3.895 7.205 5.125 ;
      RECT 7.785 3.295 8.085 5.125 ;
      RECT 8.665 3.895 8.965 5.125 ;
      RECT 9.385 3.895 9.685 5.125 ;
      RECT 10.265 3.295 10.565 5.125 ;
      RECT 11.145 3.895 11.445 5.125 ;
      RECT 11.865 3.895 12.165 5.125 ;
      RECT 12.745 2.695 13.045 5.125 ;
      RECT 13.625 3.895 13.925 5.125 ;
      RECT 14.345 2.095 14.645 5.125 ;
      RECT 15.225 2.095 15.525 5.125 ;
      RECT 16.105 2.095 16.405 5.125 ;
      RECT 2.825 7.015 3.125 8.075 ;
      RECT 15.225 7.015 15.525 8.075 ;
      RECT 0.400 7.735 0.780 8.115 ;
      RECT 5.305 7.015 5.605 8.675 ;
      RECT 12.745 7.015 13.045 8.675 ;
      RECT 7.785 7.015 8.085 9.275 ;
      RECT 10.265 7.015 10.565 9.275 ;
    LAYER Metal3 ;
      RECT 0.400 2.055 0.780 2.095 ;
      RECT 0.400 2.095 16.405 2.395 ;
      RECT 0.400 2.395 0.780 2.435 ;
      RECT 0.400 7.735 0.780 7.775 ;
      RECT 0.400 7.775 15.525 8.075 ;
      RECT 0.400 8.075 0.780 8.115 ;
  END
END cc_pair_n_w2_l0p5_f4_1d_rw1p115

END LIBRARY
