VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cpl_fa_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cpl_fa_x1 0 0 ;
  SIZE 22.080 BY 5.880 ;
  SYMMETRY X Y ;
  SITE icdr_vbn_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.445 1.600 6.860 1.760 ;
        RECT 6.700 1.600 7.115 1.760 ;
        RECT 6.955 1.600 7.370 1.760 ;
        RECT 6.955 1.600 7.370 1.760 ;
        RECT 7.210 1.600 7.625 1.760 ;
        RECT 7.210 1.600 7.625 1.760 ;
        RECT 7.465 1.600 7.880 1.760 ;
        RECT 7.720 1.600 8.135 1.760 ;
        RECT 7.975 1.600 8.390 1.760 ;
        RECT 8.230 1.600 8.645 1.760 ;
        RECT 8.485 1.600 8.900 1.760 ;
        RECT 8.740 1.600 9.155 1.760 ;
        RECT 6.905 1.600 7.165 1.760 ;
        RECT 8.945 1.600 9.205 1.760 ;
        RECT 6.525 1.600 6.780 1.760 ;
        RECT 6.780 1.600 7.035 1.760 ;
        RECT 7.035 1.600 7.290 1.760 ;
        RECT 7.290 1.600 7.545 1.760 ;
        RECT 7.545 1.600 7.800 1.760 ;
        RECT 7.800 1.600 8.055 1.760 ;
        RECT 8.055 1.600 8.310 1.760 ;
        RECT 8.310 1.600 8.565 1.760 ;
        RECT 8.565 1.600 8.820 1.760 ;
        RECT 8.820 1.600 9.075 1.760 ;
        RECT 6.395 1.575 9.205 1.785 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.975 2.020 8.135 2.600 ;
        RECT 7.975 2.440 8.135 3.020 ;
        RECT 7.975 2.860 8.135 3.440 ;
        RECT 7.975 3.280 8.390 3.440 ;
        RECT 8.230 3.280 8.645 3.440 ;
        RECT 8.485 3.280 8.900 3.440 ;
        RECT 8.740 3.280 9.155 3.440 ;
        RECT 8.995 3.280 9.155 3.860 ;
        RECT 8.995 3.700 9.410 3.860 ;
        RECT 10.525 0.760 10.940 0.920 ;
        RECT 10.780 0.760 11.195 0.920 ;
        RECT 11.035 0.760 11.450 0.920 ;
        RECT 11.035 1.600 11.450 1.760 ;
        RECT 11.290 0.760 11.705 0.920 ;
        RECT 11.290 0.760 11.450 1.340 ;
        RECT 11.290 1.180 11.450 1.760 ;
        RECT 11.545 0.760 11.960 0.920 ;
        RECT 11.800 0.760 12.215 0.920 ;
        RECT 12.055 0.760 12.470 0.920 ;
        RECT 12.310 0.760 12.725 0.920 ;
        RECT 12.310 2.020 12.470 2.600 ;
        RECT 12.260 2.440 12.520 2.600 ;
        RECT 12.565 0.760 12.725 1.340 ;
        RECT 12.565 1.180 12.725 1.760 ;
        RECT 12.565 1.600 12.725 2.180 ;
        RECT 12.310 2.020 12.725 2.180 ;
        RECT 9.200 3.700 9.460 3.860 ;
        RECT 7.925 2.020 8.185 2.180 ;
        RECT 10.985 1.600 11.245 1.760 ;
        RECT 8.055 3.280 8.310 3.440 ;
        RECT 8.310 3.280 8.565 3.440 ;
        RECT 8.565 3.280 8.820 3.440 ;
        RECT 8.820 3.280 9.075 3.440 ;
        RECT 9.075 3.700 9.330 3.860 ;
        RECT 10.605 0.760 10.860 0.920 ;
        RECT 10.860 0.760 11.115 0.920 ;
        RECT 11.115 0.760 11.370 0.920 ;
        RECT 11.115 1.600 11.370 1.760 ;
        RECT 11.370 0.760 11.625 0.920 ;
        RECT 11.625 0.760 11.880 0.920 ;
        RECT 11.880 0.760 12.135 0.920 ;
        RECT 12.135 0.760 12.390 0.920 ;
        RECT 12.390 0.760 12.645 0.920 ;
        RECT 12.390 2.020 12.645 2.180 ;
        RECT 10.475 0.735 12.775 0.945 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.935 1.180 6.095 1.760 ;
        RECT 5.935 1.180 6.350 1.340 ;
        RECT 5.935 1.180 6.350 1.340 ;
        RECT 6.190 1.180 6.605 1.340 ;
        RECT 6.190 1.180 6.605 1.340 ;
        RECT 6.445 1.180 6.860 1.340 ;
        RECT 6.445 1.180 6.860 1.340 ;
        RECT 6.700 1.180 7.115 1.340 ;
        RECT 6.700 1.180 7.115 1.340 ;
        RECT 6.955 1.180 7.370 1.340 ;
        RECT 7.210 1.180 7.625 1.340 ;
        RECT 7.465 1.180 7.880 1.340 ;
        RECT 7.720 1.180 8.135 1.340 ;
        RECT 7.975 1.180 8.390 1.340 ;
        RECT 8.230 1.180 8.645 1.340 ;
        RECT 8.485 1.180 8.900 1.340 ;
        RECT 6.140 1.180 6.400 1.340 ;
        RECT 7.670 1.180 7.930 1.340 ;
        RECT 8.690 1.180 8.950 1.340 ;
        RECT 5.885 1.600 6.145 1.760 ;
        RECT 6.015 1.180 6.270 1.340 ;
        RECT 6.270 1.180 6.525 1.340 ;
        RECT 6.525 1.180 6.780 1.340 ;
        RECT 6.780 1.180 7.035 1.340 ;
        RECT 7.035 1.180 7.290 1.340 ;
        RECT 7.290 1.180 7.545 1.340 ;
        RECT 7.545 1.180 7.800 1.340 ;
        RECT 7.800 1.180 8.055 1.340 ;
        RECT 8.055 1.180 8.310 1.340 ;
        RECT 8.310 1.180 8.565 1.340 ;
        RECT 8.565 1.180 8.820 1.340 ;
        RECT 5.885 1.155 8.950 1.365 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.210 0.760 7.625 0.920 ;
        RECT 7.465 0.760 7.880 0.920 ;
        RECT 7.720 0.760 8.135 0.920 ;
        RECT 7.975 0.760 8.390 0.920 ;
        RECT 8.230 0.760 8.645 0.920 ;
        RECT 8.485 0.760 8.900 0.920 ;
        RECT 8.740 0.760 9.155 0.920 ;
        RECT 8.995 0.760 9.410 0.920 ;
        RECT 9.200 0.760 9.460 0.920 ;
        RECT 11.800 1.180 12.215 1.340 ;
        RECT 12.055 1.180 12.215 1.760 ;
        RECT 7.160 0.760 7.420 0.920 ;
        RECT 8.180 0.760 8.440 0.920 ;
        RECT 11.750 1.180 12.010 1.340 ;
        RECT 12.005 1.600 12.265 1.760 ;
        RECT 7.290 0.760 7.545 0.920 ;
        RECT 7.545 0.760 7.800 0.920 ;
        RECT 7.800 0.760 8.055 0.920 ;
        RECT 8.055 0.760 8.310 0.920 ;
        RECT 8.310 0.760 8.565 0.920 ;
        RECT 8.565 0.760 8.820 0.920 ;
        RECT 8.820 0.760 9.075 0.920 ;
        RECT 9.075 0.760 9.330 0.920 ;
        RECT 11.880 1.180 12.135 1.340 ;
        RECT 7.160 0.735 9.460 0.945 ;
    END
  END B_N
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.540 3.700 4.800 3.860 ;
        RECT 4.590 3.700 4.750 4.280 ;
        RECT 4.590 4.120 5.005 4.280 ;
        RECT 4.845 4.120 5.260 4.280 ;
        RECT 5.100 4.120 5.515 4.280 ;
        RECT 4.670 4.120 4.925 4.280 ;
        RECT 4.925 4.120 5.180 4.280 ;
        RECT 5.180 4.120 5.435 4.280 ;
        RECT 4.540 4.095 5.565 4.305 ;
        RECT 13.330 4.120 13.745 4.280 ;
        RECT 13.585 4.120 14.000 4.280 ;
        RECT 13.790 4.120 14.050 4.280 ;
        RECT 13.410 4.120 13.665 4.280 ;
        RECT 13.665 4.120 13.920 4.280 ;
        RECT 13.280 4.095 14.050 4.305 ;
        RECT 5.435 4.095 13.410 4.305 ;
        RECT 5.435 4.095 13.410 4.305 ;
    END
  END CI
  PIN CI_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.030 3.700 4.290 3.860 ;
        RECT 4.080 3.700 4.240 4.280 ;
        RECT 4.080 4.120 4.240 4.700 ;
        RECT 4.080 4.540 4.495 4.700 ;
        RECT 4.335 4.540 4.750 4.700 ;
        RECT 4.590 4.540 5.005 4.700 ;
        RECT 4.845 4.540 5.005 5.120 ;
        RECT 4.845 4.960 5.260 5.120 ;
        RECT 5.100 4.960 5.515 5.120 ;
        RECT 4.160 4.540 4.415 4.700 ;
        RECT 4.415 4.540 4.670 4.700 ;
        RECT 4.670 4.540 4.925 4.700 ;
        RECT 4.925 4.960 5.180 5.120 ;
        RECT 5.180 4.960 5.435 5.120 ;
        RECT 4.795 4.935 5.565 5.145 ;
        RECT 13.330 4.960 13.745 5.120 ;
        RECT 13.585 4.960 14.000 5.120 ;
        RECT 13.840 4.960 14.255 5.120 ;
        RECT 14.095 4.960 14.510 5.120 ;
        RECT 14.300 3.700 14.560 3.860 ;
        RECT 14.350 3.700 14.510 4.280 ;
        RECT 14.350 4.120 14.510 4.700 ;
        RECT 14.350 4.540 14.510 5.120 ;
        RECT 13.410 4.960 13.665 5.120 ;
        RECT 13.665 4.960 13.920 5.120 ;
        RECT 13.920 4.960 14.175 5.120 ;
        RECT 14.175 4.960 14.430 5.120 ;
        RECT 13.280 4.935 14.560 5.145 ;
        RECT 5.435 4.935 13.410 5.145 ;
        RECT 5.435 4.935 13.410 5.145 ;
    END
  END CI_N
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.255 3.280 0.670 3.440 ;
        RECT 0.510 1.600 0.925 1.760 ;
        RECT 0.510 1.600 0.670 2.180 ;
        RECT 0.510 2.020 0.670 2.600 ;
        RECT 0.510 2.440 0.670 3.020 ;
        RECT 0.510 2.860 0.670 3.440 ;
        RECT 0.510 3.280 0.925 3.440 ;
        RECT 0.510 3.280 0.670 3.860 ;
        RECT 0.765 3.280 1.180 3.440 ;
        RECT 0.510 3.700 0.925 3.860 ;
        RECT 1.020 3.280 1.435 3.440 ;
        RECT 0.715 1.600 0.975 1.760 ;
        RECT 0.715 3.700 0.975 3.860 ;
        RECT 0.335 3.280 0.590 3.440 ;
        RECT 0.590 1.600 0.845 1.760 ;
        RECT 0.590 3.280 0.845 3.440 ;
        RECT 0.590 3.360 0.845 3.780 ;
        RECT 0.590 3.700 0.845 3.860 ;
        RECT 0.845 3.280 1.100 3.440 ;
        RECT 1.100 3.280 1.355 3.440 ;
        RECT 0.205 3.255 1.485 3.465 ;
    END
  END S
  PIN S_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.530 2.020 1.945 2.180 ;
        RECT 1.530 2.020 1.690 2.600 ;
        RECT 1.530 2.440 1.690 3.020 ;
        RECT 1.530 2.860 1.945 3.020 ;
        RECT 1.530 2.860 1.945 3.020 ;
        RECT 1.785 2.860 2.200 3.020 ;
        RECT 1.785 2.860 1.945 3.440 ;
        RECT 1.785 3.280 1.945 3.860 ;
        RECT 2.040 2.860 2.455 3.020 ;
        RECT 1.735 2.020 1.995 2.180 ;
        RECT 1.735 3.700 1.995 3.860 ;
        RECT 1.610 2.020 1.865 2.180 ;
        RECT 1.610 2.860 1.865 3.020 ;
        RECT 1.865 2.860 2.120 3.020 ;
        RECT 2.120 2.860 2.375 3.020 ;
        RECT 1.480 2.835 2.505 3.045 ;
    END
  END S_N
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.455 3.700 17.870 3.860 ;
        RECT 17.455 2.020 17.870 2.180 ;
        RECT 17.710 3.700 18.125 3.860 ;
        RECT 17.710 2.020 18.125 2.180 ;
        RECT 17.965 2.020 18.125 2.600 ;
        RECT 17.965 3.700 18.380 3.860 ;
        RECT 17.965 2.440 18.380 2.600 ;
        RECT 18.220 3.700 18.635 3.860 ;
        RECT 18.220 2.440 18.635 2.600 ;
        RECT 18.475 2.440 18.635 3.020 ;
        RECT 18.475 2.860 18.635 3.440 ;
        RECT 18.475 3.280 18.635 3.860 ;
        RECT 18.475 3.700 18.890 3.860 ;
        RECT 18.730 3.700 19.145 3.860 ;
        RECT 17.405 2.020 17.665 2.180 ;
        RECT 18.935 3.700 19.195 3.860 ;
        RECT 17.535 2.020 17.790 2.180 ;
        RECT 17.535 3.700 17.790 3.860 ;
        RECT 17.790 2.020 18.045 2.180 ;
        RECT 17.790 3.700 18.045 3.860 ;
        RECT 18.045 2.440 18.300 2.600 ;
        RECT 18.045 3.700 18.300 3.860 ;
        RECT 18.300 2.440 18.555 2.600 ;
        RECT 18.300 3.700 18.555 3.860 ;
        RECT 18.555 3.700 18.810 3.860 ;
        RECT 18.810 3.700 19.065 3.860 ;
        RECT 17.405 3.675 19.195 3.885 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.475 1.180 18.635 1.760 ;
        RECT 18.475 1.180 18.890 1.340 ;
        RECT 18.475 1.180 18.890 1.340 ;
        RECT 18.730 1.180 19.145 1.340 ;
        RECT 18.730 1.180 19.145 1.340 ;
        RECT 18.985 1.180 19.400 1.340 ;
        RECT 18.985 1.180 19.400 1.340 ;
        RECT 19.240 1.180 19.655 1.340 ;
        RECT 19.240 1.180 19.655 1.340 ;
        RECT 19.495 1.180 19.910 1.340 ;
        RECT 19.750 1.180 19.910 1.760 ;
        RECT 19.750 1.600 20.165 1.760 ;
        RECT 20.005 1.600 20.165 2.180 ;
        RECT 20.005 2.020 20.165 2.600 ;
        RECT 20.005 2.440 20.165 3.020 ;
        RECT 20.005 2.860 20.165 3.440 ;
        RECT 20.005 3.280 20.165 3.860 ;
        RECT 18.425 1.600 18.685 1.760 ;
        RECT 19.955 3.700 20.215 3.860 ;
        RECT 18.555 1.180 18.810 1.340 ;
        RECT 18.810 1.180 19.065 1.340 ;
        RECT 19.065 1.180 19.320 1.340 ;
        RECT 19.320 1.180 19.575 1.340 ;
        RECT 19.575 1.180 19.830 1.340 ;
        RECT 19.830 1.600 20.085 1.760 ;
        RECT 18.425 1.155 19.960 1.365 ;
    END
  END CO_N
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
        RECT 0.000 5.660 5.760 6.100 ;
        RECT 1.275 3.700 1.435 4.280 ;
        RECT 1.275 4.120 1.435 4.700 ;
        RECT 1.275 4.540 1.435 5.120 ;
        RECT 2.550 4.540 2.710 5.120 ;
        RECT 2.550 4.960 2.710 5.880 ;
        RECT 2.805 3.700 2.965 4.280 ;
        RECT 2.805 4.120 2.965 4.700 ;
        RECT 2.550 4.540 2.965 4.700 ;
        RECT 1.275 4.960 1.435 5.880 ;
        RECT 1.225 3.700 1.485 3.860 ;
        RECT 2.755 3.700 3.015 3.860 ;
        RECT 2.630 4.540 2.885 4.700 ;
        RECT 5.760 5.660 12.960 6.100 ;
        RECT 12.960 5.660 17.280 6.100 ;
        RECT 17.280 5.660 22.080 6.100 ;
        RECT 19.495 3.700 19.655 4.280 ;
        RECT 19.495 4.120 19.655 4.700 ;
        RECT 19.495 4.540 19.655 5.120 ;
        RECT 21.025 3.700 21.185 4.280 ;
        RECT 21.025 4.120 21.185 4.700 ;
        RECT 21.025 4.540 21.185 5.120 ;
        RECT 21.025 4.960 21.185 5.880 ;
        RECT 19.495 4.960 19.655 5.880 ;
        RECT 19.445 3.700 19.705 3.860 ;
        RECT 20.975 3.700 21.235 3.860 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 5.760 0.220 ;
        RECT 1.275 0.760 1.435 1.340 ;
        RECT 1.275 1.180 1.435 1.760 ;
        RECT 1.275 0.000 1.435 0.920 ;
        RECT 1.225 1.600 1.485 1.760 ;
        RECT 5.760 -0.220 12.960 0.220 ;
        RECT 10.015 0.760 10.175 1.340 ;
        RECT 10.015 1.180 10.175 1.760 ;
        RECT 10.015 0.000 10.175 0.920 ;
        RECT 9.965 1.600 10.225 1.760 ;
        RECT 12.960 -0.220 17.280 0.220 ;
        RECT 17.280 -0.220 22.080 0.220 ;
        RECT 17.965 0.760 18.125 1.340 ;
        RECT 17.965 1.180 18.125 1.760 ;
        RECT 17.965 0.000 18.125 0.920 ;
        RECT 17.915 1.600 18.175 1.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.990 2.440 2.250 2.600 ;
      RECT 2.040 4.120 2.200 4.700 ;
      RECT 1.990 4.540 2.250 4.700 ;
      RECT 2.295 2.020 2.455 2.600 ;
      RECT 2.040 2.440 2.455 2.600 ;
      RECT 2.295 3.700 2.455 4.280 ;
      RECT 2.040 4.120 2.455 4.280 ;
      RECT 4.335 1.600 4.750 1.760 ;
      RECT 4.590 1.600 5.005 1.760 ;
      RECT 4.845 1.600 5.260 1.760 ;
      RECT 5.100 1.600 5.260 2.180 ;
      RECT 5.100 2.020 5.260 2.600 ;
      RECT 5.050 2.440 5.310 2.600 ;
      RECT 1.990 0.760 2.250 0.920 ;
      RECT 2.040 0.760 2.200 1.340 ;
      RECT 2.040 1.180 2.455 1.340 ;
      RECT 2.295 1.180 2.710 1.340 ;
      RECT 2.550 1.180 2.710 1.760 ;
      RECT 2.550 3.280 2.965 3.440 ;
      RECT 2.550 1.600 2.965 1.760 ;
      RECT 2.805 3.280 3.220 3.440 ;
      RECT 2.805 1.600 3.220 1.760 ;
      RECT 3.060 3.280 3.475 3.440 ;
      RECT 3.010 4.960 3.270 5.120 ;
      RECT 3.060 1.600 3.475 1.760 ;
      RECT 3.315 3.280 3.475 3.860 ;
      RECT 3.315 3.700 3.475 4.280 ;
      RECT 3.315 4.120 3.475 4.700 ;
      RECT 3.315 4.540 3.475 5.120 ;
      RECT 3.060 4.960 3.475 5.120 ;
      RECT 2.500 3.280 2.760 3.440 ;
      RECT 2.805 2.020 3.220 2.180 ;
      RECT 3.060 2.020 3.475 2.180 ;
      RECT 3.315 2.020 3.475 2.600 ;
      RECT 3.315 2.440 3.475 3.020 ;
      RECT 3.315 2.860 3.730 3.020 ;
      RECT 3.570 2.860 3.985 3.020 ;
      RECT 3.825 2.860 4.240 3.020 ;
      RECT 4.080 2.860 4.240 3.440 ;
      RECT 4.080 3.280 4.495 3.440 ;
      RECT 4.335 3.280 4.750 3.440 ;
      RECT 4.590 3.280 5.005 3.440 ;
      RECT 4.845 3.280 5.260 3.440 ;
      RECT 5.100 3.280 5.515 3.440 ;
      RECT 3.825 2.020 3.985 2.600 ;
      RECT 3.825 2.440 4.240 2.600 ;
      RECT 4.080 2.440 4.495 2.600 ;
      RECT 4.335 2.440 4.750 2.600 ;
      RECT 4.590 2.440 4.750 3.020 ;
      RECT 4.590 2.860 5.005 3.020 ;
      RECT 4.845 2.860 5.260 3.020 ;
      RECT 5.100 2.860 5.515 3.020 ;
      RECT 2.245 2.020 2.505 2.180 ;
      RECT 2.245 3.700 2.505 3.860 ;
      RECT 2.755 2.020 3.015 2.180 ;
      RECT 3.265 1.600 3.525 1.760 ;
      RECT 3.265 3.700 3.525 3.860 ;
      RECT 3.775 2.020 4.035 2.180 ;
      RECT 4.285 1.600 4.545 1.760 ;
      RECT 2.120 1.180 2.375 1.340 ;
      RECT 2.120 2.440 2.375 2.600 ;
      RECT 2.120 4.120 2.375 4.280 ;
      RECT 2.375 1.180 2.630 1.340 ;
      RECT 2.630 1.600 2.885 1.760 ;
      RECT 2.630 3.280 2.885 3.440 ;
      RECT 2.885 1.600 3.140 1.760 ;
      RECT 2.885 2.020 3.140 2.180 ;
      RECT 2.885 3.280 3.140 3.440 ;
      RECT 3.140 1.600 3.395 1.760 ;
      RECT 3.140 2.020 3.395 2.180 ;
      RECT 3.140 3.280 3.395 3.440 ;
      RECT 3.140 4.960 3.395 5.120 ;
      RECT 3.395 2.860 3.650 3.020 ;
      RECT 3.650 2.860 3.905 3.020 ;
      RECT 3.905 2.440 4.160 2.600 ;
      RECT 3.905 2.860 4.160 3.020 ;
      RECT 4.160 2.440 4.415 2.600 ;
      RECT 4.160 3.280 4.415 3.440 ;
      RECT 4.415 1.600 4.670 1.760 ;
      RECT 4.415 2.440 4.670 2.600 ;
      RECT 4.415 3.280 4.670 3.440 ;
      RECT 4.670 1.600 4.925 1.760 ;
      RECT 4.670 2.860 4.925 3.020 ;
      RECT 4.670 3.280 4.925 3.440 ;
      RECT 4.925 1.600 5.180 1.760 ;
      RECT 4.925 2.860 5.180 3.020 ;
      RECT 4.925 3.280 5.180 3.440 ;
      RECT 5.180 2.860 5.435 3.020 ;
      RECT 5.180 3.280 5.435 3.440 ;
      RECT 4.030 3.255 5.565 3.465 ;
      RECT 4.540 2.835 5.565 3.045 ;
      RECT 9.505 2.020 9.920 2.180 ;
      RECT 9.760 2.020 10.175 2.180 ;
      RECT 10.015 2.020 10.175 2.600 ;
      RECT 10.015 2.440 10.175 3.020 ;
      RECT 10.015 2.860 10.175 3.440 ;
      RECT 10.015 3.280 10.430 3.440 ;
      RECT 11.800 3.280 12.215 3.440 ;
      RECT 11.750 3.280 12.010 3.440 ;
      RECT 12.055 3.280 12.470 3.440 ;
      RECT 12.310 3.280 12.725 3.440 ;
      RECT 10.220 3.280 10.480 3.440 ;
      RECT 11.545 2.020 11.705 2.600 ;
      RECT 11.545 2.440 11.705 3.020 ;
      RECT 11.545 2.860 11.960 3.020 ;
      RECT 11.800 2.860 12.215 3.020 ;
      RECT 12.055 2.860 12.470 3.020 ;
      RECT 12.310 2.860 12.725 3.020 ;
      RECT 10.525 2.020 10.685 2.600 ;
      RECT 10.525 2.440 10.685 3.020 ;
      RECT 10.525 2.860 10.940 3.020 ;
      RECT 10.780 2.860 11.195 3.020 ;
      RECT 11.035 2.860 11.195 3.440 ;
      RECT 11.035 3.280 11.195 3.860 ;
      RECT 11.035 3.700 11.450 3.860 ;
      RECT 11.290 3.700 11.705 3.860 ;
      RECT 11.545 3.700 11.960 3.860 ;
      RECT 11.800 3.700 12.215 3.860 ;
      RECT 12.055 3.700 12.470 3.860 ;
      RECT 12.310 3.700 12.725 3.860 ;
      RECT 6.445 4.540 6.860 4.700 ;
      RECT 6.445 2.020 6.860 2.180 ;
      RECT 6.700 3.700 7.115 3.860 ;
      RECT 6.700 4.540 7.115 4.700 ;
      RECT 6.650 4.540 6.910 4.700 ;
      RECT 6.700 2.020 7.115 2.180 ;
      RECT 6.955 2.020 7.115 2.600 ;
      RECT 6.955 2.440 7.115 3.020 ;
      RECT 6.955 2.860 7.115 3.440 ;
      RECT 6.955 3.280 7.115 3.860 ;
      RECT 6.955 4.540 7.370 4.700 ;
      RECT 7.210 4.540 7.625 4.700 ;
      RECT 7.465 4.540 7.880 4.700 ;
      RECT 7.720 4.540 8.135 4.700 ;
      RECT 7.975 4.540 8.390 4.700 ;
      RECT 8.230 4.540 8.645 4.700 ;
      RECT 8.485 4.540 8.900 4.700 ;
      RECT 8.740 4.540 9.155 4.700 ;
      RECT 8.995 4.540 9.410 4.700 ;
      RECT 9.250 4.540 9.665 4.700 ;
      RECT 9.505 4.540 9.920 4.700 ;
      RECT 9.760 4.540 10.175 4.700 ;
      RECT 10.015 4.540 10.430 4.700 ;
      RECT 10.270 4.540 10.685 4.700 ;
      RECT 10.525 4.540 10.940 4.700 ;
      RECT 10.780 4.540 11.195 4.700 ;
      RECT 11.035 4.540 11.450 4.700 ;
      RECT 11.290 4.540 11.705 4.700 ;
      RECT 11.545 4.540 11.960 4.700 ;
      RECT 11.800 4.540 12.215 4.700 ;
      RECT 12.055 4.540 12.470 4.700 ;
      RECT 12.310 4.540 12.725 4.700 ;
      RECT 6.650 3.700 6.910 3.860 ;
      RECT 5.935 3.280 6.350 3.440 ;
      RECT 6.190 3.280 6.350 3.860 ;
      RECT 6.190 3.280 6.605 3.440 ;
      RECT 6.140 3.700 6.400 3.860 ;
      RECT 7.465 2.020 7.625 2.600 ;
      RECT 7.465 2.440 7.625 3.020 ;
      RECT 7.465 2.860 7.625 3.440 ;
      RECT 7.465 3.280 7.625 3.860 ;
      RECT 7.465 3.700 7.880 3.860 ;
      RECT 7.670 3.700 7.930 3.860 ;
      RECT 5.935 2.860 6.350 3.020 ;
      RECT 6.190 2.860 6.605 3.020 ;
      RECT 6.140 2.860 6.400 3.020 ;
      RECT 8.485 2.020 8.645 2.600 ;
      RECT 8.485 2.440 8.645 3.020 ;
      RECT 8.485 2.860 8.900 3.020 ;
      RECT 8.690 2.860 8.950 3.020 ;
      RECT 6.395 2.020 6.655 2.180 ;
      RECT 7.415 2.020 7.675 2.180 ;
      RECT 8.435 2.020 8.695 2.180 ;
      RECT 9.455 2.020 9.715 2.180 ;
      RECT 10.475 2.020 10.735 2.180 ;
      RECT 11.495 2.020 11.755 2.180 ;
      RECT 6.015 2.860 6.270 3.020 ;
      RECT 6.015 3.280 6.270 3.440 ;
      RECT 6.270 2.860 6.525 3.020 ;
      RECT 6.270 3.280 6.525 3.440 ;
      RECT 6.525 2.020 6.780 2.180 ;
      RECT 6.525 4.540 6.780 4.700 ;
      RECT 6.780 2.020 7.035 2.180 ;
      RECT 6.780 3.700 7.035 3.860 ;
      RECT 6.780 4.540 7.035 4.700 ;
      RECT 7.035 4.540 7.290 4.700 ;
      RECT 7.290 4.540 7.545 4.700 ;
      RECT 7.545 3.700 7.800 3.860 ;
      RECT 7.545 4.540 7.800 4.700 ;
      RECT 7.800 4.540 8.055 4.700 ;
      RECT 8.055 4.540 8.310 4.700 ;
      RECT 8.310 4.540 8.565 4.700 ;
      RECT 8.565 2.860 8.820 3.020 ;
      RECT 8.565 4.540 8.820 4.700 ;
      RECT 8.820 4.540 9.075 4.700 ;
      RECT 9.075 4.540 9.330 4.700 ;
      RECT 9.330 4.540 9.585 4.700 ;
      RECT 9.585 2.020 9.840 2.180 ;
      RECT 9.585 4.540 9.840 4.700 ;
      RECT 9.840 2.020 10.095 2.180 ;
      RECT 9.840 4.540 10.095 4.700 ;
      RECT 10.095 3.280 10.350 3.440 ;
      RECT 10.095 4.540 10.350 4.700 ;
      RECT 10.350 4.540 10.605 4.700 ;
      RECT 10.605 2.860 10.860 3.020 ;
      RECT 10.605 4.540 10.860 4.700 ;
      RECT 10.860 2.860 11.115 3.020 ;
      RECT 10.860 4.540 11.115 4.700 ;
      RECT 11.115 3.700 11.370 3.860 ;
      RECT 11.115 4.540 11.370 4.700 ;
      RECT 11.370 3.700 11.625 3.860 ;
      RECT 11.370 4.540 11.625 4.700 ;
      RECT 11.625 2.860 11.880 3.020 ;
      RECT 11.625 3.700 11.880 3.860 ;
      RECT 11.625 4.540 11.880 4.700 ;
      RECT 11.880 2.860 12.135 3.020 ;
      RECT 11.880 3.280 12.135 3.440 ;
      RECT 11.880 3.700 12.135 3.860 ;
      RECT 11.880 4.540 12.135 4.700 ;
      RECT 12.135 2.860 12.390 3.020 ;
      RECT 12.135 3.280 12.390 3.440 ;
      RECT 12.135 3.700 12.390 3.860 ;
      RECT 12.135 4.540 12.390 4.700 ;
      RECT 12.390 2.860 12.645 3.020 ;
      RECT 12.390 3.280 12.645 3.440 ;
      RECT 12.390 3.700 12.645 3.860 ;
      RECT 12.390 4.540 12.645 4.700 ;
      RECT 11.750 3.255 12.775 3.465 ;
      RECT 11.495 2.835 12.775 3.045 ;
      RECT 10.985 3.675 12.775 3.885 ;
      RECT 6.395 4.515 12.775 4.725 ;
      RECT 5.885 3.255 6.655 3.465 ;
      RECT 5.885 2.835 6.655 3.045 ;
      RECT 13.330 3.280 13.745 3.440 ;
      RECT 13.585 3.280 14.000 3.440 ;
      RECT 13.840 2.020 14.255 2.180 ;
      RECT 13.840 2.020 14.000 2.600 ;
      RECT 13.790 3.280 14.050 3.440 ;
      RECT 13.790 2.440 14.050 2.600 ;
      RECT 13.330 1.600 13.745 1.760 ;
      RECT 13.330 1.600 13.490 2.180 ;
      RECT 13.330 2.020 13.490 2.600 ;
      RECT 13.330 2.440 13.490 3.020 ;
      RECT 13.330 2.860 13.745 3.020 ;
      RECT 13.585 1.180 14.000 1.340 ;
      RECT 13.585 1.180 13.745 1.760 ;
      RECT 13.585 2.860 14.000 3.020 ;
      RECT 13.840 1.180 14.255 1.340 ;
      RECT 14.095 1.180 14.510 1.340 ;
      RECT 14.350 1.180 14.765 1.340 ;
      RECT 14.605 1.180 15.020 1.340 ;
      RECT 14.860 1.180 15.275 1.340 ;
      RECT 15.115 1.180 15.530 1.340 ;
      RECT 15.370 1.180 15.785 1.340 ;
      RECT 15.625 1.180 15.785 1.760 ;
      RECT 13.330 0.760 13.745 0.920 ;
      RECT 13.330 3.700 13.745 3.860 ;
      RECT 13.280 3.700 13.540 3.860 ;
      RECT 13.585 0.760 14.000 0.920 ;
      RECT 13.585 3.700 14.000 3.860 ;
      RECT 13.840 0.760 14.255 0.920 ;
      RECT 14.095 0.760 14.510 0.920 ;
      RECT 14.350 0.760 14.765 0.920 ;
      RECT 14.605 0.760 15.020 0.920 ;
      RECT 14.860 0.760 15.275 0.920 ;
      RECT 15.115 0.760 15.530 0.920 ;
      RECT 15.370 0.760 15.785 0.920 ;
      RECT 15.625 0.760 16.040 0.920 ;
      RECT 15.880 0.760 16.295 0.920 ;
      RECT 16.135 0.760 16.550 0.920 ;
      RECT 16.390 0.760 16.805 0.920 ;
      RECT 16.645 0.760 16.805 1.340 ;
      RECT 16.645 1.180 16.805 1.760 ;
      RECT 13.280 0.760 13.540 0.920 ;
      RECT 13.330 4.540 13.745 4.700 ;
      RECT 13.280 4.540 13.540 4.700 ;
      RECT 13.585 4.540 14.000 4.700 ;
      RECT 15.115 2.020 15.530 2.180 ;
      RECT 15.370 2.020 15.785 2.180 ;
      RECT 15.625 2.020 15.785 2.600 ;
      RECT 15.625 2.440 16.040 2.600 ;
      RECT 15.880 2.440 16.040 3.020 ;
      RECT 15.880 2.860 16.040 3.440 ;
      RECT 15.880 3.280 16.040 3.860 ;
      RECT 15.880 3.700 16.040 4.280 ;
      RECT 15.830 4.120 16.090 4.280 ;
      RECT 14.605 2.020 14.765 2.600 ;
      RECT 14.605 2.440 14.765 3.020 ;
      RECT 14.605 2.860 15.020 3.020 ;
      RECT 14.860 2.860 15.020 3.440 ;
      RECT 14.860 3.280 15.020 3.860 ;
      RECT 14.860 3.700 15.020 4.280 ;
      RECT 14.860 4.120 15.020 4.700 ;
      RECT 14.860 4.540 15.275 4.700 ;
      RECT 15.115 4.540 15.530 4.700 ;
      RECT 15.370 4.540 15.785 4.700 ;
      RECT 15.625 4.540 16.040 4.700 ;
      RECT 15.880 4.540 16.295 4.700 ;
      RECT 16.135 4.540 16.550 4.700 ;
      RECT 16.390 4.540 16.805 4.700 ;
      RECT 16.645 4.540 17.060 4.700 ;
      RECT 16.135 2.020 16.550 2.180 ;
      RECT 16.390 2.020 16.550 2.600 ;
      RECT 16.390 2.440 16.550 3.020 ;
      RECT 16.390 2.860 16.550 3.440 ;
      RECT 16.390 3.280 16.805 3.440 ;
      RECT 16.645 3.280 17.060 3.440 ;
      RECT 14.045 2.020 14.305 2.180 ;
      RECT 14.555 2.020 14.815 2.180 ;
      RECT 15.065 2.020 15.325 2.180 ;
      RECT 15.575 1.600 15.835 1.760 ;
      RECT 16.085 2.020 16.345 2.180 ;
      RECT 16.595 1.600 16.855 1.760 ;
      RECT 13.410 0.760 13.665 0.920 ;
      RECT 13.410 1.600 13.665 1.760 ;
      RECT 13.410 2.860 13.665 3.020 ;
      RECT 13.410 3.280 13.665 3.440 ;
      RECT 13.410 3.700 13.665 3.860 ;
      RECT 13.410 4.540 13.665 4.700 ;
      RECT 13.665 0.760 13.920 0.920 ;
      RECT 13.665 1.180 13.920 1.340 ;
      RECT 13.665 2.860 13.920 3.020 ;
      RECT 13.665 3.280 13.920 3.440 ;
      RECT 13.665 3.700 13.920 3.860 ;
      RECT 13.665 4.540 13.920 4.700 ;
      RECT 13.920 0.760 14.175 0.920 ;
      RECT 13.920 1.180 14.175 1.340 ;
      RECT 13.920 2.020 14.175 2.180 ;
      RECT 14.175 0.760 14.430 0.920 ;
      RECT 14.175 1.180 14.430 1.340 ;
      RECT 14.430 0.760 14.685 0.920 ;
      RECT 14.430 1.180 14.685 1.340 ;
      RECT 14.685 0.760 14.940 0.920 ;
      RECT 14.685 1.180 14.940 1.340 ;
      RECT 14.685 2.860 14.940 3.020 ;
      RECT 14.940 0.760 15.195 0.920 ;
      RECT 14.940 1.180 15.195 1.340 ;
      RECT 14.940 4.540 15.195 4.700 ;
      RECT 15.195 0.760 15.450 0.920 ;
      RECT 15.195 1.180 15.450 1.340 ;
      RECT 15.195 2.020 15.450 2.180 ;
      RECT 15.195 4.540 15.450 4.700 ;
      RECT 15.450 0.760 15.705 0.920 ;
      RECT 15.450 1.180 15.705 1.340 ;
      RECT 15.450 2.020 15.705 2.180 ;
      RECT 15.450 4.540 15.705 4.700 ;
      RECT 15.705 0.760 15.960 0.920 ;
      RECT 15.705 2.440 15.960 2.600 ;
      RECT 15.705 4.540 15.960 4.700 ;
      RECT 15.960 0.760 16.215 0.920 ;
      RECT 15.960 4.540 16.215 4.700 ;
      RECT 16.215 0.760 16.470 0.920 ;
      RECT 16.215 2.020 16.470 2.180 ;
      RECT 16.215 4.540 16.470 4.700 ;
      RECT 16.470 0.760 16.725 0.920 ;
      RECT 16.470 3.280 16.725 3.440 ;
      RECT 16.470 4.540 16.725 4.700 ;
      RECT 16.725 3.280 16.980 3.440 ;
      RECT 16.725 4.540 16.980 4.700 ;
      RECT 13.280 3.255 14.050 3.465 ;
      RECT 13.280 2.835 14.050 3.045 ;
      RECT 13.280 3.675 14.050 3.885 ;
      RECT 13.280 4.515 14.050 4.725 ;
      RECT 14.810 4.515 17.110 4.725 ;
      RECT 16.340 3.255 17.110 3.465 ;
      RECT 17.455 4.540 17.870 4.700 ;
      RECT 17.710 4.540 18.125 4.700 ;
      RECT 17.965 4.540 18.380 4.700 ;
      RECT 18.220 4.540 18.635 4.700 ;
      RECT 18.475 4.540 18.890 4.700 ;
      RECT 18.680 4.540 18.940 4.700 ;
      RECT 20.210 4.540 20.470 4.700 ;
      RECT 20.515 3.700 20.675 4.280 ;
      RECT 20.515 4.120 20.675 4.700 ;
      RECT 20.260 4.540 20.675 4.700 ;
      RECT 17.455 3.280 17.870 3.440 ;
      RECT 17.710 3.280 18.125 3.440 ;
      RECT 17.660 3.280 17.920 3.440 ;
      RECT 19.240 2.440 19.400 3.020 ;
      RECT 19.240 2.860 19.400 3.440 ;
      RECT 19.190 3.280 19.450 3.440 ;
      RECT 20.720 2.440 20.980 2.600 ;
      RECT 20.770 2.440 20.930 3.020 ;
      RECT 20.770 2.860 20.930 3.440 ;
      RECT 20.770 2.860 21.185 3.020 ;
      RECT 21.025 2.860 21.440 3.020 ;
      RECT 21.280 2.860 21.695 3.020 ;
      RECT 21.535 2.860 21.695 3.440 ;
      RECT 21.535 3.280 21.695 3.860 ;
      RECT 19.190 2.440 19.450 2.600 ;
      RECT 20.720 3.280 20.980 3.440 ;
      RECT 20.465 3.700 20.725 3.860 ;
      RECT 21.485 3.700 21.745 3.860 ;
      RECT 17.535 3.280 17.790 3.440 ;
      RECT 17.535 4.540 17.790 4.700 ;
      RECT 17.790 3.280 18.045 3.440 ;
      RECT 17.790 4.540 18.045 4.700 ;
      RECT 18.045 4.540 18.300 4.700 ;
      RECT 18.300 4.540 18.555 4.700 ;
      RECT 18.555 4.540 18.810 4.700 ;
      RECT 20.340 4.540 20.595 4.700 ;
      RECT 20.850 2.860 21.105 3.020 ;
      RECT 21.105 2.860 21.360 3.020 ;
      RECT 21.360 2.860 21.615 3.020 ;
      RECT 17.405 4.515 18.940 4.725 ;
      RECT 17.405 3.255 18.175 3.465 ;
      RECT 5.435 3.255 6.015 3.465 ;
      RECT 5.435 2.835 6.015 3.045 ;
      RECT 12.645 3.255 13.410 3.465 ;
      RECT 12.645 2.835 13.410 3.045 ;
      RECT 12.645 3.675 13.410 3.885 ;
      RECT 12.645 4.515 13.410 4.725 ;
      RECT 16.980 4.515 17.535 4.725 ;
      RECT 16.980 3.255 17.535 3.465 ;
  END
END cpl_fa_x1

END LIBRARY
