VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_x1 0 0 ;
  SIZE 1.920 BY 5.460 ;
  SYMMETRY X Y ;
  SITE icdr_tied_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 2.860 0.590 3.020 ;
        RECT 0.175 2.860 0.335 3.440 ;
        RECT 0.175 3.280 0.335 3.860 ;
        RECT 0.175 3.700 0.590 3.860 ;
        RECT 0.380 2.860 0.640 3.020 ;
        RECT 0.430 3.700 0.845 3.860 ;
        RECT 0.685 3.700 1.100 3.860 ;
        RECT 0.940 3.700 1.355 3.860 ;
        RECT 0.255 2.860 0.510 3.020 ;
        RECT 0.255 3.700 0.510 3.860 ;
        RECT 0.510 3.700 0.765 3.860 ;
        RECT 0.765 3.700 1.020 3.860 ;
        RECT 1.020 3.700 1.275 3.860 ;
        RECT 0.125 3.675 1.405 3.885 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 2.020 0.590 2.180 ;
        RECT 0.430 2.020 0.845 2.180 ;
        RECT 0.685 1.600 0.845 2.180 ;
        RECT 0.685 2.020 1.100 2.180 ;
        RECT 0.685 3.280 1.100 3.440 ;
        RECT 0.685 2.020 1.100 2.180 ;
        RECT 0.940 2.020 1.355 2.180 ;
        RECT 0.940 2.020 1.100 2.600 ;
        RECT 0.940 2.440 1.100 3.020 ;
        RECT 0.940 2.860 1.100 3.440 ;
        RECT 0.635 1.600 0.895 1.760 ;
        RECT 0.635 3.280 0.895 3.440 ;
        RECT 0.255 2.020 0.510 2.180 ;
        RECT 0.510 2.020 0.765 2.180 ;
        RECT 0.765 2.020 1.020 2.180 ;
        RECT 0.765 3.280 1.020 3.440 ;
        RECT 1.020 2.020 1.275 2.180 ;
        RECT 0.125 1.995 1.405 2.205 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 1.920 5.680 ;
        RECT 1.195 4.120 1.610 4.280 ;
        RECT 1.450 4.120 1.610 4.700 ;
        RECT 1.450 4.540 1.610 5.460 ;
        RECT 1.145 4.120 1.405 4.280 ;
        RECT 1.275 4.120 1.530 4.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
        RECT 0.175 0.760 0.335 1.340 ;
        RECT 0.175 0.000 0.335 0.920 ;
        RECT 0.125 1.180 0.385 1.340 ;
    END
  END VSS
END inv_x1

END LIBRARY
