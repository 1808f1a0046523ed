VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcvsl_buf_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcvsl_buf_x1 0 0 ;
  SIZE 2.400 BY 5.460 ;
  SYMMETRY X Y ;
  SITE icdr_tied_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.430 1.180 0.845 1.340 ;
        RECT 0.685 1.180 0.845 1.760 ;
        RECT 0.685 1.180 1.100 1.340 ;
        RECT 0.685 1.600 0.845 2.180 ;
        RECT 0.685 2.020 1.100 2.180 ;
        RECT 0.940 1.180 1.355 1.340 ;
        RECT 0.890 2.020 1.150 2.180 ;
        RECT 0.510 1.180 0.765 1.340 ;
        RECT 0.765 1.180 1.020 1.340 ;
        RECT 0.765 2.020 1.020 2.180 ;
        RECT 1.020 1.180 1.275 1.340 ;
        RECT 0.380 1.155 1.405 1.365 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.940 2.440 1.355 2.600 ;
        RECT 1.195 2.440 1.610 2.600 ;
        RECT 1.450 2.440 1.865 2.600 ;
        RECT 1.400 2.440 1.660 2.600 ;
        RECT 1.020 2.440 1.275 2.600 ;
        RECT 1.275 2.440 1.530 2.600 ;
        RECT 1.530 2.440 1.785 2.600 ;
        RECT 0.890 2.415 1.915 2.625 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 1.600 0.335 2.180 ;
        RECT 0.175 2.020 0.335 2.600 ;
        RECT 0.175 2.440 0.335 3.020 ;
        RECT 0.175 2.860 0.335 3.440 ;
        RECT 0.175 3.280 0.335 3.860 ;
        RECT 0.175 3.700 0.335 4.280 ;
        RECT 0.175 4.120 0.335 4.700 ;
        RECT 0.175 4.540 0.590 4.700 ;
        RECT 0.175 3.280 0.590 3.440 ;
        RECT 0.175 4.540 0.590 4.700 ;
        RECT 0.430 4.540 0.845 4.700 ;
        RECT 0.430 4.540 0.845 4.700 ;
        RECT 0.685 4.540 1.100 4.700 ;
        RECT 0.685 4.540 1.100 4.700 ;
        RECT 0.940 4.540 1.355 4.700 ;
        RECT 0.940 4.540 1.355 4.700 ;
        RECT 1.450 4.120 1.610 4.700 ;
        RECT 1.195 4.540 1.610 4.700 ;
        RECT 1.400 4.120 1.660 4.280 ;
        RECT 0.125 1.600 0.385 1.760 ;
        RECT 0.380 3.280 0.640 3.440 ;
        RECT 0.255 3.280 0.510 3.440 ;
        RECT 0.255 4.540 0.510 4.700 ;
        RECT 0.510 4.540 0.765 4.700 ;
        RECT 0.765 4.540 1.020 4.700 ;
        RECT 1.020 4.540 1.275 4.700 ;
        RECT 1.275 4.540 1.530 4.700 ;
        RECT 0.125 4.515 1.660 4.725 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.940 2.860 1.355 3.020 ;
        RECT 1.195 2.860 1.610 3.020 ;
        RECT 1.195 0.760 1.610 0.920 ;
        RECT 1.450 2.860 1.865 3.020 ;
        RECT 1.450 2.860 1.610 3.440 ;
        RECT 1.450 0.760 1.865 0.920 ;
        RECT 1.705 0.760 1.865 1.340 ;
        RECT 1.705 1.180 1.865 1.760 ;
        RECT 1.705 2.860 2.120 3.020 ;
        RECT 1.705 1.600 2.120 1.760 ;
        RECT 1.960 1.600 2.120 2.180 ;
        RECT 1.910 2.860 2.170 3.020 ;
        RECT 1.910 2.020 2.170 2.180 ;
        RECT 1.145 0.760 1.405 0.920 ;
        RECT 1.400 3.280 1.660 3.440 ;
        RECT 1.020 2.860 1.275 3.020 ;
        RECT 1.275 0.760 1.530 0.920 ;
        RECT 1.275 2.860 1.530 3.020 ;
        RECT 1.530 0.760 1.785 0.920 ;
        RECT 1.530 2.860 1.785 3.020 ;
        RECT 1.785 1.600 2.040 1.760 ;
        RECT 1.785 2.860 2.040 3.020 ;
        RECT 0.890 2.835 2.170 3.045 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 2.400 5.680 ;
        RECT 0.940 3.280 1.100 3.860 ;
        RECT 0.940 3.700 1.355 3.860 ;
        RECT 1.195 3.700 1.610 3.860 ;
        RECT 1.450 3.700 1.865 3.860 ;
        RECT 1.705 3.700 2.120 3.860 ;
        RECT 1.960 3.700 2.120 4.280 ;
        RECT 1.960 4.120 2.120 4.700 ;
        RECT 1.960 4.540 2.120 5.460 ;
        RECT 0.890 3.280 1.150 3.440 ;
        RECT 1.020 3.700 1.275 3.860 ;
        RECT 1.275 3.700 1.530 3.860 ;
        RECT 1.530 3.700 1.785 3.860 ;
        RECT 1.785 3.700 2.040 3.860 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
        RECT 0.685 0.000 0.845 0.920 ;
        RECT 0.635 0.760 0.895 0.920 ;
    END
  END VSS
END dcvsl_buf_x1

END LIBRARY
