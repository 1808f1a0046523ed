VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bias_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN bias_tap 0 0 ;
  SIZE 1.440 BY 5.880 ;
  SYMMETRY X Y ;
  SITE icdr_vbn_site ;
  PIN VBN
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.570 1.530 0.870 1.830 ;
      LAYER Metal2 ;
        RECT 0.620 1.320 0.820 2.040 ;
      LAYER Metal3 ;
        RECT 0.360 1.580 1.080 1.780 ;
    END
  END VBN
  PIN VREF
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 3.840 0.820 4.560 ;
      LAYER Metal3 ;
        RECT 0.360 4.100 1.080 4.300 ;
    END
  END VREF
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.660 1.440 6.100 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
END bias_tap

END LIBRARY
