VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO maj3_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN maj3_x2 0 0 ;
  SIZE 5.280 BY 5.040 ;
  SYMMETRY X Y ;
  SITE tall12site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 0.270 0.340 0.990 ;
        RECT 0.140 0.950 0.340 1.570 ;
        RECT 0.140 0.950 0.580 1.150 ;
        RECT 0.380 0.950 0.820 1.150 ;
        RECT 0.620 0.950 0.850 1.150 ;
        RECT 0.650 0.950 1.120 1.150 ;
        RECT 0.920 0.950 1.300 1.150 ;
        RECT 0.140 0.530 0.340 1.150 ;
        RECT 0.140 1.370 0.340 1.990 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 1.950 1.300 2.670 ;
        RECT 1.190 2.165 1.390 2.455 ;
        RECT 1.190 2.210 1.660 2.410 ;
        RECT 1.460 2.210 1.780 2.410 ;
        RECT 1.580 2.210 1.930 2.410 ;
        RECT 1.730 2.210 2.200 2.410 ;
        RECT 1.100 2.210 1.390 2.410 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.020 2.370 3.220 3.090 ;
        RECT 3.020 2.585 3.220 2.875 ;
    END
  END C
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.560 5.280 5.040 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 5.280 0.480 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.980 1.325 4.180 2.045 ;
        RECT 4.160 1.325 4.360 1.615 ;
        RECT 4.160 1.370 4.360 1.990 ;
        RECT 4.160 1.790 4.360 2.410 ;
        RECT 4.160 2.210 4.360 2.830 ;
        RECT 4.160 2.630 4.360 3.250 ;
        RECT 3.980 1.370 4.360 1.570 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.350 0.990 0.610 1.490 ;
      RECT 0.890 0.990 1.150 1.490 ;
      RECT 1.430 0.990 1.690 1.490 ;
      RECT 1.970 0.990 2.230 1.490 ;
      RECT 3.050 0.990 3.310 1.490 ;
      RECT 3.590 0.990 3.850 1.490 ;
      RECT 4.130 0.990 4.390 1.490 ;
      RECT 4.670 0.990 4.930 1.490 ;
      RECT 0.350 3.450 0.610 3.950 ;
      RECT 1.430 3.450 1.690 3.950 ;
      RECT 1.970 3.450 2.230 3.950 ;
      RECT 2.510 3.450 2.770 3.950 ;
      RECT 3.050 3.450 3.310 3.950 ;
      RECT 3.590 3.450 3.850 3.950 ;
      RECT 4.130 3.450 4.390 3.950 ;
      RECT 4.670 3.450 4.930 3.950 ;
      RECT 0.400 1.390 0.560 1.970 ;
      RECT 0.400 1.810 0.800 1.970 ;
      RECT 0.640 1.810 0.830 1.970 ;
      RECT 0.670 1.810 1.100 1.970 ;
      RECT 0.940 1.810 1.280 1.970 ;
      RECT 1.120 1.810 1.370 1.970 ;
      RECT 1.210 1.810 1.640 1.970 ;
      RECT 1.480 1.390 1.640 1.970 ;
      RECT 2.080 3.070 2.240 3.650 ;
      RECT 2.080 3.070 2.450 3.230 ;
      RECT 2.290 3.070 2.720 3.230 ;
      RECT 2.560 3.070 2.990 3.230 ;
      RECT 2.830 3.070 3.200 3.230 ;
      RECT 3.040 3.070 3.200 3.650 ;
      RECT 1.955 1.325 2.245 1.615 ;
      RECT 1.055 3.425 1.345 3.715 ;
      RECT 1.345 3.450 1.430 3.715 ;
      RECT 1.120 3.490 1.370 3.650 ;
      RECT 1.210 3.490 1.640 3.650 ;
      RECT 3.455 2.165 3.745 2.455 ;
      RECT 3.520 2.230 3.800 2.390 ;
      RECT 3.640 2.230 4.070 2.390 ;
      RECT 3.860 2.230 4.120 2.390 ;
      RECT 3.910 2.230 4.160 2.390 ;
      RECT 4.000 2.230 4.340 2.390 ;
      RECT 4.180 2.230 4.610 2.390 ;
      RECT 4.400 2.230 4.660 2.390 ;
      RECT 0.620 2.230 0.880 2.390 ;
      RECT 0.640 2.230 0.830 2.390 ;
      RECT 0.400 2.230 0.800 2.390 ;
      RECT 0.160 2.230 0.560 2.390 ;
      RECT 0.095 2.165 0.385 2.455 ;
      RECT 2.495 1.325 2.785 1.615 ;
      RECT 2.560 1.390 2.720 1.970 ;
      RECT 2.290 1.810 2.720 1.970 ;
      RECT 2.240 1.810 2.500 1.970 ;
      RECT 1.160 2.230 1.420 2.390 ;
      RECT 1.145 2.165 1.435 2.455 ;
      RECT 2.225 2.165 2.515 2.455 ;
      RECT 2.290 2.230 2.720 2.390 ;
      RECT 2.560 2.230 2.990 2.390 ;
      RECT 2.780 2.230 3.040 2.390 ;
      RECT 1.700 2.230 1.960 2.390 ;
      RECT 1.750 2.230 1.910 2.810 ;
      RECT 1.750 2.650 2.180 2.810 ;
      RECT 2.020 2.650 2.240 2.810 ;
      RECT 2.080 2.650 2.450 2.810 ;
      RECT 2.290 2.650 2.720 2.810 ;
      RECT 2.560 2.650 2.990 2.810 ;
      RECT 2.830 2.650 3.200 2.810 ;
      RECT 2.975 2.585 3.265 2.875 ;
      RECT 4.115 1.325 4.405 1.615 ;
      RECT 4.115 3.425 4.405 3.715 ;
      RECT 0.400 4.330 0.560 4.910 ;
      RECT 0.400 3.910 0.560 4.490 ;
      RECT 0.400 3.490 0.560 4.070 ;
      RECT 2.560 4.330 2.720 4.910 ;
      RECT 2.560 3.910 2.720 4.490 ;
      RECT 2.560 3.490 2.720 4.070 ;
      RECT 3.640 4.330 3.800 4.910 ;
      RECT 3.640 3.910 3.800 4.490 ;
      RECT 3.640 3.490 3.800 4.070 ;
      RECT 4.720 4.330 4.880 4.910 ;
      RECT 4.720 3.910 4.880 4.490 ;
      RECT 4.720 3.490 4.880 4.070 ;
      RECT 0.940 0.130 1.100 0.710 ;
      RECT 0.940 0.550 1.100 1.130 ;
      RECT 3.100 0.130 3.260 0.710 ;
      RECT 3.100 0.550 3.260 1.130 ;
      RECT 3.100 0.550 3.530 0.710 ;
      RECT 3.100 0.480 3.530 0.550 ;
      RECT 3.370 0.550 3.680 0.710 ;
      RECT 3.370 0.480 3.680 0.550 ;
      RECT 3.520 0.550 3.800 0.710 ;
      RECT 3.520 0.480 3.800 0.550 ;
      RECT 3.640 0.550 3.800 1.130 ;
      RECT 4.720 0.130 4.880 0.710 ;
      RECT 4.720 0.550 4.880 1.130 ;
      RECT 1.140 2.160 1.440 2.460 ;
    LAYER Via1 ;
      RECT 2.005 1.375 2.195 1.565 ;
      RECT 1.105 3.475 1.295 3.665 ;
      RECT 3.505 2.215 3.695 2.405 ;
      RECT 0.145 2.215 0.335 2.405 ;
      RECT 2.545 1.375 2.735 1.565 ;
      RECT 1.195 2.215 1.385 2.405 ;
      RECT 2.275 2.215 2.465 2.405 ;
      RECT 3.025 2.635 3.215 2.825 ;
      RECT 4.165 1.375 4.355 1.565 ;
      RECT 4.165 3.475 4.355 3.665 ;
    LAYER Metal2 ;
      RECT 2.000 1.325 2.200 1.615 ;
      RECT 1.730 1.370 2.200 1.570 ;
      RECT 1.580 1.370 1.930 1.570 ;
      RECT 1.460 1.370 1.780 1.570 ;
      RECT 1.190 1.370 1.660 1.570 ;
      RECT 1.100 1.370 1.390 1.570 ;
      RECT 0.920 1.370 1.300 1.570 ;
      RECT 0.650 1.370 1.120 1.570 ;
      RECT 0.650 1.370 0.850 1.990 ;
      RECT 0.650 1.790 0.850 2.410 ;
      RECT 0.650 2.210 0.850 2.830 ;
      RECT 0.650 2.630 0.850 3.250 ;
      RECT 0.650 3.050 1.120 3.250 ;
      RECT 0.920 3.050 1.300 3.250 ;
      RECT 1.100 3.050 1.300 3.670 ;
      RECT 1.100 3.425 1.300 3.715 ;
      RECT 1.100 3.470 1.390 3.670 ;
      RECT 1.190 3.470 1.660 3.670 ;
      RECT 1.460 3.470 1.780 3.670 ;
      RECT 1.580 3.470 1.930 3.670 ;
      RECT 1.730 3.470 2.200 3.670 ;
      RECT 2.000 3.470 2.260 3.670 ;
      RECT 2.060 3.470 2.470 3.670 ;
      RECT 2.270 3.470 2.740 3.670 ;
      RECT 2.540 3.470 3.010 3.670 ;
      RECT 2.810 3.470 3.220 3.670 ;
      RECT 3.020 3.470 3.280 3.670 ;
      RECT 3.080 3.470 3.550 3.670 ;
      RECT 3.350 3.470 3.700 3.670 ;
      RECT 3.500 3.050 3.700 3.670 ;
      RECT 3.500 2.630 3.700 3.250 ;
      RECT 3.500 2.210 3.700 2.830 ;
      RECT 3.500 2.165 3.700 2.455 ;
      RECT 0.140 2.165 0.340 2.455 ;
      RECT 0.140 1.790 0.340 2.410 ;
      RECT 1.100 0.950 1.390 1.150 ;
      RECT 1.190 0.950 1.660 1.150 ;
      RECT 1.460 0.950 1.780 1.150 ;
      RECT 1.580 0.530 1.780 1.150 ;
      RECT 1.580 0.530 1.930 0.730 ;
      RECT 1.730 0.530 2.200 0.730 ;
      RECT 2.000 0.530 2.260 0.730 ;
      RECT 2.060 0.530 2.470 0.730 ;
      RECT 2.270 0.530 2.740 0.730 ;
      RECT 2.540 0.530 2.740 1.150 ;
      RECT 2.540 0.950 2.740 1.570 ;
      RECT 2.540 1.325 2.740 1.615 ;
      RECT 2.000 2.210 2.260 2.410 ;
      RECT 2.060 2.210 2.470 2.410 ;
      RECT 2.270 2.165 2.470 2.455 ;
      RECT 4.160 3.050 4.360 3.670 ;
      RECT 4.160 3.425 4.360 3.715 ;
  END
END maj3_x2

END LIBRARY
