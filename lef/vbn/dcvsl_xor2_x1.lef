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
        RECT 1.785 0.760 2.200 0.920 ;
        RECT 2.040 0.760 2.455 0.920 ;
        RECT 1.990 0.760 2.250 0.920 ;
        RECT 2.295 0.760 2.710 0.920 ;
        RECT 2.550 0.760 2.965 0.920 ;
        RECT 1.865 0.760 2.120 0.920 ;
        RECT 2.120 0.760 2.375 0.920 ;
        RECT 2.375 0.760 2.630 0.920 ;
        RECT 2.630 0.760 2.885 0.920 ;
        RECT 1.735 0.735 3.015 0.945 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.500 1.180 2.760 1.340 ;
        RECT 2.550 1.180 2.965 1.340 ;
        RECT 2.805 1.180 3.220 1.340 ;
        RECT 3.060 1.180 3.475 1.340 ;
        RECT 3.315 1.180 3.730 1.340 ;
        RECT 3.315 1.180 3.730 1.340 ;
        RECT 3.570 1.180 3.985 1.340 ;
        RECT 3.825 1.180 4.240 1.340 ;
        RECT 3.520 1.180 3.780 1.340 ;
        RECT 2.630 1.180 2.885 1.340 ;
        RECT 2.885 1.180 3.140 1.340 ;
        RECT 3.140 1.180 3.395 1.340 ;
        RECT 3.395 1.180 3.650 1.340 ;
        RECT 3.650 1.180 3.905 1.340 ;
        RECT 3.905 1.180 4.160 1.340 ;
        RECT 2.500 1.155 4.290 1.365 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.255 3.700 0.670 3.860 ;
        RECT 0.510 3.700 0.925 3.860 ;
        RECT 0.460 3.700 0.720 3.860 ;
        RECT 0.765 3.700 1.180 3.860 ;
        RECT 1.020 3.700 1.435 3.860 ;
        RECT 0.335 3.700 0.590 3.860 ;
        RECT 0.590 3.700 0.845 3.860 ;
        RECT 0.845 3.700 1.100 3.860 ;
        RECT 1.100 3.700 1.355 3.860 ;
        RECT 0.205 3.675 1.485 3.885 ;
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
        RECT 3.315 2.440 3.475 3.020 ;
        RECT 3.315 3.700 3.730 3.860 ;
        RECT 3.315 3.700 3.475 4.280 ;
        RECT 3.315 4.120 3.475 4.700 ;
        RECT 3.315 2.860 3.730 3.020 ;
        RECT 3.570 2.860 3.730 3.440 ;
        RECT 3.570 3.280 3.730 3.860 ;
        RECT 3.570 3.700 3.985 3.860 ;
        RECT 3.825 3.700 4.240 3.860 ;
        RECT 3.010 4.540 3.270 4.700 ;
        RECT 3.265 2.020 3.525 2.180 ;
        RECT 3.265 3.700 3.525 3.860 ;
        RECT 3.140 4.540 3.395 4.700 ;
        RECT 3.395 2.860 3.650 3.020 ;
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
        RECT 1.785 4.120 2.200 4.280 ;
        RECT 2.040 2.440 2.455 2.600 ;
        RECT 2.040 2.440 2.200 3.020 ;
        RECT 2.040 2.860 2.200 3.440 ;
        RECT 2.040 3.280 2.200 3.860 ;
        RECT 2.040 3.700 2.200 4.280 ;
        RECT 2.295 2.020 2.455 2.600 ;
        RECT 2.295 3.280 2.455 3.860 ;
        RECT 2.040 3.700 2.455 3.860 ;
        RECT 2.295 3.280 2.710 3.440 ;
        RECT 2.550 3.280 2.965 3.440 ;
        RECT 2.805 3.280 3.220 3.440 ;
        RECT 3.010 3.280 3.270 3.440 ;
        RECT 2.245 2.020 2.505 2.180 ;
        RECT 2.245 3.700 2.505 3.860 ;
        RECT 0.845 4.120 1.100 4.280 ;
        RECT 1.100 4.120 1.355 4.280 ;
        RECT 1.355 4.120 1.610 4.280 ;
        RECT 1.610 4.120 1.865 4.280 ;
        RECT 1.865 4.120 2.120 4.280 ;
        RECT 2.120 2.440 2.375 2.600 ;
        RECT 2.120 3.280 2.375 3.440 ;
        RECT 2.120 3.360 2.375 3.780 ;
        RECT 2.120 3.700 2.375 3.860 ;
        RECT 2.375 3.280 2.630 3.440 ;
        RECT 2.630 3.280 2.885 3.440 ;
        RECT 2.885 3.280 3.140 3.440 ;
        RECT 0.715 4.095 2.250 4.305 ;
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
        RECT 2.550 4.120 2.965 4.280 ;
        RECT 2.550 4.120 2.710 4.700 ;
        RECT 2.550 4.540 2.710 5.120 ;
        RECT 2.805 3.700 2.965 4.280 ;
        RECT 2.550 4.960 2.710 5.880 ;
        RECT 2.755 3.700 3.015 3.860 ;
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
        RECT 1.275 0.760 1.435 1.340 ;
        RECT 1.275 1.180 1.435 1.760 ;
        RECT 1.275 1.600 1.435 2.180 ;
        RECT 1.275 0.000 1.435 0.920 ;
        RECT 1.225 2.020 1.485 2.180 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.765 2.020 0.925 2.600 ;
      RECT 0.765 2.440 1.180 2.600 ;
      RECT 1.020 2.440 1.180 3.020 ;
      RECT 2.500 2.860 2.760 3.020 ;
      RECT 2.805 2.020 2.965 2.600 ;
      RECT 2.805 2.440 2.965 3.020 ;
      RECT 2.550 2.860 2.965 3.020 ;
      RECT 0.970 2.860 1.230 3.020 ;
      RECT 1.785 1.600 1.945 2.180 ;
      RECT 1.785 1.600 2.200 1.760 ;
      RECT 2.040 1.600 2.455 1.760 ;
      RECT 2.295 1.600 2.710 1.760 ;
      RECT 2.550 1.600 2.965 1.760 ;
      RECT 2.805 1.600 3.220 1.760 ;
      RECT 3.060 1.600 3.475 1.760 ;
      RECT 3.315 1.600 3.730 1.760 ;
      RECT 3.570 1.600 3.985 1.760 ;
      RECT 3.825 1.600 3.985 2.180 ;
      RECT 0.715 2.020 0.975 2.180 ;
      RECT 1.735 2.020 1.995 2.180 ;
      RECT 2.755 2.020 3.015 2.180 ;
      RECT 3.775 2.020 4.035 2.180 ;
      RECT 0.845 2.440 1.100 2.600 ;
      RECT 1.865 1.600 2.120 1.760 ;
      RECT 2.120 1.600 2.375 1.760 ;
      RECT 2.375 1.600 2.630 1.760 ;
      RECT 2.630 1.600 2.885 1.760 ;
      RECT 2.630 2.860 2.885 3.020 ;
      RECT 2.885 1.600 3.140 1.760 ;
      RECT 3.140 1.600 3.395 1.760 ;
      RECT 3.395 1.600 3.650 1.760 ;
      RECT 3.650 1.600 3.905 1.760 ;
  END
END dcvsl_xor2_x1

END LIBRARY
