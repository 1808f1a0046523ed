VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcvsl_buf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcvsl_buf_x2 0 0 ;
  SIZE 3.360 BY 5.880 ;
  SYMMETRY X Y ;
  SITE icdr_vbn_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.020 0.760 1.435 0.920 ;
        RECT 0.970 0.760 1.230 0.920 ;
        RECT 1.275 0.760 1.690 0.920 ;
        RECT 1.530 0.760 1.945 0.920 ;
        RECT 1.100 0.760 1.355 0.920 ;
        RECT 1.355 0.760 1.610 0.920 ;
        RECT 1.610 0.760 1.865 0.920 ;
        RECT 0.970 0.735 1.995 0.945 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.530 2.440 1.945 2.600 ;
        RECT 1.785 2.440 2.200 2.600 ;
        RECT 2.040 2.440 2.455 2.600 ;
        RECT 1.990 2.440 2.250 2.600 ;
        RECT 1.610 2.440 1.865 2.600 ;
        RECT 1.865 2.440 2.120 2.600 ;
        RECT 2.120 2.440 2.375 2.600 ;
        RECT 1.480 2.415 2.505 2.625 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.530 2.860 1.945 3.020 ;
        RECT 1.785 2.860 2.200 3.020 ;
        RECT 2.040 2.860 2.455 3.020 ;
        RECT 2.295 2.860 2.710 3.020 ;
        RECT 2.295 4.120 2.710 4.280 ;
        RECT 2.295 1.600 2.710 1.760 ;
        RECT 2.550 2.860 2.965 3.020 ;
        RECT 2.550 4.120 2.965 4.280 ;
        RECT 2.550 1.600 2.965 1.760 ;
        RECT 2.805 1.600 2.965 2.180 ;
        RECT 2.805 2.020 2.965 2.600 ;
        RECT 2.805 2.440 2.965 3.020 ;
        RECT 2.805 2.860 2.965 3.440 ;
        RECT 2.805 3.280 2.965 3.860 ;
        RECT 2.805 3.700 2.965 4.280 ;
        RECT 1.480 2.860 1.740 3.020 ;
        RECT 2.245 1.600 2.505 1.760 ;
        RECT 2.245 4.120 2.505 4.280 ;
        RECT 1.610 2.860 1.865 3.020 ;
        RECT 1.865 2.860 2.120 3.020 ;
        RECT 2.120 2.860 2.375 3.020 ;
        RECT 2.375 1.600 2.630 1.760 ;
        RECT 2.375 2.860 2.630 3.020 ;
        RECT 2.375 4.120 2.630 4.280 ;
        RECT 2.630 1.600 2.885 1.760 ;
        RECT 2.630 2.860 2.885 3.020 ;
        RECT 2.630 4.120 2.885 4.280 ;
        RECT 1.480 2.835 3.015 3.045 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.765 1.600 1.180 1.760 ;
        RECT 1.020 1.600 1.435 1.760 ;
        RECT 1.020 1.600 1.180 2.180 ;
        RECT 1.020 2.020 1.180 2.600 ;
        RECT 1.020 2.440 1.180 3.020 ;
        RECT 1.020 2.860 1.180 3.440 ;
        RECT 1.020 3.280 1.180 3.860 ;
        RECT 1.275 1.600 1.690 1.760 ;
        RECT 1.020 3.700 1.435 3.860 ;
        RECT 1.530 1.600 1.945 1.760 ;
        RECT 1.275 3.700 1.690 3.860 ;
        RECT 1.530 3.700 1.945 3.860 ;
        RECT 2.040 3.280 2.200 3.860 ;
        RECT 1.785 3.700 2.200 3.860 ;
        RECT 1.990 3.280 2.250 3.440 ;
        RECT 1.225 1.600 1.485 1.760 ;
        RECT 1.225 3.700 1.485 3.860 ;
        RECT 0.845 1.600 1.100 1.760 ;
        RECT 1.100 1.600 1.355 1.760 ;
        RECT 1.100 3.700 1.355 3.860 ;
        RECT 1.355 1.600 1.610 1.760 ;
        RECT 1.355 3.700 1.610 3.860 ;
        RECT 1.610 1.600 1.865 1.760 ;
        RECT 1.610 3.700 1.865 3.860 ;
        RECT 1.865 3.700 2.120 3.860 ;
        RECT 0.715 1.575 1.995 1.785 ;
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
        RECT 1.785 4.540 1.945 5.120 ;
        RECT 1.785 4.960 1.945 5.880 ;
        RECT 1.735 4.540 1.995 4.700 ;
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
        RECT 1.020 1.180 1.435 1.340 ;
        RECT 1.275 1.180 1.690 1.340 ;
        RECT 1.530 1.180 1.945 1.340 ;
        RECT 1.785 1.180 2.200 1.340 ;
        RECT 2.040 1.180 2.455 1.340 ;
        RECT 2.295 1.180 2.710 1.340 ;
        RECT 2.805 0.760 2.965 1.340 ;
        RECT 2.550 1.180 2.965 1.340 ;
        RECT 2.805 0.000 2.965 0.920 ;
        RECT 0.715 1.180 0.975 1.340 ;
        RECT 1.735 1.180 1.995 1.340 ;
        RECT 2.755 1.180 3.015 1.340 ;
        RECT 0.845 1.180 1.100 1.340 ;
        RECT 1.100 1.180 1.355 1.340 ;
        RECT 1.355 1.180 1.610 1.340 ;
        RECT 1.610 1.180 1.865 1.340 ;
        RECT 1.865 1.180 2.120 1.340 ;
        RECT 2.120 1.180 2.375 1.340 ;
        RECT 2.375 1.180 2.630 1.340 ;
        RECT 2.630 1.180 2.885 1.340 ;
    END
  END VSS
END dcvsl_buf_x2

END LIBRARY
