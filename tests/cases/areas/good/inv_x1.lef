VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_x1 0 0 ;
  SIZE 1.920 BY 5.880 ;
  SYMMETRY X Y ;
  SITE icdr_vbn_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.255 4.120 0.670 4.280 ;
        RECT 0.510 4.120 0.925 4.280 ;
        RECT 0.765 3.280 1.180 3.440 ;
        RECT 0.765 3.280 0.925 3.860 ;
        RECT 0.765 3.700 0.925 4.280 ;
        RECT 0.765 4.120 1.180 4.280 ;
        RECT 0.970 3.280 1.230 3.440 ;
        RECT 1.020 4.120 1.435 4.280 ;
        RECT 0.335 4.120 0.590 4.280 ;
        RECT 0.590 4.120 0.845 4.280 ;
        RECT 0.845 3.280 1.100 3.440 ;
        RECT 0.845 4.120 1.100 4.280 ;
        RECT 1.100 4.120 1.355 4.280 ;
        RECT 0.205 4.095 1.485 4.305 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.255 2.020 0.670 2.180 ;
        RECT 0.510 2.020 0.925 2.180 ;
        RECT 0.765 2.020 1.180 2.180 ;
        RECT 1.020 2.020 1.435 2.180 ;
        RECT 1.275 3.700 1.690 3.860 ;
        RECT 1.275 2.020 1.690 2.180 ;
        RECT 1.530 2.020 1.690 2.600 ;
        RECT 1.530 2.440 1.690 3.020 ;
        RECT 1.530 2.860 1.690 3.440 ;
        RECT 1.530 3.280 1.690 3.860 ;
        RECT 1.225 2.020 1.485 2.180 ;
        RECT 1.225 3.700 1.485 3.860 ;
        RECT 0.335 2.020 0.590 2.180 ;
        RECT 0.590 2.020 0.845 2.180 ;
        RECT 0.845 2.020 1.100 2.180 ;
        RECT 1.100 2.020 1.355 2.180 ;
        RECT 1.355 2.020 1.610 2.180 ;
        RECT 1.355 3.700 1.610 3.860 ;
        RECT 0.205 1.995 1.740 2.205 ;
    END
  END Y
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
        RECT 0.765 4.540 0.925 5.120 ;
        RECT 0.765 4.960 0.925 5.880 ;
        RECT 0.715 4.540 0.975 4.700 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
        RECT 0.765 0.760 0.925 1.340 ;
        RECT 0.765 1.180 0.925 1.760 ;
        RECT 0.765 0.000 0.925 0.920 ;
        RECT 0.715 1.600 0.975 1.760 ;
    END
  END VSS
END inv_x1

END LIBRARY
