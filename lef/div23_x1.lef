VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO div23_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN div23_x1 0 0 ;
  SIZE 10.080 BY 5.040 ;
  SYMMETRY X Y ;
  SITE tall12site ;
  PIN CON
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.380 2.370 6.580 3.090 ;
    END
  END CON
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.940 0.270 5.140 0.990 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 1.110 0.340 1.830 ;
    END
  END OUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.560 10.080 5.040 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 10.080 0.480 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.320 0.990 0.580 1.490 ;
      RECT 0.860 0.990 1.120 1.490 ;
      RECT 1.400 0.990 1.660 1.490 ;
      RECT 1.940 0.990 2.200 1.490 ;
      RECT 3.020 0.990 3.280 1.490 ;
      RECT 3.560 0.990 3.820 1.490 ;
      RECT 4.640 0.990 4.900 1.490 ;
      RECT 5.180 0.990 5.440 1.490 ;
      RECT 5.720 0.990 5.980 1.490 ;
      RECT 6.800 0.990 7.060 1.490 ;
      RECT 7.340 0.990 7.600 1.490 ;
      RECT 8.420 0.990 8.680 1.490 ;
      RECT 9.500 0.990 9.760 1.490 ;
      RECT 0.320 3.450 0.580 3.950 ;
      RECT 0.860 3.450 1.120 3.950 ;
      RECT 2.480 3.450 2.740 3.950 ;
      RECT 3.020 3.450 3.280 3.950 ;
      RECT 3.560 3.450 3.820 3.950 ;
      RECT 4.100 3.450 4.360 3.950 ;
      RECT 5.180 3.450 5.440 3.950 ;
      RECT 5.720 3.450 5.980 3.950 ;
      RECT 6.260 3.450 6.520 3.950 ;
      RECT 6.800 3.450 7.060 3.950 ;
      RECT 7.340 3.450 7.600 3.950 ;
      RECT 7.880 3.450 8.140 3.950 ;
      RECT 8.420 3.450 8.680 3.950 ;
      RECT 8.960 3.450 9.220 3.950 ;
      RECT 9.500 3.450 9.760 3.950 ;
      RECT 6.400 3.070 6.560 3.650 ;
      RECT 6.400 3.070 6.740 3.230 ;
      RECT 6.580 3.070 7.010 3.230 ;
      RECT 6.850 3.070 7.040 3.230 ;
      RECT 6.880 3.070 7.280 3.230 ;
      RECT 7.120 3.070 7.520 3.230 ;
      RECT 7.360 3.070 7.550 3.230 ;
      RECT 7.390 3.070 7.820 3.230 ;
      RECT 7.660 3.070 8.000 3.230 ;
      RECT 7.840 3.070 8.000 3.650 ;
      RECT 9.280 1.390 9.710 1.550 ;
      RECT 9.215 1.325 9.505 1.615 ;
      RECT 5.855 1.745 6.145 2.035 ;
      RECT 5.770 1.810 6.080 1.970 ;
      RECT 5.500 1.810 5.930 1.970 ;
      RECT 5.450 1.810 5.710 1.970 ;
      RECT 5.920 1.810 6.200 1.970 ;
      RECT 6.040 1.810 6.470 1.970 ;
      RECT 6.310 1.810 6.560 1.970 ;
      RECT 6.400 1.810 6.740 1.970 ;
      RECT 6.580 1.810 7.010 1.970 ;
      RECT 6.850 1.810 7.040 1.970 ;
      RECT 6.880 1.810 7.280 1.970 ;
      RECT 7.120 1.810 7.520 1.970 ;
      RECT 7.295 1.745 7.585 2.035 ;
      RECT 7.295 3.425 7.585 3.715 ;
      RECT 3.610 1.390 4.040 1.550 ;
      RECT 3.880 1.390 4.160 1.550 ;
      RECT 4.000 1.390 4.310 1.550 ;
      RECT 4.085 1.325 4.375 1.615 ;
      RECT 4.625 3.005 4.915 3.295 ;
      RECT 4.480 3.070 4.850 3.230 ;
      RECT 4.420 3.070 4.640 3.230 ;
      RECT 4.150 3.070 4.580 3.230 ;
      RECT 4.000 3.070 4.310 3.230 ;
      RECT 3.880 3.070 4.160 3.230 ;
      RECT 3.610 3.070 4.040 3.230 ;
      RECT 3.520 3.070 3.770 3.230 ;
      RECT 3.340 3.070 3.680 3.230 ;
      RECT 3.070 3.070 3.500 3.230 ;
      RECT 3.070 3.070 3.230 3.650 ;
      RECT 4.690 3.070 5.120 3.230 ;
      RECT 4.960 3.070 5.390 3.230 ;
      RECT 5.230 3.070 5.600 3.230 ;
      RECT 5.440 3.070 5.660 3.230 ;
      RECT 5.500 3.070 5.930 3.230 ;
      RECT 5.770 3.070 6.080 3.230 ;
      RECT 5.920 2.650 6.080 3.230 ;
      RECT 5.920 2.230 6.080 2.810 ;
      RECT 5.920 2.230 6.200 2.390 ;
      RECT 5.990 2.230 6.250 2.390 ;
      RECT 3.040 3.070 3.230 3.230 ;
      RECT 2.800 3.070 3.200 3.230 ;
      RECT 2.560 3.070 2.960 3.230 ;
      RECT 2.530 3.070 2.720 3.230 ;
      RECT 2.260 3.070 2.690 3.230 ;
      RECT 2.080 3.070 2.420 3.230 ;
      RECT 1.990 3.070 2.240 3.230 ;
      RECT 1.720 3.070 2.150 3.230 ;
      RECT 1.600 3.070 1.880 3.230 ;
      RECT 1.450 3.070 1.760 3.230 ;
      RECT 1.180 3.070 1.610 3.230 ;
      RECT 1.180 2.650 1.340 3.230 ;
      RECT 1.180 2.230 1.340 2.810 ;
      RECT 1.130 2.230 1.390 2.390 ;
      RECT 1.120 2.230 1.340 2.390 ;
      RECT 0.910 2.230 1.280 2.390 ;
      RECT 0.640 2.230 1.070 2.390 ;
      RECT 0.590 2.230 0.850 2.390 ;
      RECT 6.815 1.325 7.105 1.615 ;
      RECT 8.405 3.425 8.695 3.715 ;
      RECT 8.320 3.490 8.630 3.650 ;
      RECT 8.320 3.070 8.480 3.650 ;
      RECT 8.320 2.650 8.480 3.230 ;
      RECT 8.320 2.230 8.480 2.810 ;
      RECT 8.200 2.230 8.480 2.390 ;
      RECT 7.930 2.230 8.360 2.390 ;
      RECT 7.840 2.230 8.090 2.390 ;
      RECT 7.660 2.230 8.000 2.390 ;
      RECT 7.610 2.230 7.870 2.390 ;
      RECT 1.385 1.325 1.675 1.615 ;
      RECT 1.385 3.425 1.675 3.715 ;
      RECT 1.450 3.490 1.760 3.650 ;
      RECT 1.600 3.490 1.880 3.650 ;
      RECT 1.720 3.490 2.150 3.650 ;
      RECT 1.990 3.490 2.240 3.650 ;
      RECT 2.080 3.490 2.420 3.650 ;
      RECT 2.420 3.490 2.480 3.650 ;
      RECT 2.260 3.490 2.690 3.650 ;
      RECT 2.495 3.425 2.785 3.715 ;
      RECT 2.495 2.165 2.785 2.455 ;
      RECT 2.560 2.230 2.960 2.390 ;
      RECT 2.750 2.230 3.010 2.390 ;
      RECT 5.165 1.325 5.455 1.615 ;
      RECT 5.165 3.425 5.455 3.715 ;
      RECT 5.165 2.585 5.455 2.875 ;
      RECT 4.960 2.650 5.390 2.810 ;
      RECT 4.690 2.650 5.120 2.810 ;
      RECT 4.480 2.650 4.850 2.810 ;
      RECT 4.420 2.650 4.640 2.810 ;
      RECT 4.150 2.650 4.580 2.810 ;
      RECT 4.000 2.650 4.310 2.810 ;
      RECT 3.880 2.650 4.160 2.810 ;
      RECT 3.610 2.650 4.040 2.810 ;
      RECT 3.520 2.650 3.770 2.810 ;
      RECT 3.340 2.650 3.680 2.810 ;
      RECT 3.070 2.650 3.500 2.810 ;
      RECT 3.040 2.650 3.230 2.810 ;
      RECT 2.800 2.650 3.200 2.810 ;
      RECT 2.560 2.650 2.960 2.810 ;
      RECT 2.530 2.650 2.720 2.810 ;
      RECT 2.260 2.650 2.690 2.810 ;
      RECT 2.080 2.650 2.420 2.810 ;
      RECT 1.990 2.650 2.240 2.810 ;
      RECT 1.720 2.650 2.150 2.810 ;
      RECT 1.720 2.230 1.880 2.810 ;
      RECT 1.670 2.230 1.930 2.390 ;
      RECT 7.390 1.390 7.820 1.550 ;
      RECT 7.660 1.390 8.000 1.550 ;
      RECT 7.775 1.325 8.065 1.615 ;
      RECT 7.600 1.325 7.775 1.490 ;
      RECT 7.775 2.585 8.065 2.875 ;
      RECT 7.660 2.650 8.000 2.810 ;
      RECT 7.390 2.650 7.820 2.810 ;
      RECT 7.360 2.650 7.550 2.810 ;
      RECT 7.120 2.650 7.520 2.810 ;
      RECT 7.120 2.230 7.280 2.810 ;
      RECT 7.070 2.230 7.330 2.390 ;
      RECT 8.735 2.165 9.025 2.455 ;
      RECT 8.740 2.230 8.960 2.390 ;
      RECT 8.690 2.230 8.950 2.390 ;
      RECT 8.735 2.585 9.025 2.875 ;
      RECT 8.735 2.455 9.025 2.585 ;
      RECT 8.800 2.650 9.170 2.810 ;
      RECT 9.010 2.650 9.170 3.230 ;
      RECT 9.010 3.070 9.170 3.650 ;
      RECT 3.005 1.325 3.295 1.615 ;
      RECT 3.455 2.165 3.745 2.455 ;
      RECT 3.340 2.230 3.680 2.390 ;
      RECT 3.290 2.230 3.550 2.390 ;
      RECT 3.520 2.230 3.770 2.390 ;
      RECT 3.610 2.230 4.040 2.390 ;
      RECT 3.880 2.230 4.160 2.390 ;
      RECT 4.000 2.230 4.310 2.390 ;
      RECT 4.150 2.230 4.580 2.390 ;
      RECT 4.370 2.230 4.630 2.390 ;
      RECT 4.085 2.165 4.375 2.455 ;
      RECT 4.085 3.425 4.375 3.715 ;
      RECT 6.530 2.230 6.790 2.390 ;
      RECT 6.580 2.230 6.740 2.810 ;
      RECT 6.400 2.650 6.740 2.810 ;
      RECT 6.335 2.585 6.625 2.875 ;
      RECT 2.210 1.810 2.470 1.970 ;
      RECT 2.260 1.810 2.690 1.970 ;
      RECT 2.530 1.810 2.720 1.970 ;
      RECT 2.560 1.810 2.960 1.970 ;
      RECT 2.800 1.810 3.200 1.970 ;
      RECT 3.040 1.810 3.230 1.970 ;
      RECT 3.070 1.810 3.500 1.970 ;
      RECT 3.340 1.810 3.680 1.970 ;
      RECT 3.520 1.810 3.770 1.970 ;
      RECT 3.610 1.810 4.040 1.970 ;
      RECT 3.830 1.810 4.090 1.970 ;
      RECT 2.560 1.390 2.720 1.970 ;
      RECT 2.495 1.325 2.785 1.615 ;
      RECT 8.255 1.745 8.545 2.035 ;
      RECT 8.200 1.810 8.480 1.970 ;
      RECT 8.150 1.810 8.410 1.970 ;
      RECT 8.320 1.810 8.630 1.970 ;
      RECT 8.470 1.810 8.900 1.970 ;
      RECT 8.740 1.810 8.960 1.970 ;
      RECT 8.800 1.810 9.170 1.970 ;
      RECT 9.010 1.810 9.440 1.970 ;
      RECT 9.230 1.810 9.490 1.970 ;
      RECT 0.305 1.325 0.595 1.615 ;
      RECT 0.305 3.425 0.595 3.715 ;
      RECT 0.910 4.330 1.070 4.910 ;
      RECT 0.910 3.910 1.070 4.490 ;
      RECT 0.910 3.490 1.070 4.070 ;
      RECT 3.610 4.330 3.770 4.910 ;
      RECT 3.610 3.910 3.770 4.490 ;
      RECT 3.610 3.490 3.770 4.070 ;
      RECT 5.770 4.330 5.930 4.910 ;
      RECT 5.770 3.910 5.930 4.490 ;
      RECT 5.770 3.490 5.930 4.070 ;
      RECT 6.850 4.330 7.010 4.910 ;
      RECT 6.850 3.910 7.010 4.490 ;
      RECT 6.850 3.490 7.010 4.070 ;
      RECT 9.550 4.330 9.710 4.910 ;
      RECT 9.550 3.910 9.710 4.490 ;
      RECT 9.550 3.490 9.710 4.070 ;
      RECT 0.910 0.130 1.070 0.710 ;
      RECT 0.910 0.550 1.070 1.130 ;
      RECT 1.990 0.130 2.150 0.710 ;
      RECT 1.990 0.550 2.150 1.130 ;
      RECT 4.690 0.130 4.850 0.710 ;
      RECT 4.690 0.550 4.850 1.130 ;
      RECT 5.770 0.130 5.930 0.710 ;
      RECT 5.770 0.550 5.930 1.130 ;
      RECT 8.470 0.130 8.630 0.710 ;
      RECT 8.470 0.550 8.630 1.130 ;
    LAYER Via1 ;
      RECT 9.265 1.375 9.455 1.565 ;
      RECT 5.905 1.795 6.095 1.985 ;
      RECT 7.345 1.795 7.535 1.985 ;
      RECT 7.345 3.475 7.535 3.665 ;
      RECT 4.135 1.375 4.325 1.565 ;
      RECT 4.675 3.055 4.865 3.245 ;
      RECT 6.865 1.375 7.055 1.565 ;
      RECT 8.455 3.475 8.645 3.665 ;
      RECT 1.435 1.375 1.625 1.565 ;
      RECT 1.435 3.475 1.625 3.665 ;
      RECT 2.545 3.475 2.735 3.665 ;
      RECT 2.545 2.215 2.735 2.405 ;
      RECT 5.215 1.375 5.405 1.565 ;
      RECT 5.215 3.475 5.405 3.665 ;
      RECT 5.215 2.635 5.405 2.825 ;
      RECT 7.825 1.375 8.015 1.565 ;
      RECT 7.825 2.635 8.015 2.825 ;
      RECT 8.785 2.215 8.975 2.405 ;
      RECT 8.785 2.635 8.975 2.825 ;
      RECT 3.055 1.375 3.245 1.565 ;
      RECT 3.505 2.215 3.695 2.405 ;
      RECT 4.135 2.215 4.325 2.405 ;
      RECT 4.135 3.475 4.325 3.665 ;
      RECT 6.385 2.635 6.575 2.825 ;
      RECT 2.545 1.375 2.735 1.565 ;
      RECT 8.305 1.795 8.495 1.985 ;
      RECT 0.355 1.375 0.545 1.565 ;
      RECT 0.355 3.475 0.545 3.665 ;
    LAYER Metal2 ;
      RECT 9.260 1.325 9.460 1.615 ;
      RECT 9.260 1.370 9.460 1.990 ;
      RECT 9.260 1.790 9.460 2.410 ;
      RECT 9.260 2.210 9.460 2.830 ;
      RECT 9.260 2.630 9.460 3.250 ;
      RECT 9.260 3.050 9.460 3.670 ;
      RECT 9.260 3.470 9.460 4.090 ;
      RECT 9.260 3.890 9.460 4.510 ;
      RECT 9.260 4.310 9.460 4.930 ;
      RECT 8.990 4.730 9.460 4.930 ;
      RECT 8.780 4.730 9.190 4.930 ;
      RECT 8.720 4.730 8.980 4.930 ;
      RECT 8.450 4.730 8.920 4.930 ;
      RECT 8.300 4.730 8.650 4.930 ;
      RECT 8.180 4.730 8.500 4.930 ;
      RECT 7.910 4.730 8.380 4.930 ;
      RECT 7.820 4.730 8.110 4.930 ;
      RECT 7.640 4.730 8.020 4.930 ;
      RECT 7.370 4.730 7.840 4.930 ;
      RECT 7.340 4.730 7.570 4.930 ;
      RECT 7.100 4.730 7.540 4.930 ;
      RECT 6.860 4.730 7.300 4.930 ;
      RECT 6.830 4.730 7.060 4.930 ;
      RECT 6.560 4.730 7.030 4.930 ;
      RECT 6.380 4.730 6.760 4.930 ;
      RECT 6.290 4.730 6.580 4.930 ;
      RECT 6.020 4.730 6.490 4.930 ;
      RECT 5.900 4.730 6.220 4.930 ;
      RECT 5.900 4.310 6.100 4.930 ;
      RECT 5.900 3.890 6.100 4.510 ;
      RECT 5.900 3.470 6.100 4.090 ;
      RECT 5.900 3.050 6.100 3.670 ;
      RECT 5.900 2.630 6.100 3.250 ;
      RECT 5.900 2.210 6.100 2.830 ;
      RECT 5.900 1.790 6.100 2.410 ;
      RECT 5.900 1.745 6.100 2.035 ;
      RECT 7.340 1.745 7.540 2.035 ;
      RECT 7.340 1.790 7.540 2.410 ;
      RECT 7.340 2.210 7.540 2.830 ;
      RECT 7.340 2.630 7.540 3.250 ;
      RECT 7.340 3.050 7.540 3.670 ;
      RECT 7.340 3.425 7.540 3.715 ;
      RECT 4.130 1.325 4.330 1.615 ;
      RECT 4.130 1.370 4.600 1.570 ;
      RECT 4.400 1.370 4.660 1.570 ;
      RECT 4.460 1.370 4.660 1.990 ;
      RECT 4.330 1.370 4.460 1.615 ;
      RECT 4.460 1.790 4.870 1.990 ;
      RECT 4.670 1.790 4.870 2.410 ;
      RECT 4.670 2.210 4.870 2.830 ;
      RECT 4.670 2.630 4.870 3.250 ;
      RECT 4.670 3.005 4.870 3.295 ;
      RECT 6.860 1.325 7.060 1.615 ;
      RECT 6.860 1.370 7.060 1.990 ;
      RECT 6.860 1.790 7.060 2.410 ;
      RECT 6.860 2.210 7.060 2.830 ;
      RECT 6.860 2.630 7.060 3.250 ;
      RECT 6.860 3.050 7.060 3.670 ;
      RECT 6.860 3.470 7.060 4.090 ;
      RECT 6.860 3.890 7.060 4.510 ;
      RECT 6.860 4.310 7.300 4.510 ;
      RECT 7.100 4.310 7.540 4.510 ;
      RECT 7.340 4.310 7.570 4.510 ;
      RECT 7.370 4.310 7.840 4.510 ;
      RECT 7.640 4.310 8.020 4.510 ;
      RECT 7.820 4.310 8.110 4.510 ;
      RECT 7.910 4.310 8.380 4.510 ;
      RECT 8.180 4.310 8.500 4.510 ;
      RECT 8.300 4.310 8.650 4.510 ;
      RECT 8.450 3.890 8.650 4.510 ;
      RECT 8.450 3.470 8.650 4.090 ;
      RECT 8.450 3.425 8.650 3.715 ;
      RECT 1.430 1.325 1.630 1.615 ;
      RECT 1.430 1.370 1.630 1.990 ;
      RECT 1.430 1.790 1.630 2.410 ;
      RECT 1.430 2.210 1.630 2.830 ;
      RECT 1.430 2.630 1.630 3.250 ;
      RECT 1.430 3.050 1.630 3.670 ;
      RECT 1.430 3.425 1.630 3.715 ;
      RECT 2.540 3.425 2.740 3.715 ;
      RECT 2.540 3.050 2.740 3.670 ;
      RECT 2.540 2.630 2.740 3.250 ;
      RECT 2.540 2.210 2.740 2.830 ;
      RECT 2.540 2.165 2.740 2.455 ;
      RECT 5.210 1.325 5.410 1.615 ;
      RECT 5.210 1.370 5.410 1.990 ;
      RECT 5.210 1.790 5.410 2.410 ;
      RECT 5.210 2.210 5.410 2.830 ;
      RECT 5.210 2.630 5.410 3.250 ;
      RECT 5.210 3.050 5.410 3.670 ;
      RECT 5.210 3.425 5.410 3.715 ;
      RECT 5.210 2.585 5.410 2.875 ;
      RECT 7.820 1.325 8.020 1.615 ;
      RECT 7.820 1.370 8.020 1.990 ;
      RECT 7.820 1.790 8.020 2.410 ;
      RECT 7.820 2.210 8.020 2.830 ;
      RECT 7.820 2.585 8.020 2.875 ;
      RECT 7.820 2.630 8.110 2.830 ;
      RECT 7.910 2.630 8.380 2.830 ;
      RECT 8.180 2.630 8.500 2.830 ;
      RECT 8.300 2.630 8.650 2.830 ;
      RECT 8.450 2.630 8.920 2.830 ;
      RECT 8.720 2.630 8.980 2.830 ;
      RECT 8.780 2.210 8.980 2.830 ;
      RECT 8.780 2.165 8.980 2.455 ;
      RECT 8.780 2.585 8.980 2.875 ;
      RECT 3.050 1.325 3.250 1.615 ;
      RECT 3.050 1.370 3.520 1.570 ;
      RECT 3.320 1.370 3.700 1.570 ;
      RECT 3.500 1.370 3.700 1.990 ;
      RECT 3.500 1.790 3.700 2.410 ;
      RECT 3.500 2.165 3.700 2.455 ;
      RECT 4.130 2.165 4.330 2.455 ;
      RECT 4.130 2.210 4.330 2.830 ;
      RECT 4.130 2.630 4.330 3.250 ;
      RECT 4.130 3.050 4.330 3.670 ;
      RECT 4.130 3.425 4.330 3.715 ;
      RECT 6.380 2.585 6.580 2.875 ;
      RECT 2.540 1.325 2.740 1.615 ;
      RECT 2.540 0.950 2.740 1.570 ;
      RECT 2.540 0.530 2.740 1.150 ;
      RECT 2.540 0.110 2.740 0.730 ;
      RECT 2.540 0.110 2.980 0.310 ;
      RECT 2.780 0.110 3.220 0.310 ;
      RECT 3.020 0.110 3.250 0.310 ;
      RECT 3.050 0.110 3.520 0.310 ;
      RECT 3.320 0.110 3.700 0.310 ;
      RECT 3.500 0.110 3.790 0.310 ;
      RECT 3.590 0.110 4.060 0.310 ;
      RECT 3.860 0.110 4.180 0.310 ;
      RECT 3.980 0.110 4.330 0.310 ;
      RECT 4.130 0.110 4.600 0.310 ;
      RECT 4.400 0.110 4.660 0.310 ;
      RECT 4.460 0.110 4.870 0.310 ;
      RECT 4.670 0.110 5.140 0.310 ;
      RECT 4.940 0.110 5.410 0.310 ;
      RECT 5.210 0.110 5.620 0.310 ;
      RECT 5.420 0.110 5.680 0.310 ;
      RECT 5.480 0.110 5.950 0.310 ;
      RECT 5.750 0.110 6.100 0.310 ;
      RECT 5.900 0.110 6.220 0.310 ;
      RECT 6.020 0.110 6.490 0.310 ;
      RECT 6.290 0.110 6.580 0.310 ;
      RECT 6.380 0.110 6.760 0.310 ;
      RECT 6.560 0.110 7.030 0.310 ;
      RECT 6.830 0.110 7.060 0.310 ;
      RECT 6.860 0.110 7.300 0.310 ;
      RECT 7.100 0.110 7.540 0.310 ;
      RECT 7.340 0.110 7.570 0.310 ;
      RECT 7.370 0.110 7.840 0.310 ;
      RECT 7.640 0.110 8.020 0.310 ;
      RECT 7.820 0.110 8.110 0.310 ;
      RECT 7.910 0.110 8.380 0.310 ;
      RECT 8.180 0.110 8.500 0.310 ;
      RECT 8.300 0.110 8.500 0.730 ;
      RECT 8.300 0.530 8.500 1.150 ;
      RECT 8.300 0.950 8.500 1.570 ;
      RECT 8.300 1.370 8.500 1.990 ;
      RECT 8.300 1.745 8.500 2.035 ;
      RECT 4.940 0.110 5.140 0.730 ;
      RECT 0.350 1.325 0.550 1.615 ;
      RECT 0.350 1.370 0.550 1.990 ;
      RECT 0.350 1.790 0.550 2.410 ;
      RECT 0.350 2.210 0.550 2.830 ;
      RECT 0.350 2.630 0.550 3.250 ;
      RECT 0.350 3.050 0.550 3.670 ;
      RECT 0.350 3.425 0.550 3.715 ;
      RECT 0.140 1.370 0.550 1.570 ;
      RECT 0.340 1.325 0.350 1.615 ;
      RECT 0.340 1.370 0.350 1.830 ;
      RECT 0.340 1.790 0.350 1.830 ;
  END
END div23_x1

END LIBRARY
