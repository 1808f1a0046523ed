VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcvsl_maj3_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcvsl_maj3_x1 0 0 ;
  SIZE 6.240 BY 5.880 ;
  SYMMETRY X Y ;
  SITE icdr_vbn_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.550 2.860 2.965 3.020 ;
        RECT 2.500 2.860 2.760 3.020 ;
        RECT 2.805 2.860 3.220 3.020 ;
        RECT 3.060 2.860 3.475 3.020 ;
        RECT 3.315 2.860 3.730 3.020 ;
        RECT 2.630 2.860 2.885 3.020 ;
        RECT 2.885 2.860 3.140 3.020 ;
        RECT 3.140 2.860 3.395 3.020 ;
        RECT 3.395 2.860 3.650 3.020 ;
        RECT 2.500 2.835 3.780 3.045 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.550 3.280 2.965 3.440 ;
        RECT 2.805 3.280 3.220 3.440 ;
        RECT 3.060 3.280 3.475 3.440 ;
        RECT 3.315 3.280 3.730 3.440 ;
        RECT 3.520 3.280 3.780 3.440 ;
        RECT 2.630 3.280 2.885 3.440 ;
        RECT 2.885 3.280 3.140 3.440 ;
        RECT 3.140 3.280 3.395 3.440 ;
        RECT 3.395 3.280 3.650 3.440 ;
        RECT 2.500 3.255 3.780 3.465 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.785 2.020 2.200 2.180 ;
        RECT 2.040 2.020 2.200 2.600 ;
        RECT 2.040 2.020 2.455 2.180 ;
        RECT 1.990 2.440 2.250 2.600 ;
        RECT 2.040 2.020 2.455 2.180 ;
        RECT 2.295 2.020 2.710 2.180 ;
        RECT 2.295 2.020 2.710 2.180 ;
        RECT 2.550 2.020 2.965 2.180 ;
        RECT 2.550 2.020 2.965 2.180 ;
        RECT 2.805 2.020 2.965 2.600 ;
        RECT 2.805 2.440 3.220 2.600 ;
        RECT 3.010 2.440 3.270 2.600 ;
        RECT 1.865 2.020 2.120 2.180 ;
        RECT 2.120 2.020 2.375 2.180 ;
        RECT 2.375 2.020 2.630 2.180 ;
        RECT 2.630 2.020 2.885 2.180 ;
        RECT 2.885 2.440 3.140 2.600 ;
        RECT 1.735 1.995 3.015 2.205 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.315 2.020 3.730 2.180 ;
        RECT 3.570 2.020 3.985 2.180 ;
        RECT 3.825 2.020 4.240 2.180 ;
        RECT 4.080 2.020 4.240 2.600 ;
        RECT 4.030 2.440 4.290 2.600 ;
        RECT 3.395 2.020 3.650 2.180 ;
        RECT 3.650 2.020 3.905 2.180 ;
        RECT 3.905 2.020 4.160 2.180 ;
        RECT 3.265 1.995 4.290 2.205 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.765 0.760 1.180 0.920 ;
        RECT 1.020 0.760 1.435 0.920 ;
        RECT 0.970 0.760 1.230 0.920 ;
        RECT 1.275 0.760 1.690 0.920 ;
        RECT 1.530 0.760 1.945 0.920 ;
        RECT 0.845 0.760 1.100 0.920 ;
        RECT 1.100 0.760 1.355 0.920 ;
        RECT 1.355 0.760 1.610 0.920 ;
        RECT 1.610 0.760 1.865 0.920 ;
        RECT 0.715 0.735 1.995 0.945 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.845 0.760 5.260 0.920 ;
        RECT 5.100 0.760 5.515 0.920 ;
        RECT 5.355 0.760 5.770 0.920 ;
        RECT 5.560 0.760 5.820 0.920 ;
        RECT 4.925 0.760 5.180 0.920 ;
        RECT 5.180 0.760 5.435 0.920 ;
        RECT 5.435 0.760 5.690 0.920 ;
        RECT 4.795 0.735 5.820 0.945 ;
    END
  END C_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.530 4.540 1.690 5.120 ;
        RECT 1.530 4.960 1.945 5.120 ;
        RECT 1.785 4.960 2.200 5.120 ;
        RECT 2.040 4.960 2.455 5.120 ;
        RECT 2.295 3.700 2.710 3.860 ;
        RECT 2.295 3.700 2.455 4.280 ;
        RECT 2.295 4.120 2.455 4.700 ;
        RECT 2.295 4.540 2.455 5.120 ;
        RECT 2.550 3.700 2.965 3.860 ;
        RECT 2.805 3.700 3.220 3.860 ;
        RECT 3.060 3.700 3.220 4.280 ;
        RECT 3.060 4.120 3.475 4.280 ;
        RECT 3.315 4.120 3.730 4.280 ;
        RECT 3.570 4.120 3.985 4.280 ;
        RECT 3.825 4.120 4.240 4.280 ;
        RECT 4.080 4.120 4.495 4.280 ;
        RECT 4.335 4.120 4.750 4.280 ;
        RECT 4.590 4.120 5.005 4.280 ;
        RECT 4.845 4.120 5.260 4.280 ;
        RECT 5.100 3.280 5.515 3.440 ;
        RECT 5.100 3.280 5.260 3.860 ;
        RECT 5.100 3.700 5.260 4.280 ;
        RECT 5.355 3.280 5.770 3.440 ;
        RECT 5.355 2.020 5.770 2.180 ;
        RECT 5.610 2.020 5.770 2.600 ;
        RECT 5.610 2.440 5.770 3.020 ;
        RECT 5.610 2.860 5.770 3.440 ;
        RECT 1.480 4.540 1.740 4.700 ;
        RECT 2.245 3.700 2.505 3.860 ;
        RECT 5.305 2.020 5.565 2.180 ;
        RECT 1.610 4.960 1.865 5.120 ;
        RECT 1.865 4.960 2.120 5.120 ;
        RECT 2.120 4.960 2.375 5.120 ;
        RECT 2.375 3.700 2.630 3.860 ;
        RECT 2.630 3.700 2.885 3.860 ;
        RECT 2.885 3.700 3.140 3.860 ;
        RECT 3.140 4.120 3.395 4.280 ;
        RECT 3.395 4.120 3.650 4.280 ;
        RECT 3.650 4.120 3.905 4.280 ;
        RECT 3.905 4.120 4.160 4.280 ;
        RECT 4.160 4.120 4.415 4.280 ;
        RECT 4.415 4.120 4.670 4.280 ;
        RECT 4.670 4.120 4.925 4.280 ;
        RECT 4.925 4.120 5.180 4.280 ;
        RECT 5.180 3.280 5.435 3.440 ;
        RECT 5.435 2.020 5.690 2.180 ;
        RECT 5.435 3.280 5.690 3.440 ;
        RECT 2.245 3.675 3.270 3.885 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.255 2.020 0.670 2.180 ;
        RECT 0.510 2.020 0.925 2.180 ;
        RECT 0.765 2.020 1.180 2.180 ;
        RECT 1.020 2.020 1.435 2.180 ;
        RECT 1.275 2.020 1.435 2.600 ;
        RECT 1.275 2.440 1.435 3.020 ;
        RECT 1.275 2.860 1.435 3.440 ;
        RECT 1.275 3.280 1.435 3.860 ;
        RECT 1.275 2.860 1.690 3.020 ;
        RECT 1.530 2.860 1.945 3.020 ;
        RECT 1.785 2.860 2.200 3.020 ;
        RECT 2.040 2.860 2.200 3.440 ;
        RECT 1.990 3.280 2.250 3.440 ;
        RECT 1.225 2.020 1.485 2.180 ;
        RECT 1.225 3.700 1.485 3.860 ;
        RECT 0.335 2.020 0.590 2.180 ;
        RECT 0.590 2.020 0.845 2.180 ;
        RECT 0.845 2.020 1.100 2.180 ;
        RECT 1.100 2.020 1.355 2.180 ;
        RECT 1.355 2.860 1.610 3.020 ;
        RECT 1.610 2.860 1.865 3.020 ;
        RECT 1.865 2.860 2.120 3.020 ;
        RECT 0.205 1.995 1.485 2.205 ;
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
        RECT 0.000 5.660 6.240 6.100 ;
        RECT 1.020 4.120 1.435 4.280 ;
        RECT 1.020 4.120 1.180 4.700 ;
        RECT 1.020 4.540 1.180 5.120 ;
        RECT 1.275 4.120 1.690 4.280 ;
        RECT 1.530 4.120 1.945 4.280 ;
        RECT 1.785 3.700 1.945 4.280 ;
        RECT 1.020 4.960 1.180 5.880 ;
        RECT 1.735 3.700 1.995 3.860 ;
        RECT 1.100 4.120 1.355 4.280 ;
        RECT 1.355 4.120 1.610 4.280 ;
        RECT 1.610 4.120 1.865 4.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.240 0.220 ;
        RECT 2.295 1.600 2.710 1.760 ;
        RECT 2.550 1.600 2.965 1.760 ;
        RECT 2.805 1.600 3.220 1.760 ;
        RECT 3.315 0.760 3.475 1.340 ;
        RECT 3.315 1.180 3.475 1.760 ;
        RECT 3.060 1.600 3.475 1.760 ;
        RECT 3.315 1.600 3.730 1.760 ;
        RECT 3.570 1.600 3.985 1.760 ;
        RECT 3.825 1.600 4.240 1.760 ;
        RECT 4.080 1.600 4.495 1.760 ;
        RECT 3.315 0.000 3.475 0.920 ;
        RECT 2.245 1.600 2.505 1.760 ;
        RECT 3.265 1.180 3.525 1.340 ;
        RECT 3.265 1.600 3.525 1.760 ;
        RECT 4.285 1.600 4.545 1.760 ;
        RECT 2.375 1.600 2.630 1.760 ;
        RECT 2.630 1.600 2.885 1.760 ;
        RECT 2.885 1.600 3.140 1.760 ;
        RECT 3.140 1.600 3.395 1.760 ;
        RECT 3.265 1.260 3.525 1.680 ;
        RECT 3.395 1.600 3.650 1.760 ;
        RECT 3.650 1.600 3.905 1.760 ;
        RECT 3.905 1.600 4.160 1.760 ;
        RECT 4.160 1.600 4.415 1.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.765 1.180 1.180 1.340 ;
      RECT 1.020 1.180 1.435 1.340 ;
      RECT 1.275 1.180 1.690 1.340 ;
      RECT 1.530 1.180 1.945 1.340 ;
      RECT 1.785 1.180 2.200 1.340 ;
      RECT 2.040 1.180 2.455 1.340 ;
      RECT 2.295 1.180 2.710 1.340 ;
      RECT 2.550 1.180 2.965 1.340 ;
      RECT 3.825 1.180 4.240 1.340 ;
      RECT 4.080 1.180 4.495 1.340 ;
      RECT 4.335 1.180 4.750 1.340 ;
      RECT 4.590 1.180 5.005 1.340 ;
      RECT 4.845 1.180 5.260 1.340 ;
      RECT 5.100 1.180 5.515 1.340 ;
      RECT 5.355 1.180 5.770 1.340 ;
      RECT 5.610 1.180 6.025 1.340 ;
      RECT 0.715 1.180 0.975 1.340 ;
      RECT 2.755 1.180 3.015 1.340 ;
      RECT 3.775 1.180 4.035 1.340 ;
      RECT 5.815 1.180 6.075 1.340 ;
      RECT 0.845 1.180 1.100 1.340 ;
      RECT 1.100 1.180 1.355 1.340 ;
      RECT 1.355 1.180 1.610 1.340 ;
      RECT 1.610 1.180 1.865 1.340 ;
      RECT 1.865 1.180 2.120 1.340 ;
      RECT 2.120 1.180 2.375 1.340 ;
      RECT 2.375 1.180 2.630 1.340 ;
      RECT 2.630 1.180 2.885 1.340 ;
      RECT 3.905 1.180 4.160 1.340 ;
      RECT 4.160 1.180 4.415 1.340 ;
      RECT 4.415 1.180 4.670 1.340 ;
      RECT 4.670 1.180 4.925 1.340 ;
      RECT 4.925 1.180 5.180 1.340 ;
      RECT 5.180 1.180 5.435 1.340 ;
      RECT 5.435 1.180 5.690 1.340 ;
      RECT 5.690 1.180 5.945 1.340 ;
  END
END dcvsl_maj3_x1

END LIBRARY
