VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcvsl_and2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcvsl_and2_x1 0 0 ;
  SIZE 3.360 BY 5.460 ;
  SYMMETRY X Y ;
  SITE icdr_tied_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.705 0.760 2.120 0.920 ;
        RECT 1.960 0.760 2.375 0.920 ;
        RECT 2.215 0.760 2.630 0.920 ;
        RECT 2.470 0.760 2.885 0.920 ;
        RECT 2.725 0.760 3.140 0.920 ;
        RECT 2.930 0.760 3.190 0.920 ;
        RECT 1.785 0.760 2.040 0.920 ;
        RECT 2.040 0.760 2.295 0.920 ;
        RECT 2.295 0.760 2.550 0.920 ;
        RECT 2.550 0.760 2.805 0.920 ;
        RECT 2.805 0.760 3.060 0.920 ;
        RECT 1.655 0.735 3.190 0.945 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.960 4.540 2.375 4.700 ;
        RECT 2.215 4.540 2.630 4.700 ;
        RECT 2.470 4.540 2.885 4.700 ;
        RECT 2.725 4.540 3.140 4.700 ;
        RECT 2.930 4.540 3.190 4.700 ;
        RECT 2.040 4.540 2.295 4.700 ;
        RECT 2.295 4.540 2.550 4.700 ;
        RECT 2.550 4.540 2.805 4.700 ;
        RECT 2.805 4.540 3.060 4.700 ;
        RECT 1.910 4.515 3.190 4.725 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.450 1.180 1.610 1.760 ;
        RECT 1.450 1.180 1.865 1.340 ;
        RECT 1.450 1.600 1.610 2.180 ;
        RECT 1.400 2.020 1.660 2.180 ;
        RECT 1.705 1.180 2.120 1.340 ;
        RECT 1.960 1.180 2.375 1.340 ;
        RECT 1.530 1.180 1.785 1.340 ;
        RECT 1.785 1.180 2.040 1.340 ;
        RECT 2.040 1.180 2.295 1.340 ;
        RECT 1.400 1.155 2.425 1.365 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.890 2.020 1.150 2.180 ;
        RECT 0.940 2.020 1.100 2.600 ;
        RECT 0.940 2.440 1.355 2.600 ;
        RECT 1.195 2.440 1.610 2.600 ;
        RECT 1.450 2.440 1.865 2.600 ;
        RECT 1.020 2.440 1.275 2.600 ;
        RECT 1.275 2.440 1.530 2.600 ;
        RECT 1.530 2.440 1.785 2.600 ;
        RECT 0.890 2.415 1.915 2.625 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 1.600 0.590 1.760 ;
        RECT 0.175 1.600 0.335 2.180 ;
        RECT 0.175 2.020 0.335 2.600 ;
        RECT 0.175 2.440 0.335 3.020 ;
        RECT 0.175 2.860 0.335 3.440 ;
        RECT 0.430 1.600 0.845 1.760 ;
        RECT 0.175 3.280 0.590 3.440 ;
        RECT 0.685 2.860 0.845 3.440 ;
        RECT 0.430 3.280 0.845 3.440 ;
        RECT 0.685 2.860 1.100 3.020 ;
        RECT 0.940 2.860 1.355 3.020 ;
        RECT 1.195 2.860 1.610 3.020 ;
        RECT 1.960 4.120 2.375 4.280 ;
        RECT 1.910 4.120 2.170 4.280 ;
        RECT 2.215 4.120 2.630 4.280 ;
        RECT 2.470 4.120 2.885 4.280 ;
        RECT 1.400 2.860 1.660 3.020 ;
        RECT 0.635 1.600 0.895 1.760 ;
        RECT 0.635 3.280 0.895 3.440 ;
        RECT 0.255 1.600 0.510 1.760 ;
        RECT 0.255 3.280 0.510 3.440 ;
        RECT 0.510 1.600 0.765 1.760 ;
        RECT 0.510 3.280 0.765 3.440 ;
        RECT 0.765 2.860 1.020 3.020 ;
        RECT 1.020 2.860 1.275 3.020 ;
        RECT 1.275 2.860 1.530 3.020 ;
        RECT 2.040 4.120 2.295 4.280 ;
        RECT 2.295 4.120 2.550 4.280 ;
        RECT 2.550 4.120 2.805 4.280 ;
        RECT 1.910 4.095 2.935 4.305 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.705 3.280 2.120 3.440 ;
        RECT 1.705 3.700 2.120 3.860 ;
        RECT 1.960 2.860 2.375 3.020 ;
        RECT 1.960 2.860 2.120 3.440 ;
        RECT 1.960 3.280 2.120 3.860 ;
        RECT 1.960 3.700 2.375 3.860 ;
        RECT 2.215 1.600 2.375 2.180 ;
        RECT 2.215 2.020 2.375 2.600 ;
        RECT 2.215 2.440 2.375 3.020 ;
        RECT 1.960 3.700 2.375 3.860 ;
        RECT 2.215 3.700 2.630 3.860 ;
        RECT 2.215 3.700 2.630 3.860 ;
        RECT 2.470 3.700 2.885 3.860 ;
        RECT 2.420 3.700 2.680 3.860 ;
        RECT 1.655 3.280 1.915 3.440 ;
        RECT 2.165 1.600 2.425 1.760 ;
        RECT 1.785 3.280 2.040 3.440 ;
        RECT 1.785 3.360 2.040 3.780 ;
        RECT 1.785 3.700 2.040 3.860 ;
        RECT 2.040 2.860 2.295 3.020 ;
        RECT 2.040 3.700 2.295 3.860 ;
        RECT 2.295 3.700 2.550 3.860 ;
        RECT 2.550 3.700 2.805 3.860 ;
        RECT 1.655 3.675 2.935 3.885 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 3.360 5.680 ;
        RECT 0.940 3.700 1.355 3.860 ;
        RECT 0.940 3.700 1.100 4.280 ;
        RECT 0.940 4.120 1.100 4.700 ;
        RECT 1.195 3.280 1.355 3.860 ;
        RECT 0.940 4.540 1.100 5.460 ;
        RECT 1.145 3.280 1.405 3.440 ;
        RECT 1.020 3.700 1.275 3.860 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.360 0.220 ;
        RECT 1.195 0.000 1.355 0.920 ;
        RECT 0.175 0.000 0.335 0.920 ;
        RECT 0.125 0.760 0.385 0.920 ;
        RECT 1.145 0.760 1.405 0.920 ;
    END
  END VSS
END dcvsl_and2_x1

END LIBRARY
