# Written by matchcells (matchcells); rebuild with make views, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO guard_ring_ptap_10x10
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN guard_ring_ptap_10x10 0 0 ;
  SIZE 11.260 BY 11.260 ;
  SYMMETRY X Y ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 11.230 0.630 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT 0.030 0.630 0.630 10.630 ;
      RECT 10.630 0.630 11.230 10.630 ;
      RECT 0.030 10.630 11.230 11.230 ;
  END
END guard_ring_ptap_10x10

END LIBRARY
