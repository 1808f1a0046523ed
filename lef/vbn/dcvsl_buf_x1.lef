VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcvsl_buf_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcvsl_buf_x1 0 0 ;
  SIZE 2.880 BY 5.880 ;
  SYMMETRY X Y ;
  SITE icdr_vbn_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.765 1.180 1.180 1.340 ;
        RECT 1.020 1.180 1.435 1.340 ;
        RECT 1.275 1.180 1.690 1.340 ;
        RECT 1.530 1.180 1.945 1.340 ;
        RECT 1.480 1.180 1.740 1.340 ;
        RECT 0.845 1.180 1.100 1.340 ;
        RECT 1.100 1.180 1.355 1.340 ;
        RECT 1.355 1.180 1.610 1.340 ;
        RECT 1.610 1.180 1.865 1.340 ;
        RECT 0.715 1.155 1.995 1.365 ;
    END
  END A
  PIN A_N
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
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.255 2.860 0.670 3.020 ;
        RECT 0.510 2.860 0.925 3.020 ;
        RECT 0.510 2.860 0.670 3.440 ;
        RECT 0.510 3.280 0.670 3.860 ;
        RECT 0.765 2.020 0.925 2.600 ;
        RECT 0.765 2.440 0.925 3.020 ;
        RECT 0.765 2.860 1.180 3.020 ;
        RECT 0.510 3.700 0.925 3.860 ;
        RECT 0.765 2.860 1.180 3.020 ;
        RECT 1.020 2.860 1.435 3.020 ;
        RECT 1.020 2.860 1.435 3.020 ;
        RECT 1.275 2.860 1.690 3.020 ;
        RECT 1.480 2.860 1.740 3.020 ;
        RECT 0.715 2.020 0.975 2.180 ;
        RECT 0.715 3.700 0.975 3.860 ;
        RECT 0.335 2.860 0.590 3.020 ;
        RECT 0.590 2.860 0.845 3.020 ;
        RECT 0.590 3.700 0.845 3.860 ;
        RECT 0.845 2.860 1.100 3.020 ;
        RECT 1.100 2.860 1.355 3.020 ;
        RECT 1.355 2.860 1.610 3.020 ;
        RECT 0.205 2.835 1.740 3.045 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.020 3.280 1.435 3.440 ;
        RECT 1.275 3.280 1.690 3.440 ;
        RECT 1.530 2.440 1.945 2.600 ;
        RECT 1.530 3.280 1.945 3.440 ;
        RECT 1.785 2.020 1.945 2.600 ;
        RECT 1.785 2.440 2.200 2.600 ;
        RECT 1.785 3.280 2.200 3.440 ;
        RECT 1.785 3.700 2.200 3.860 ;
        RECT 1.785 2.440 2.200 2.600 ;
        RECT 2.040 2.440 2.455 2.600 ;
        RECT 2.040 2.440 2.200 3.020 ;
        RECT 2.040 2.860 2.200 3.440 ;
        RECT 2.040 3.280 2.200 3.860 ;
        RECT 0.970 3.280 1.230 3.440 ;
        RECT 1.735 2.020 1.995 2.180 ;
        RECT 1.735 3.700 1.995 3.860 ;
        RECT 1.100 3.280 1.355 3.440 ;
        RECT 1.355 3.280 1.610 3.440 ;
        RECT 1.610 2.440 1.865 2.600 ;
        RECT 1.610 3.280 1.865 3.440 ;
        RECT 1.865 2.440 2.120 2.600 ;
        RECT 1.865 3.280 2.120 3.440 ;
        RECT 1.865 3.360 2.120 3.780 ;
        RECT 1.865 3.700 2.120 3.860 ;
        RECT 2.120 2.440 2.375 2.600 ;
        RECT 1.480 2.415 2.505 2.625 ;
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
        RECT 0.000 5.660 2.880 6.100 ;
        RECT 1.275 3.700 1.435 4.280 ;
        RECT 1.275 4.120 1.690 4.280 ;
        RECT 1.530 4.120 1.945 4.280 ;
        RECT 1.785 4.120 1.945 4.700 ;
        RECT 1.785 4.540 1.945 5.120 ;
        RECT 1.785 4.960 1.945 5.880 ;
        RECT 1.225 3.700 1.485 3.860 ;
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
        RECT 0.000 -0.220 2.880 0.220 ;
        RECT 1.275 1.600 1.435 2.180 ;
        RECT 1.275 1.600 1.690 1.760 ;
        RECT 1.530 1.600 1.945 1.760 ;
        RECT 1.785 1.600 2.200 1.760 ;
        RECT 2.295 0.760 2.455 1.340 ;
        RECT 2.295 1.180 2.455 1.760 ;
        RECT 2.040 1.600 2.455 1.760 ;
        RECT 2.295 0.000 2.455 0.920 ;
        RECT 1.225 2.020 1.485 2.180 ;
        RECT 1.355 1.600 1.610 1.760 ;
        RECT 1.610 1.600 1.865 1.760 ;
        RECT 1.865 1.600 2.120 1.760 ;
        RECT 2.120 1.600 2.375 1.760 ;
    END
  END VSS
END dcvsl_buf_x1

END LIBRARY
