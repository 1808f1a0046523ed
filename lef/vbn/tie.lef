VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tie
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tie 0 0 ;
  SIZE 1.920 BY 5.880 ;
  SYMMETRY X Y ;
  SITE icdr_vbn_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.510 3.700 0.925 3.860 ;
        RECT 0.765 3.700 1.180 3.860 ;
        RECT 1.020 3.700 1.435 3.860 ;
        RECT 1.275 3.700 1.690 3.860 ;
        RECT 1.480 3.280 1.740 3.440 ;
        RECT 1.530 3.280 1.690 3.860 ;
        RECT 0.715 3.700 0.975 3.860 ;
        RECT 0.590 3.700 0.845 3.860 ;
        RECT 0.845 3.700 1.100 3.860 ;
        RECT 1.100 3.700 1.355 3.860 ;
        RECT 1.355 3.700 1.610 3.860 ;
        RECT 0.460 3.675 1.740 3.885 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.255 2.020 0.670 2.180 ;
        RECT 0.255 2.020 0.415 2.600 ;
        RECT 0.255 2.440 0.670 2.600 ;
        RECT 0.255 2.440 0.415 3.020 ;
        RECT 0.510 2.020 0.925 2.180 ;
        RECT 0.510 2.440 0.925 2.600 ;
        RECT 0.255 2.860 0.670 3.020 ;
        RECT 0.510 2.860 0.670 3.440 ;
        RECT 0.765 2.440 1.180 2.600 ;
        RECT 1.020 2.440 1.435 2.600 ;
        RECT 0.460 3.280 0.720 3.440 ;
        RECT 0.715 2.020 0.975 2.180 ;
        RECT 0.335 2.020 0.590 2.180 ;
        RECT 0.335 2.100 0.590 2.520 ;
        RECT 0.335 2.440 0.590 2.600 ;
        RECT 0.335 2.520 0.590 2.940 ;
        RECT 0.335 2.860 0.590 3.020 ;
        RECT 0.590 2.020 0.845 2.180 ;
        RECT 0.590 2.100 0.845 2.520 ;
        RECT 0.590 2.440 0.845 2.600 ;
        RECT 0.845 2.440 1.100 2.600 ;
        RECT 1.100 2.440 1.355 2.600 ;
        RECT 0.205 2.415 1.485 2.625 ;
    END
  END LO
  PIN VBN
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.185 1.110 0.485 1.410 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.660 1.920 6.100 ;
        RECT 0.765 4.120 1.180 4.280 ;
        RECT 0.765 4.120 0.925 4.700 ;
        RECT 0.765 4.540 0.925 5.120 ;
        RECT 1.020 4.120 1.435 4.280 ;
        RECT 0.765 4.960 0.925 5.880 ;
        RECT 1.225 4.120 1.485 4.280 ;
        RECT 0.845 4.120 1.100 4.280 ;
        RECT 1.100 4.120 1.355 4.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
        RECT 1.275 0.760 1.435 1.340 ;
        RECT 1.275 1.180 1.435 1.760 ;
        RECT 1.275 1.600 1.435 2.180 ;
        RECT 1.275 0.000 1.435 0.920 ;
        RECT 1.225 2.020 1.485 2.180 ;
    END
  END VSS
END tie

END LIBRARY
