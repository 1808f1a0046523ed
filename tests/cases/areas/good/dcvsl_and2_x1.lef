VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcvsl_and2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcvsl_and2_x1 0 0 ;
  SIZE 3.360 BY 5.880 ;
  SYMMETRY X Y ;
  SITE icdr_vbn_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.040 0.760 2.455 0.920 ;
        RECT 2.295 0.760 2.710 0.920 ;
        RECT 2.550 0.760 2.965 0.920 ;
        RECT 2.500 0.760 2.760 0.920 ;
        RECT 2.120 0.760 2.375 0.920 ;
        RECT 2.375 0.760 2.630 0.920 ;
        RECT 2.630 0.760 2.885 0.920 ;
        RECT 1.990 0.735 3.015 0.945 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.255 4.540 0.670 4.700 ;
        RECT 0.460 2.440 0.720 2.600 ;
        RECT 0.510 2.440 0.670 3.020 ;
        RECT 0.510 2.860 0.670 3.440 ;
        RECT 0.510 3.280 0.670 3.860 ;
        RECT 0.510 3.700 0.670 4.280 ;
        RECT 0.510 4.120 0.670 4.700 ;
        RECT 0.510 4.540 0.925 4.700 ;
        RECT 0.765 4.540 1.180 4.700 ;
        RECT 1.020 4.540 1.435 4.700 ;
        RECT 0.335 4.540 0.590 4.700 ;
        RECT 0.590 4.540 0.845 4.700 ;
        RECT 0.845 4.540 1.100 4.700 ;
        RECT 1.100 4.540 1.355 4.700 ;
        RECT 0.205 4.515 1.485 4.725 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.530 2.860 1.945 3.020 ;
        RECT 1.785 2.860 2.200 3.020 ;
        RECT 1.990 2.440 2.250 2.600 ;
        RECT 2.040 2.440 2.200 3.020 ;
        RECT 2.040 2.860 2.455 3.020 ;
        RECT 1.610 2.860 1.865 3.020 ;
        RECT 1.865 2.860 2.120 3.020 ;
        RECT 2.120 2.860 2.375 3.020 ;
        RECT 1.480 2.835 2.505 3.045 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.530 2.020 1.690 2.600 ;
        RECT 1.530 2.020 1.945 2.180 ;
        RECT 1.480 2.440 1.740 2.600 ;
        RECT 1.785 2.020 2.200 2.180 ;
        RECT 2.040 2.020 2.455 2.180 ;
        RECT 1.610 2.020 1.865 2.180 ;
        RECT 1.865 2.020 2.120 2.180 ;
        RECT 2.120 2.020 2.375 2.180 ;
        RECT 1.480 1.995 2.505 2.205 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.020 1.600 1.435 1.760 ;
        RECT 1.020 1.600 1.180 2.180 ;
        RECT 1.020 2.020 1.180 2.600 ;
        RECT 1.020 2.440 1.180 3.020 ;
        RECT 1.020 2.860 1.180 3.440 ;
        RECT 1.020 3.280 1.180 3.860 ;
        RECT 1.275 1.600 1.690 1.760 ;
        RECT 1.020 3.280 1.435 3.440 ;
        RECT 1.020 3.700 1.435 3.860 ;
        RECT 1.530 1.600 1.945 1.760 ;
        RECT 1.275 3.280 1.690 3.440 ;
        RECT 1.530 3.280 1.945 3.440 ;
        RECT 1.785 3.280 2.200 3.440 ;
        RECT 1.990 3.280 2.250 3.440 ;
        RECT 1.225 1.600 1.485 1.760 ;
        RECT 1.225 3.700 1.485 3.860 ;
        RECT 1.100 1.600 1.355 1.760 ;
        RECT 1.100 3.280 1.355 3.440 ;
        RECT 1.100 3.360 1.355 3.780 ;
        RECT 1.100 3.700 1.355 3.860 ;
        RECT 1.355 1.600 1.610 1.760 ;
        RECT 1.355 3.280 1.610 3.440 ;
        RECT 1.610 1.600 1.865 1.760 ;
        RECT 1.610 3.280 1.865 3.440 ;
        RECT 1.865 3.280 2.120 3.440 ;
        RECT 0.970 1.575 1.995 1.785 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.255 4.960 0.670 5.120 ;
        RECT 0.510 4.960 0.925 5.120 ;
        RECT 0.765 4.960 1.180 5.120 ;
        RECT 1.020 4.960 1.435 5.120 ;
        RECT 1.275 4.960 1.690 5.120 ;
        RECT 1.480 4.960 1.740 5.120 ;
        RECT 2.295 3.700 2.710 3.860 ;
        RECT 2.550 3.280 2.965 3.440 ;
        RECT 2.550 3.280 2.710 3.860 ;
        RECT 2.805 2.020 2.965 2.600 ;
        RECT 2.805 2.440 2.965 3.020 ;
        RECT 2.805 2.860 2.965 3.440 ;
        RECT 2.500 3.280 2.760 3.440 ;
        RECT 2.245 3.700 2.505 3.860 ;
        RECT 2.755 2.020 3.015 2.180 ;
        RECT 0.335 4.960 0.590 5.120 ;
        RECT 0.590 4.960 0.845 5.120 ;
        RECT 0.845 4.960 1.100 5.120 ;
        RECT 1.100 4.960 1.355 5.120 ;
        RECT 1.355 4.960 1.610 5.120 ;
        RECT 2.375 3.700 2.630 3.860 ;
        RECT 2.630 3.280 2.885 3.440 ;
        RECT 0.205 4.935 1.740 5.145 ;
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
        RECT 0.000 5.660 3.360 6.100 ;
        RECT 1.785 3.700 1.945 4.280 ;
        RECT 1.785 4.120 2.200 4.280 ;
        RECT 2.040 4.120 2.455 4.280 ;
        RECT 2.295 4.120 2.455 4.700 ;
        RECT 2.295 4.540 2.455 5.120 ;
        RECT 2.295 4.960 2.455 5.880 ;
        RECT 1.735 3.700 1.995 3.860 ;
        RECT 1.865 4.120 2.120 4.280 ;
        RECT 2.120 4.120 2.375 4.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.360 0.220 ;
        RECT 0.765 1.180 1.180 1.340 ;
        RECT 1.275 0.760 1.435 1.340 ;
        RECT 1.020 1.180 1.435 1.340 ;
        RECT 1.275 1.180 1.690 1.340 ;
        RECT 1.530 1.180 1.945 1.340 ;
        RECT 1.275 0.000 1.435 0.920 ;
        RECT 0.715 1.180 0.975 1.340 ;
        RECT 1.735 1.180 1.995 1.340 ;
        RECT 0.845 1.180 1.100 1.340 ;
        RECT 1.100 1.180 1.355 1.340 ;
        RECT 1.355 1.180 1.610 1.340 ;
        RECT 1.610 1.180 1.865 1.340 ;
    END
  END VSS
END dcvsl_and2_x1

END LIBRARY
