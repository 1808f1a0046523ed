VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcvsl_maj3_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcvsl_maj3_x1 0 0 ;
  SIZE 5.760 BY 5.460 ;
  SYMMETRY X Y ;
  SITE icdr_tied_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.910 2.440 2.170 2.600 ;
        RECT 1.960 2.440 2.120 3.020 ;
        RECT 1.960 2.860 2.375 3.020 ;
        RECT 2.215 2.860 2.630 3.020 ;
        RECT 2.470 2.860 2.885 3.020 ;
        RECT 2.040 2.860 2.295 3.020 ;
        RECT 2.295 2.860 2.550 3.020 ;
        RECT 2.550 2.860 2.805 3.020 ;
        RECT 1.910 2.835 2.935 3.045 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.215 1.600 2.630 1.760 ;
        RECT 2.470 1.600 2.885 1.760 ;
        RECT 2.725 1.600 3.140 1.760 ;
        RECT 2.980 1.600 3.140 2.180 ;
        RECT 2.980 1.600 3.395 1.760 ;
        RECT 2.930 2.020 3.190 2.180 ;
        RECT 2.295 1.600 2.550 1.760 ;
        RECT 2.550 1.600 2.805 1.760 ;
        RECT 2.805 1.600 3.060 1.760 ;
        RECT 3.060 1.600 3.315 1.760 ;
        RECT 2.165 1.575 3.445 1.785 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.450 2.020 1.865 2.180 ;
        RECT 1.400 2.020 1.660 2.180 ;
        RECT 1.450 2.020 1.865 2.180 ;
        RECT 1.705 2.020 2.120 2.180 ;
        RECT 1.705 2.020 2.120 2.180 ;
        RECT 1.960 2.020 2.375 2.180 ;
        RECT 1.960 2.020 2.375 2.180 ;
        RECT 2.215 2.020 2.630 2.180 ;
        RECT 2.420 2.020 2.680 2.180 ;
        RECT 1.530 2.020 1.785 2.180 ;
        RECT 1.785 2.020 2.040 2.180 ;
        RECT 2.040 2.020 2.295 2.180 ;
        RECT 2.295 2.020 2.550 2.180 ;
        RECT 1.400 1.995 2.680 2.205 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.745 2.860 4.160 3.020 ;
        RECT 3.950 2.020 4.210 2.180 ;
        RECT 4.000 2.020 4.160 2.600 ;
        RECT 4.000 2.440 4.160 3.020 ;
        RECT 4.000 2.860 4.415 3.020 ;
        RECT 4.255 2.860 4.670 3.020 ;
        RECT 3.825 2.860 4.080 3.020 ;
        RECT 4.080 2.860 4.335 3.020 ;
        RECT 4.335 2.860 4.590 3.020 ;
        RECT 3.695 2.835 4.720 3.045 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 2.020 0.590 2.180 ;
        RECT 0.175 2.020 0.335 2.600 ;
        RECT 0.175 2.440 0.335 3.020 ;
        RECT 0.175 2.860 0.335 3.440 ;
        RECT 0.175 3.280 0.335 3.860 ;
        RECT 0.380 2.020 0.640 2.180 ;
        RECT 0.175 3.700 0.590 3.860 ;
        RECT 0.430 4.540 0.845 4.700 ;
        RECT 0.430 3.700 0.845 3.860 ;
        RECT 0.685 3.700 0.845 4.280 ;
        RECT 0.685 4.120 0.845 4.700 ;
        RECT 0.685 4.540 1.100 4.700 ;
        RECT 0.940 4.540 1.355 4.700 ;
        RECT 0.255 2.020 0.510 2.180 ;
        RECT 0.255 3.700 0.510 3.860 ;
        RECT 0.510 3.700 0.765 3.860 ;
        RECT 0.510 4.540 0.765 4.700 ;
        RECT 0.765 4.540 1.020 4.700 ;
        RECT 1.020 4.540 1.275 4.700 ;
        RECT 0.380 4.515 1.405 4.725 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.000 4.120 4.415 4.280 ;
        RECT 4.255 4.120 4.670 4.280 ;
        RECT 4.510 4.120 4.925 4.280 ;
        RECT 4.765 4.120 5.180 4.280 ;
        RECT 4.970 4.120 5.230 4.280 ;
        RECT 4.080 4.120 4.335 4.280 ;
        RECT 4.335 4.120 4.590 4.280 ;
        RECT 4.590 4.120 4.845 4.280 ;
        RECT 4.845 4.120 5.100 4.280 ;
        RECT 3.950 4.095 5.230 4.305 ;
    END
  END C_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.705 3.280 2.120 3.440 ;
        RECT 1.960 3.280 2.375 3.440 ;
        RECT 2.215 3.280 2.630 3.440 ;
        RECT 2.470 3.280 2.885 3.440 ;
        RECT 2.470 3.280 2.630 3.860 ;
        RECT 2.470 3.700 2.630 4.280 ;
        RECT 2.725 3.280 3.140 3.440 ;
        RECT 2.980 3.280 3.395 3.440 ;
        RECT 3.235 3.280 3.650 3.440 ;
        RECT 3.490 3.280 3.905 3.440 ;
        RECT 3.745 3.280 4.160 3.440 ;
        RECT 4.000 3.280 4.160 3.860 ;
        RECT 4.000 3.700 4.415 3.860 ;
        RECT 4.255 3.700 4.670 3.860 ;
        RECT 4.510 3.700 4.925 3.860 ;
        RECT 4.765 3.700 5.180 3.860 ;
        RECT 4.765 1.600 5.180 1.760 ;
        RECT 5.020 3.700 5.435 3.860 ;
        RECT 5.020 1.600 5.435 1.760 ;
        RECT 5.275 1.600 5.435 2.180 ;
        RECT 5.275 2.020 5.435 2.600 ;
        RECT 5.275 2.440 5.435 3.020 ;
        RECT 5.275 2.860 5.435 3.440 ;
        RECT 5.275 3.280 5.435 3.860 ;
        RECT 2.420 4.120 2.680 4.280 ;
        RECT 1.655 3.280 1.915 3.440 ;
        RECT 4.715 1.600 4.975 1.760 ;
        RECT 1.785 3.280 2.040 3.440 ;
        RECT 2.040 3.280 2.295 3.440 ;
        RECT 2.295 3.280 2.550 3.440 ;
        RECT 2.550 3.280 2.805 3.440 ;
        RECT 2.805 3.280 3.060 3.440 ;
        RECT 3.060 3.280 3.315 3.440 ;
        RECT 3.315 3.280 3.570 3.440 ;
        RECT 3.570 3.280 3.825 3.440 ;
        RECT 3.825 3.280 4.080 3.440 ;
        RECT 4.080 3.700 4.335 3.860 ;
        RECT 4.335 3.700 4.590 3.860 ;
        RECT 4.590 3.700 4.845 3.860 ;
        RECT 4.845 1.600 5.100 1.760 ;
        RECT 4.845 3.700 5.100 3.860 ;
        RECT 5.100 1.600 5.355 1.760 ;
        RECT 5.100 3.700 5.355 3.860 ;
        RECT 1.655 3.255 4.210 3.465 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 1.600 0.590 1.760 ;
        RECT 0.430 1.600 0.845 1.760 ;
        RECT 0.685 1.600 1.100 1.760 ;
        RECT 0.685 2.440 1.100 2.600 ;
        RECT 0.685 2.440 0.845 3.020 ;
        RECT 0.685 2.860 0.845 3.440 ;
        RECT 0.685 1.600 1.100 1.760 ;
        RECT 0.940 1.600 1.355 1.760 ;
        RECT 0.940 1.600 1.100 2.180 ;
        RECT 0.940 2.020 1.100 2.600 ;
        RECT 0.685 2.860 1.100 3.020 ;
        RECT 0.940 2.860 1.355 3.020 ;
        RECT 1.195 2.860 1.610 3.020 ;
        RECT 1.400 2.860 1.660 3.020 ;
        RECT 0.635 1.600 0.895 1.760 ;
        RECT 0.635 3.280 0.895 3.440 ;
        RECT 0.255 1.600 0.510 1.760 ;
        RECT 0.510 1.600 0.765 1.760 ;
        RECT 0.765 1.600 1.020 1.760 ;
        RECT 0.765 2.440 1.020 2.600 ;
        RECT 0.765 2.520 1.020 2.940 ;
        RECT 0.765 2.860 1.020 3.020 ;
        RECT 1.020 1.600 1.275 1.760 ;
        RECT 1.020 2.860 1.275 3.020 ;
        RECT 1.275 2.860 1.530 3.020 ;
        RECT 0.125 1.575 1.405 1.785 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 5.760 5.680 ;
        RECT 1.195 3.280 1.355 3.860 ;
        RECT 1.195 3.700 1.355 4.280 ;
        RECT 1.195 4.120 1.610 4.280 ;
        RECT 1.450 4.120 1.865 4.280 ;
        RECT 1.705 4.120 1.865 4.700 ;
        RECT 1.705 4.540 1.865 5.460 ;
        RECT 1.145 3.280 1.405 3.440 ;
        RECT 1.275 4.120 1.530 4.280 ;
        RECT 1.530 4.120 1.785 4.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 5.760 0.220 ;
        RECT 2.725 0.000 2.885 0.920 ;
        RECT 3.745 0.000 3.905 0.920 ;
        RECT 1.705 0.000 1.865 0.920 ;
        RECT 1.655 0.760 1.915 0.920 ;
        RECT 2.675 0.760 2.935 0.920 ;
        RECT 3.695 0.760 3.955 0.920 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.760 0.590 0.920 ;
      RECT 0.430 0.760 0.845 0.920 ;
      RECT 0.685 0.760 0.845 1.340 ;
      RECT 0.685 1.180 1.100 1.340 ;
      RECT 0.940 1.180 1.355 1.340 ;
      RECT 1.195 1.180 1.610 1.340 ;
      RECT 1.450 1.180 1.865 1.340 ;
      RECT 1.705 1.180 2.120 1.340 ;
      RECT 1.960 1.180 2.375 1.340 ;
      RECT 3.235 1.180 3.650 1.340 ;
      RECT 3.490 1.180 3.905 1.340 ;
      RECT 3.745 1.180 4.160 1.340 ;
      RECT 4.255 0.760 4.415 1.340 ;
      RECT 4.000 1.180 4.415 1.340 ;
      RECT 4.255 0.760 4.670 0.920 ;
      RECT 4.510 0.760 4.925 0.920 ;
      RECT 4.765 0.760 5.180 0.920 ;
      RECT 5.020 0.760 5.435 0.920 ;
      RECT 0.125 0.760 0.385 0.920 ;
      RECT 2.165 1.180 2.425 1.340 ;
      RECT 3.185 1.180 3.445 1.340 ;
      RECT 5.225 0.760 5.485 0.920 ;
      RECT 0.255 0.760 0.510 0.920 ;
      RECT 0.510 0.760 0.765 0.920 ;
      RECT 0.765 1.180 1.020 1.340 ;
      RECT 1.020 1.180 1.275 1.340 ;
      RECT 1.275 1.180 1.530 1.340 ;
      RECT 1.530 1.180 1.785 1.340 ;
      RECT 1.785 1.180 2.040 1.340 ;
      RECT 2.040 1.180 2.295 1.340 ;
      RECT 3.315 1.180 3.570 1.340 ;
      RECT 3.570 1.180 3.825 1.340 ;
      RECT 3.825 1.180 4.080 1.340 ;
      RECT 4.080 1.180 4.335 1.340 ;
      RECT 4.335 0.760 4.590 0.920 ;
      RECT 4.590 0.760 4.845 0.920 ;
      RECT 4.845 0.760 5.100 0.920 ;
      RECT 5.100 0.760 5.355 0.920 ;
  END
END dcvsl_maj3_x1

END LIBRARY
