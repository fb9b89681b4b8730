VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO div23_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN div23_x1 0 0 ;
  SIZE 11.520 BY 5.040 ;
  SYMMETRY X Y ;
  SITE tall12site ;
  PIN CON
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.220 1.950 10.420 2.670 ;
        RECT 10.220 2.165 10.420 2.455 ;
    END
  END CON
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.860 1.110 7.060 1.830 ;
        RECT 6.860 1.790 7.060 2.410 ;
        RECT 6.860 1.745 7.060 2.035 ;
        RECT 6.860 1.370 7.060 1.990 ;
        RECT 6.860 2.210 7.060 2.830 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.020 0.690 3.220 1.410 ;
        RECT 2.960 0.905 3.160 1.195 ;
        RECT 2.690 0.950 3.160 1.150 ;
        RECT 2.540 0.950 2.890 1.150 ;
        RECT 2.420 0.950 2.740 1.150 ;
        RECT 2.150 0.950 2.620 1.150 ;
        RECT 2.960 0.950 3.220 1.150 ;
    END
  END OUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.560 11.520 5.040 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 11.520 0.480 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.230 0.940 0.490 1.440 ;
      RECT 0.770 0.940 1.030 1.440 ;
      RECT 1.310 0.940 1.570 1.440 ;
      RECT 2.390 0.990 2.650 1.490 ;
      RECT 2.930 0.990 3.190 1.490 ;
      RECT 3.470 0.940 3.730 1.440 ;
      RECT 4.010 0.940 4.270 1.440 ;
      RECT 4.550 0.990 4.810 1.490 ;
      RECT 5.090 0.990 5.350 1.490 ;
      RECT 5.630 0.990 5.890 1.490 ;
      RECT 6.170 0.990 6.430 1.490 ;
      RECT 6.710 0.990 6.970 1.490 ;
      RECT 7.250 0.990 7.510 1.490 ;
      RECT 7.790 0.990 8.050 1.490 ;
      RECT 8.870 0.990 9.130 1.490 ;
      RECT 10.490 0.990 10.750 1.490 ;
      RECT 0.230 3.450 0.490 3.950 ;
      RECT 0.770 3.450 1.030 3.950 ;
      RECT 1.310 3.450 1.570 3.950 ;
      RECT 1.850 3.450 2.110 3.950 ;
      RECT 2.390 3.450 2.650 3.950 ;
      RECT 2.930 3.450 3.190 3.950 ;
      RECT 3.470 3.450 3.730 3.950 ;
      RECT 4.010 3.450 4.270 3.950 ;
      RECT 4.550 3.450 4.810 3.950 ;
      RECT 5.090 3.450 5.350 3.950 ;
      RECT 5.630 3.450 5.890 3.950 ;
      RECT 6.170 3.450 6.430 3.950 ;
      RECT 6.710 3.450 6.970 3.950 ;
      RECT 7.790 3.450 8.050 3.950 ;
      RECT 8.330 3.450 8.590 3.950 ;
      RECT 8.870 3.450 9.130 3.950 ;
      RECT 9.410 3.450 9.670 3.950 ;
      RECT 0.755 0.905 1.045 1.195 ;
      RECT 3.455 0.905 3.745 1.195 ;
      RECT 2.975 3.425 3.265 3.715 ;
      RECT 5.075 3.845 5.365 4.135 ;
      RECT 5.140 3.490 5.300 4.070 ;
      RECT 3.455 3.425 3.745 3.715 ;
      RECT 4.535 3.425 4.825 3.715 ;
      RECT 7.840 1.390 8.270 1.550 ;
      RECT 8.110 1.390 8.480 1.550 ;
      RECT 8.255 1.325 8.545 1.615 ;
      RECT 8.255 3.425 8.545 3.715 ;
      RECT 4.895 2.165 5.185 2.455 ;
      RECT 4.870 2.230 5.120 2.390 ;
      RECT 4.820 2.230 5.080 2.390 ;
      RECT 4.600 2.230 5.030 2.390 ;
      RECT 4.480 2.230 4.760 2.390 ;
      RECT 4.330 2.230 4.640 2.390 ;
      RECT 4.060 2.230 4.490 2.390 ;
      RECT 4.000 2.230 4.220 2.390 ;
      RECT 3.790 2.230 4.160 2.390 ;
      RECT 3.520 2.230 3.950 2.390 ;
      RECT 3.250 2.230 3.680 2.390 ;
      RECT 3.200 2.230 3.460 2.390 ;
      RECT 6.155 1.325 6.445 1.615 ;
      RECT 6.155 3.425 6.445 3.715 ;
      RECT 6.155 3.005 6.445 3.295 ;
      RECT 6.170 3.295 6.430 3.450 ;
      RECT 6.155 3.295 6.445 3.425 ;
      RECT 6.220 3.070 6.560 3.230 ;
      RECT 6.400 3.070 6.650 3.230 ;
      RECT 6.490 3.070 6.920 3.230 ;
      RECT 6.760 3.070 7.040 3.230 ;
      RECT 6.880 3.070 7.190 3.230 ;
      RECT 7.030 3.070 7.460 3.230 ;
      RECT 7.300 2.650 7.460 3.230 ;
      RECT 7.300 2.230 7.460 2.810 ;
      RECT 7.030 2.230 7.460 2.390 ;
      RECT 6.980 2.230 7.240 2.390 ;
      RECT 4.060 0.970 4.220 1.550 ;
      RECT 4.060 1.390 4.220 1.970 ;
      RECT 4.060 1.810 4.490 1.970 ;
      RECT 4.330 1.810 4.640 1.970 ;
      RECT 4.480 1.810 4.760 1.970 ;
      RECT 4.600 1.810 5.030 1.970 ;
      RECT 4.870 1.810 5.120 1.970 ;
      RECT 4.960 1.810 5.300 1.970 ;
      RECT 5.140 1.810 5.570 1.970 ;
      RECT 5.360 1.810 5.620 1.970 ;
      RECT 5.410 1.810 5.600 1.970 ;
      RECT 5.440 1.810 5.840 1.970 ;
      RECT 5.680 1.810 6.080 1.970 ;
      RECT 5.920 1.810 6.110 1.970 ;
      RECT 5.950 1.810 6.380 1.970 ;
      RECT 6.220 1.810 6.560 1.970 ;
      RECT 6.400 1.810 6.560 2.390 ;
      RECT 6.400 2.230 6.650 2.390 ;
      RECT 6.440 2.230 6.700 2.390 ;
      RECT 4.000 1.810 4.220 1.970 ;
      RECT 3.790 1.810 4.160 1.970 ;
      RECT 3.520 1.810 3.950 1.970 ;
      RECT 3.250 1.810 3.680 1.970 ;
      RECT 3.040 1.810 3.410 1.970 ;
      RECT 2.980 1.810 3.200 1.970 ;
      RECT 2.710 1.810 3.140 1.970 ;
      RECT 2.710 1.810 2.870 2.390 ;
      RECT 2.660 2.230 2.920 2.390 ;
      RECT 2.645 2.165 2.935 2.455 ;
      RECT 0.095 3.425 0.385 3.715 ;
      RECT 0.095 2.585 0.385 2.875 ;
      RECT 0.160 2.650 0.440 2.810 ;
      RECT 0.280 2.650 0.710 2.810 ;
      RECT 0.550 2.650 0.800 2.810 ;
      RECT 0.640 2.650 0.980 2.810 ;
      RECT 0.820 2.650 1.250 2.810 ;
      RECT 1.090 2.230 1.250 2.810 ;
      RECT 1.040 2.230 1.300 2.390 ;
      RECT 7.295 1.325 7.585 1.615 ;
      RECT 7.295 3.425 7.585 3.715 ;
      RECT 7.360 3.490 7.730 3.650 ;
      RECT 7.730 3.490 7.790 3.650 ;
      RECT 7.570 3.490 8.000 3.650 ;
      RECT 7.840 3.070 8.000 3.650 ;
      RECT 7.840 3.070 8.270 3.230 ;
      RECT 8.110 3.070 8.480 3.230 ;
      RECT 8.320 3.070 8.540 3.230 ;
      RECT 8.380 3.070 8.810 3.230 ;
      RECT 8.650 3.070 8.960 3.230 ;
      RECT 8.800 3.070 9.080 3.230 ;
      RECT 8.920 3.070 9.350 3.230 ;
      RECT 9.190 3.070 9.440 3.230 ;
      RECT 9.280 3.070 9.620 3.230 ;
      RECT 9.460 3.070 9.890 3.230 ;
      RECT 9.730 3.070 9.920 3.230 ;
      RECT 9.760 3.070 10.160 3.230 ;
      RECT 10.000 3.070 10.400 3.230 ;
      RECT 10.240 3.070 10.430 3.230 ;
      RECT 10.220 3.070 10.480 3.230 ;
      RECT 5.075 1.325 5.365 1.615 ;
      RECT 3.995 3.425 4.285 3.715 ;
      RECT 3.935 3.005 4.225 3.295 ;
      RECT 4.010 3.295 4.225 3.450 ;
      RECT 3.995 3.295 4.225 3.425 ;
      RECT 3.790 3.070 4.160 3.230 ;
      RECT 3.520 3.070 3.950 3.230 ;
      RECT 3.250 3.070 3.680 3.230 ;
      RECT 3.040 3.070 3.410 3.230 ;
      RECT 2.980 3.070 3.200 3.230 ;
      RECT 2.710 3.070 3.140 3.230 ;
      RECT 2.560 3.070 2.870 3.230 ;
      RECT 2.440 3.070 2.720 3.230 ;
      RECT 2.170 3.070 2.600 3.230 ;
      RECT 2.080 3.070 2.330 3.230 ;
      RECT 1.900 3.070 2.240 3.230 ;
      RECT 1.630 3.070 2.060 3.230 ;
      RECT 1.630 2.650 1.790 3.230 ;
      RECT 1.630 2.230 1.790 2.810 ;
      RECT 1.580 2.230 1.840 2.390 ;
      RECT 10.270 1.390 10.700 1.550 ;
      RECT 10.240 1.390 10.430 1.550 ;
      RECT 10.000 1.390 10.400 1.550 ;
      RECT 9.760 1.390 10.160 1.550 ;
      RECT 9.730 1.390 9.920 1.550 ;
      RECT 9.460 1.390 9.890 1.550 ;
      RECT 9.460 1.390 9.620 1.970 ;
      RECT 9.280 1.810 9.620 1.970 ;
      RECT 9.190 1.810 9.440 1.970 ;
      RECT 8.920 1.810 9.350 1.970 ;
      RECT 8.800 1.810 9.080 1.970 ;
      RECT 8.650 1.810 8.960 1.970 ;
      RECT 8.600 1.810 8.860 1.970 ;
      RECT 9.395 1.745 9.685 2.035 ;
      RECT 9.395 3.425 9.685 3.715 ;
      RECT 1.360 0.970 1.520 1.550 ;
      RECT 1.360 1.390 1.520 1.970 ;
      RECT 1.120 1.810 1.520 1.970 ;
      RECT 1.090 1.810 1.280 1.970 ;
      RECT 0.820 1.810 1.250 1.970 ;
      RECT 0.640 1.810 0.980 1.970 ;
      RECT 0.550 1.810 0.800 1.970 ;
      RECT 0.550 1.810 0.710 2.390 ;
      RECT 0.500 2.230 0.760 2.390 ;
      RECT 1.360 1.810 1.760 1.970 ;
      RECT 1.600 1.810 1.790 1.970 ;
      RECT 1.630 1.810 2.060 1.970 ;
      RECT 1.835 1.745 2.125 2.035 ;
      RECT 1.835 3.425 2.125 3.715 ;
      RECT 9.680 2.230 9.940 2.390 ;
      RECT 9.730 2.230 9.920 2.390 ;
      RECT 9.760 2.230 10.160 2.390 ;
      RECT 10.000 2.230 10.400 2.390 ;
      RECT 10.175 2.165 10.465 2.455 ;
      RECT 2.120 2.230 2.380 2.390 ;
      RECT 2.170 2.230 2.330 2.810 ;
      RECT 2.170 2.650 2.600 2.810 ;
      RECT 2.440 2.650 2.720 2.810 ;
      RECT 2.560 2.650 2.870 2.810 ;
      RECT 2.710 2.650 3.140 2.810 ;
      RECT 2.980 2.650 3.200 2.810 ;
      RECT 3.040 2.650 3.410 2.810 ;
      RECT 3.250 2.650 3.680 2.810 ;
      RECT 3.520 2.650 3.950 2.810 ;
      RECT 3.740 2.650 4.000 2.810 ;
      RECT 3.790 2.650 4.160 2.810 ;
      RECT 4.000 2.650 4.220 2.810 ;
      RECT 4.060 2.650 4.490 2.810 ;
      RECT 4.280 2.650 4.540 2.810 ;
      RECT 4.330 2.650 4.640 2.810 ;
      RECT 4.480 2.650 4.760 2.810 ;
      RECT 4.600 2.650 5.030 2.810 ;
      RECT 4.870 2.650 5.120 2.810 ;
      RECT 4.960 2.650 5.300 2.810 ;
      RECT 5.140 2.650 5.570 2.810 ;
      RECT 5.410 2.650 5.600 2.810 ;
      RECT 5.440 2.650 5.840 2.810 ;
      RECT 5.680 2.650 6.080 2.810 ;
      RECT 5.920 2.650 6.110 2.810 ;
      RECT 5.950 2.650 6.380 2.810 ;
      RECT 6.220 2.650 6.560 2.810 ;
      RECT 6.400 2.650 6.650 2.810 ;
      RECT 6.490 2.650 6.920 2.810 ;
      RECT 6.760 2.650 7.040 2.810 ;
      RECT 6.815 2.585 7.105 2.875 ;
      RECT 6.815 1.745 7.105 2.035 ;
      RECT 6.880 1.810 7.190 1.970 ;
      RECT 7.030 1.810 7.460 1.970 ;
      RECT 7.300 1.810 7.520 1.970 ;
      RECT 7.360 1.810 7.730 1.970 ;
      RECT 7.520 1.810 7.780 1.970 ;
      RECT 7.570 1.810 8.000 1.970 ;
      RECT 7.840 1.810 8.270 1.970 ;
      RECT 8.060 1.810 8.320 1.970 ;
      RECT 8.110 1.810 8.270 2.390 ;
      RECT 8.110 2.230 8.480 2.390 ;
      RECT 8.320 2.230 8.540 2.390 ;
      RECT 8.380 2.230 8.810 2.390 ;
      RECT 8.650 2.230 8.960 2.390 ;
      RECT 8.800 2.230 9.080 2.390 ;
      RECT 8.920 2.230 9.350 2.390 ;
      RECT 9.140 2.230 9.400 2.390 ;
      RECT 2.915 0.905 3.205 1.195 ;
      RECT 1.295 3.425 1.585 3.715 ;
      RECT 0.820 4.330 0.980 4.910 ;
      RECT 0.820 3.910 0.980 4.490 ;
      RECT 0.820 3.490 0.980 4.070 ;
      RECT 2.440 4.330 2.600 4.910 ;
      RECT 2.440 3.910 2.600 4.490 ;
      RECT 2.440 3.490 2.600 4.070 ;
      RECT 5.680 4.330 5.840 4.910 ;
      RECT 5.680 3.910 5.840 4.490 ;
      RECT 5.680 3.490 5.840 4.070 ;
      RECT 6.760 4.330 6.920 4.910 ;
      RECT 6.760 3.910 6.920 4.490 ;
      RECT 6.760 3.490 6.920 4.070 ;
      RECT 8.920 4.330 9.080 4.910 ;
      RECT 8.920 3.910 9.080 4.490 ;
      RECT 8.920 3.490 9.080 4.070 ;
      RECT 0.160 0.130 0.320 0.710 ;
      RECT 0.160 0.550 0.320 1.130 ;
      RECT 2.440 0.130 2.600 0.710 ;
      RECT 2.440 0.550 2.600 1.130 ;
      RECT 4.600 0.130 4.760 0.710 ;
      RECT 4.600 0.550 4.760 1.130 ;
      RECT 5.680 0.130 5.840 0.710 ;
      RECT 5.680 0.550 5.840 1.130 ;
      RECT 6.760 0.130 6.920 0.710 ;
      RECT 6.760 0.550 6.920 1.130 ;
      RECT 8.920 0.130 9.080 0.710 ;
      RECT 8.920 0.550 9.080 1.130 ;
    LAYER Via1 ;
      RECT 0.805 0.955 0.995 1.145 ;
      RECT 3.505 0.955 3.695 1.145 ;
      RECT 3.025 3.475 3.215 3.665 ;
      RECT 5.125 3.895 5.315 4.085 ;
      RECT 3.505 3.475 3.695 3.665 ;
      RECT 4.585 3.475 4.775 3.665 ;
      RECT 8.305 1.375 8.495 1.565 ;
      RECT 8.305 3.475 8.495 3.665 ;
      RECT 4.945 2.215 5.135 2.405 ;
      RECT 6.205 1.375 6.395 1.565 ;
      RECT 6.205 3.475 6.395 3.665 ;
      RECT 6.205 3.055 6.395 3.245 ;
      RECT 2.695 2.215 2.885 2.405 ;
      RECT 0.145 3.475 0.335 3.665 ;
      RECT 0.145 2.635 0.335 2.825 ;
      RECT 7.345 1.375 7.535 1.565 ;
      RECT 7.345 3.475 7.535 3.665 ;
      RECT 5.125 1.375 5.315 1.565 ;
      RECT 4.045 3.475 4.235 3.665 ;
      RECT 3.985 3.055 4.175 3.245 ;
      RECT 9.445 1.795 9.635 1.985 ;
      RECT 9.445 3.475 9.635 3.665 ;
      RECT 1.885 1.795 2.075 1.985 ;
      RECT 1.885 3.475 2.075 3.665 ;
      RECT 10.225 2.215 10.415 2.405 ;
      RECT 6.865 2.635 7.055 2.825 ;
      RECT 6.865 1.795 7.055 1.985 ;
      RECT 2.965 0.955 3.155 1.145 ;
      RECT 1.345 3.475 1.535 3.665 ;
    LAYER Metal2 ;
      RECT 0.800 0.905 1.000 1.195 ;
      RECT 0.620 0.950 1.000 1.150 ;
      RECT 0.620 0.530 0.820 1.150 ;
      RECT 0.620 0.110 0.820 0.730 ;
      RECT 0.620 0.110 1.000 0.310 ;
      RECT 0.800 0.110 1.270 0.310 ;
      RECT 1.070 0.110 1.300 0.310 ;
      RECT 1.100 0.110 1.540 0.310 ;
      RECT 1.340 0.110 1.780 0.310 ;
      RECT 1.580 0.110 1.810 0.310 ;
      RECT 1.610 0.110 2.080 0.310 ;
      RECT 1.880 0.110 2.260 0.310 ;
      RECT 2.060 0.110 2.350 0.310 ;
      RECT 2.150 0.110 2.620 0.310 ;
      RECT 2.420 0.110 2.740 0.310 ;
      RECT 2.540 0.110 2.890 0.310 ;
      RECT 2.690 0.110 3.160 0.310 ;
      RECT 2.960 0.110 3.220 0.310 ;
      RECT 3.020 0.110 3.430 0.310 ;
      RECT 3.230 0.110 3.700 0.310 ;
      RECT 3.500 0.110 3.700 0.730 ;
      RECT 3.500 0.530 3.700 1.150 ;
      RECT 3.500 0.905 3.700 1.195 ;
      RECT 3.020 3.425 3.220 3.715 ;
      RECT 3.020 3.470 3.220 4.090 ;
      RECT 3.020 3.890 3.220 4.510 ;
      RECT 3.020 4.310 3.220 4.930 ;
      RECT 3.020 4.730 3.430 4.930 ;
      RECT 3.230 4.730 3.700 4.930 ;
      RECT 3.500 4.730 3.970 4.930 ;
      RECT 3.770 4.730 4.180 4.930 ;
      RECT 3.980 4.730 4.240 4.930 ;
      RECT 4.040 4.730 4.510 4.930 ;
      RECT 4.310 4.730 4.660 4.930 ;
      RECT 4.460 4.730 4.780 4.930 ;
      RECT 4.580 4.730 5.050 4.930 ;
      RECT 4.850 4.730 5.140 4.930 ;
      RECT 4.940 4.730 5.320 4.930 ;
      RECT 5.120 4.310 5.320 4.930 ;
      RECT 5.120 3.890 5.320 4.510 ;
      RECT 5.120 3.845 5.320 4.135 ;
      RECT 3.500 3.425 3.700 3.715 ;
      RECT 3.500 3.470 3.700 4.090 ;
      RECT 3.500 3.890 3.700 4.510 ;
      RECT 3.500 4.310 3.970 4.510 ;
      RECT 3.770 4.310 4.180 4.510 ;
      RECT 3.980 4.310 4.240 4.510 ;
      RECT 4.040 4.310 4.510 4.510 ;
      RECT 4.310 4.310 4.660 4.510 ;
      RECT 4.460 4.310 4.780 4.510 ;
      RECT 4.580 3.890 4.780 4.510 ;
      RECT 4.580 3.470 4.780 4.090 ;
      RECT 4.580 3.425 4.780 3.715 ;
      RECT 8.300 1.325 8.500 1.615 ;
      RECT 8.300 1.370 8.500 1.990 ;
      RECT 8.300 1.790 8.500 2.410 ;
      RECT 8.300 2.210 8.500 2.830 ;
      RECT 8.300 2.630 8.500 3.250 ;
      RECT 8.300 3.050 8.500 3.670 ;
      RECT 8.300 3.425 8.500 3.715 ;
      RECT 8.300 3.470 8.500 4.090 ;
      RECT 8.300 3.890 8.500 4.510 ;
      RECT 8.090 4.310 8.500 4.510 ;
      RECT 7.820 4.310 8.290 4.510 ;
      RECT 7.550 4.310 8.020 4.510 ;
      RECT 7.340 4.310 7.750 4.510 ;
      RECT 7.280 4.310 7.540 4.510 ;
      RECT 7.010 4.310 7.480 4.510 ;
      RECT 6.860 4.310 7.210 4.510 ;
      RECT 6.740 4.310 7.060 4.510 ;
      RECT 6.470 4.310 6.940 4.510 ;
      RECT 6.380 4.310 6.670 4.510 ;
      RECT 6.200 4.310 6.580 4.510 ;
      RECT 5.930 4.310 6.400 4.510 ;
      RECT 5.900 4.310 6.130 4.510 ;
      RECT 5.660 4.310 6.100 4.510 ;
      RECT 5.660 3.890 5.860 4.510 ;
      RECT 5.660 3.470 5.860 4.090 ;
      RECT 5.660 3.050 5.860 3.670 ;
      RECT 5.420 3.050 5.860 3.250 ;
      RECT 5.390 3.050 5.620 3.250 ;
      RECT 5.120 3.050 5.590 3.250 ;
      RECT 4.940 3.050 5.320 3.250 ;
      RECT 4.940 2.630 5.140 3.250 ;
      RECT 4.940 2.210 5.140 2.830 ;
      RECT 4.940 2.165 5.140 2.455 ;
      RECT 6.200 1.325 6.400 1.615 ;
      RECT 6.200 1.370 6.400 1.990 ;
      RECT 6.200 1.790 6.400 2.410 ;
      RECT 6.200 2.210 6.400 2.830 ;
      RECT 6.200 2.630 6.400 3.250 ;
      RECT 6.200 3.050 6.400 3.670 ;
      RECT 6.200 3.425 6.400 3.715 ;
      RECT 6.200 3.005 6.400 3.295 ;
      RECT 2.690 2.165 2.890 2.455 ;
      RECT 2.540 2.210 2.890 2.410 ;
      RECT 2.540 2.210 2.740 2.830 ;
      RECT 2.540 2.630 2.740 3.250 ;
      RECT 2.420 3.050 2.740 3.250 ;
      RECT 2.420 3.050 2.620 3.670 ;
      RECT 2.420 3.470 2.620 4.090 ;
      RECT 2.420 3.890 2.620 4.510 ;
      RECT 2.150 4.310 2.620 4.510 ;
      RECT 2.060 4.310 2.350 4.510 ;
      RECT 1.880 4.310 2.260 4.510 ;
      RECT 1.610 4.310 2.080 4.510 ;
      RECT 1.580 4.310 1.810 4.510 ;
      RECT 1.340 4.310 1.780 4.510 ;
      RECT 1.100 4.310 1.540 4.510 ;
      RECT 1.070 4.310 1.300 4.510 ;
      RECT 0.800 4.310 1.270 4.510 ;
      RECT 0.620 4.310 1.000 4.510 ;
      RECT 0.530 4.310 0.820 4.510 ;
      RECT 0.260 4.310 0.730 4.510 ;
      RECT 0.140 4.310 0.460 4.510 ;
      RECT 0.140 3.890 0.340 4.510 ;
      RECT 0.140 3.470 0.340 4.090 ;
      RECT 0.140 3.425 0.340 3.715 ;
      RECT 0.140 3.050 0.340 3.670 ;
      RECT 0.140 2.630 0.340 3.250 ;
      RECT 0.140 2.585 0.340 2.875 ;
      RECT 7.340 1.325 7.540 1.615 ;
      RECT 7.340 1.370 7.540 1.990 ;
      RECT 7.340 1.790 7.540 2.410 ;
      RECT 7.340 2.210 7.540 2.830 ;
      RECT 7.340 2.630 7.540 3.250 ;
      RECT 7.340 3.050 7.540 3.670 ;
      RECT 7.340 3.425 7.540 3.715 ;
      RECT 5.120 1.325 5.320 1.615 ;
      RECT 4.940 1.370 5.320 1.570 ;
      RECT 4.850 1.370 5.140 1.570 ;
      RECT 4.580 1.370 5.050 1.570 ;
      RECT 4.460 1.370 4.780 1.570 ;
      RECT 4.460 1.370 4.660 1.990 ;
      RECT 4.460 1.790 4.660 2.410 ;
      RECT 4.310 2.210 4.660 2.410 ;
      RECT 4.310 2.210 4.510 2.830 ;
      RECT 4.040 2.630 4.510 2.830 ;
      RECT 4.040 2.630 4.240 3.250 ;
      RECT 4.040 3.050 4.240 3.670 ;
      RECT 4.040 3.425 4.240 3.715 ;
      RECT 3.980 3.050 4.240 3.250 ;
      RECT 3.980 3.005 4.180 3.295 ;
      RECT 9.440 1.745 9.640 2.035 ;
      RECT 9.440 1.790 9.640 2.410 ;
      RECT 9.440 2.210 9.640 2.830 ;
      RECT 9.440 2.630 9.640 3.250 ;
      RECT 9.440 3.050 9.640 3.670 ;
      RECT 9.440 3.425 9.640 3.715 ;
      RECT 1.880 1.745 2.080 2.035 ;
      RECT 1.880 1.790 2.080 2.410 ;
      RECT 1.880 2.210 2.080 2.830 ;
      RECT 1.880 2.630 2.080 3.250 ;
      RECT 1.880 3.050 2.080 3.670 ;
      RECT 1.880 3.425 2.080 3.715 ;
      RECT 6.860 2.585 7.060 2.875 ;
      RECT 2.060 0.950 2.350 1.150 ;
      RECT 1.880 0.950 2.260 1.150 ;
      RECT 1.610 0.950 2.080 1.150 ;
      RECT 1.580 0.950 1.810 1.150 ;
      RECT 1.340 0.950 1.780 1.150 ;
      RECT 1.340 0.950 1.540 1.570 ;
      RECT 1.340 1.370 1.540 1.990 ;
      RECT 1.340 1.790 1.540 2.410 ;
      RECT 1.340 2.210 1.540 2.830 ;
      RECT 1.340 2.630 1.540 3.250 ;
      RECT 1.340 3.050 1.540 3.670 ;
      RECT 1.340 3.425 1.540 3.715 ;
  END
END div23_x1

END LIBRARY
