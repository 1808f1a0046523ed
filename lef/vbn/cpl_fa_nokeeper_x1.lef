VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cpl_fa_nokeeper_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cpl_fa_nokeeper_x1 0 0 ;
  SIZE 20.640 BY 5.880 ;
  SYMMETRY X Y ;
  SITE icdr_vbn_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.485 1.600 5.900 1.760 ;
        RECT 5.740 1.600 6.155 1.760 ;
        RECT 5.995 1.600 6.410 1.760 ;
        RECT 5.995 1.600 6.410 1.760 ;
        RECT 6.250 1.600 6.665 1.760 ;
        RECT 6.250 1.600 6.665 1.760 ;
        RECT 6.505 1.600 6.920 1.760 ;
        RECT 6.760 1.600 7.175 1.760 ;
        RECT 7.015 1.600 7.430 1.760 ;
        RECT 7.270 1.600 7.685 1.760 ;
        RECT 7.525 1.600 7.940 1.760 ;
        RECT 7.780 1.600 8.195 1.760 ;
        RECT 5.945 1.600 6.205 1.760 ;
        RECT 7.985 1.600 8.245 1.760 ;
        RECT 5.565 1.600 5.820 1.760 ;
        RECT 5.820 1.600 6.075 1.760 ;
        RECT 6.075 1.600 6.330 1.760 ;
        RECT 6.330 1.600 6.585 1.760 ;
        RECT 6.585 1.600 6.840 1.760 ;
        RECT 6.840 1.600 7.095 1.760 ;
        RECT 7.095 1.600 7.350 1.760 ;
        RECT 7.350 1.600 7.605 1.760 ;
        RECT 7.605 1.600 7.860 1.760 ;
        RECT 7.860 1.600 8.115 1.760 ;
        RECT 5.435 1.575 8.245 1.785 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.015 2.020 7.175 2.600 ;
        RECT 7.015 2.440 7.430 2.600 ;
        RECT 7.270 2.440 7.430 3.020 ;
        RECT 7.270 2.860 7.430 3.440 ;
        RECT 7.270 3.280 7.430 3.860 ;
        RECT 7.270 3.700 7.685 3.860 ;
        RECT 7.525 3.700 7.940 3.860 ;
        RECT 7.780 3.700 8.195 3.860 ;
        RECT 8.035 3.700 8.450 3.860 ;
        RECT 9.565 0.760 9.980 0.920 ;
        RECT 9.820 0.760 10.235 0.920 ;
        RECT 10.075 0.760 10.490 0.920 ;
        RECT 10.075 1.600 10.490 1.760 ;
        RECT 10.330 0.760 10.745 0.920 ;
        RECT 10.330 0.760 10.490 1.340 ;
        RECT 10.330 1.180 10.490 1.760 ;
        RECT 10.585 0.760 11.000 0.920 ;
        RECT 10.840 0.760 11.255 0.920 ;
        RECT 11.095 0.760 11.510 0.920 ;
        RECT 11.350 0.760 11.765 0.920 ;
        RECT 11.350 2.020 11.510 2.600 ;
        RECT 11.300 2.440 11.560 2.600 ;
        RECT 11.605 0.760 11.765 1.340 ;
        RECT 11.605 1.180 11.765 1.760 ;
        RECT 11.605 1.600 11.765 2.180 ;
        RECT 11.350 2.020 11.765 2.180 ;
        RECT 8.240 3.700 8.500 3.860 ;
        RECT 6.965 2.020 7.225 2.180 ;
        RECT 10.025 1.600 10.285 1.760 ;
        RECT 7.095 2.440 7.350 2.600 ;
        RECT 7.350 3.700 7.605 3.860 ;
        RECT 7.605 3.700 7.860 3.860 ;
        RECT 7.860 3.700 8.115 3.860 ;
        RECT 8.115 3.700 8.370 3.860 ;
        RECT 9.645 0.760 9.900 0.920 ;
        RECT 9.900 0.760 10.155 0.920 ;
        RECT 10.155 0.760 10.410 0.920 ;
        RECT 10.155 1.600 10.410 1.760 ;
        RECT 10.410 0.760 10.665 0.920 ;
        RECT 10.665 0.760 10.920 0.920 ;
        RECT 10.920 0.760 11.175 0.920 ;
        RECT 11.175 0.760 11.430 0.920 ;
        RECT 11.430 0.760 11.685 0.920 ;
        RECT 11.430 2.020 11.685 2.180 ;
        RECT 9.515 0.735 11.815 0.945 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.975 1.180 5.135 1.760 ;
        RECT 4.975 1.180 5.390 1.340 ;
        RECT 4.975 1.180 5.390 1.340 ;
        RECT 5.230 1.180 5.645 1.340 ;
        RECT 5.230 1.180 5.645 1.340 ;
        RECT 5.485 1.180 5.900 1.340 ;
        RECT 5.485 1.180 5.900 1.340 ;
        RECT 5.740 1.180 6.155 1.340 ;
        RECT 5.740 1.180 6.155 1.340 ;
        RECT 5.995 1.180 6.410 1.340 ;
        RECT 6.250 1.180 6.665 1.340 ;
        RECT 6.505 1.180 6.920 1.340 ;
        RECT 6.760 1.180 7.175 1.340 ;
        RECT 7.015 1.180 7.430 1.340 ;
        RECT 7.270 1.180 7.685 1.340 ;
        RECT 7.525 1.180 7.940 1.340 ;
        RECT 5.180 1.180 5.440 1.340 ;
        RECT 6.710 1.180 6.970 1.340 ;
        RECT 7.730 1.180 7.990 1.340 ;
        RECT 4.925 1.600 5.185 1.760 ;
        RECT 5.055 1.180 5.310 1.340 ;
        RECT 5.310 1.180 5.565 1.340 ;
        RECT 5.565 1.180 5.820 1.340 ;
        RECT 5.820 1.180 6.075 1.340 ;
        RECT 6.075 1.180 6.330 1.340 ;
        RECT 6.330 1.180 6.585 1.340 ;
        RECT 6.585 1.180 6.840 1.340 ;
        RECT 6.840 1.180 7.095 1.340 ;
        RECT 7.095 1.180 7.350 1.340 ;
        RECT 7.350 1.180 7.605 1.340 ;
        RECT 7.605 1.180 7.860 1.340 ;
        RECT 4.925 1.155 7.990 1.365 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.250 0.760 6.665 0.920 ;
        RECT 6.505 0.760 6.920 0.920 ;
        RECT 6.760 0.760 7.175 0.920 ;
        RECT 7.015 0.760 7.430 0.920 ;
        RECT 7.270 0.760 7.685 0.920 ;
        RECT 7.525 0.760 7.940 0.920 ;
        RECT 7.780 0.760 8.195 0.920 ;
        RECT 8.035 0.760 8.450 0.920 ;
        RECT 8.240 0.760 8.500 0.920 ;
        RECT 10.840 1.180 11.255 1.340 ;
        RECT 11.095 1.180 11.255 1.760 ;
        RECT 6.200 0.760 6.460 0.920 ;
        RECT 7.220 0.760 7.480 0.920 ;
        RECT 10.790 1.180 11.050 1.340 ;
        RECT 11.045 1.600 11.305 1.760 ;
        RECT 6.330 0.760 6.585 0.920 ;
        RECT 6.585 0.760 6.840 0.920 ;
        RECT 6.840 0.760 7.095 0.920 ;
        RECT 7.095 0.760 7.350 0.920 ;
        RECT 7.350 0.760 7.605 0.920 ;
        RECT 7.605 0.760 7.860 0.920 ;
        RECT 7.860 0.760 8.115 0.920 ;
        RECT 8.115 0.760 8.370 0.920 ;
        RECT 10.920 1.180 11.175 1.340 ;
        RECT 6.200 0.735 8.500 0.945 ;
    END
  END B_N
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.825 4.120 4.240 4.280 ;
        RECT 4.030 3.280 4.290 3.440 ;
        RECT 4.080 3.280 4.240 3.860 ;
        RECT 4.080 3.700 4.240 4.280 ;
        RECT 4.080 4.120 4.495 4.280 ;
        RECT 3.905 4.120 4.160 4.280 ;
        RECT 4.160 4.120 4.415 4.280 ;
        RECT 3.775 4.095 4.545 4.305 ;
        RECT 12.145 4.120 12.560 4.280 ;
        RECT 12.400 4.120 12.815 4.280 ;
        RECT 12.655 4.120 13.070 4.280 ;
        RECT 12.910 4.120 13.325 4.280 ;
        RECT 13.165 4.120 13.580 4.280 ;
        RECT 13.420 4.120 13.580 4.700 ;
        RECT 13.370 4.540 13.630 4.700 ;
        RECT 12.225 4.120 12.480 4.280 ;
        RECT 12.480 4.120 12.735 4.280 ;
        RECT 12.735 4.120 12.990 4.280 ;
        RECT 12.990 4.120 13.245 4.280 ;
        RECT 13.245 4.120 13.500 4.280 ;
        RECT 12.095 4.095 13.630 4.305 ;
        RECT 4.415 4.095 12.225 4.305 ;
        RECT 4.415 4.095 12.225 4.305 ;
    END
  END CI
  PIN CI_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.010 3.700 3.270 3.860 ;
        RECT 3.060 3.700 3.220 4.280 ;
        RECT 3.060 4.120 3.220 4.700 ;
        RECT 3.060 4.540 3.475 4.700 ;
        RECT 3.315 4.540 3.730 4.700 ;
        RECT 3.570 4.540 3.985 4.700 ;
        RECT 3.825 4.540 4.240 4.700 ;
        RECT 4.080 4.540 4.495 4.700 ;
        RECT 3.140 4.540 3.395 4.700 ;
        RECT 3.395 4.540 3.650 4.700 ;
        RECT 3.650 4.540 3.905 4.700 ;
        RECT 3.905 4.540 4.160 4.700 ;
        RECT 4.160 4.540 4.415 4.700 ;
        RECT 3.010 4.515 4.545 4.725 ;
        RECT 12.145 4.540 12.560 4.700 ;
        RECT 12.400 4.540 12.815 4.700 ;
        RECT 12.655 4.540 13.070 4.700 ;
        RECT 12.860 4.540 13.120 4.700 ;
        RECT 12.225 4.540 12.480 4.700 ;
        RECT 12.480 4.540 12.735 4.700 ;
        RECT 12.735 4.540 12.990 4.700 ;
        RECT 12.095 4.515 13.120 4.725 ;
        RECT 4.415 4.515 12.225 4.725 ;
        RECT 4.415 4.515 12.225 4.725 ;
    END
  END CI_N
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.255 2.860 0.670 3.020 ;
        RECT 0.510 2.860 0.925 3.020 ;
        RECT 0.765 2.020 0.925 2.600 ;
        RECT 0.765 2.440 0.925 3.020 ;
        RECT 0.765 2.860 1.180 3.020 ;
        RECT 0.765 2.860 0.925 3.440 ;
        RECT 0.765 3.280 0.925 3.860 ;
        RECT 1.020 2.860 1.435 3.020 ;
        RECT 0.715 2.020 0.975 2.180 ;
        RECT 0.715 3.700 0.975 3.860 ;
        RECT 0.335 2.860 0.590 3.020 ;
        RECT 0.590 2.860 0.845 3.020 ;
        RECT 0.845 2.860 1.100 3.020 ;
        RECT 1.100 2.860 1.355 3.020 ;
        RECT 0.205 2.835 1.485 3.045 ;
    END
  END S
  PIN S_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.530 2.020 1.945 2.180 ;
        RECT 1.785 2.020 2.200 2.180 ;
        RECT 1.785 3.700 2.200 3.860 ;
        RECT 1.785 2.020 2.200 2.180 ;
        RECT 2.040 2.020 2.455 2.180 ;
        RECT 2.040 2.020 2.200 2.600 ;
        RECT 2.040 2.440 2.200 3.020 ;
        RECT 2.040 2.860 2.200 3.440 ;
        RECT 2.040 3.280 2.200 3.860 ;
        RECT 1.735 2.020 1.995 2.180 ;
        RECT 1.735 3.700 1.995 3.860 ;
        RECT 1.610 2.020 1.865 2.180 ;
        RECT 1.865 2.020 2.120 2.180 ;
        RECT 1.865 3.700 2.120 3.860 ;
        RECT 2.120 2.020 2.375 2.180 ;
        RECT 1.480 1.995 2.505 2.205 ;
    END
  END S_N
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.455 2.020 17.870 2.180 ;
        RECT 17.710 2.020 18.125 2.180 ;
        RECT 17.965 2.020 18.125 2.600 ;
        RECT 17.965 2.440 18.380 2.600 ;
        RECT 18.220 3.700 18.635 3.860 ;
        RECT 18.220 2.440 18.635 2.600 ;
        RECT 18.475 2.440 18.635 3.020 ;
        RECT 18.475 3.700 18.890 3.860 ;
        RECT 18.475 2.860 18.890 3.020 ;
        RECT 18.730 2.860 18.890 3.440 ;
        RECT 18.730 3.280 18.890 3.860 ;
        RECT 18.730 3.700 19.145 3.860 ;
        RECT 18.730 3.700 19.145 3.860 ;
        RECT 17.405 2.020 17.665 2.180 ;
        RECT 18.935 3.700 19.195 3.860 ;
        RECT 17.535 2.020 17.790 2.180 ;
        RECT 17.790 2.020 18.045 2.180 ;
        RECT 18.045 2.440 18.300 2.600 ;
        RECT 18.300 2.440 18.555 2.600 ;
        RECT 18.300 3.700 18.555 3.860 ;
        RECT 18.555 2.860 18.810 3.020 ;
        RECT 18.555 3.700 18.810 3.860 ;
        RECT 18.810 3.700 19.065 3.860 ;
        RECT 18.170 3.675 19.195 3.885 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.475 1.600 18.890 1.760 ;
        RECT 18.475 1.600 18.890 1.760 ;
        RECT 18.730 1.600 19.145 1.760 ;
        RECT 18.730 1.600 18.890 2.180 ;
        RECT 18.985 1.600 19.400 1.760 ;
        RECT 18.730 2.020 19.145 2.180 ;
        RECT 19.240 1.600 19.655 1.760 ;
        RECT 18.985 2.020 19.400 2.180 ;
        RECT 19.240 2.020 19.655 2.180 ;
        RECT 19.495 2.020 19.655 2.600 ;
        RECT 19.495 2.440 19.655 3.020 ;
        RECT 19.495 2.860 19.910 3.020 ;
        RECT 19.750 2.860 20.165 3.020 ;
        RECT 20.005 2.860 20.165 3.440 ;
        RECT 20.005 3.280 20.165 3.860 ;
        RECT 18.425 1.600 18.685 1.760 ;
        RECT 19.955 3.700 20.215 3.860 ;
        RECT 18.555 1.600 18.810 1.760 ;
        RECT 18.810 1.600 19.065 1.760 ;
        RECT 18.810 1.680 19.065 2.100 ;
        RECT 18.810 2.020 19.065 2.180 ;
        RECT 19.065 1.600 19.320 1.760 ;
        RECT 19.065 1.680 19.320 2.100 ;
        RECT 19.065 2.020 19.320 2.180 ;
        RECT 19.320 1.600 19.575 1.760 ;
        RECT 19.320 1.680 19.575 2.100 ;
        RECT 19.320 2.020 19.575 2.180 ;
        RECT 19.575 2.860 19.830 3.020 ;
        RECT 19.830 2.860 20.085 3.020 ;
        RECT 18.425 1.575 19.705 1.785 ;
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
        RECT 0.000 5.660 4.800 6.100 ;
        RECT 1.020 4.120 1.435 4.280 ;
        RECT 1.020 4.120 1.180 4.700 ;
        RECT 1.020 4.540 1.180 5.120 ;
        RECT 1.275 3.700 1.435 4.280 ;
        RECT 1.020 4.960 1.180 5.880 ;
        RECT 1.225 3.700 1.485 3.860 ;
        RECT 1.100 4.120 1.355 4.280 ;
        RECT 4.800 5.660 12.000 6.100 ;
        RECT 12.000 5.660 17.280 6.100 ;
        RECT 17.280 5.660 20.640 6.100 ;
        RECT 19.495 3.700 19.655 4.280 ;
        RECT 19.495 4.120 19.910 4.280 ;
        RECT 19.750 4.120 19.910 4.700 ;
        RECT 19.750 4.540 19.910 5.120 ;
        RECT 19.750 4.960 19.910 5.880 ;
        RECT 19.445 3.700 19.705 3.860 ;
        RECT 19.575 4.120 19.830 4.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.800 0.220 ;
        RECT 1.020 0.760 1.180 1.340 ;
        RECT 1.020 1.180 1.435 1.340 ;
        RECT 1.275 1.180 1.435 1.760 ;
        RECT 1.020 0.000 1.180 0.920 ;
        RECT 1.225 1.600 1.485 1.760 ;
        RECT 1.100 1.180 1.355 1.340 ;
        RECT 4.800 -0.220 12.000 0.220 ;
        RECT 9.055 0.760 9.215 1.340 ;
        RECT 9.055 1.180 9.215 1.760 ;
        RECT 9.055 0.000 9.215 0.920 ;
        RECT 9.005 1.600 9.265 1.760 ;
        RECT 12.000 -0.220 17.280 0.220 ;
        RECT 17.280 -0.220 20.640 0.220 ;
        RECT 17.965 0.760 18.125 1.340 ;
        RECT 17.965 1.180 18.125 1.760 ;
        RECT 17.965 0.000 18.125 0.920 ;
        RECT 17.915 1.600 18.175 1.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.480 0.760 1.740 0.920 ;
      RECT 1.530 0.760 1.945 0.920 ;
      RECT 1.785 0.760 1.945 1.340 ;
      RECT 1.785 1.180 2.200 1.340 ;
      RECT 2.040 1.180 2.455 1.340 ;
      RECT 2.295 1.180 2.455 1.760 ;
      RECT 2.295 1.180 2.710 1.340 ;
      RECT 2.805 0.760 2.965 1.340 ;
      RECT 2.550 1.180 2.965 1.340 ;
      RECT 2.805 0.760 3.220 0.920 ;
      RECT 3.060 0.760 3.475 0.920 ;
      RECT 3.315 0.760 3.730 0.920 ;
      RECT 3.570 0.760 3.985 0.920 ;
      RECT 3.825 0.760 4.240 0.920 ;
      RECT 4.080 0.760 4.240 1.340 ;
      RECT 4.080 1.180 4.495 1.340 ;
      RECT 4.335 1.180 4.495 1.760 ;
      RECT 3.315 2.020 3.475 2.600 ;
      RECT 3.315 2.440 3.475 3.020 ;
      RECT 3.315 2.860 3.475 3.440 ;
      RECT 3.315 3.280 3.730 3.440 ;
      RECT 3.570 3.280 3.730 3.860 ;
      RECT 3.520 3.700 3.780 3.860 ;
      RECT 2.550 2.440 2.965 2.600 ;
      RECT 2.550 2.440 2.710 3.020 ;
      RECT 2.550 2.860 2.710 3.440 ;
      RECT 2.550 3.280 2.710 3.860 ;
      RECT 2.550 3.700 2.710 4.280 ;
      RECT 2.550 4.120 2.710 4.700 ;
      RECT 2.550 4.540 2.710 5.120 ;
      RECT 2.550 4.960 2.965 5.120 ;
      RECT 2.805 2.020 2.965 2.600 ;
      RECT 2.805 4.960 3.220 5.120 ;
      RECT 3.060 4.960 3.475 5.120 ;
      RECT 3.315 4.960 3.730 5.120 ;
      RECT 3.570 4.960 3.985 5.120 ;
      RECT 3.825 4.960 4.240 5.120 ;
      RECT 4.080 4.960 4.495 5.120 ;
      RECT 3.825 2.020 3.985 2.600 ;
      RECT 3.825 2.440 3.985 3.020 ;
      RECT 3.825 2.860 4.240 3.020 ;
      RECT 4.080 2.860 4.495 3.020 ;
      RECT 2.245 1.600 2.505 1.760 ;
      RECT 2.755 2.020 3.015 2.180 ;
      RECT 3.265 2.020 3.525 2.180 ;
      RECT 3.775 2.020 4.035 2.180 ;
      RECT 4.285 1.600 4.545 1.760 ;
      RECT 1.610 0.760 1.865 0.920 ;
      RECT 1.865 1.180 2.120 1.340 ;
      RECT 2.120 1.180 2.375 1.340 ;
      RECT 2.375 1.180 2.630 1.340 ;
      RECT 2.630 1.180 2.885 1.340 ;
      RECT 2.630 2.440 2.885 2.600 ;
      RECT 2.630 4.960 2.885 5.120 ;
      RECT 2.885 0.760 3.140 0.920 ;
      RECT 2.885 4.960 3.140 5.120 ;
      RECT 3.140 0.760 3.395 0.920 ;
      RECT 3.140 4.960 3.395 5.120 ;
      RECT 3.395 0.760 3.650 0.920 ;
      RECT 3.395 3.280 3.650 3.440 ;
      RECT 3.395 4.960 3.650 5.120 ;
      RECT 3.650 0.760 3.905 0.920 ;
      RECT 3.650 4.960 3.905 5.120 ;
      RECT 3.905 0.760 4.160 0.920 ;
      RECT 3.905 2.860 4.160 3.020 ;
      RECT 3.905 4.960 4.160 5.120 ;
      RECT 4.160 1.180 4.415 1.340 ;
      RECT 4.160 2.860 4.415 3.020 ;
      RECT 4.160 4.960 4.415 5.120 ;
      RECT 2.500 4.935 4.545 5.145 ;
      RECT 3.775 2.835 4.545 3.045 ;
      RECT 8.545 2.020 8.960 2.180 ;
      RECT 8.800 2.020 9.215 2.180 ;
      RECT 9.055 2.020 9.215 2.600 ;
      RECT 9.055 2.440 9.215 3.020 ;
      RECT 9.055 2.860 9.215 3.440 ;
      RECT 9.055 3.280 9.470 3.440 ;
      RECT 10.840 3.280 11.255 3.440 ;
      RECT 10.790 3.280 11.050 3.440 ;
      RECT 11.095 3.280 11.510 3.440 ;
      RECT 11.350 3.280 11.765 3.440 ;
      RECT 9.260 3.280 9.520 3.440 ;
      RECT 10.585 2.020 10.745 2.600 ;
      RECT 10.585 2.440 10.745 3.020 ;
      RECT 10.585 2.860 11.000 3.020 ;
      RECT 10.840 2.860 11.255 3.020 ;
      RECT 11.095 2.860 11.510 3.020 ;
      RECT 11.350 2.860 11.765 3.020 ;
      RECT 9.565 2.020 9.725 2.600 ;
      RECT 9.565 2.440 9.725 3.020 ;
      RECT 9.565 2.860 9.980 3.020 ;
      RECT 9.820 2.860 10.235 3.020 ;
      RECT 10.075 2.860 10.235 3.440 ;
      RECT 10.075 3.280 10.235 3.860 ;
      RECT 10.075 3.700 10.490 3.860 ;
      RECT 10.330 3.700 10.745 3.860 ;
      RECT 10.585 3.700 11.000 3.860 ;
      RECT 10.840 3.700 11.255 3.860 ;
      RECT 11.095 3.700 11.510 3.860 ;
      RECT 11.350 3.700 11.765 3.860 ;
      RECT 5.485 2.020 5.900 2.180 ;
      RECT 5.740 3.280 6.155 3.440 ;
      RECT 5.740 2.020 6.155 2.180 ;
      RECT 5.995 2.020 6.155 2.600 ;
      RECT 5.995 2.440 6.155 3.020 ;
      RECT 5.995 2.860 6.155 3.440 ;
      RECT 6.200 4.960 6.460 5.120 ;
      RECT 6.250 4.960 6.665 5.120 ;
      RECT 6.505 4.960 6.920 5.120 ;
      RECT 6.760 4.960 7.175 5.120 ;
      RECT 7.015 4.960 7.430 5.120 ;
      RECT 7.270 4.960 7.685 5.120 ;
      RECT 7.525 4.960 7.940 5.120 ;
      RECT 7.780 4.960 8.195 5.120 ;
      RECT 8.035 4.960 8.450 5.120 ;
      RECT 8.290 4.960 8.705 5.120 ;
      RECT 8.545 4.960 8.960 5.120 ;
      RECT 8.800 4.960 9.215 5.120 ;
      RECT 9.055 4.960 9.470 5.120 ;
      RECT 9.310 4.960 9.725 5.120 ;
      RECT 9.565 4.960 9.980 5.120 ;
      RECT 9.820 4.960 10.235 5.120 ;
      RECT 10.075 4.960 10.490 5.120 ;
      RECT 10.330 4.960 10.745 5.120 ;
      RECT 10.585 4.960 11.000 5.120 ;
      RECT 10.840 4.960 11.255 5.120 ;
      RECT 11.095 4.960 11.510 5.120 ;
      RECT 11.350 4.960 11.765 5.120 ;
      RECT 5.690 3.280 5.950 3.440 ;
      RECT 4.975 4.960 5.390 5.120 ;
      RECT 5.230 4.960 5.645 5.120 ;
      RECT 5.180 4.960 5.440 5.120 ;
      RECT 6.505 2.020 6.665 2.600 ;
      RECT 6.505 2.440 6.665 3.020 ;
      RECT 6.505 2.860 6.920 3.020 ;
      RECT 6.710 2.860 6.970 3.020 ;
      RECT 4.975 2.860 5.135 3.440 ;
      RECT 4.975 2.860 5.390 3.020 ;
      RECT 4.975 3.280 5.135 3.860 ;
      RECT 4.975 3.700 5.390 3.860 ;
      RECT 5.230 2.860 5.645 3.020 ;
      RECT 5.230 3.700 5.645 3.860 ;
      RECT 5.485 3.700 5.900 3.860 ;
      RECT 5.740 3.700 6.155 3.860 ;
      RECT 5.995 3.700 6.410 3.860 ;
      RECT 6.200 3.700 6.460 3.860 ;
      RECT 7.525 2.020 7.940 2.180 ;
      RECT 7.780 3.280 8.195 3.440 ;
      RECT 7.780 2.020 8.195 2.180 ;
      RECT 8.035 2.020 8.195 2.600 ;
      RECT 8.035 2.440 8.195 3.020 ;
      RECT 8.035 2.860 8.195 3.440 ;
      RECT 7.730 3.280 7.990 3.440 ;
      RECT 5.435 2.020 5.695 2.180 ;
      RECT 6.455 2.020 6.715 2.180 ;
      RECT 7.475 2.020 7.735 2.180 ;
      RECT 8.495 2.020 8.755 2.180 ;
      RECT 9.515 2.020 9.775 2.180 ;
      RECT 10.535 2.020 10.795 2.180 ;
      RECT 5.055 2.860 5.310 3.020 ;
      RECT 5.055 3.700 5.310 3.860 ;
      RECT 5.055 4.960 5.310 5.120 ;
      RECT 5.310 2.860 5.565 3.020 ;
      RECT 5.310 3.700 5.565 3.860 ;
      RECT 5.310 4.960 5.565 5.120 ;
      RECT 5.565 2.020 5.820 2.180 ;
      RECT 5.565 3.700 5.820 3.860 ;
      RECT 5.820 2.020 6.075 2.180 ;
      RECT 5.820 3.280 6.075 3.440 ;
      RECT 5.820 3.700 6.075 3.860 ;
      RECT 6.075 3.700 6.330 3.860 ;
      RECT 6.330 4.960 6.585 5.120 ;
      RECT 6.585 2.860 6.840 3.020 ;
      RECT 6.585 4.960 6.840 5.120 ;
      RECT 6.840 4.960 7.095 5.120 ;
      RECT 7.095 4.960 7.350 5.120 ;
      RECT 7.350 4.960 7.605 5.120 ;
      RECT 7.605 2.020 7.860 2.180 ;
      RECT 7.605 4.960 7.860 5.120 ;
      RECT 7.860 2.020 8.115 2.180 ;
      RECT 7.860 3.280 8.115 3.440 ;
      RECT 7.860 4.960 8.115 5.120 ;
      RECT 8.115 4.960 8.370 5.120 ;
      RECT 8.370 4.960 8.625 5.120 ;
      RECT 8.625 2.020 8.880 2.180 ;
      RECT 8.625 4.960 8.880 5.120 ;
      RECT 8.880 2.020 9.135 2.180 ;
      RECT 8.880 4.960 9.135 5.120 ;
      RECT 9.135 3.280 9.390 3.440 ;
      RECT 9.135 4.960 9.390 5.120 ;
      RECT 9.390 4.960 9.645 5.120 ;
      RECT 9.645 2.860 9.900 3.020 ;
      RECT 9.645 4.960 9.900 5.120 ;
      RECT 9.900 2.860 10.155 3.020 ;
      RECT 9.900 4.960 10.155 5.120 ;
      RECT 10.155 3.700 10.410 3.860 ;
      RECT 10.155 4.960 10.410 5.120 ;
      RECT 10.410 3.700 10.665 3.860 ;
      RECT 10.410 4.960 10.665 5.120 ;
      RECT 10.665 2.860 10.920 3.020 ;
      RECT 10.665 3.700 10.920 3.860 ;
      RECT 10.665 4.960 10.920 5.120 ;
      RECT 10.920 2.860 11.175 3.020 ;
      RECT 10.920 3.280 11.175 3.440 ;
      RECT 10.920 3.700 11.175 3.860 ;
      RECT 10.920 4.960 11.175 5.120 ;
      RECT 11.175 2.860 11.430 3.020 ;
      RECT 11.175 3.280 11.430 3.440 ;
      RECT 11.175 3.700 11.430 3.860 ;
      RECT 11.175 4.960 11.430 5.120 ;
      RECT 11.430 2.860 11.685 3.020 ;
      RECT 11.430 3.280 11.685 3.440 ;
      RECT 11.430 3.700 11.685 3.860 ;
      RECT 11.430 4.960 11.685 5.120 ;
      RECT 10.790 3.255 11.815 3.465 ;
      RECT 10.535 2.835 11.815 3.045 ;
      RECT 10.025 3.675 11.815 3.885 ;
      RECT 6.200 4.935 11.815 5.145 ;
      RECT 4.925 4.935 5.695 5.145 ;
      RECT 4.925 2.835 5.695 3.045 ;
      RECT 12.145 3.280 12.560 3.440 ;
      RECT 12.400 3.280 12.815 3.440 ;
      RECT 12.655 3.280 13.070 3.440 ;
      RECT 12.655 2.020 13.070 2.180 ;
      RECT 12.910 2.020 13.070 2.600 ;
      RECT 12.910 3.280 13.325 3.440 ;
      RECT 12.910 2.440 13.325 2.600 ;
      RECT 13.165 2.440 13.325 3.020 ;
      RECT 13.165 2.860 13.325 3.440 ;
      RECT 12.145 2.860 12.560 3.020 ;
      RECT 12.400 2.860 12.815 3.020 ;
      RECT 12.350 2.860 12.610 3.020 ;
      RECT 14.185 2.020 14.600 2.180 ;
      RECT 14.440 2.020 14.600 2.600 ;
      RECT 14.440 2.440 14.600 3.020 ;
      RECT 14.440 2.860 14.600 3.440 ;
      RECT 14.440 3.280 14.600 3.860 ;
      RECT 14.440 3.700 14.600 4.280 ;
      RECT 14.440 4.120 14.600 4.700 ;
      RECT 14.440 4.540 14.600 5.120 ;
      RECT 14.390 4.960 14.650 5.120 ;
      RECT 12.145 3.700 12.560 3.860 ;
      RECT 12.400 3.700 12.815 3.860 ;
      RECT 12.655 3.700 13.070 3.860 ;
      RECT 12.910 3.700 13.325 3.860 ;
      RECT 13.165 3.700 13.580 3.860 ;
      RECT 13.370 3.700 13.630 3.860 ;
      RECT 14.950 3.700 15.365 3.860 ;
      RECT 15.205 2.020 15.365 2.600 ;
      RECT 15.205 2.440 15.365 3.020 ;
      RECT 15.205 2.860 15.365 3.440 ;
      RECT 15.205 3.280 15.365 3.860 ;
      RECT 14.900 3.700 15.160 3.860 ;
      RECT 12.145 4.960 12.560 5.120 ;
      RECT 12.400 4.960 12.815 5.120 ;
      RECT 12.655 4.960 13.070 5.120 ;
      RECT 12.910 4.960 13.325 5.120 ;
      RECT 13.165 4.960 13.580 5.120 ;
      RECT 13.420 4.960 13.835 5.120 ;
      RECT 13.675 2.020 13.835 2.600 ;
      RECT 13.675 2.440 13.835 3.020 ;
      RECT 13.675 2.860 13.835 3.440 ;
      RECT 13.675 4.960 14.090 5.120 ;
      RECT 13.675 3.280 14.090 3.440 ;
      RECT 13.930 3.280 14.090 3.860 ;
      RECT 13.930 3.700 14.090 4.280 ;
      RECT 13.930 4.120 14.090 4.700 ;
      RECT 13.930 4.540 14.090 5.120 ;
      RECT 13.165 1.180 13.325 1.760 ;
      RECT 13.165 1.180 13.580 1.340 ;
      RECT 13.420 1.180 13.835 1.340 ;
      RECT 13.675 1.180 14.090 1.340 ;
      RECT 14.185 0.760 14.345 1.340 ;
      RECT 13.930 1.180 14.345 1.340 ;
      RECT 14.185 0.760 14.600 0.920 ;
      RECT 14.440 0.760 14.855 0.920 ;
      RECT 14.695 0.760 15.110 0.920 ;
      RECT 14.950 0.760 15.365 0.920 ;
      RECT 15.205 0.760 15.620 0.920 ;
      RECT 15.460 0.760 15.875 0.920 ;
      RECT 15.715 3.280 16.130 3.440 ;
      RECT 15.715 0.760 16.130 0.920 ;
      RECT 15.970 0.760 16.130 1.340 ;
      RECT 15.970 3.280 16.385 3.440 ;
      RECT 15.970 1.180 16.385 1.340 ;
      RECT 16.225 1.180 16.385 1.760 ;
      RECT 16.225 3.280 16.640 3.440 ;
      RECT 16.225 1.600 16.640 1.760 ;
      RECT 16.480 1.600 16.640 2.180 ;
      RECT 16.480 2.020 16.640 2.600 ;
      RECT 16.480 3.280 16.895 3.440 ;
      RECT 16.430 3.280 16.690 3.440 ;
      RECT 16.430 2.440 16.690 2.600 ;
      RECT 14.695 1.180 14.855 1.760 ;
      RECT 14.695 1.180 15.110 1.340 ;
      RECT 14.950 1.180 15.365 1.340 ;
      RECT 15.205 1.180 15.620 1.340 ;
      RECT 15.460 1.180 15.620 1.760 ;
      RECT 15.460 1.600 15.875 1.760 ;
      RECT 15.715 1.600 15.875 2.180 ;
      RECT 15.715 2.020 15.875 2.600 ;
      RECT 15.715 2.440 15.875 3.020 ;
      RECT 15.715 2.860 16.130 3.020 ;
      RECT 15.970 2.860 16.385 3.020 ;
      RECT 16.225 2.860 16.640 3.020 ;
      RECT 16.480 2.860 16.895 3.020 ;
      RECT 12.605 2.020 12.865 2.180 ;
      RECT 13.115 1.600 13.375 1.760 ;
      RECT 13.625 2.020 13.885 2.180 ;
      RECT 14.135 2.020 14.395 2.180 ;
      RECT 14.645 1.600 14.905 1.760 ;
      RECT 15.155 2.020 15.415 2.180 ;
      RECT 12.225 2.860 12.480 3.020 ;
      RECT 12.225 3.280 12.480 3.440 ;
      RECT 12.225 3.700 12.480 3.860 ;
      RECT 12.225 4.960 12.480 5.120 ;
      RECT 12.480 2.860 12.735 3.020 ;
      RECT 12.480 3.280 12.735 3.440 ;
      RECT 12.480 3.700 12.735 3.860 ;
      RECT 12.480 4.960 12.735 5.120 ;
      RECT 12.735 2.020 12.990 2.180 ;
      RECT 12.735 3.280 12.990 3.440 ;
      RECT 12.735 3.700 12.990 3.860 ;
      RECT 12.735 4.960 12.990 5.120 ;
      RECT 12.990 2.440 13.245 2.600 ;
      RECT 12.990 3.280 13.245 3.440 ;
      RECT 12.990 3.700 13.245 3.860 ;
      RECT 12.990 4.960 13.245 5.120 ;
      RECT 13.245 1.180 13.500 1.340 ;
      RECT 13.245 3.700 13.500 3.860 ;
      RECT 13.245 4.960 13.500 5.120 ;
      RECT 13.500 1.180 13.755 1.340 ;
      RECT 13.500 4.960 13.755 5.120 ;
      RECT 13.755 1.180 14.010 1.340 ;
      RECT 13.755 3.280 14.010 3.440 ;
      RECT 13.755 4.960 14.010 5.120 ;
      RECT 14.010 1.180 14.265 1.340 ;
      RECT 14.265 0.760 14.520 0.920 ;
      RECT 14.265 2.020 14.520 2.180 ;
      RECT 14.520 0.760 14.775 0.920 ;
      RECT 14.775 0.760 15.030 0.920 ;
      RECT 14.775 1.180 15.030 1.340 ;
      RECT 15.030 0.760 15.285 0.920 ;
      RECT 15.030 1.180 15.285 1.340 ;
      RECT 15.030 3.700 15.285 3.860 ;
      RECT 15.285 0.760 15.540 0.920 ;
      RECT 15.285 1.180 15.540 1.340 ;
      RECT 15.540 0.760 15.795 0.920 ;
      RECT 15.540 1.600 15.795 1.760 ;
      RECT 15.795 0.760 16.050 0.920 ;
      RECT 15.795 2.860 16.050 3.020 ;
      RECT 15.795 3.280 16.050 3.440 ;
      RECT 16.050 1.180 16.305 1.340 ;
      RECT 16.050 2.860 16.305 3.020 ;
      RECT 16.050 3.280 16.305 3.440 ;
      RECT 16.305 1.600 16.560 1.760 ;
      RECT 16.305 2.860 16.560 3.020 ;
      RECT 16.305 3.280 16.560 3.440 ;
      RECT 16.560 2.860 16.815 3.020 ;
      RECT 16.560 3.280 16.815 3.440 ;
      RECT 12.095 3.255 13.375 3.465 ;
      RECT 12.095 2.835 12.865 3.045 ;
      RECT 12.095 3.675 13.630 3.885 ;
      RECT 12.095 4.935 14.140 5.145 ;
      RECT 15.665 3.255 16.945 3.465 ;
      RECT 15.665 2.835 16.945 3.045 ;
      RECT 17.455 3.280 17.870 3.440 ;
      RECT 17.710 3.280 18.125 3.440 ;
      RECT 17.965 3.280 18.380 3.440 ;
      RECT 18.170 3.280 18.430 3.440 ;
      RECT 17.455 2.860 17.870 3.020 ;
      RECT 17.710 2.860 18.125 3.020 ;
      RECT 17.660 2.860 17.920 3.020 ;
      RECT 17.660 3.700 17.920 3.860 ;
      RECT 17.710 3.700 17.870 4.280 ;
      RECT 17.710 4.120 17.870 4.700 ;
      RECT 17.710 4.540 18.125 4.700 ;
      RECT 17.965 4.540 18.380 4.700 ;
      RECT 18.220 4.540 18.635 4.700 ;
      RECT 18.475 4.540 18.890 4.700 ;
      RECT 18.730 4.540 19.145 4.700 ;
      RECT 18.985 4.540 19.400 4.700 ;
      RECT 19.190 4.540 19.450 4.700 ;
      RECT 17.535 2.860 17.790 3.020 ;
      RECT 17.535 3.280 17.790 3.440 ;
      RECT 17.790 2.860 18.045 3.020 ;
      RECT 17.790 3.280 18.045 3.440 ;
      RECT 17.790 4.540 18.045 4.700 ;
      RECT 18.045 3.280 18.300 3.440 ;
      RECT 18.045 4.540 18.300 4.700 ;
      RECT 18.300 4.540 18.555 4.700 ;
      RECT 18.555 4.540 18.810 4.700 ;
      RECT 18.810 4.540 19.065 4.700 ;
      RECT 19.065 4.540 19.320 4.700 ;
      RECT 17.405 3.255 18.430 3.465 ;
      RECT 17.405 2.835 18.175 3.045 ;
      RECT 4.415 4.935 5.055 5.145 ;
      RECT 4.415 2.835 5.055 3.045 ;
      RECT 11.685 3.255 12.225 3.465 ;
      RECT 11.685 2.835 12.225 3.045 ;
      RECT 11.685 3.675 12.225 3.885 ;
      RECT 11.685 4.935 12.225 5.145 ;
      RECT 16.815 3.255 17.535 3.465 ;
      RECT 16.815 2.835 17.535 3.045 ;
  END
END cpl_fa_nokeeper_x1

END LIBRARY
