# Written by matchcells (matchcells.blocks.biquad); rebuild with make views, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO biquad
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN biquad 0 0 ;
  SIZE 729.980 BY 188.180 ;
  SYMMETRY X Y ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 13.800 0.380 14.180 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 16.200 0.380 16.580 ;
    END
  END IBIAS
  PIN CLK
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 18.600 0.380 18.980 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 21.000 0.380 21.380 ;
    END
  END VDD
  PIN VCMI
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 416.400 187.800 416.780 188.180 ;
    END
  END VCMI
  PIN INP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 418.800 187.800 419.180 188.180 ;
    END
  END INP
  PIN INM
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 421.200 187.800 421.580 188.180 ;
    END
  END INM
  PIN VCM
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 423.600 187.800 423.980 188.180 ;
    END
  END VCM
  PIN OUTM
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 729.000 183.600 729.380 183.980 ;
    END
  END OUTM
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 729.000 181.200 729.380 181.580 ;
    END
  END OUTP
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 729.980 188.180 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 729.980 188.180 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 729.980 188.180 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 729.980 13.200 ;
      RECT 0.980 13.200 729.980 14.780 ;
      RECT 0.000 14.780 729.980 15.600 ;
      RECT 0.980 15.600 729.980 17.180 ;
      RECT 0.000 17.180 729.980 18.000 ;
      RECT 0.980 18.000 729.980 18.600 ;
      RECT 0.600 18.600 729.980 18.980 ;
      RECT 0.640 18.980 0.940 19.580 ;
      RECT 0.980 18.980 729.980 19.580 ;
      RECT 0.000 19.580 729.980 20.400 ;
      RECT 0.640 20.400 0.940 21.980 ;
      RECT 0.980 20.400 729.980 21.980 ;
      RECT 0.000 21.980 729.980 180.600 ;
      RECT 0.000 180.600 728.400 182.180 ;
      RECT 0.000 182.180 729.980 183.000 ;
      RECT 0.000 183.000 728.400 184.580 ;
      RECT 0.000 184.580 729.980 187.200 ;
      RECT 417.040 187.200 417.340 187.800 ;
      RECT 417.380 187.200 418.200 187.800 ;
      RECT 418.240 187.200 418.540 187.800 ;
      RECT 419.780 187.200 420.600 187.800 ;
      RECT 420.640 187.200 420.940 187.800 ;
      RECT 422.180 187.200 423.000 187.800 ;
      RECT 423.040 187.200 423.340 187.800 ;
      RECT 0.000 187.200 415.800 188.180 ;
      RECT 417.000 187.800 418.580 188.180 ;
      RECT 419.780 187.800 420.980 188.180 ;
      RECT 422.180 187.800 423.380 188.180 ;
      RECT 424.580 187.200 729.980 188.180 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 729.980 188.180 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 729.980 188.180 ;
  END
END biquad

END LIBRARY
