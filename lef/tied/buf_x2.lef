VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO buf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN buf_x2 0 0 ;
  SIZE 2.880 BY 5.460 ;
  SYMMETRY X Y ;
  SITE icdr_tied_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.195 0.760 1.610 0.920 ;
        RECT 1.450 0.760 1.865 0.920 ;
        RECT 1.705 0.760 2.120 0.920 ;
        RECT 1.960 0.760 2.375 0.920 ;
        RECT 1.910 0.760 2.170 0.920 ;
        RECT 1.275 0.760 1.530 0.920 ;
        RECT 1.530 0.760 1.785 0.920 ;
        RECT 1.785 0.760 2.040 0.920 ;
        RECT 2.040 0.760 2.295 0.920 ;
        RECT 1.145 0.735 2.425 0.945 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 1.600 0.590 1.760 ;
        RECT 0.430 1.600 0.845 1.760 ;
        RECT 0.430 1.600 0.590 2.180 ;
        RECT 0.430 2.020 0.590 2.600 ;
        RECT 0.430 2.440 0.590 3.020 ;
        RECT 0.685 1.600 1.100 1.760 ;
        RECT 0.430 2.860 0.845 3.020 ;
        RECT 0.685 2.860 0.845 3.440 ;
        RECT 0.940 1.600 1.355 1.760 ;
        RECT 0.685 3.280 1.100 3.440 ;
        RECT 0.635 1.600 0.895 1.760 ;
        RECT 0.890 3.280 1.150 3.440 ;
        RECT 0.255 1.600 0.510 1.760 ;
        RECT 0.510 1.600 0.765 1.760 ;
        RECT 0.510 2.860 0.765 3.020 ;
        RECT 0.765 1.600 1.020 1.760 ;
        RECT 0.765 3.280 1.020 3.440 ;
        RECT 1.020 1.600 1.275 1.760 ;
        RECT 0.125 1.575 1.405 1.785 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 2.880 5.680 ;
        RECT 0.430 3.700 0.590 4.280 ;
        RECT 0.430 4.120 0.590 4.700 ;
        RECT 0.430 3.700 0.845 3.860 ;
        RECT 0.685 3.700 1.100 3.860 ;
        RECT 0.940 3.700 1.355 3.860 ;
        RECT 1.195 3.700 1.610 3.860 ;
        RECT 1.450 3.700 1.865 3.860 ;
        RECT 1.705 3.700 2.120 3.860 ;
        RECT 0.430 4.540 0.590 5.460 ;
        RECT 0.380 3.700 0.640 3.860 ;
        RECT 0.380 4.120 0.640 4.280 ;
        RECT 1.400 3.700 1.660 3.860 ;
        RECT 1.910 3.700 2.170 3.860 ;
        RECT 0.510 3.700 0.765 3.860 ;
        RECT 0.380 3.780 0.640 4.200 ;
        RECT 0.765 3.700 1.020 3.860 ;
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
        RECT 0.000 -0.220 2.880 0.220 ;
        RECT 0.175 0.760 0.335 1.340 ;
        RECT 0.175 1.180 0.590 1.340 ;
        RECT 0.430 1.180 0.845 1.340 ;
        RECT 0.685 1.180 1.100 1.340 ;
        RECT 0.940 1.180 1.355 1.340 ;
        RECT 1.195 1.180 1.610 1.340 ;
        RECT 1.450 1.180 1.865 1.340 ;
        RECT 1.705 1.180 1.865 1.760 ;
        RECT 0.175 0.000 0.335 0.920 ;
        RECT 0.125 1.180 0.385 1.340 ;
        RECT 1.145 1.180 1.405 1.340 ;
        RECT 1.655 1.600 1.915 1.760 ;
        RECT 0.255 1.180 0.510 1.340 ;
        RECT 0.510 1.180 0.765 1.340 ;
        RECT 0.765 1.180 1.020 1.340 ;
        RECT 1.020 1.180 1.275 1.340 ;
        RECT 1.275 1.180 1.530 1.340 ;
        RECT 1.530 1.180 1.785 1.340 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.400 2.020 1.660 2.180 ;
      RECT 1.450 2.020 1.865 2.180 ;
      RECT 1.705 2.020 2.120 2.180 ;
      RECT 2.215 1.600 2.375 2.180 ;
      RECT 1.960 2.020 2.375 2.180 ;
      RECT 2.215 2.020 2.375 2.600 ;
      RECT 2.215 2.440 2.375 3.020 ;
      RECT 2.215 2.860 2.375 3.440 ;
      RECT 2.215 3.280 2.630 3.440 ;
      RECT 2.165 1.600 2.425 1.760 ;
      RECT 2.420 3.280 2.680 3.440 ;
      RECT 1.530 2.020 1.785 2.180 ;
      RECT 1.785 2.020 2.040 2.180 ;
      RECT 2.040 2.020 2.295 2.180 ;
      RECT 2.295 3.280 2.550 3.440 ;
  END
END buf_x2

END LIBRARY
