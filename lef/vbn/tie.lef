VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tie
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tie 0 0 ;
  SIZE 1.440 BY 5.880 ;
  SYMMETRY X Y ;
  SITE icdr_vbn_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 2.440 0.850 2.600 ;
        RECT 1.030 2.440 1.190 4.560 ;
        RECT 0.720 2.440 1.190 2.600 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 3.280 0.850 3.440 ;
        RECT 0.250 1.660 0.410 3.440 ;
        RECT 0.250 3.280 0.720 3.440 ;
    END
  END LO
  PIN VBN
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.185 1.010 0.820 1.310 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.660 1.440 6.100 ;
        RECT 0.250 3.620 0.410 5.880 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
        RECT 1.030 0.000 1.190 2.260 ;
    END
  END VSS
END tie

END LIBRARY
