# Written by matchcells (matchcells.blocks.biquad); rebuild with make views, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO biquad
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN biquad 0 0 ;
  SIZE 729.980 BY 188.780 ;
  SYMMETRY X Y ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 14.400 0.380 14.780 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 16.800 0.380 17.180 ;
    END
  END IBIAS
  PIN CLK
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 19.200 0.380 19.580 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 21.600 0.380 21.980 ;
    END
  END VDD
  PIN VCMI
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 416.400 188.400 416.780 188.780 ;
    END
  END VCMI
  PIN INP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 418.800 188.400 419.180 188.780 ;
    END
  END INP
  PIN INM
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 421.200 188.400 421.580 188.780 ;
    END
  END INM
  PIN VCM
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 423.600 188.400 423.980 188.780 ;
    END
  END VCM
  PIN OUTM
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 729.000 184.200 729.380 184.580 ;
    END
  END OUTM
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 729.000 181.800 729.380 182.180 ;
    END
  END OUTP
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 729.980 188.780 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 729.980 188.780 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 729.980 188.780 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 729.980 13.800 ;
      RECT 0.980 13.800 729.980 15.380 ;
      RECT 0.000 15.380 729.980 16.200 ;
      RECT 0.980 16.200 729.980 17.780 ;
      RECT 0.000 17.780 729.980 18.600 ;
      RECT 0.980 18.600 729.980 19.200 ;
      RECT 0.600 19.200 729.980 19.580 ;
      RECT 0.640 19.580 0.940 20.180 ;
      RECT 0.980 19.580 729.980 20.180 ;
      RECT 0.000 20.180 729.980 21.000 ;
      RECT 0.640 21.000 0.940 22.580 ;
      RECT 0.980 21.000 729.980 22.580 ;
      RECT 0.000 22.580 729.980 181.200 ;
      RECT 0.000 181.200 728.400 182.780 ;
      RECT 0.000 182.780 729.980 183.600 ;
      RECT 0.000 183.600 728.400 185.180 ;
      RECT 0.000 185.180 729.980 187.800 ;
      RECT 417.040 187.800 417.340 188.400 ;
      RECT 417.380 187.800 418.200 188.400 ;
      RECT 418.240 187.800 418.540 188.400 ;
      RECT 419.780 187.800 420.600 188.400 ;
      RECT 420.640 187.800 420.940 188.400 ;
      RECT 422.180 187.800 423.000 188.400 ;
      RECT 423.040 187.800 423.340 188.400 ;
      RECT 0.000 187.800 415.800 188.780 ;
      RECT 417.000 188.400 418.580 188.780 ;
      RECT 419.780 188.400 420.980 188.780 ;
      RECT 422.180 188.400 423.380 188.780 ;
      RECT 424.580 187.800 729.980 188.780 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 729.980 188.780 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 729.980 188.780 ;
  END
END biquad

END LIBRARY
