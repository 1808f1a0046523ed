VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcvsl_xor2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcvsl_xor2_x1 0 0 ;
  SIZE 4.800 BY 5.880 ;
  SYMMETRY X Y ;
  SITE icdr_vbn_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.765 4.540 1.180 4.700 ;
        RECT 1.020 4.540 1.435 4.700 ;
        RECT 1.275 4.540 1.690 4.700 ;
        RECT 1.530 4.540 1.945 4.700 ;
        RECT 1.480 4.540 1.740 4.700 ;
        RECT 0.845 4.540 1.100 4.700 ;
        RECT 1.100 4.540 1.355 4.700 ;
        RECT 1.355 4.540 1.610 4.700 ;
        RECT 1.610 4.540 1.865 4.700 ;
        RECT 0.715 4.515 1.995 4.725 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.315 1.600 3.730 1.760 ;
        RECT 3.520 1.180 3.780 1.340 ;
        RECT 3.570 1.180 3.730 1.760 ;
        RECT 3.570 1.600 3.985 1.760 ;
        RECT 3.825 1.600 4.240 1.760 ;
        RECT 3.395 1.600 3.650 1.760 ;
        RECT 3.650 1.600 3.905 1.760 ;
        RECT 3.905 1.600 4.160 1.760 ;
        RECT 3.265 1.575 4.290 1.785 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.510 3.700 0.925 3.860 ;
        RECT 0.765 3.700 1.180 3.860 ;
        RECT 1.020 3.700 1.435 3.860 ;
        RECT 0.970 3.700 1.230 3.860 ;
        RECT 0.590 3.700 0.845 3.860 ;
        RECT 0.845 3.700 1.100 3.860 ;
        RECT 1.100 3.700 1.355 3.860 ;
        RECT 0.460 3.675 1.485 3.885 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.255 3.280 0.670 3.440 ;
        RECT 0.510 3.280 0.925 3.440 ;
        RECT 0.765 3.280 1.180 3.440 ;
        RECT 1.020 3.280 1.435 3.440 ;
        RECT 1.275 3.280 1.690 3.440 ;
        RECT 1.480 2.860 1.740 3.020 ;
        RECT 1.530 2.860 1.690 3.440 ;
        RECT 0.335 3.280 0.590 3.440 ;
        RECT 0.590 3.280 0.845 3.440 ;
        RECT 0.845 3.280 1.100 3.440 ;
        RECT 1.100 3.280 1.355 3.440 ;
        RECT 1.355 3.280 1.610 3.440 ;
        RECT 0.205 3.255 1.740 3.465 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.060 4.540 3.475 4.700 ;
        RECT 3.315 2.020 3.475 2.600 ;
        RECT 3.315 3.700 3.730 3.860 ;
        RECT 3.315 3.700 3.475 4.280 ;
        RECT 3.315 4.120 3.475 4.700 ;
        RECT 3.315 2.440 3.730 2.600 ;
        RECT 3.570 2.440 3.730 3.020 ;
        RECT 3.570 2.860 3.730 3.440 ;
        RECT 3.570 3.280 3.730 3.860 ;
        RECT 3.570 3.700 3.985 3.860 ;
        RECT 3.825 3.700 4.240 3.860 ;
        RECT 3.010 4.540 3.270 4.700 ;
        RECT 3.265 2.020 3.525 2.180 ;
        RECT 3.265 3.700 3.525 3.860 ;
        RECT 3.140 4.540 3.395 4.700 ;
        RECT 3.395 2.440 3.650 2.600 ;
        RECT 3.395 3.700 3.650 3.860 ;
        RECT 3.650 3.700 3.905 3.860 ;
        RECT 3.905 3.700 4.160 3.860 ;
        RECT 3.265 3.675 4.290 3.885 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.765 4.120 1.180 4.280 ;
        RECT 1.020 4.120 1.435 4.280 ;
        RECT 1.275 4.120 1.690 4.280 ;
        RECT 1.530 4.120 1.945 4.280 ;
        RECT 1.785 3.700 2.200 3.860 ;
        RECT 1.785 3.700 1.945 4.280 ;
        RECT 2.040 3.700 2.455 3.860 ;
        RECT 2.295 2.020 2.455 2.600 ;
        RECT 2.295 2.440 2.455 3.020 ;
        RECT 2.295 2.860 2.455 3.440 ;
        RECT 2.295 3.280 2.455 3.860 ;
        RECT 2.295 2.860 2.710 3.020 ;
        RECT 2.550 2.860 2.965 3.020 ;
        RECT 2.805 2.860 3.220 3.020 ;
        RECT 3.060 2.860 3.220 3.440 ;
        RECT 3.010 3.280 3.270 3.440 ;
        RECT 2.245 2.020 2.505 2.180 ;
        RECT 2.245 3.700 2.505 3.860 ;
        RECT 0.845 4.120 1.100 4.280 ;
        RECT 1.100 4.120 1.355 4.280 ;
        RECT 1.355 4.120 1.610 4.280 ;
        RECT 1.610 4.120 1.865 4.280 ;
        RECT 1.865 3.700 2.120 3.860 ;
        RECT 2.120 3.700 2.375 3.860 ;
        RECT 2.375 2.860 2.630 3.020 ;
        RECT 2.630 2.860 2.885 3.020 ;
        RECT 2.885 2.860 3.140 3.020 ;
        RECT 0.715 4.095 1.995 4.305 ;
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
        RECT 0.000 5.660 4.800 6.100 ;
        RECT 2.295 4.120 2.710 4.280 ;
        RECT 2.295 4.120 2.455 4.700 ;
        RECT 2.295 4.540 2.455 5.120 ;
        RECT 2.550 4.120 2.965 4.280 ;
        RECT 2.805 3.700 2.965 4.280 ;
        RECT 2.295 4.960 2.455 5.880 ;
        RECT 2.755 3.700 3.015 3.860 ;
        RECT 2.375 4.120 2.630 4.280 ;
        RECT 2.630 4.120 2.885 4.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.800 0.220 ;
        RECT 1.275 1.600 1.435 2.180 ;
        RECT 1.530 0.760 1.690 1.340 ;
        RECT 1.530 1.180 1.690 1.760 ;
        RECT 1.275 1.600 1.690 1.760 ;
        RECT 1.530 0.000 1.690 0.920 ;
        RECT 1.225 2.020 1.485 2.180 ;
        RECT 1.355 1.600 1.610 1.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.765 0.760 0.925 1.340 ;
      RECT 0.765 1.180 0.925 1.760 ;
      RECT 0.765 1.600 0.925 2.180 ;
      RECT 0.765 0.760 1.180 0.920 ;
      RECT 2.500 0.760 2.760 0.920 ;
      RECT 2.550 0.760 2.965 0.920 ;
      RECT 2.805 0.760 2.965 1.340 ;
      RECT 2.805 1.180 2.965 1.760 ;
      RECT 2.805 1.600 2.965 2.180 ;
      RECT 0.970 0.760 1.230 0.920 ;
      RECT 0.510 2.860 0.925 3.020 ;
      RECT 0.765 2.860 1.180 3.020 ;
      RECT 1.020 2.440 1.435 2.600 ;
      RECT 1.020 2.440 1.180 3.020 ;
      RECT 1.275 2.440 1.690 2.600 ;
      RECT 1.530 2.440 1.945 2.600 ;
      RECT 1.785 2.020 1.945 2.600 ;
      RECT 3.520 4.960 3.780 5.120 ;
      RECT 3.825 2.020 4.240 2.180 ;
      RECT 3.825 4.120 3.985 4.700 ;
      RECT 3.825 4.540 3.985 5.120 ;
      RECT 3.570 4.960 3.985 5.120 ;
      RECT 4.080 2.020 4.240 2.600 ;
      RECT 4.080 2.440 4.240 3.020 ;
      RECT 4.080 2.860 4.240 3.440 ;
      RECT 4.030 3.280 4.290 3.440 ;
      RECT 3.825 4.120 4.240 4.280 ;
      RECT 0.460 2.860 0.720 3.020 ;
      RECT 4.030 4.120 4.290 4.280 ;
      RECT 0.715 2.020 0.975 2.180 ;
      RECT 1.735 2.020 1.995 2.180 ;
      RECT 2.755 2.020 3.015 2.180 ;
      RECT 3.775 2.020 4.035 2.180 ;
      RECT 0.590 2.860 0.845 3.020 ;
      RECT 0.845 0.760 1.100 0.920 ;
      RECT 0.845 2.860 1.100 3.020 ;
      RECT 1.100 2.440 1.355 2.600 ;
      RECT 1.355 2.440 1.610 2.600 ;
      RECT 1.610 2.440 1.865 2.600 ;
      RECT 2.630 0.760 2.885 0.920 ;
      RECT 3.650 4.960 3.905 5.120 ;
      RECT 3.905 2.020 4.160 2.180 ;
      RECT 3.905 4.120 4.160 4.280 ;
  END
END dcvsl_xor2_x1

END LIBRARY
