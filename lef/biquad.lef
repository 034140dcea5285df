# Written by matchcells (matchcells.blocks.biquad); rebuild with make views, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO biquad
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN biquad 0 0 ;
  SIZE 729.980 BY 191.780 ;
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
        RECT 416.400 191.400 416.780 191.780 ;
    END
  END VCMI
  PIN INP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 418.800 191.400 419.180 191.780 ;
    END
  END INP
  PIN INM
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 421.200 191.400 421.580 191.780 ;
    END
  END INM
  PIN VCM
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 423.600 191.400 423.980 191.780 ;
    END
  END VCM
  PIN OUTM
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 729.000 187.200 729.380 187.580 ;
    END
  END OUTM
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 729.000 184.800 729.380 185.180 ;
    END
  END OUTP
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 729.980 191.780 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 729.980 191.780 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 729.980 191.780 ;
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
      RECT 0.000 22.580 729.980 184.200 ;
      RECT 0.000 184.200 728.400 185.780 ;
      RECT 0.000 185.780 729.980 186.600 ;
      RECT 0.000 186.600 728.400 188.180 ;
      RECT 0.000 188.180 729.980 190.800 ;
      RECT 417.040 190.800 417.340 191.400 ;
      RECT 417.380 190.800 418.200 191.400 ;
      RECT 418.240 190.800 418.540 191.400 ;
      RECT 419.780 190.800 420.600 191.400 ;
      RECT 420.640 190.800 420.940 191.400 ;
      RECT 422.180 190.800 423.000 191.400 ;
      RECT 423.040 190.800 423.340 191.400 ;
      RECT 0.000 190.800 415.800 191.780 ;
      RECT 417.000 191.400 418.580 191.780 ;
      RECT 419.780 191.400 420.980 191.780 ;
      RECT 422.180 191.400 423.380 191.780 ;
      RECT 424.580 190.800 729.980 191.780 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 729.980 191.780 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 729.980 191.780 ;
  END
END biquad

END LIBRARY
