# Written by matchcells (matchcells); rebuild with make views, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cascode_mirror_p_w2_l2_wc2_lc0p5_r1_1_rw0p525
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cascode_mirror_p_w2_l2_wc2_lc0p5_r1_1_rw0p525 0 0 ;
  SIZE 37.090 BY 18.090 ;
  SYMMETRY X Y ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.425 7.995 26.165 8.295 ;
    END
  END G
  PIN GC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.925 15.775 12.665 16.075 ;
    END
  END GC
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.045 3.515 28.545 3.815 ;
    END
  END S
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.925 9.495 12.665 9.795 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.405 10.095 10.185 10.395 ;
    END
  END D1
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.240 36.850 0.765 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT 1.565 4.445 1.865 4.745 ;
      RECT 1.635 4.745 1.795 6.445 ;
      RECT 3.945 4.445 4.245 4.745 ;
      RECT 4.015 4.745 4.175 6.445 ;
      RECT 6.325 4.445 6.625 4.745 ;
      RECT 6.395 4.745 6.555 6.445 ;
      RECT 7.045 4.445 7.345 4.745 ;
      RECT 7.115 4.745 7.275 6.445 ;
      RECT 9.425 4.445 9.725 4.745 ;
      RECT 9.495 4.745 9.655 6.445 ;
      RECT 11.805 4.445 12.105 4.745 ;
      RECT 11.875 4.745 12.035 6.445 ;
      RECT 12.525 4.445 12.825 4.745 ;
      RECT 12.595 4.745 12.755 6.445 ;
      RECT 14.905 4.445 15.205 4.745 ;
      RECT 14.975 4.745 15.135 6.445 ;
      RECT 17.285 4.445 17.585 4.745 ;
      RECT 17.355 4.745 17.515 6.445 ;
      RECT 18.005 4.445 18.305 4.745 ;
      RECT 18.075 4.745 18.235 6.445 ;
      RECT 20.385 4.445 20.685 4.745 ;
      RECT 20.455 4.745 20.615 6.445 ;
      RECT 22.765 4.445 23.065 4.745 ;
      RECT 22.835 4.745 22.995 6.445 ;
      RECT 23.485 4.445 23.785 4.745 ;
      RECT 23.555 4.745 23.715 6.445 ;
      RECT 25.865 4.445 26.165 4.745 ;
      RECT 25.935 4.745 26.095 6.445 ;
      RECT 28.245 4.445 28.545 4.745 ;
      RECT 28.315 4.745 28.475 6.445 ;
      RECT 28.965 4.445 29.265 4.745 ;
      RECT 29.035 4.745 29.195 6.445 ;
      RECT 31.345 4.445 31.645 4.745 ;
      RECT 31.415 4.745 31.575 6.445 ;
      RECT 33.725 4.445 34.025 4.745 ;
      RECT 33.795 4.745 33.955 6.445 ;
      RECT 3.945 6.635 4.245 6.935 ;
      RECT 9.425 6.635 9.725 6.935 ;
      RECT 14.905 6.635 15.205 6.935 ;
      RECT 20.385 6.635 20.685 6.935 ;
      RECT 25.865 6.635 26.165 6.935 ;
      RECT 31.345 6.635 31.645 6.935 ;
      RECT 1.565 12.225 1.865 12.525 ;
      RECT 1.635 12.525 1.795 14.225 ;
      RECT 2.445 12.225 2.745 12.525 ;
      RECT 2.515 12.525 2.675 14.225 ;
      RECT 3.325 12.225 3.625 12.525 ;
      RECT 3.395 12.525 3.555 14.225 ;
      RECT 4.045 12.225 4.345 12.525 ;
      RECT 4.115 12.525 4.275 14.225 ;
      RECT 4.925 12.225 5.225 12.525 ;
      RECT 4.995 12.525 5.155 14.225 ;
      RECT 5.805 12.225 6.105 12.525 ;
      RECT 5.875 12.525 6.035 14.225 ;
      RECT 6.525 12.225 6.825 12.525 ;
      RECT 6.595 12.525 6.755 14.225 ;
      RECT 7.405 12.225 7.705 12.525 ;
      RECT 7.475 12.525 7.635 14.225 ;
      RECT 8.285 12.225 8.585 12.525 ;
      RECT 8.355 12.525 8.515 14.225 ;
      RECT 9.005 12.225 9.305 12.525 ;
      RECT 9.075 12.525 9.235 14.225 ;
      RECT 9.885 12.225 10.185 12.525 ;
      RECT 9.955 12.525 10.115 14.225 ;
      RECT 10.765 12.225 11.065 12.525 ;
      RECT 10.835 12.525 10.995 14.225 ;
      RECT 11.485 12.225 11.785 12.525 ;
      RECT 11.555 12.525 11.715 14.225 ;
      RECT 12.365 12.225 12.665 12.525 ;
      RECT 12.435 12.525 12.595 14.225 ;
      RECT 13.245 12.225 13.545 12.525 ;
      RECT 13.315 12.525 13.475 14.225 ;
      RECT 13.965 12.225 14.265 12.525 ;
      RECT 14.035 12.525 14.195 14.225 ;
      RECT 14.845 12.225 15.145 12.525 ;
      RECT 14.915 12.525 15.075 14.225 ;
      RECT 15.725 12.225 16.025 12.525 ;
      RECT 15.795 12.525 15.955 14.225 ;
      RECT 2.445 14.415 2.745 14.715 ;
      RECT 4.925 14.415 5.225 14.715 ;
      RECT 7.405 14.415 7.705 14.715 ;
      RECT 9.885 14.415 10.185 14.715 ;
      RECT 12.365 14.415 12.665 14.715 ;
      RECT 14.845 14.415 15.145 14.715 ;
      RECT 0.240 0.765 0.765 17.325 ;
      RECT 36.325 0.765 36.850 17.325 ;
      RECT 0.240 17.325 36.850 17.850 ;
    LAYER Metal2 ;
      RECT 0.310 1.675 0.690 2.055 ;
      RECT 1.565 1.715 1.865 4.745 ;
      RECT 3.945 1.715 4.245 4.745 ;
      RECT 6.325 1.715 6.625 4.745 ;
      RECT 7.045 3.515 7.345 4.745 ;
      RECT 9.425 2.315 9.725 4.745 ;
      RECT 11.805 3.515 12.105 4.745 ;
      RECT 12.525 3.515 12.825 4.745 ;
      RECT 14.905 2.915 15.205 4.745 ;
      RECT 17.285 3.515 17.585 4.745 ;
      RECT 18.005 3.515 18.305 4.745 ;
      RECT 20.385 2.915 20.685 4.745 ;
      RECT 22.765 3.515 23.065 4.745 ;
      RECT 23.485 3.515 23.785 4.745 ;
      RECT 25.865 2.315 26.165 4.745 ;
      RECT 28.245 3.515 28.545 4.745 ;
      RECT 28.965 1.715 29.265 4.745 ;
      RECT 31.345 1.715 31.645 4.745 ;
      RECT 33.725 1.715 34.025 4.745 ;
      RECT 3.945 6.635 4.245 7.695 ;
      RECT 31.345 6.635 31.645 7.695 ;
      RECT 0.310 7.355 0.690 7.735 ;
      RECT 9.425 6.635 9.725 8.295 ;
      RECT 14.905 6.635 15.205 8.295 ;
      RECT 20.385 6.635 20.685 8.295 ;
      RECT 25.865 6.635 26.165 8.295 ;
      RECT 0.310 8.855 0.690 9.235 ;
      RECT 1.565 8.895 1.865 12.525 ;
      RECT 2.445 8.895 2.745 12.525 ;
      RECT 3.325 8.895 3.625 12.525 ;
      RECT 4.045 10.695 4.345 12.525 ;
      RECT 4.925 9.495 5.225 12.525 ;
      RECT 5.805 10.695 6.105 12.525 ;
      RECT 6.525 11.295 6.825 12.525 ;
      RECT 7.405 10.095 7.705 12.525 ;
      RECT 8.285 11.295 8.585 12.525 ;
      RECT 9.005 11.295 9.305 12.525 ;
      RECT 9.885 10.095 10.185 12.525 ;
      RECT 10.765 11.295 11.065 12.525 ;
      RECT 11.485 10.695 11.785 12.525 ;
      RECT 12.365 9.495 12.665 12.525 ;
      RECT 13.245 10.695 13.545 12.525 ;
      RECT 13.965 8.895 14.265 12.525 ;
      RECT 14.845 8.895 15.145 12.525 ;
      RECT 15.725 8.895 16.025 12.525 ;
      RECT 2.445 14.415 2.745 15.475 ;
      RECT 14.845 14.415 15.145 15.475 ;
      RECT 0.310 15.135 0.690 15.515 ;
      RECT 4.925 14.415 5.225 16.075 ;
      RECT 7.405 14.415 7.705 16.075 ;
      RECT 9.885 14.415 10.185 16.075 ;
      RECT 12.365 14.415 12.665 16.075 ;
    LAYER Metal3 ;
      RECT 0.310 1.675 0.690 1.715 ;
      RECT 0.310 1.715 34.025 2.015 ;
      RECT 0.310 2.015 0.690 2.055 ;
      RECT 34.435 2.275 34.815 2.315 ;
      RECT 9.425 2.315 34.815 2.615 ;
      RECT 34.435 2.615 34.815 2.655 ;
      RECT 35.035 2.875 35.415 2.915 ;
      RECT 14.905 2.915 35.415 3.215 ;
      RECT 35.035 3.215 35.415 3.255 ;
      RECT 0.310 7.355 0.690 7.395 ;
      RECT 0.310 7.395 31.645 7.695 ;
      RECT 0.310 7.695 0.690 7.735 ;
      RECT 0.310 8.855 0.690 8.895 ;
      RECT 0.310 8.895 16.025 9.195 ;
      RECT 0.310 9.195 0.690 9.235 ;
      RECT 34.435 10.655 34.815 10.695 ;
      RECT 4.045 10.695 34.815 10.995 ;
      RECT 34.435 10.995 34.815 11.035 ;
      RECT 35.035 11.255 35.415 11.295 ;
      RECT 6.525 11.295 35.415 11.595 ;
      RECT 35.035 11.595 35.415 11.635 ;
      RECT 0.310 15.135 0.690 15.175 ;
      RECT 0.310 15.175 15.145 15.475 ;
      RECT 0.310 15.475 0.690 15.515 ;
    LAYER Metal4 ;
      RECT 34.435 2.275 34.815 2.655 ;
      RECT 34.475 2.655 34.775 10.655 ;
      RECT 34.435 10.655 34.815 11.035 ;
      RECT 35.035 2.875 35.415 3.255 ;
      RECT 35.075 3.255 35.375 11.255 ;
      RECT 35.035 11.255 35.415 11.635 ;
  END
END cascode_mirror_p_w2_l2_wc2_lc0p5_r1_1_rw0p525

END LIBRARY
