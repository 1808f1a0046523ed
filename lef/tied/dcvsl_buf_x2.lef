VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcvsl_buf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcvsl_buf_x2 0 0 ;
  SIZE 2.880 BY 5.460 ;
  SYMMETRY X Y ;
  SITE icdr_tied_site ;
  PIN A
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
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.450 3.280 1.865 3.440 ;
        RECT 1.705 3.280 2.120 3.440 ;
        RECT 1.910 2.860 2.170 3.020 ;
        RECT 1.960 2.860 2.120 3.440 ;
        RECT 1.960 3.280 2.375 3.440 ;
        RECT 1.530 3.280 1.785 3.440 ;
        RECT 1.785 3.280 2.040 3.440 ;
        RECT 2.040 3.280 2.295 3.440 ;
        RECT 1.400 3.255 2.425 3.465 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.940 4.540 1.355 4.700 ;
        RECT 1.195 4.540 1.610 4.700 ;
        RECT 1.450 4.540 1.865 4.700 ;
        RECT 1.705 4.120 2.120 4.280 ;
        RECT 1.705 4.120 1.865 4.700 ;
        RECT 1.705 4.540 2.120 4.700 ;
        RECT 1.705 1.600 2.120 1.760 ;
        RECT 1.960 4.120 2.375 4.280 ;
        RECT 1.960 4.540 2.375 4.700 ;
        RECT 1.960 1.600 2.375 1.760 ;
        RECT 2.215 1.600 2.375 2.180 ;
        RECT 2.215 2.020 2.375 2.600 ;
        RECT 2.215 4.120 2.630 4.280 ;
        RECT 2.215 2.440 2.630 2.600 ;
        RECT 2.470 2.440 2.630 3.020 ;
        RECT 2.420 3.700 2.680 3.860 ;
        RECT 2.470 3.700 2.630 4.280 ;
        RECT 0.890 4.540 1.150 4.700 ;
        RECT 2.420 2.860 2.680 3.020 ;
        RECT 1.655 1.600 1.915 1.760 ;
        RECT 1.655 4.120 1.915 4.280 ;
        RECT 1.020 4.540 1.275 4.700 ;
        RECT 1.275 4.540 1.530 4.700 ;
        RECT 1.530 4.540 1.785 4.700 ;
        RECT 1.785 1.600 2.040 1.760 ;
        RECT 1.785 4.120 2.040 4.280 ;
        RECT 1.785 4.200 2.040 4.620 ;
        RECT 1.785 4.540 2.040 4.700 ;
        RECT 2.040 1.600 2.295 1.760 ;
        RECT 2.040 4.120 2.295 4.280 ;
        RECT 2.040 4.200 2.295 4.620 ;
        RECT 2.040 4.540 2.295 4.700 ;
        RECT 2.295 2.440 2.550 2.600 ;
        RECT 2.295 4.120 2.550 4.280 ;
        RECT 0.890 4.515 2.425 4.725 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.685 2.440 1.100 2.600 ;
        RECT 0.685 2.440 0.845 3.020 ;
        RECT 0.685 2.860 0.845 3.440 ;
        RECT 0.685 1.600 1.100 1.760 ;
        RECT 0.940 1.600 1.100 2.180 ;
        RECT 0.940 2.020 1.355 2.180 ;
        RECT 0.940 2.020 1.100 2.600 ;
        RECT 0.940 2.020 1.355 2.180 ;
        RECT 1.195 2.020 1.610 2.180 ;
        RECT 1.195 2.020 1.610 2.180 ;
        RECT 1.450 2.020 1.865 2.180 ;
        RECT 1.450 2.020 1.610 2.600 ;
        RECT 1.450 2.440 1.610 3.020 ;
        RECT 1.400 2.860 1.660 3.020 ;
        RECT 0.635 1.600 0.895 1.760 ;
        RECT 0.635 3.280 0.895 3.440 ;
        RECT 0.765 1.600 1.020 1.760 ;
        RECT 0.765 2.440 1.020 2.600 ;
        RECT 1.020 2.020 1.275 2.180 ;
        RECT 1.275 2.020 1.530 2.180 ;
        RECT 1.530 2.020 1.785 2.180 ;
        RECT 0.890 1.995 1.915 2.205 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 2.880 5.680 ;
        RECT 0.430 4.120 0.845 4.280 ;
        RECT 0.430 4.120 0.590 4.700 ;
        RECT 0.685 4.120 1.100 4.280 ;
        RECT 0.940 4.120 1.355 4.280 ;
        RECT 0.430 4.540 0.590 5.460 ;
        RECT 1.145 4.120 1.405 4.280 ;
        RECT 0.510 4.120 0.765 4.280 ;
        RECT 0.765 4.120 1.020 4.280 ;
        RECT 1.020 4.120 1.275 4.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.880 0.220 ;
        RECT 1.195 0.000 1.355 0.920 ;
        RECT 2.215 0.000 2.375 0.920 ;
        RECT 0.175 0.000 0.335 0.920 ;
        RECT 0.125 0.760 0.385 0.920 ;
        RECT 1.145 0.760 1.405 0.920 ;
        RECT 2.165 0.760 2.425 0.920 ;
    END
  END VSS
END dcvsl_buf_x2

END LIBRARY
