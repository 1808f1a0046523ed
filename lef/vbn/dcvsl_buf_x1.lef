VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcvsl_buf_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcvsl_buf_x1 0 0 ;
  SIZE 2.400 BY 5.880 ;
  SYMMETRY X Y ;
  SITE icdr_vbn_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.020 2.860 1.435 3.020 ;
        RECT 1.275 2.860 1.690 3.020 ;
        RECT 1.530 2.860 1.945 3.020 ;
        RECT 1.480 2.860 1.740 3.020 ;
        RECT 1.100 2.860 1.355 3.020 ;
        RECT 1.355 2.860 1.610 3.020 ;
        RECT 1.610 2.860 1.865 3.020 ;
        RECT 0.970 2.835 1.995 3.045 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.020 1.600 1.435 1.760 ;
        RECT 0.970 2.440 1.230 2.600 ;
        RECT 1.275 1.600 1.435 2.180 ;
        RECT 1.275 1.600 1.690 1.760 ;
        RECT 1.275 2.020 1.435 2.600 ;
        RECT 1.020 2.440 1.435 2.600 ;
        RECT 1.530 1.600 1.945 1.760 ;
        RECT 1.100 1.600 1.355 1.760 ;
        RECT 1.100 2.440 1.355 2.600 ;
        RECT 1.355 1.600 1.610 1.760 ;
        RECT 1.610 1.600 1.865 1.760 ;
        RECT 0.970 1.575 1.995 1.785 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.255 2.020 0.670 2.180 ;
        RECT 0.255 2.020 0.415 2.600 ;
        RECT 0.255 2.440 0.415 3.020 ;
        RECT 0.255 2.860 0.415 3.440 ;
        RECT 0.255 4.960 0.670 5.120 ;
        RECT 0.510 2.020 0.925 2.180 ;
        RECT 0.255 3.280 0.670 3.440 ;
        RECT 0.510 3.280 0.670 3.860 ;
        RECT 0.510 4.960 0.925 5.120 ;
        RECT 0.510 3.700 0.925 3.860 ;
        RECT 0.765 3.700 0.925 4.280 ;
        RECT 0.765 4.120 0.925 4.700 ;
        RECT 0.765 4.540 0.925 5.120 ;
        RECT 0.765 4.960 1.180 5.120 ;
        RECT 0.765 4.960 1.180 5.120 ;
        RECT 1.020 4.960 1.435 5.120 ;
        RECT 1.020 4.960 1.435 5.120 ;
        RECT 1.530 4.540 1.690 5.120 ;
        RECT 1.275 4.960 1.690 5.120 ;
        RECT 1.480 4.540 1.740 4.700 ;
        RECT 0.715 2.020 0.975 2.180 ;
        RECT 0.715 3.700 0.975 3.860 ;
        RECT 0.335 2.020 0.590 2.180 ;
        RECT 0.335 3.280 0.590 3.440 ;
        RECT 0.335 4.960 0.590 5.120 ;
        RECT 0.590 2.020 0.845 2.180 ;
        RECT 0.590 3.700 0.845 3.860 ;
        RECT 0.590 4.960 0.845 5.120 ;
        RECT 0.845 4.960 1.100 5.120 ;
        RECT 1.100 4.960 1.355 5.120 ;
        RECT 1.355 4.960 1.610 5.120 ;
        RECT 0.205 4.935 1.740 5.145 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.020 3.280 1.435 3.440 ;
        RECT 1.275 3.280 1.690 3.440 ;
        RECT 1.530 3.280 1.945 3.440 ;
        RECT 1.785 3.280 2.200 3.440 ;
        RECT 1.785 3.700 2.200 3.860 ;
        RECT 1.785 2.020 2.200 2.180 ;
        RECT 2.040 2.020 2.200 2.600 ;
        RECT 1.990 3.280 2.250 3.440 ;
        RECT 2.040 3.280 2.200 3.860 ;
        RECT 0.970 3.280 1.230 3.440 ;
        RECT 1.990 2.440 2.250 2.600 ;
        RECT 1.735 2.020 1.995 2.180 ;
        RECT 1.735 3.700 1.995 3.860 ;
        RECT 1.100 3.280 1.355 3.440 ;
        RECT 1.355 3.280 1.610 3.440 ;
        RECT 1.610 3.280 1.865 3.440 ;
        RECT 1.865 2.020 2.120 2.180 ;
        RECT 1.865 3.280 2.120 3.440 ;
        RECT 1.865 3.360 2.120 3.780 ;
        RECT 1.865 3.700 2.120 3.860 ;
        RECT 0.970 3.255 2.250 3.465 ;
    END
  END Y_N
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
        RECT 0.000 5.660 2.400 6.100 ;
        RECT 1.275 3.700 1.435 4.280 ;
        RECT 1.275 4.120 1.690 4.280 ;
        RECT 1.530 4.120 1.945 4.280 ;
        RECT 1.785 4.120 2.200 4.280 ;
        RECT 2.040 4.120 2.200 4.700 ;
        RECT 2.040 4.540 2.200 5.120 ;
        RECT 2.040 4.960 2.200 5.880 ;
        RECT 1.225 3.700 1.485 3.860 ;
        RECT 1.355 4.120 1.610 4.280 ;
        RECT 1.610 4.120 1.865 4.280 ;
        RECT 1.865 4.120 2.120 4.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
        RECT 1.275 0.760 1.435 1.340 ;
        RECT 1.275 0.000 1.435 0.920 ;
        RECT 1.225 1.180 1.485 1.340 ;
    END
  END VSS
END dcvsl_buf_x1

END LIBRARY
