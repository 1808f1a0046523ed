VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcvsl_fa_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcvsl_fa_x1 0 0 ;
  SIZE 13.920 BY 5.460 ;
  SYMMETRY X Y ;
  SITE icdr_tied_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.490 3.700 3.905 3.860 ;
        RECT 3.440 3.700 3.700 3.860 ;
        RECT 3.745 3.700 4.160 3.860 ;
        RECT 4.000 3.700 4.415 3.860 ;
        RECT 4.255 3.700 4.670 3.860 ;
        RECT 4.510 3.700 4.925 3.860 ;
        RECT 4.765 3.700 5.180 3.860 ;
        RECT 5.020 3.700 5.435 3.860 ;
        RECT 3.570 3.700 3.825 3.860 ;
        RECT 3.825 3.700 4.080 3.860 ;
        RECT 4.080 3.700 4.335 3.860 ;
        RECT 4.335 3.700 4.590 3.860 ;
        RECT 4.590 3.700 4.845 3.860 ;
        RECT 4.845 3.700 5.100 3.860 ;
        RECT 5.100 3.700 5.355 3.860 ;
        RECT 3.440 3.675 5.485 3.885 ;
        RECT 5.905 3.700 6.320 3.860 ;
        RECT 6.160 3.700 6.575 3.860 ;
        RECT 6.415 3.700 6.830 3.860 ;
        RECT 6.670 3.700 7.085 3.860 ;
        RECT 6.925 3.700 7.340 3.860 ;
        RECT 7.180 3.700 7.340 4.280 ;
        RECT 7.180 4.120 7.595 4.280 ;
        RECT 7.435 4.120 7.850 4.280 ;
        RECT 7.690 4.120 8.105 4.280 ;
        RECT 7.945 4.120 8.360 4.280 ;
        RECT 8.200 4.120 8.615 4.280 ;
        RECT 8.455 4.120 8.870 4.280 ;
        RECT 8.710 2.440 8.870 3.020 ;
        RECT 8.710 2.860 8.870 3.440 ;
        RECT 8.660 3.280 8.920 3.440 ;
        RECT 8.710 3.280 8.870 3.860 ;
        RECT 8.710 3.700 8.870 4.280 ;
        RECT 8.660 2.440 8.920 2.600 ;
        RECT 5.985 3.700 6.240 3.860 ;
        RECT 6.240 3.700 6.495 3.860 ;
        RECT 6.495 3.700 6.750 3.860 ;
        RECT 6.750 3.700 7.005 3.860 ;
        RECT 7.005 3.700 7.260 3.860 ;
        RECT 7.260 4.120 7.515 4.280 ;
        RECT 7.515 4.120 7.770 4.280 ;
        RECT 7.770 4.120 8.025 4.280 ;
        RECT 8.025 4.120 8.280 4.280 ;
        RECT 8.280 4.120 8.535 4.280 ;
        RECT 8.535 4.120 8.790 4.280 ;
        RECT 5.855 3.675 7.390 3.885 ;
        RECT 5.355 3.675 5.985 3.885 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.510 2.860 4.925 3.020 ;
        RECT 4.460 2.860 4.720 3.020 ;
        RECT 4.765 2.860 5.180 3.020 ;
        RECT 5.020 2.860 5.435 3.020 ;
        RECT 4.590 2.860 4.845 3.020 ;
        RECT 4.845 2.860 5.100 3.020 ;
        RECT 5.100 2.860 5.355 3.020 ;
        RECT 4.460 2.835 5.485 3.045 ;
        RECT 5.905 2.860 6.320 3.020 ;
        RECT 6.160 2.860 6.575 3.020 ;
        RECT 6.110 2.860 6.370 3.020 ;
        RECT 10.190 2.860 10.450 3.020 ;
        RECT 10.240 2.860 10.400 3.440 ;
        RECT 10.240 3.280 10.400 3.860 ;
        RECT 10.240 3.700 10.400 4.280 ;
        RECT 10.190 4.120 10.450 4.280 ;
        RECT 5.985 2.860 6.240 3.020 ;
        RECT 6.240 2.860 6.495 3.020 ;
        RECT 5.855 2.835 6.625 3.045 ;
        RECT 5.355 2.835 5.985 3.045 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.400 2.020 1.660 2.180 ;
        RECT 1.450 2.020 1.865 2.180 ;
        RECT 1.705 2.020 2.120 2.180 ;
        RECT 1.960 2.020 2.375 2.180 ;
        RECT 2.215 2.020 2.630 2.180 ;
        RECT 2.470 2.020 2.885 2.180 ;
        RECT 2.725 2.020 2.885 2.600 ;
        RECT 2.725 2.440 2.885 3.020 ;
        RECT 2.725 2.860 2.885 3.440 ;
        RECT 2.725 3.280 2.885 3.860 ;
        RECT 2.725 3.700 2.885 4.280 ;
        RECT 2.725 4.120 3.140 4.280 ;
        RECT 2.980 4.120 3.395 4.280 ;
        RECT 3.235 4.120 3.650 4.280 ;
        RECT 3.490 4.120 3.905 4.280 ;
        RECT 3.745 4.120 4.160 4.280 ;
        RECT 4.000 4.120 4.415 4.280 ;
        RECT 4.255 4.120 4.670 4.280 ;
        RECT 4.510 4.120 4.925 4.280 ;
        RECT 4.765 4.120 5.180 4.280 ;
        RECT 5.020 4.120 5.435 4.280 ;
        RECT 2.420 2.020 2.680 2.180 ;
        RECT 1.530 2.020 1.785 2.180 ;
        RECT 1.785 2.020 2.040 2.180 ;
        RECT 2.040 2.020 2.295 2.180 ;
        RECT 2.295 2.020 2.550 2.180 ;
        RECT 2.550 2.020 2.805 2.180 ;
        RECT 2.805 4.120 3.060 4.280 ;
        RECT 3.060 4.120 3.315 4.280 ;
        RECT 3.315 4.120 3.570 4.280 ;
        RECT 3.570 4.120 3.825 4.280 ;
        RECT 3.825 4.120 4.080 4.280 ;
        RECT 4.080 4.120 4.335 4.280 ;
        RECT 4.335 4.120 4.590 4.280 ;
        RECT 4.590 4.120 4.845 4.280 ;
        RECT 4.845 4.120 5.100 4.280 ;
        RECT 5.100 4.120 5.355 4.280 ;
        RECT 2.675 4.095 5.485 4.305 ;
        RECT 5.905 4.120 6.320 4.280 ;
        RECT 6.160 4.120 6.575 4.280 ;
        RECT 6.415 4.120 6.830 4.280 ;
        RECT 6.620 4.120 6.880 4.280 ;
        RECT 5.985 4.120 6.240 4.280 ;
        RECT 6.240 4.120 6.495 4.280 ;
        RECT 6.495 4.120 6.750 4.280 ;
        RECT 5.855 4.095 6.880 4.305 ;
        RECT 5.355 4.095 5.985 4.305 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.950 2.020 4.210 2.180 ;
        RECT 4.000 2.020 4.160 2.600 ;
        RECT 4.000 2.440 4.160 3.020 ;
        RECT 4.000 2.860 4.160 3.440 ;
        RECT 4.000 3.280 4.415 3.440 ;
        RECT 4.255 3.280 4.670 3.440 ;
        RECT 4.510 3.280 4.925 3.440 ;
        RECT 4.765 3.280 5.180 3.440 ;
        RECT 5.020 3.280 5.435 3.440 ;
        RECT 4.080 3.280 4.335 3.440 ;
        RECT 4.335 3.280 4.590 3.440 ;
        RECT 4.590 3.280 4.845 3.440 ;
        RECT 4.845 3.280 5.100 3.440 ;
        RECT 5.100 3.280 5.355 3.440 ;
        RECT 3.950 3.255 5.485 3.465 ;
        RECT 5.905 3.280 6.320 3.440 ;
        RECT 6.160 3.280 6.575 3.440 ;
        RECT 6.415 3.280 6.830 3.440 ;
        RECT 6.670 3.280 7.085 3.440 ;
        RECT 6.925 3.280 7.340 3.440 ;
        RECT 7.130 3.280 7.390 3.440 ;
        RECT 5.985 3.280 6.240 3.440 ;
        RECT 6.240 3.280 6.495 3.440 ;
        RECT 6.495 3.280 6.750 3.440 ;
        RECT 6.750 3.280 7.005 3.440 ;
        RECT 7.005 3.280 7.260 3.440 ;
        RECT 5.855 3.255 7.390 3.465 ;
        RECT 5.355 3.255 5.985 3.465 ;
    END
  END B_N
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 2.020 0.590 2.180 ;
        RECT 0.175 2.020 0.335 2.600 ;
        RECT 0.175 2.440 0.335 3.020 ;
        RECT 0.175 2.860 0.335 3.440 ;
        RECT 0.175 3.280 0.335 3.860 ;
        RECT 0.175 3.700 0.335 4.280 ;
        RECT 0.175 4.120 0.335 4.700 ;
        RECT 0.380 2.020 0.640 2.180 ;
        RECT 0.175 4.540 0.590 4.700 ;
        RECT 2.420 4.540 2.680 4.700 ;
        RECT 2.470 4.540 2.885 4.700 ;
        RECT 2.725 4.540 3.140 4.700 ;
        RECT 2.980 4.540 3.395 4.700 ;
        RECT 3.235 4.540 3.650 4.700 ;
        RECT 3.490 4.540 3.905 4.700 ;
        RECT 3.745 4.540 4.160 4.700 ;
        RECT 4.000 4.540 4.415 4.700 ;
        RECT 4.255 4.540 4.670 4.700 ;
        RECT 4.510 4.540 4.925 4.700 ;
        RECT 4.765 4.540 5.180 4.700 ;
        RECT 5.020 4.540 5.435 4.700 ;
        RECT 0.380 4.540 0.640 4.700 ;
        RECT 0.255 2.020 0.510 2.180 ;
        RECT 0.255 4.540 0.510 4.700 ;
        RECT 2.550 4.540 2.805 4.700 ;
        RECT 2.805 4.540 3.060 4.700 ;
        RECT 3.060 4.540 3.315 4.700 ;
        RECT 3.315 4.540 3.570 4.700 ;
        RECT 3.570 4.540 3.825 4.700 ;
        RECT 3.825 4.540 4.080 4.700 ;
        RECT 4.080 4.540 4.335 4.700 ;
        RECT 4.335 4.540 4.590 4.700 ;
        RECT 4.590 4.540 4.845 4.700 ;
        RECT 4.845 4.540 5.100 4.700 ;
        RECT 5.100 4.540 5.355 4.700 ;
        RECT 2.420 4.515 5.485 4.725 ;
        RECT 5.905 4.540 6.320 4.700 ;
        RECT 6.160 4.540 6.575 4.700 ;
        RECT 6.415 4.540 6.830 4.700 ;
        RECT 6.670 4.540 7.085 4.700 ;
        RECT 6.925 4.540 7.340 4.700 ;
        RECT 7.180 4.540 7.595 4.700 ;
        RECT 7.435 4.540 7.850 4.700 ;
        RECT 7.690 4.540 8.105 4.700 ;
        RECT 7.945 4.540 8.360 4.700 ;
        RECT 8.200 4.540 8.615 4.700 ;
        RECT 8.455 4.540 8.870 4.700 ;
        RECT 8.710 4.540 9.125 4.700 ;
        RECT 8.965 4.540 9.380 4.700 ;
        RECT 9.170 2.020 9.430 2.180 ;
        RECT 9.220 2.020 9.380 2.600 ;
        RECT 9.220 2.440 9.380 3.020 ;
        RECT 9.220 2.860 9.380 3.440 ;
        RECT 9.220 3.280 9.380 3.860 ;
        RECT 9.220 3.700 9.380 4.280 ;
        RECT 9.220 4.120 9.380 4.700 ;
        RECT 9.220 2.020 9.635 2.180 ;
        RECT 9.475 2.020 9.890 2.180 ;
        RECT 9.730 2.020 10.145 2.180 ;
        RECT 9.985 2.020 10.400 2.180 ;
        RECT 10.190 2.020 10.450 2.180 ;
        RECT 5.985 4.540 6.240 4.700 ;
        RECT 6.240 4.540 6.495 4.700 ;
        RECT 6.495 4.540 6.750 4.700 ;
        RECT 6.750 4.540 7.005 4.700 ;
        RECT 7.005 4.540 7.260 4.700 ;
        RECT 7.260 4.540 7.515 4.700 ;
        RECT 7.515 4.540 7.770 4.700 ;
        RECT 7.770 4.540 8.025 4.700 ;
        RECT 8.025 4.540 8.280 4.700 ;
        RECT 8.280 4.540 8.535 4.700 ;
        RECT 8.535 4.540 8.790 4.700 ;
        RECT 8.790 4.540 9.045 4.700 ;
        RECT 9.045 4.540 9.300 4.700 ;
        RECT 9.300 2.020 9.555 2.180 ;
        RECT 9.555 2.020 9.810 2.180 ;
        RECT 9.810 2.020 10.065 2.180 ;
        RECT 10.065 2.020 10.320 2.180 ;
        RECT 5.855 4.515 9.430 4.725 ;
        RECT 5.355 4.515 5.985 4.725 ;
    END
  END CI
  PIN CI_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.765 2.440 5.180 2.600 ;
        RECT 4.970 2.020 5.230 2.180 ;
        RECT 5.020 2.020 5.180 2.600 ;
        RECT 5.020 2.440 5.435 2.600 ;
        RECT 4.845 2.440 5.100 2.600 ;
        RECT 5.100 2.440 5.355 2.600 ;
        RECT 4.715 2.415 5.485 2.625 ;
        RECT 5.905 2.440 6.320 2.600 ;
        RECT 6.160 2.440 6.575 2.600 ;
        RECT 6.415 2.440 6.830 2.600 ;
        RECT 6.670 2.440 7.085 2.600 ;
        RECT 6.925 2.440 7.340 2.600 ;
        RECT 7.180 2.440 7.340 3.020 ;
        RECT 7.180 2.860 7.595 3.020 ;
        RECT 7.435 2.860 7.850 3.020 ;
        RECT 7.690 2.860 7.850 3.440 ;
        RECT 7.690 3.280 7.850 3.860 ;
        RECT 7.640 3.700 7.900 3.860 ;
        RECT 9.680 2.440 9.940 2.600 ;
        RECT 9.730 2.440 9.890 3.020 ;
        RECT 9.730 2.860 9.890 3.440 ;
        RECT 9.730 3.280 9.890 3.860 ;
        RECT 9.730 3.700 9.890 4.280 ;
        RECT 9.680 4.120 9.940 4.280 ;
        RECT 5.985 2.440 6.240 2.600 ;
        RECT 6.240 2.440 6.495 2.600 ;
        RECT 6.495 2.440 6.750 2.600 ;
        RECT 6.750 2.440 7.005 2.600 ;
        RECT 7.005 2.440 7.260 2.600 ;
        RECT 7.260 2.860 7.515 3.020 ;
        RECT 7.515 2.860 7.770 3.020 ;
        RECT 5.855 2.415 7.390 2.625 ;
        RECT 5.355 2.415 5.985 2.625 ;
    END
  END CI_N
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.985 4.540 10.400 4.700 ;
        RECT 10.240 4.540 10.655 4.700 ;
        RECT 10.495 4.540 10.910 4.700 ;
        RECT 10.495 1.600 10.910 1.760 ;
        RECT 10.750 1.600 10.910 2.180 ;
        RECT 10.750 2.020 10.910 2.600 ;
        RECT 10.750 2.440 10.910 3.020 ;
        RECT 10.750 2.860 10.910 3.440 ;
        RECT 10.750 3.280 10.910 3.860 ;
        RECT 10.750 3.700 10.910 4.280 ;
        RECT 10.750 4.120 10.910 4.700 ;
        RECT 10.750 4.540 11.165 4.700 ;
        RECT 11.005 4.540 11.420 4.700 ;
        RECT 11.260 4.540 11.675 4.700 ;
        RECT 11.770 3.700 11.930 4.280 ;
        RECT 11.770 4.120 11.930 4.700 ;
        RECT 11.515 4.540 11.930 4.700 ;
        RECT 12.025 3.280 12.185 3.860 ;
        RECT 11.770 3.700 12.185 3.860 ;
        RECT 11.720 4.120 11.980 4.280 ;
        RECT 10.445 1.600 10.705 1.760 ;
        RECT 11.975 3.280 12.235 3.440 ;
        RECT 10.065 4.540 10.320 4.700 ;
        RECT 10.320 4.540 10.575 4.700 ;
        RECT 10.575 1.600 10.830 1.760 ;
        RECT 10.575 4.540 10.830 4.700 ;
        RECT 10.830 4.540 11.085 4.700 ;
        RECT 11.085 4.540 11.340 4.700 ;
        RECT 11.340 4.540 11.595 4.700 ;
        RECT 11.595 4.540 11.850 4.700 ;
        RECT 11.850 3.700 12.105 3.860 ;
        RECT 9.935 4.515 11.980 4.725 ;
    END
  END S
  PIN S_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.475 1.180 9.890 1.340 ;
        RECT 9.730 1.180 10.145 1.340 ;
        RECT 9.985 1.180 10.400 1.340 ;
        RECT 10.240 1.180 10.655 1.340 ;
        RECT 10.495 1.180 10.910 1.340 ;
        RECT 10.750 1.180 11.165 1.340 ;
        RECT 11.005 1.180 11.420 1.340 ;
        RECT 11.260 1.180 11.675 1.340 ;
        RECT 11.515 1.180 11.930 1.340 ;
        RECT 11.770 1.180 12.185 1.340 ;
        RECT 12.025 1.180 12.440 1.340 ;
        RECT 12.025 1.180 12.185 1.760 ;
        RECT 12.280 1.180 12.695 1.340 ;
        RECT 12.025 1.600 12.440 1.760 ;
        RECT 12.280 2.440 12.695 2.600 ;
        RECT 12.280 2.440 12.440 3.020 ;
        RECT 12.535 1.180 12.950 1.340 ;
        RECT 12.280 1.600 12.695 1.760 ;
        RECT 12.535 2.440 12.950 2.600 ;
        RECT 12.535 1.600 12.950 1.760 ;
        RECT 12.790 1.600 12.950 2.180 ;
        RECT 12.790 2.020 12.950 2.600 ;
        RECT 12.790 2.440 13.205 2.600 ;
        RECT 13.045 2.440 13.205 3.020 ;
        RECT 13.045 2.860 13.205 3.440 ;
        RECT 12.230 2.860 12.490 3.020 ;
        RECT 9.425 1.180 9.685 1.340 ;
        RECT 12.995 3.280 13.255 3.440 ;
        RECT 9.555 1.180 9.810 1.340 ;
        RECT 9.810 1.180 10.065 1.340 ;
        RECT 10.065 1.180 10.320 1.340 ;
        RECT 10.320 1.180 10.575 1.340 ;
        RECT 10.575 1.180 10.830 1.340 ;
        RECT 10.830 1.180 11.085 1.340 ;
        RECT 11.085 1.180 11.340 1.340 ;
        RECT 11.340 1.180 11.595 1.340 ;
        RECT 11.595 1.180 11.850 1.340 ;
        RECT 11.850 1.180 12.105 1.340 ;
        RECT 12.105 1.180 12.360 1.340 ;
        RECT 12.105 1.260 12.360 1.680 ;
        RECT 12.105 1.600 12.360 1.760 ;
        RECT 12.360 1.180 12.615 1.340 ;
        RECT 12.360 1.260 12.615 1.680 ;
        RECT 12.360 1.600 12.615 1.760 ;
        RECT 12.360 2.440 12.615 2.600 ;
        RECT 12.615 1.180 12.870 1.340 ;
        RECT 12.615 1.260 12.870 1.680 ;
        RECT 12.615 1.600 12.870 1.760 ;
        RECT 12.615 2.440 12.870 2.600 ;
        RECT 12.870 2.440 13.125 2.600 ;
        RECT 9.425 1.155 13.000 1.365 ;
    END
  END S_N
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.705 3.280 1.865 3.860 ;
        RECT 1.705 3.700 1.865 4.280 ;
        RECT 1.705 4.120 2.120 4.280 ;
        RECT 1.910 4.120 2.170 4.280 ;
        RECT 2.980 1.600 3.395 1.760 ;
        RECT 3.235 1.600 3.650 1.760 ;
        RECT 3.490 1.600 3.905 1.760 ;
        RECT 3.490 1.600 3.650 2.180 ;
        RECT 3.490 2.020 3.650 2.600 ;
        RECT 3.490 2.440 3.650 3.020 ;
        RECT 3.745 1.600 4.160 1.760 ;
        RECT 4.000 1.600 4.415 1.760 ;
        RECT 4.255 1.600 4.670 1.760 ;
        RECT 4.510 1.600 4.925 1.760 ;
        RECT 3.440 2.860 3.700 3.020 ;
        RECT 1.655 3.280 1.915 3.440 ;
        RECT 4.715 1.600 4.975 1.760 ;
        RECT 1.785 4.120 2.040 4.280 ;
        RECT 3.060 1.600 3.315 1.760 ;
        RECT 3.315 1.600 3.570 1.760 ;
        RECT 3.570 1.600 3.825 1.760 ;
        RECT 3.825 1.600 4.080 1.760 ;
        RECT 4.080 1.600 4.335 1.760 ;
        RECT 4.335 1.600 4.590 1.760 ;
        RECT 4.590 1.600 4.845 1.760 ;
        RECT 2.930 1.575 4.975 1.785 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 1.600 0.590 1.760 ;
        RECT 0.430 1.600 0.845 1.760 ;
        RECT 0.685 1.600 1.100 1.760 ;
        RECT 0.685 2.860 1.100 3.020 ;
        RECT 0.685 2.860 0.845 3.440 ;
        RECT 0.685 1.600 1.100 1.760 ;
        RECT 0.940 1.600 1.355 1.760 ;
        RECT 0.940 1.600 1.100 2.180 ;
        RECT 0.940 2.020 1.100 2.600 ;
        RECT 0.940 2.440 1.100 3.020 ;
        RECT 0.940 2.860 1.355 3.020 ;
        RECT 1.195 2.860 1.610 3.020 ;
        RECT 1.400 2.860 1.660 3.020 ;
        RECT 0.635 1.600 0.895 1.760 ;
        RECT 0.635 3.280 0.895 3.440 ;
        RECT 0.255 1.600 0.510 1.760 ;
        RECT 0.510 1.600 0.765 1.760 ;
        RECT 0.765 1.600 1.020 1.760 ;
        RECT 0.765 2.860 1.020 3.020 ;
        RECT 1.020 1.600 1.275 1.760 ;
        RECT 1.020 2.860 1.275 3.020 ;
        RECT 1.275 2.860 1.530 3.020 ;
        RECT 0.125 1.575 1.405 1.785 ;
    END
  END CO_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.240 5.760 5.680 ;
        RECT 1.195 3.280 1.355 3.860 ;
        RECT 1.195 3.700 1.355 4.280 ;
        RECT 1.195 4.120 1.355 4.700 ;
        RECT 1.195 4.540 1.355 5.460 ;
        RECT 1.145 3.280 1.405 3.440 ;
        RECT 5.760 5.240 13.920 5.680 ;
        RECT 12.535 3.280 12.695 3.860 ;
        RECT 12.535 3.700 12.695 4.280 ;
        RECT 12.535 4.120 12.695 4.700 ;
        RECT 12.535 4.540 12.695 5.460 ;
        RECT 12.485 3.280 12.745 3.440 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 5.760 0.220 ;
        RECT 2.725 0.000 2.885 0.920 ;
        RECT 3.745 0.000 3.905 0.920 ;
        RECT 1.705 0.000 1.865 0.920 ;
        RECT 1.655 0.760 1.915 0.920 ;
        RECT 2.675 0.760 2.935 0.920 ;
        RECT 3.695 0.760 3.955 0.920 ;
        RECT 5.760 -0.220 13.920 0.220 ;
        RECT 6.925 0.000 7.085 0.920 ;
        RECT 6.875 0.760 7.135 0.920 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 1.180 0.590 1.340 ;
      RECT 0.430 1.180 0.845 1.340 ;
      RECT 0.685 1.180 1.100 1.340 ;
      RECT 0.940 1.180 1.355 1.340 ;
      RECT 1.195 1.180 1.610 1.340 ;
      RECT 1.450 1.180 1.865 1.340 ;
      RECT 1.705 1.180 2.120 1.340 ;
      RECT 1.960 1.180 2.375 1.340 ;
      RECT 3.235 1.180 3.650 1.340 ;
      RECT 3.490 1.180 3.905 1.340 ;
      RECT 3.745 1.180 4.160 1.340 ;
      RECT 4.000 1.180 4.415 1.340 ;
      RECT 4.255 1.180 4.670 1.340 ;
      RECT 4.510 1.180 4.925 1.340 ;
      RECT 4.765 1.180 5.180 1.340 ;
      RECT 5.020 1.180 5.435 1.340 ;
      RECT 0.125 1.180 0.385 1.340 ;
      RECT 2.165 1.180 2.425 1.340 ;
      RECT 3.185 1.180 3.445 1.340 ;
      RECT 5.225 1.180 5.485 1.340 ;
      RECT 0.255 1.180 0.510 1.340 ;
      RECT 0.510 1.180 0.765 1.340 ;
      RECT 0.765 1.180 1.020 1.340 ;
      RECT 1.020 1.180 1.275 1.340 ;
      RECT 1.275 1.180 1.530 1.340 ;
      RECT 1.530 1.180 1.785 1.340 ;
      RECT 1.785 1.180 2.040 1.340 ;
      RECT 2.040 1.180 2.295 1.340 ;
      RECT 3.315 1.180 3.570 1.340 ;
      RECT 3.570 1.180 3.825 1.340 ;
      RECT 3.825 1.180 4.080 1.340 ;
      RECT 4.080 1.180 4.335 1.340 ;
      RECT 4.335 1.180 4.590 1.340 ;
      RECT 4.590 1.180 4.845 1.340 ;
      RECT 4.845 1.180 5.100 1.340 ;
      RECT 5.100 1.180 5.355 1.340 ;
      RECT 6.415 1.180 6.830 1.340 ;
      RECT 6.670 1.180 7.085 1.340 ;
      RECT 6.925 1.180 7.340 1.340 ;
      RECT 7.435 0.760 7.595 1.340 ;
      RECT 7.180 1.180 7.595 1.340 ;
      RECT 7.435 0.760 7.850 0.920 ;
      RECT 7.690 0.760 8.105 0.920 ;
      RECT 7.945 0.760 8.360 0.920 ;
      RECT 8.200 0.760 8.615 0.920 ;
      RECT 7.435 1.600 7.595 2.180 ;
      RECT 7.435 2.020 7.850 2.180 ;
      RECT 7.690 2.020 7.850 2.600 ;
      RECT 7.690 2.440 8.105 2.600 ;
      RECT 7.945 2.440 8.360 2.600 ;
      RECT 8.200 2.440 8.360 3.020 ;
      RECT 8.200 2.860 8.360 3.440 ;
      RECT 8.200 3.280 8.360 3.860 ;
      RECT 11.260 1.600 11.420 2.180 ;
      RECT 11.260 2.020 11.420 2.600 ;
      RECT 11.260 2.440 11.420 3.020 ;
      RECT 11.260 2.860 11.420 3.440 ;
      RECT 11.260 3.280 11.420 3.860 ;
      RECT 11.210 3.700 11.470 3.860 ;
      RECT 11.260 1.600 11.675 1.760 ;
      RECT 8.150 3.700 8.410 3.860 ;
      RECT 8.965 0.760 9.380 0.920 ;
      RECT 9.220 0.760 9.635 0.920 ;
      RECT 9.475 0.760 9.890 0.920 ;
      RECT 9.730 0.760 10.145 0.920 ;
      RECT 9.985 0.760 10.400 0.920 ;
      RECT 10.240 0.760 10.655 0.920 ;
      RECT 10.495 0.760 10.910 0.920 ;
      RECT 10.750 0.760 11.165 0.920 ;
      RECT 7.945 1.600 8.360 1.760 ;
      RECT 8.200 1.600 8.615 1.760 ;
      RECT 8.455 1.600 8.870 1.760 ;
      RECT 8.710 1.600 9.125 1.760 ;
      RECT 8.965 1.600 9.380 1.760 ;
      RECT 9.220 1.600 9.635 1.760 ;
      RECT 9.475 1.600 9.890 1.760 ;
      RECT 9.730 1.600 10.145 1.760 ;
      RECT 6.365 1.180 6.625 1.340 ;
      RECT 7.385 1.600 7.645 1.760 ;
      RECT 7.895 1.600 8.155 1.760 ;
      RECT 8.405 0.760 8.665 0.920 ;
      RECT 8.915 0.760 9.175 0.920 ;
      RECT 9.935 1.600 10.195 1.760 ;
      RECT 10.955 0.760 11.215 0.920 ;
      RECT 11.465 1.600 11.725 1.760 ;
      RECT 6.495 1.180 6.750 1.340 ;
      RECT 6.750 1.180 7.005 1.340 ;
      RECT 7.005 1.180 7.260 1.340 ;
      RECT 7.260 1.180 7.515 1.340 ;
      RECT 7.515 0.760 7.770 0.920 ;
      RECT 7.515 2.020 7.770 2.180 ;
      RECT 7.770 0.760 8.025 0.920 ;
      RECT 7.770 2.440 8.025 2.600 ;
      RECT 8.025 0.760 8.280 0.920 ;
      RECT 8.025 1.600 8.280 1.760 ;
      RECT 8.025 2.440 8.280 2.600 ;
      RECT 8.280 0.760 8.535 0.920 ;
      RECT 8.280 1.600 8.535 1.760 ;
      RECT 8.535 1.600 8.790 1.760 ;
      RECT 8.790 1.600 9.045 1.760 ;
      RECT 9.045 0.760 9.300 0.920 ;
      RECT 9.045 1.600 9.300 1.760 ;
      RECT 9.300 0.760 9.555 0.920 ;
      RECT 9.300 1.600 9.555 1.760 ;
      RECT 9.555 0.760 9.810 0.920 ;
      RECT 9.555 1.600 9.810 1.760 ;
      RECT 9.810 0.760 10.065 0.920 ;
      RECT 9.810 1.600 10.065 1.760 ;
      RECT 10.065 0.760 10.320 0.920 ;
      RECT 10.320 0.760 10.575 0.920 ;
      RECT 10.575 0.760 10.830 0.920 ;
      RECT 10.830 0.760 11.085 0.920 ;
      RECT 11.340 1.600 11.595 1.760 ;
  END
END dcvsl_fa_x1

END LIBRARY
