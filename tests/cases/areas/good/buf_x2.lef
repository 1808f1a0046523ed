VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO buf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN buf_x2 0 0 ;
  SIZE 3.360 BY 5.880 ;
  SYMMETRY X Y ;
  SITE icdr_vbn_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.785 1.180 2.200 1.340 ;
        RECT 2.040 1.180 2.455 1.340 ;
        RECT 2.295 1.180 2.710 1.340 ;
        RECT 2.550 1.180 2.965 1.340 ;
        RECT 2.500 1.180 2.760 1.340 ;
        RECT 1.865 1.180 2.120 1.340 ;
        RECT 2.120 1.180 2.375 1.340 ;
        RECT 2.375 1.180 2.630 1.340 ;
        RECT 2.630 1.180 2.885 1.340 ;
        RECT 1.735 1.155 3.015 1.365 ;
    END
  END A
  PIN Y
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
        RECT 1.225 2.020 1.485 2.180 ;
        RECT 1.225 3.700 1.485 3.860 ;
        RECT 0.335 2.020 0.590 2.180 ;
        RECT 0.590 2.020 0.845 2.180 ;
        RECT 0.845 2.020 1.100 2.180 ;
        RECT 1.100 2.020 1.355 2.180 ;
        RECT 0.205 1.995 1.485 2.205 ;
    END
  END Y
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
        RECT 0.765 4.120 0.925 4.700 ;
        RECT 0.765 4.540 0.925 5.120 ;
        RECT 0.765 4.120 1.180 4.280 ;
        RECT 1.020 4.120 1.435 4.280 ;
        RECT 1.275 4.120 1.690 4.280 ;
        RECT 1.530 4.120 1.945 4.280 ;
        RECT 1.785 4.120 2.200 4.280 ;
        RECT 2.040 4.120 2.455 4.280 ;
        RECT 0.765 4.960 0.925 5.880 ;
        RECT 0.715 4.120 0.975 4.280 ;
        RECT 0.715 4.540 0.975 4.700 ;
        RECT 1.735 4.120 1.995 4.280 ;
        RECT 2.245 4.120 2.505 4.280 ;
        RECT 0.845 4.120 1.100 4.280 ;
        RECT 0.715 4.200 0.975 4.620 ;
        RECT 1.100 4.120 1.355 4.280 ;
        RECT 1.355 4.120 1.610 4.280 ;
        RECT 1.610 4.120 1.865 4.280 ;
        RECT 1.865 4.120 2.120 4.280 ;
        RECT 2.120 4.120 2.375 4.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.360 0.220 ;
        RECT 0.765 0.760 0.925 1.340 ;
        RECT 0.765 1.180 0.925 1.760 ;
        RECT 0.765 1.600 1.180 1.760 ;
        RECT 1.020 1.600 1.435 1.760 ;
        RECT 1.275 1.600 1.690 1.760 ;
        RECT 1.530 1.600 1.945 1.760 ;
        RECT 1.785 1.600 1.945 2.180 ;
        RECT 1.785 2.020 2.200 2.180 ;
        RECT 2.040 2.020 2.455 2.180 ;
        RECT 0.765 0.000 0.925 0.920 ;
        RECT 0.715 1.600 0.975 1.760 ;
        RECT 1.735 1.600 1.995 1.760 ;
        RECT 1.735 2.020 1.995 2.180 ;
        RECT 2.245 2.020 2.505 2.180 ;
        RECT 0.845 1.600 1.100 1.760 ;
        RECT 1.100 1.600 1.355 1.760 ;
        RECT 1.355 1.600 1.610 1.760 ;
        RECT 1.610 1.600 1.865 1.760 ;
        RECT 1.735 1.680 1.995 2.100 ;
        RECT 1.865 2.020 2.120 2.180 ;
        RECT 2.120 2.020 2.375 2.180 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.990 2.440 2.250 2.600 ;
      RECT 2.040 2.440 2.455 2.600 ;
      RECT 2.295 2.440 2.710 2.600 ;
      RECT 2.805 2.020 2.965 2.600 ;
      RECT 2.550 2.440 2.965 2.600 ;
      RECT 2.805 2.440 2.965 3.020 ;
      RECT 2.805 2.860 2.965 3.440 ;
      RECT 2.805 3.280 2.965 3.860 ;
      RECT 2.755 2.020 3.015 2.180 ;
      RECT 2.755 3.700 3.015 3.860 ;
      RECT 2.120 2.440 2.375 2.600 ;
      RECT 2.375 2.440 2.630 2.600 ;
      RECT 2.630 2.440 2.885 2.600 ;
  END
END buf_x2

END LIBRARY
