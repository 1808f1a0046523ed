VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcvsl_xor2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcvsl_xor2_x1 0 0 ;
  SIZE 4.320 BY 5.880 ;
  SYMMETRY X Y ;
  SITE icdr_vbn_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.255 3.280 0.670 3.440 ;
        RECT 0.510 3.280 0.925 3.440 ;
        RECT 0.765 3.280 1.180 3.440 ;
        RECT 1.020 3.280 1.435 3.440 ;
        RECT 1.275 3.280 1.690 3.440 ;
        RECT 1.480 3.280 1.740 3.440 ;
        RECT 0.335 3.280 0.590 3.440 ;
        RECT 0.590 3.280 0.845 3.440 ;
        RECT 0.845 3.280 1.100 3.440 ;
        RECT 1.100 3.280 1.355 3.440 ;
        RECT 1.355 3.280 1.610 3.440 ;
        RECT 0.205 3.255 1.740 3.465 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.785 0.760 2.200 0.920 ;
        RECT 2.040 0.760 2.455 0.920 ;
        RECT 2.295 0.760 2.710 0.920 ;
        RECT 2.550 0.760 2.965 0.920 ;
        RECT 2.500 0.760 2.760 0.920 ;
        RECT 2.550 0.760 2.965 0.920 ;
        RECT 2.805 0.760 3.220 0.920 ;
        RECT 3.060 0.760 3.475 0.920 ;
        RECT 3.315 0.760 3.730 0.920 ;
        RECT 3.520 0.760 3.780 0.920 ;
        RECT 1.865 0.760 2.120 0.920 ;
        RECT 2.120 0.760 2.375 0.920 ;
        RECT 2.375 0.760 2.630 0.920 ;
        RECT 2.630 0.760 2.885 0.920 ;
        RECT 2.885 0.760 3.140 0.920 ;
        RECT 3.140 0.760 3.395 0.920 ;
        RECT 3.395 0.760 3.650 0.920 ;
        RECT 1.735 0.735 3.780 0.945 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.255 2.860 0.670 3.020 ;
        RECT 0.510 2.860 0.925 3.020 ;
        RECT 0.765 2.860 1.180 3.020 ;
        RECT 0.970 2.440 1.230 2.600 ;
        RECT 1.020 2.440 1.180 3.020 ;
        RECT 1.020 2.860 1.435 3.020 ;
        RECT 0.335 2.860 0.590 3.020 ;
        RECT 0.590 2.860 0.845 3.020 ;
        RECT 0.845 2.860 1.100 3.020 ;
        RECT 1.100 2.860 1.355 3.020 ;
        RECT 0.205 2.835 1.485 3.045 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.020 2.020 1.435 2.180 ;
        RECT 1.275 2.020 1.690 2.180 ;
        RECT 1.530 2.020 1.690 2.600 ;
        RECT 1.530 2.020 1.945 2.180 ;
        RECT 1.480 2.440 1.740 2.600 ;
        RECT 1.100 2.020 1.355 2.180 ;
        RECT 1.355 2.020 1.610 2.180 ;
        RECT 1.610 2.020 1.865 2.180 ;
        RECT 0.970 1.995 1.995 2.205 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.805 2.020 3.220 2.180 ;
        RECT 3.060 2.020 3.475 2.180 ;
        RECT 3.315 2.020 3.730 2.180 ;
        RECT 3.315 3.700 3.730 3.860 ;
        RECT 3.315 2.020 3.730 2.180 ;
        RECT 3.570 2.020 3.730 2.600 ;
        RECT 3.570 2.440 3.730 3.020 ;
        RECT 3.570 2.860 3.730 3.440 ;
        RECT 3.570 3.280 3.730 3.860 ;
        RECT 3.570 4.960 3.985 5.120 ;
        RECT 3.570 3.700 3.985 3.860 ;
        RECT 3.825 3.700 3.985 4.280 ;
        RECT 3.825 4.120 3.985 4.700 ;
        RECT 3.825 4.540 3.985 5.120 ;
        RECT 3.520 4.960 3.780 5.120 ;
        RECT 3.265 2.020 3.525 2.180 ;
        RECT 3.265 3.700 3.525 3.860 ;
        RECT 2.885 2.020 3.140 2.180 ;
        RECT 3.140 2.020 3.395 2.180 ;
        RECT 3.395 2.020 3.650 2.180 ;
        RECT 3.395 3.700 3.650 3.860 ;
        RECT 3.650 3.700 3.905 3.860 ;
        RECT 3.650 4.960 3.905 5.120 ;
        RECT 2.755 1.995 3.780 2.205 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.275 3.700 1.690 3.860 ;
        RECT 1.530 3.700 1.945 3.860 ;
        RECT 1.785 3.700 2.200 3.860 ;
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
        RECT 1.355 3.700 1.610 3.860 ;
        RECT 1.610 3.700 1.865 3.860 ;
        RECT 1.865 3.700 2.120 3.860 ;
        RECT 2.120 3.700 2.375 3.860 ;
        RECT 2.375 2.860 2.630 3.020 ;
        RECT 2.630 2.860 2.885 3.020 ;
        RECT 2.885 2.860 3.140 3.020 ;
        RECT 1.225 3.675 2.505 3.885 ;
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
        RECT 0.000 5.660 4.320 6.100 ;
        RECT 1.785 4.120 2.200 4.280 ;
        RECT 1.785 4.120 1.945 4.700 ;
        RECT 1.785 4.540 1.945 5.120 ;
        RECT 2.040 4.120 2.455 4.280 ;
        RECT 2.295 4.120 2.710 4.280 ;
        RECT 2.550 4.120 2.965 4.280 ;
        RECT 2.805 3.700 2.965 4.280 ;
        RECT 1.785 4.960 1.945 5.880 ;
        RECT 2.755 3.700 3.015 3.860 ;
        RECT 1.865 4.120 2.120 4.280 ;
        RECT 2.120 4.120 2.375 4.280 ;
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
        RECT 0.000 -0.220 4.320 0.220 ;
        RECT 1.275 0.760 1.435 1.340 ;
        RECT 1.275 0.000 1.435 0.920 ;
        RECT 1.225 1.180 1.485 1.340 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.765 1.600 1.180 1.760 ;
      RECT 1.020 1.600 1.435 1.760 ;
      RECT 1.275 1.600 1.690 1.760 ;
      RECT 1.530 1.600 1.945 1.760 ;
      RECT 1.785 1.600 2.200 1.760 ;
      RECT 2.040 1.600 2.455 1.760 ;
      RECT 2.295 1.600 2.710 1.760 ;
      RECT 2.550 1.600 2.965 1.760 ;
      RECT 1.785 1.180 2.200 1.340 ;
      RECT 2.040 1.180 2.455 1.340 ;
      RECT 2.295 1.180 2.710 1.340 ;
      RECT 2.550 1.180 2.965 1.340 ;
      RECT 2.805 1.180 3.220 1.340 ;
      RECT 3.060 1.180 3.475 1.340 ;
      RECT 3.315 1.180 3.475 1.760 ;
      RECT 3.315 1.600 3.730 1.760 ;
      RECT 3.570 1.600 3.985 1.760 ;
      RECT 0.715 1.600 0.975 1.760 ;
      RECT 1.735 1.180 1.995 1.340 ;
      RECT 2.755 1.600 3.015 1.760 ;
      RECT 3.775 1.600 4.035 1.760 ;
      RECT 0.845 1.600 1.100 1.760 ;
      RECT 1.100 1.600 1.355 1.760 ;
      RECT 1.355 1.600 1.610 1.760 ;
      RECT 1.610 1.600 1.865 1.760 ;
      RECT 1.865 1.180 2.120 1.340 ;
      RECT 1.865 1.600 2.120 1.760 ;
      RECT 2.120 1.180 2.375 1.340 ;
      RECT 2.120 1.600 2.375 1.760 ;
      RECT 2.375 1.180 2.630 1.340 ;
      RECT 2.375 1.600 2.630 1.760 ;
      RECT 2.630 1.180 2.885 1.340 ;
      RECT 2.630 1.600 2.885 1.760 ;
      RECT 2.885 1.180 3.140 1.340 ;
      RECT 3.140 1.180 3.395 1.340 ;
      RECT 3.395 1.600 3.650 1.760 ;
      RECT 3.650 1.600 3.905 1.760 ;
  END
END dcvsl_xor2_x1

END LIBRARY
