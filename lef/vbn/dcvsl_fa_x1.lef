VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcvsl_fa_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcvsl_fa_x1 0 0 ;
  SIZE 14.880 BY 5.880 ;
  SYMMETRY X Y ;
  SITE icdr_vbn_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.590 4.540 5.005 4.700 ;
        RECT 4.540 4.540 4.800 4.700 ;
        RECT 4.845 4.540 5.260 4.700 ;
        RECT 5.100 4.540 5.515 4.700 ;
        RECT 5.355 4.540 5.770 4.700 ;
        RECT 5.610 4.540 6.025 4.700 ;
        RECT 4.670 4.540 4.925 4.700 ;
        RECT 4.925 4.540 5.180 4.700 ;
        RECT 5.180 4.540 5.435 4.700 ;
        RECT 5.435 4.540 5.690 4.700 ;
        RECT 5.690 4.540 5.945 4.700 ;
        RECT 4.540 4.515 6.075 4.725 ;
        RECT 6.610 4.540 7.025 4.700 ;
        RECT 6.865 4.540 7.280 4.700 ;
        RECT 7.120 4.540 7.535 4.700 ;
        RECT 7.375 4.540 7.790 4.700 ;
        RECT 7.630 4.540 8.045 4.700 ;
        RECT 7.885 4.540 8.300 4.700 ;
        RECT 8.140 4.540 8.555 4.700 ;
        RECT 8.395 4.540 8.810 4.700 ;
        RECT 8.600 4.540 8.860 4.700 ;
        RECT 6.690 4.540 6.945 4.700 ;
        RECT 6.945 4.540 7.200 4.700 ;
        RECT 7.200 4.540 7.455 4.700 ;
        RECT 7.455 4.540 7.710 4.700 ;
        RECT 7.710 4.540 7.965 4.700 ;
        RECT 7.965 4.540 8.220 4.700 ;
        RECT 8.220 4.540 8.475 4.700 ;
        RECT 8.475 4.540 8.730 4.700 ;
        RECT 6.560 4.515 8.860 4.725 ;
        RECT 5.945 4.515 6.690 4.725 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.520 0.760 3.780 0.920 ;
        RECT 3.570 0.760 3.985 0.920 ;
        RECT 3.825 0.760 4.240 0.920 ;
        RECT 4.080 0.760 4.495 0.920 ;
        RECT 4.335 0.760 4.750 0.920 ;
        RECT 4.590 0.760 5.005 0.920 ;
        RECT 4.845 0.760 5.260 0.920 ;
        RECT 5.100 3.280 5.515 3.440 ;
        RECT 5.050 3.280 5.310 3.440 ;
        RECT 5.355 3.280 5.770 3.440 ;
        RECT 5.610 3.280 6.025 3.440 ;
        RECT 5.050 0.760 5.310 0.920 ;
        RECT 3.650 0.760 3.905 0.920 ;
        RECT 3.905 0.760 4.160 0.920 ;
        RECT 4.160 0.760 4.415 0.920 ;
        RECT 4.415 0.760 4.670 0.920 ;
        RECT 4.670 0.760 4.925 0.920 ;
        RECT 4.925 0.760 5.180 0.920 ;
        RECT 5.180 3.280 5.435 3.440 ;
        RECT 5.435 3.280 5.690 3.440 ;
        RECT 5.690 3.280 5.945 3.440 ;
        RECT 5.050 3.255 6.075 3.465 ;
        RECT 6.610 3.280 7.025 3.440 ;
        RECT 6.865 3.280 7.280 3.440 ;
        RECT 7.120 3.280 7.535 3.440 ;
        RECT 7.375 3.280 7.790 3.440 ;
        RECT 7.630 3.280 8.045 3.440 ;
        RECT 7.885 3.280 8.300 3.440 ;
        RECT 8.140 3.280 8.555 3.440 ;
        RECT 8.395 3.280 8.810 3.440 ;
        RECT 8.650 3.280 9.065 3.440 ;
        RECT 8.905 3.280 9.320 3.440 ;
        RECT 9.110 2.440 9.370 2.600 ;
        RECT 9.160 2.440 9.320 3.020 ;
        RECT 9.160 2.860 9.320 3.440 ;
        RECT 9.160 3.280 9.320 3.860 ;
        RECT 9.110 3.700 9.370 3.860 ;
        RECT 6.690 3.280 6.945 3.440 ;
        RECT 6.945 3.280 7.200 3.440 ;
        RECT 7.200 3.280 7.455 3.440 ;
        RECT 7.455 3.280 7.710 3.440 ;
        RECT 7.710 3.280 7.965 3.440 ;
        RECT 7.965 3.280 8.220 3.440 ;
        RECT 8.220 3.280 8.475 3.440 ;
        RECT 8.475 3.280 8.730 3.440 ;
        RECT 8.730 3.280 8.985 3.440 ;
        RECT 8.985 3.280 9.240 3.440 ;
        RECT 6.560 3.255 9.370 3.465 ;
        RECT 5.945 3.255 6.690 3.465 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.990 2.440 2.250 2.600 ;
        RECT 2.040 2.440 2.455 2.600 ;
        RECT 2.295 2.440 2.710 2.600 ;
        RECT 2.550 2.440 2.965 2.600 ;
        RECT 2.805 2.440 3.220 2.600 ;
        RECT 4.030 4.540 4.290 4.700 ;
        RECT 4.080 4.540 4.240 5.120 ;
        RECT 4.080 4.960 4.495 5.120 ;
        RECT 4.335 4.960 4.750 5.120 ;
        RECT 4.590 4.960 5.005 5.120 ;
        RECT 4.845 4.960 5.260 5.120 ;
        RECT 5.100 4.960 5.515 5.120 ;
        RECT 5.355 4.960 5.770 5.120 ;
        RECT 5.610 4.960 6.025 5.120 ;
        RECT 3.010 2.440 3.270 2.600 ;
        RECT 2.120 2.440 2.375 2.600 ;
        RECT 2.375 2.440 2.630 2.600 ;
        RECT 2.630 2.440 2.885 2.600 ;
        RECT 2.885 2.440 3.140 2.600 ;
        RECT 4.160 4.960 4.415 5.120 ;
        RECT 4.415 4.960 4.670 5.120 ;
        RECT 4.670 4.960 4.925 5.120 ;
        RECT 4.925 4.960 5.180 5.120 ;
        RECT 5.180 4.960 5.435 5.120 ;
        RECT 5.435 4.960 5.690 5.120 ;
        RECT 5.690 4.960 5.945 5.120 ;
        RECT 4.030 4.935 6.075 5.145 ;
        RECT 6.610 4.960 7.025 5.120 ;
        RECT 6.560 4.960 6.820 5.120 ;
        RECT 6.865 4.960 7.280 5.120 ;
        RECT 6.690 4.960 6.945 5.120 ;
        RECT 6.945 4.960 7.200 5.120 ;
        RECT 6.560 4.935 7.330 5.145 ;
        RECT 5.945 4.935 6.690 5.145 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.540 2.440 4.800 2.600 ;
        RECT 4.590 2.440 4.750 3.020 ;
        RECT 4.590 2.860 4.750 3.440 ;
        RECT 4.590 3.280 4.750 3.860 ;
        RECT 4.590 3.700 5.005 3.860 ;
        RECT 4.845 3.700 5.260 3.860 ;
        RECT 5.100 3.700 5.515 3.860 ;
        RECT 5.355 3.700 5.770 3.860 ;
        RECT 5.610 3.700 6.025 3.860 ;
        RECT 4.670 3.700 4.925 3.860 ;
        RECT 4.925 3.700 5.180 3.860 ;
        RECT 5.180 3.700 5.435 3.860 ;
        RECT 5.435 3.700 5.690 3.860 ;
        RECT 5.690 3.700 5.945 3.860 ;
        RECT 4.540 3.675 6.075 3.885 ;
        RECT 6.610 3.700 7.025 3.860 ;
        RECT 6.865 3.700 7.280 3.860 ;
        RECT 7.120 3.700 7.535 3.860 ;
        RECT 7.375 3.700 7.790 3.860 ;
        RECT 7.580 3.700 7.840 3.860 ;
        RECT 6.690 3.700 6.945 3.860 ;
        RECT 6.945 3.700 7.200 3.860 ;
        RECT 7.200 3.700 7.455 3.860 ;
        RECT 7.455 3.700 7.710 3.860 ;
        RECT 6.560 3.675 7.840 3.885 ;
        RECT 5.945 3.675 6.690 3.885 ;
    END
  END B_N
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.460 2.440 0.720 2.600 ;
        RECT 0.510 2.440 0.670 3.020 ;
        RECT 0.510 2.860 0.670 3.440 ;
        RECT 0.510 3.280 0.670 3.860 ;
        RECT 0.510 3.700 0.670 4.280 ;
        RECT 0.510 4.120 0.670 4.700 ;
        RECT 0.510 4.540 0.925 4.700 ;
        RECT 0.765 4.540 1.180 4.700 ;
        RECT 1.020 4.540 1.180 5.120 ;
        RECT 2.500 4.960 2.760 5.120 ;
        RECT 2.550 4.960 2.965 5.120 ;
        RECT 2.805 4.960 3.220 5.120 ;
        RECT 3.060 4.960 3.475 5.120 ;
        RECT 3.570 4.120 3.730 4.700 ;
        RECT 3.570 4.120 3.985 4.280 ;
        RECT 3.570 4.540 3.730 5.120 ;
        RECT 3.315 4.960 3.730 5.120 ;
        RECT 3.825 4.120 4.240 4.280 ;
        RECT 4.080 4.120 4.495 4.280 ;
        RECT 4.335 4.120 4.750 4.280 ;
        RECT 4.590 4.120 5.005 4.280 ;
        RECT 4.845 4.120 5.260 4.280 ;
        RECT 5.100 4.120 5.515 4.280 ;
        RECT 5.355 4.120 5.770 4.280 ;
        RECT 5.610 4.120 6.025 4.280 ;
        RECT 0.970 4.960 1.230 5.120 ;
        RECT 0.590 4.540 0.845 4.700 ;
        RECT 0.845 4.540 1.100 4.700 ;
        RECT 2.630 4.960 2.885 5.120 ;
        RECT 2.885 4.960 3.140 5.120 ;
        RECT 3.140 4.960 3.395 5.120 ;
        RECT 3.395 4.960 3.650 5.120 ;
        RECT 3.650 4.120 3.905 4.280 ;
        RECT 3.905 4.120 4.160 4.280 ;
        RECT 4.160 4.120 4.415 4.280 ;
        RECT 4.415 4.120 4.670 4.280 ;
        RECT 4.670 4.120 4.925 4.280 ;
        RECT 4.925 4.120 5.180 4.280 ;
        RECT 5.180 4.120 5.435 4.280 ;
        RECT 5.435 4.120 5.690 4.280 ;
        RECT 5.690 4.120 5.945 4.280 ;
        RECT 3.520 4.095 6.075 4.305 ;
        RECT 6.610 4.120 7.025 4.280 ;
        RECT 6.865 4.120 7.280 4.280 ;
        RECT 7.120 4.120 7.535 4.280 ;
        RECT 7.375 4.120 7.790 4.280 ;
        RECT 7.630 4.120 8.045 4.280 ;
        RECT 7.885 4.120 8.300 4.280 ;
        RECT 8.140 4.120 8.555 4.280 ;
        RECT 8.395 4.120 8.810 4.280 ;
        RECT 8.650 4.120 9.065 4.280 ;
        RECT 8.905 4.120 9.320 4.280 ;
        RECT 9.160 4.120 9.575 4.280 ;
        RECT 9.415 4.120 9.830 4.280 ;
        RECT 9.620 3.700 9.880 3.860 ;
        RECT 9.670 3.700 9.830 4.280 ;
        RECT 10.130 0.760 10.390 0.920 ;
        RECT 10.180 0.760 10.595 0.920 ;
        RECT 10.435 0.760 10.850 0.920 ;
        RECT 10.690 0.760 11.105 0.920 ;
        RECT 10.945 0.760 11.360 0.920 ;
        RECT 11.150 0.760 11.410 0.920 ;
        RECT 6.690 4.120 6.945 4.280 ;
        RECT 6.945 4.120 7.200 4.280 ;
        RECT 7.200 4.120 7.455 4.280 ;
        RECT 7.455 4.120 7.710 4.280 ;
        RECT 7.710 4.120 7.965 4.280 ;
        RECT 7.965 4.120 8.220 4.280 ;
        RECT 8.220 4.120 8.475 4.280 ;
        RECT 8.475 4.120 8.730 4.280 ;
        RECT 8.730 4.120 8.985 4.280 ;
        RECT 8.985 4.120 9.240 4.280 ;
        RECT 9.240 4.120 9.495 4.280 ;
        RECT 9.495 4.120 9.750 4.280 ;
        RECT 10.260 0.760 10.515 0.920 ;
        RECT 10.515 0.760 10.770 0.920 ;
        RECT 10.770 0.760 11.025 0.920 ;
        RECT 11.025 0.760 11.280 0.920 ;
        RECT 6.560 4.095 9.880 4.305 ;
        RECT 5.945 4.095 6.690 4.305 ;
    END
  END CI
  PIN CI_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.355 2.860 5.770 3.020 ;
        RECT 5.560 2.440 5.820 2.600 ;
        RECT 5.610 2.440 5.770 3.020 ;
        RECT 5.610 2.860 6.025 3.020 ;
        RECT 5.435 2.860 5.690 3.020 ;
        RECT 5.690 2.860 5.945 3.020 ;
        RECT 5.305 2.835 6.075 3.045 ;
        RECT 6.610 2.860 7.025 3.020 ;
        RECT 6.865 2.860 7.280 3.020 ;
        RECT 7.070 2.860 7.330 3.020 ;
        RECT 7.630 4.960 8.045 5.120 ;
        RECT 7.885 4.960 8.300 5.120 ;
        RECT 8.140 4.960 8.555 5.120 ;
        RECT 8.395 4.960 8.810 5.120 ;
        RECT 8.650 4.960 9.065 5.120 ;
        RECT 8.905 4.960 9.320 5.120 ;
        RECT 9.160 4.960 9.575 5.120 ;
        RECT 9.415 4.960 9.830 5.120 ;
        RECT 9.670 4.960 10.085 5.120 ;
        RECT 9.925 4.960 10.340 5.120 ;
        RECT 10.180 4.960 10.595 5.120 ;
        RECT 10.435 4.960 10.850 5.120 ;
        RECT 10.640 2.860 10.900 3.020 ;
        RECT 10.690 2.860 10.850 3.440 ;
        RECT 10.690 3.280 10.850 3.860 ;
        RECT 10.690 3.700 10.850 4.280 ;
        RECT 10.690 4.120 10.850 4.700 ;
        RECT 10.690 4.540 10.850 5.120 ;
        RECT 7.580 4.960 7.840 5.120 ;
        RECT 6.690 2.860 6.945 3.020 ;
        RECT 6.945 2.860 7.200 3.020 ;
        RECT 7.710 4.960 7.965 5.120 ;
        RECT 7.965 4.960 8.220 5.120 ;
        RECT 8.220 4.960 8.475 5.120 ;
        RECT 8.475 4.960 8.730 5.120 ;
        RECT 8.730 4.960 8.985 5.120 ;
        RECT 8.985 4.960 9.240 5.120 ;
        RECT 9.240 4.960 9.495 5.120 ;
        RECT 9.495 4.960 9.750 5.120 ;
        RECT 9.750 4.960 10.005 5.120 ;
        RECT 10.005 4.960 10.260 5.120 ;
        RECT 10.260 4.960 10.515 5.120 ;
        RECT 10.515 4.960 10.770 5.120 ;
        RECT 6.560 2.835 7.330 3.045 ;
        RECT 5.945 2.835 6.690 3.045 ;
    END
  END CI_N
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.200 4.960 11.615 5.120 ;
        RECT 11.455 4.960 11.870 5.120 ;
        RECT 11.455 1.600 11.870 1.760 ;
        RECT 11.710 1.600 11.870 2.180 ;
        RECT 11.710 2.020 11.870 2.600 ;
        RECT 11.710 2.440 11.870 3.020 ;
        RECT 11.710 2.860 11.870 3.440 ;
        RECT 11.710 3.280 11.870 3.860 ;
        RECT 11.710 3.700 11.870 4.280 ;
        RECT 11.710 4.960 12.125 5.120 ;
        RECT 11.660 4.960 11.920 5.120 ;
        RECT 11.710 4.960 12.125 5.120 ;
        RECT 11.965 4.960 12.380 5.120 ;
        RECT 11.965 4.960 12.380 5.120 ;
        RECT 12.220 4.960 12.635 5.120 ;
        RECT 12.730 4.120 12.890 4.700 ;
        RECT 12.730 4.540 12.890 5.120 ;
        RECT 12.475 4.960 12.890 5.120 ;
        RECT 12.985 3.700 13.145 4.280 ;
        RECT 12.730 4.120 13.145 4.280 ;
        RECT 12.730 4.960 13.145 5.120 ;
        RECT 12.985 4.960 13.400 5.120 ;
        RECT 13.240 4.960 13.655 5.120 ;
        RECT 13.750 4.540 13.910 5.120 ;
        RECT 13.495 4.960 13.910 5.120 ;
        RECT 11.660 4.120 11.920 4.280 ;
        RECT 13.700 4.540 13.960 4.700 ;
        RECT 11.405 1.600 11.665 1.760 ;
        RECT 12.935 3.700 13.195 3.860 ;
        RECT 11.280 4.960 11.535 5.120 ;
        RECT 11.535 1.600 11.790 1.760 ;
        RECT 11.535 4.960 11.790 5.120 ;
        RECT 11.790 4.960 12.045 5.120 ;
        RECT 12.045 4.960 12.300 5.120 ;
        RECT 12.300 4.960 12.555 5.120 ;
        RECT 12.555 4.960 12.810 5.120 ;
        RECT 12.810 4.120 13.065 4.280 ;
        RECT 12.810 4.960 13.065 5.120 ;
        RECT 13.065 4.960 13.320 5.120 ;
        RECT 13.320 4.960 13.575 5.120 ;
        RECT 13.575 4.960 13.830 5.120 ;
        RECT 11.150 4.935 13.960 5.145 ;
    END
  END S
  PIN S_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.435 2.020 10.850 2.180 ;
        RECT 10.690 2.020 11.105 2.180 ;
        RECT 10.945 2.020 11.105 2.600 ;
        RECT 10.945 2.440 11.360 2.600 ;
        RECT 11.200 2.440 11.360 3.020 ;
        RECT 11.200 2.860 11.360 3.440 ;
        RECT 11.200 3.280 11.360 3.860 ;
        RECT 13.240 2.860 13.400 3.440 ;
        RECT 13.240 2.860 13.655 3.020 ;
        RECT 13.190 3.280 13.450 3.440 ;
        RECT 13.240 2.860 13.655 3.020 ;
        RECT 13.495 2.860 13.910 3.020 ;
        RECT 13.495 2.860 13.910 3.020 ;
        RECT 13.750 2.860 14.165 3.020 ;
        RECT 13.750 2.860 14.165 3.020 ;
        RECT 14.005 2.860 14.420 3.020 ;
        RECT 14.005 2.860 14.165 3.440 ;
        RECT 14.005 3.280 14.165 3.860 ;
        RECT 11.150 3.700 11.410 3.860 ;
        RECT 10.385 2.020 10.645 2.180 ;
        RECT 13.955 3.700 14.215 3.860 ;
        RECT 10.515 2.020 10.770 2.180 ;
        RECT 10.770 2.020 11.025 2.180 ;
        RECT 11.025 2.440 11.280 2.600 ;
        RECT 13.320 2.860 13.575 3.020 ;
        RECT 13.575 2.860 13.830 3.020 ;
        RECT 13.830 2.860 14.085 3.020 ;
        RECT 14.085 2.860 14.340 3.020 ;
        RECT 13.190 2.835 14.470 3.045 ;
    END
  END S_N
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 3.700 2.710 3.860 ;
        RECT 2.295 4.540 2.710 4.700 ;
        RECT 2.550 3.700 2.965 3.860 ;
        RECT 2.550 4.540 2.965 4.700 ;
        RECT 2.805 3.700 3.220 3.860 ;
        RECT 2.805 4.540 3.220 4.700 ;
        RECT 3.060 3.700 3.475 3.860 ;
        RECT 3.060 3.700 3.220 4.280 ;
        RECT 3.060 4.120 3.220 4.700 ;
        RECT 3.315 3.700 3.730 3.860 ;
        RECT 3.570 2.020 3.985 2.180 ;
        RECT 3.570 2.020 3.730 2.600 ;
        RECT 3.570 2.440 3.730 3.020 ;
        RECT 3.570 2.860 3.730 3.440 ;
        RECT 3.570 3.280 3.730 3.860 ;
        RECT 3.825 2.020 4.240 2.180 ;
        RECT 4.080 2.020 4.495 2.180 ;
        RECT 4.335 2.020 4.750 2.180 ;
        RECT 4.590 2.020 5.005 2.180 ;
        RECT 4.845 2.020 5.260 2.180 ;
        RECT 5.100 2.020 5.515 2.180 ;
        RECT 3.010 4.540 3.270 4.700 ;
        RECT 2.245 3.700 2.505 3.860 ;
        RECT 5.305 2.020 5.565 2.180 ;
        RECT 2.375 3.700 2.630 3.860 ;
        RECT 2.375 4.540 2.630 4.700 ;
        RECT 2.630 3.700 2.885 3.860 ;
        RECT 2.630 4.540 2.885 4.700 ;
        RECT 2.885 3.700 3.140 3.860 ;
        RECT 2.885 4.540 3.140 4.700 ;
        RECT 3.140 3.700 3.395 3.860 ;
        RECT 3.395 3.700 3.650 3.860 ;
        RECT 3.650 2.020 3.905 2.180 ;
        RECT 3.905 2.020 4.160 2.180 ;
        RECT 4.160 2.020 4.415 2.180 ;
        RECT 4.415 2.020 4.670 2.180 ;
        RECT 4.670 2.020 4.925 2.180 ;
        RECT 4.925 2.020 5.180 2.180 ;
        RECT 5.180 2.020 5.435 2.180 ;
        RECT 2.245 4.515 3.270 4.725 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.275 2.020 1.435 2.600 ;
        RECT 1.275 2.440 1.435 3.020 ;
        RECT 1.275 2.860 1.435 3.440 ;
        RECT 1.275 3.280 1.435 3.860 ;
        RECT 1.275 2.860 1.690 3.020 ;
        RECT 1.530 2.860 1.945 3.020 ;
        RECT 1.530 2.860 1.945 3.020 ;
        RECT 1.785 2.860 2.200 3.020 ;
        RECT 1.785 2.860 2.200 3.020 ;
        RECT 2.040 2.860 2.455 3.020 ;
        RECT 2.040 2.860 2.200 3.440 ;
        RECT 1.990 3.280 2.250 3.440 ;
        RECT 1.225 2.020 1.485 2.180 ;
        RECT 1.225 3.700 1.485 3.860 ;
        RECT 1.355 2.860 1.610 3.020 ;
        RECT 1.610 2.860 1.865 3.020 ;
        RECT 1.865 2.860 2.120 3.020 ;
        RECT 2.120 2.860 2.375 3.020 ;
        RECT 1.225 2.835 2.505 3.045 ;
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
        RECT 0.000 5.660 6.240 6.100 ;
        RECT 1.785 3.700 1.945 4.280 ;
        RECT 1.785 4.120 1.945 4.700 ;
        RECT 1.785 4.540 1.945 5.120 ;
        RECT 1.785 4.960 1.945 5.880 ;
        RECT 1.735 3.700 1.995 3.860 ;
        RECT 6.240 5.660 14.880 6.100 ;
        RECT 13.495 3.700 13.655 4.280 ;
        RECT 13.495 4.120 13.910 4.280 ;
        RECT 13.750 4.120 14.165 4.280 ;
        RECT 14.005 4.120 14.420 4.280 ;
        RECT 14.260 4.120 14.420 4.700 ;
        RECT 14.260 4.540 14.420 5.120 ;
        RECT 14.260 4.960 14.420 5.880 ;
        RECT 13.445 3.700 13.705 3.860 ;
        RECT 13.575 4.120 13.830 4.280 ;
        RECT 13.830 4.120 14.085 4.280 ;
        RECT 14.085 4.120 14.340 4.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.240 0.220 ;
        RECT 2.295 0.760 2.455 1.340 ;
        RECT 2.295 1.180 2.710 1.340 ;
        RECT 2.550 1.180 2.965 1.340 ;
        RECT 2.805 1.180 3.220 1.340 ;
        RECT 3.060 1.180 3.475 1.340 ;
        RECT 3.315 1.180 3.730 1.340 ;
        RECT 3.570 1.180 3.985 1.340 ;
        RECT 3.825 1.180 4.240 1.340 ;
        RECT 4.080 1.180 4.495 1.340 ;
        RECT 2.295 0.000 2.455 0.920 ;
        RECT 2.245 1.180 2.505 1.340 ;
        RECT 3.265 1.180 3.525 1.340 ;
        RECT 4.285 1.180 4.545 1.340 ;
        RECT 2.375 1.180 2.630 1.340 ;
        RECT 2.630 1.180 2.885 1.340 ;
        RECT 2.885 1.180 3.140 1.340 ;
        RECT 3.140 1.180 3.395 1.340 ;
        RECT 3.395 1.180 3.650 1.340 ;
        RECT 3.650 1.180 3.905 1.340 ;
        RECT 3.905 1.180 4.160 1.340 ;
        RECT 4.160 1.180 4.415 1.340 ;
        RECT 6.240 -0.220 14.880 0.220 ;
        RECT 7.885 0.760 8.045 1.340 ;
        RECT 7.885 0.000 8.045 0.920 ;
        RECT 7.835 1.180 8.095 1.340 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.765 1.180 1.180 1.340 ;
      RECT 1.020 1.180 1.435 1.340 ;
      RECT 1.275 1.180 1.690 1.340 ;
      RECT 1.530 1.180 1.945 1.340 ;
      RECT 1.785 1.180 1.945 1.760 ;
      RECT 1.785 1.600 1.945 2.180 ;
      RECT 1.785 2.020 2.200 2.180 ;
      RECT 2.040 2.020 2.455 2.180 ;
      RECT 2.295 2.020 2.710 2.180 ;
      RECT 2.550 2.020 2.965 2.180 ;
      RECT 3.825 1.600 4.240 1.760 ;
      RECT 4.080 1.600 4.495 1.760 ;
      RECT 4.335 1.600 4.750 1.760 ;
      RECT 4.590 1.600 5.005 1.760 ;
      RECT 4.845 1.600 5.260 1.760 ;
      RECT 5.100 1.600 5.515 1.760 ;
      RECT 5.355 1.600 5.770 1.760 ;
      RECT 5.610 1.600 6.025 1.760 ;
      RECT 0.715 1.180 0.975 1.340 ;
      RECT 2.755 2.020 3.015 2.180 ;
      RECT 3.775 1.600 4.035 1.760 ;
      RECT 5.815 1.600 6.075 1.760 ;
      RECT 0.845 1.180 1.100 1.340 ;
      RECT 1.100 1.180 1.355 1.340 ;
      RECT 1.355 1.180 1.610 1.340 ;
      RECT 1.610 1.180 1.865 1.340 ;
      RECT 1.865 2.020 2.120 2.180 ;
      RECT 2.120 2.020 2.375 2.180 ;
      RECT 2.375 2.020 2.630 2.180 ;
      RECT 2.630 2.020 2.885 2.180 ;
      RECT 3.905 1.600 4.160 1.760 ;
      RECT 4.160 1.600 4.415 1.760 ;
      RECT 4.415 1.600 4.670 1.760 ;
      RECT 4.670 1.600 4.925 1.760 ;
      RECT 4.925 1.600 5.180 1.760 ;
      RECT 5.180 1.600 5.435 1.760 ;
      RECT 5.435 1.600 5.690 1.760 ;
      RECT 5.690 1.600 5.945 1.760 ;
      RECT 7.375 1.600 7.790 1.760 ;
      RECT 7.630 1.600 8.045 1.760 ;
      RECT 7.885 1.600 8.300 1.760 ;
      RECT 8.395 1.180 8.555 1.760 ;
      RECT 8.140 1.600 8.555 1.760 ;
      RECT 8.395 1.180 8.810 1.340 ;
      RECT 8.650 1.180 9.065 1.340 ;
      RECT 8.905 1.180 9.320 1.340 ;
      RECT 9.160 1.180 9.575 1.340 ;
      RECT 8.395 2.020 8.810 2.180 ;
      RECT 8.650 2.020 9.065 2.180 ;
      RECT 8.905 2.020 9.320 2.180 ;
      RECT 9.160 2.020 9.575 2.180 ;
      RECT 9.415 2.020 9.830 2.180 ;
      RECT 9.670 2.020 9.830 2.600 ;
      RECT 9.670 2.440 9.830 3.020 ;
      RECT 9.670 2.860 9.830 3.440 ;
      RECT 9.670 3.280 10.085 3.440 ;
      RECT 9.925 3.280 10.340 3.440 ;
      RECT 10.180 3.280 10.340 3.860 ;
      RECT 10.180 3.700 10.340 4.280 ;
      RECT 10.180 4.120 10.340 4.700 ;
      RECT 11.150 4.540 11.410 4.700 ;
      RECT 11.200 4.540 11.615 4.700 ;
      RECT 11.455 4.540 11.870 4.700 ;
      RECT 11.710 4.540 12.125 4.700 ;
      RECT 12.220 2.440 12.380 3.020 ;
      RECT 12.220 2.860 12.380 3.440 ;
      RECT 12.220 3.280 12.380 3.860 ;
      RECT 12.220 3.700 12.380 4.280 ;
      RECT 12.220 4.120 12.380 4.700 ;
      RECT 11.965 4.540 12.380 4.700 ;
      RECT 12.475 2.020 12.635 2.600 ;
      RECT 12.220 2.440 12.635 2.600 ;
      RECT 10.130 4.540 10.390 4.700 ;
      RECT 9.925 1.180 10.340 1.340 ;
      RECT 10.180 1.180 10.595 1.340 ;
      RECT 10.435 1.180 10.850 1.340 ;
      RECT 10.690 1.180 11.105 1.340 ;
      RECT 10.945 1.180 11.360 1.340 ;
      RECT 11.200 1.180 11.615 1.340 ;
      RECT 11.455 1.180 11.870 1.340 ;
      RECT 11.710 1.180 12.125 1.340 ;
      RECT 8.905 1.600 9.320 1.760 ;
      RECT 9.160 1.600 9.575 1.760 ;
      RECT 9.415 1.600 9.830 1.760 ;
      RECT 9.670 1.600 10.085 1.760 ;
      RECT 9.925 1.600 10.340 1.760 ;
      RECT 10.180 1.600 10.595 1.760 ;
      RECT 10.435 1.600 10.850 1.760 ;
      RECT 10.690 1.600 11.105 1.760 ;
      RECT 7.325 1.600 7.585 1.760 ;
      RECT 8.345 2.020 8.605 2.180 ;
      RECT 8.855 1.600 9.115 1.760 ;
      RECT 9.365 1.180 9.625 1.340 ;
      RECT 9.875 1.180 10.135 1.340 ;
      RECT 10.895 1.600 11.155 1.760 ;
      RECT 11.915 1.180 12.175 1.340 ;
      RECT 12.425 2.020 12.685 2.180 ;
      RECT 7.455 1.600 7.710 1.760 ;
      RECT 7.710 1.600 7.965 1.760 ;
      RECT 7.965 1.600 8.220 1.760 ;
      RECT 8.220 1.600 8.475 1.760 ;
      RECT 8.475 1.180 8.730 1.340 ;
      RECT 8.475 2.020 8.730 2.180 ;
      RECT 8.730 1.180 8.985 1.340 ;
      RECT 8.730 2.020 8.985 2.180 ;
      RECT 8.985 1.180 9.240 1.340 ;
      RECT 8.985 1.600 9.240 1.760 ;
      RECT 8.985 2.020 9.240 2.180 ;
      RECT 9.240 1.180 9.495 1.340 ;
      RECT 9.240 1.600 9.495 1.760 ;
      RECT 9.240 2.020 9.495 2.180 ;
      RECT 9.495 1.600 9.750 1.760 ;
      RECT 9.495 2.020 9.750 2.180 ;
      RECT 9.750 1.600 10.005 1.760 ;
      RECT 9.750 3.280 10.005 3.440 ;
      RECT 10.005 1.180 10.260 1.340 ;
      RECT 10.005 1.600 10.260 1.760 ;
      RECT 10.005 3.280 10.260 3.440 ;
      RECT 10.260 1.180 10.515 1.340 ;
      RECT 10.260 1.600 10.515 1.760 ;
      RECT 10.515 1.180 10.770 1.340 ;
      RECT 10.515 1.600 10.770 1.760 ;
      RECT 10.770 1.180 11.025 1.340 ;
      RECT 10.770 1.600 11.025 1.760 ;
      RECT 11.025 1.180 11.280 1.340 ;
      RECT 11.280 1.180 11.535 1.340 ;
      RECT 11.280 4.540 11.535 4.700 ;
      RECT 11.535 1.180 11.790 1.340 ;
      RECT 11.535 4.540 11.790 4.700 ;
      RECT 11.790 1.180 12.045 1.340 ;
      RECT 11.790 4.540 12.045 4.700 ;
      RECT 12.045 4.540 12.300 4.700 ;
      RECT 12.300 2.440 12.555 2.600 ;
  END
END dcvsl_fa_x1

END LIBRARY
