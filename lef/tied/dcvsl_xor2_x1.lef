VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcvsl_xor2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcvsl_xor2_x1 0 0 ;
  SIZE 3.840 BY 5.460 ;
  SYMMETRY X Y ;
  SITE icdr_tied_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.400 2.020 1.660 2.180 ;
        RECT 1.450 2.020 1.865 2.180 ;
        RECT 1.705 2.020 2.120 2.180 ;
        RECT 1.960 2.020 2.375 2.180 ;
        RECT 1.960 2.020 2.375 2.180 ;
        RECT 2.215 2.020 2.630 2.180 ;
        RECT 2.215 2.020 2.630 2.180 ;
        RECT 2.470 2.020 2.885 2.180 ;
        RECT 2.420 2.020 2.680 2.180 ;
        RECT 1.530 2.020 1.785 2.180 ;
        RECT 1.785 2.020 2.040 2.180 ;
        RECT 2.040 2.020 2.295 2.180 ;
        RECT 2.295 2.020 2.550 2.180 ;
        RECT 2.550 2.020 2.805 2.180 ;
        RECT 1.400 1.995 2.935 2.205 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.960 2.440 2.375 2.600 ;
        RECT 2.215 2.440 2.630 2.600 ;
        RECT 2.470 2.440 2.885 2.600 ;
        RECT 2.725 2.440 3.140 2.600 ;
        RECT 2.930 2.440 3.190 2.600 ;
        RECT 2.040 2.440 2.295 2.600 ;
        RECT 2.295 2.440 2.550 2.600 ;
        RECT 2.550 2.440 2.805 2.600 ;
        RECT 2.805 2.440 3.060 2.600 ;
        RECT 1.910 2.415 3.190 2.625 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 2.020 0.590 2.180 ;
        RECT 0.175 2.020 0.335 2.600 ;
        RECT 0.175 2.440 0.335 3.020 ;
        RECT 0.175 2.860 0.335 3.440 ;
        RECT 0.175 3.280 0.335 3.860 ;
        RECT 0.175 3.700 0.590 3.860 ;
        RECT 0.380 2.020 0.640 2.180 ;
        RECT 0.430 3.700 0.845 3.860 ;
        RECT 0.685 3.700 1.100 3.860 ;
        RECT 0.940 3.700 1.355 3.860 ;
        RECT 0.255 2.020 0.510 2.180 ;
        RECT 0.255 3.700 0.510 3.860 ;
        RECT 0.510 3.700 0.765 3.860 ;
        RECT 0.765 3.700 1.020 3.860 ;
        RECT 1.020 3.700 1.275 3.860 ;
        RECT 0.125 3.675 1.405 3.885 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 4.540 0.590 4.700 ;
        RECT 0.430 4.540 0.845 4.700 ;
        RECT 0.685 4.540 1.100 4.700 ;
        RECT 0.890 4.120 1.150 4.280 ;
        RECT 0.940 4.120 1.100 4.700 ;
        RECT 0.940 4.540 1.355 4.700 ;
        RECT 0.255 4.540 0.510 4.700 ;
        RECT 0.510 4.540 0.765 4.700 ;
        RECT 0.765 4.540 1.020 4.700 ;
        RECT 1.020 4.540 1.275 4.700 ;
        RECT 0.125 4.515 1.405 4.725 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.215 4.540 2.630 4.700 ;
        RECT 2.470 4.540 2.885 4.700 ;
        RECT 2.725 3.280 2.885 3.860 ;
        RECT 2.725 3.700 3.140 3.860 ;
        RECT 2.725 4.540 3.140 4.700 ;
        RECT 2.725 1.600 3.140 1.760 ;
        RECT 2.980 3.700 3.395 3.860 ;
        RECT 2.980 3.700 3.140 4.280 ;
        RECT 2.980 4.120 3.140 4.700 ;
        RECT 2.980 4.540 3.395 4.700 ;
        RECT 2.980 1.600 3.395 1.760 ;
        RECT 3.235 3.700 3.650 3.860 ;
        RECT 3.235 1.600 3.650 1.760 ;
        RECT 3.490 1.600 3.650 2.180 ;
        RECT 3.490 2.020 3.650 2.600 ;
        RECT 3.490 2.440 3.650 3.020 ;
        RECT 3.490 2.860 3.650 3.440 ;
        RECT 3.490 3.280 3.650 3.860 ;
        RECT 2.930 4.120 3.190 4.280 ;
        RECT 2.675 1.600 2.935 1.760 ;
        RECT 2.675 3.280 2.935 3.440 ;
        RECT 2.295 4.540 2.550 4.700 ;
        RECT 2.550 4.540 2.805 4.700 ;
        RECT 2.805 1.600 3.060 1.760 ;
        RECT 2.805 3.700 3.060 3.860 ;
        RECT 2.805 4.540 3.060 4.700 ;
        RECT 3.060 1.600 3.315 1.760 ;
        RECT 3.060 3.700 3.315 3.860 ;
        RECT 3.060 4.540 3.315 4.700 ;
        RECT 3.315 1.600 3.570 1.760 ;
        RECT 3.315 3.700 3.570 3.860 ;
        RECT 2.165 4.515 3.445 4.725 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.685 3.280 1.100 3.440 ;
        RECT 0.940 1.600 1.355 1.760 ;
        RECT 0.940 1.600 1.100 2.180 ;
        RECT 0.940 2.020 1.100 2.600 ;
        RECT 0.940 2.440 1.100 3.020 ;
        RECT 0.940 2.860 1.100 3.440 ;
        RECT 0.940 3.280 1.355 3.440 ;
        RECT 1.195 1.600 1.610 1.760 ;
        RECT 0.940 3.280 1.355 3.440 ;
        RECT 1.195 3.280 1.610 3.440 ;
        RECT 1.450 1.600 1.865 1.760 ;
        RECT 1.195 3.280 1.610 3.440 ;
        RECT 1.450 3.280 1.865 3.440 ;
        RECT 1.705 2.860 1.865 3.440 ;
        RECT 1.450 3.280 1.865 3.440 ;
        RECT 1.705 2.860 2.120 3.020 ;
        RECT 1.960 2.860 2.375 3.020 ;
        RECT 2.215 2.860 2.630 3.020 ;
        RECT 2.420 2.860 2.680 3.020 ;
        RECT 1.655 1.600 1.915 1.760 ;
        RECT 1.655 3.280 1.915 3.440 ;
        RECT 0.765 3.280 1.020 3.440 ;
        RECT 1.020 1.600 1.275 1.760 ;
        RECT 1.020 3.280 1.275 3.440 ;
        RECT 1.275 1.600 1.530 1.760 ;
        RECT 1.275 3.280 1.530 3.440 ;
        RECT 1.530 1.600 1.785 1.760 ;
        RECT 1.530 3.280 1.785 3.440 ;
        RECT 1.785 2.860 2.040 3.020 ;
        RECT 2.040 2.860 2.295 3.020 ;
        RECT 2.295 2.860 2.550 3.020 ;
        RECT 0.635 3.255 1.915 3.465 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 3.840 5.680 ;
        RECT 1.705 3.700 2.120 3.860 ;
        RECT 1.705 3.700 1.865 4.280 ;
        RECT 1.705 4.120 1.865 4.700 ;
        RECT 1.960 3.700 2.375 3.860 ;
        RECT 2.215 3.280 2.375 3.860 ;
        RECT 1.705 4.540 1.865 5.460 ;
        RECT 2.165 3.280 2.425 3.440 ;
        RECT 1.785 3.700 2.040 3.860 ;
        RECT 2.040 3.700 2.295 3.860 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.840 0.220 ;
        RECT 0.685 0.000 0.845 0.920 ;
        RECT 0.635 0.760 0.895 0.920 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 1.180 0.590 1.340 ;
      RECT 0.430 1.180 0.845 1.340 ;
      RECT 0.685 1.180 1.100 1.340 ;
      RECT 0.940 1.180 1.355 1.340 ;
      RECT 1.195 1.180 1.610 1.340 ;
      RECT 1.450 1.180 1.865 1.340 ;
      RECT 1.705 1.180 2.120 1.340 ;
      RECT 1.960 1.180 2.375 1.340 ;
      RECT 1.195 0.760 1.610 0.920 ;
      RECT 1.450 0.760 1.865 0.920 ;
      RECT 1.705 0.760 2.120 0.920 ;
      RECT 1.960 0.760 2.375 0.920 ;
      RECT 2.215 0.760 2.630 0.920 ;
      RECT 2.470 0.760 2.885 0.920 ;
      RECT 2.725 0.760 3.140 0.920 ;
      RECT 2.980 0.760 3.395 0.920 ;
      RECT 0.125 1.180 0.385 1.340 ;
      RECT 1.145 0.760 1.405 0.920 ;
      RECT 2.165 1.180 2.425 1.340 ;
      RECT 3.185 0.760 3.445 0.920 ;
      RECT 0.255 1.180 0.510 1.340 ;
      RECT 0.510 1.180 0.765 1.340 ;
      RECT 0.765 1.180 1.020 1.340 ;
      RECT 1.020 1.180 1.275 1.340 ;
      RECT 1.275 0.760 1.530 0.920 ;
      RECT 1.275 1.180 1.530 1.340 ;
      RECT 1.530 0.760 1.785 0.920 ;
      RECT 1.530 1.180 1.785 1.340 ;
      RECT 1.785 0.760 2.040 0.920 ;
      RECT 1.785 1.180 2.040 1.340 ;
      RECT 2.040 0.760 2.295 0.920 ;
      RECT 2.040 1.180 2.295 1.340 ;
      RECT 2.295 0.760 2.550 0.920 ;
      RECT 2.550 0.760 2.805 0.920 ;
      RECT 2.805 0.760 3.060 0.920 ;
      RECT 3.060 0.760 3.315 0.920 ;
  END
END dcvsl_xor2_x1

END LIBRARY
