# Written by matchcells (matchcells); rebuild with make views, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO guard_ring_ntap_8x6
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN guard_ring_ntap_8x6 0 0 ;
  SIZE 9.680 BY 7.680 ;
  SYMMETRY X Y ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.240 9.440 0.840 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT 0.240 0.840 0.840 6.840 ;
      RECT 8.840 0.840 9.440 6.840 ;
      RECT 0.240 6.840 9.440 7.440 ;
  END
END guard_ring_ntap_8x6

END LIBRARY
