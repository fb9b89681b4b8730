VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO buf_x8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN buf_x8 0 0 ;
  SIZE 6.240 BY 5.040 ;
  SYMMETRY X Y ;
  SITE tall12site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 1.950 0.340 2.670 ;
        RECT 0.140 2.165 0.340 2.455 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.560 6.240 5.040 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 6.240 0.480 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.060 1.745 2.260 2.465 ;
        RECT 1.940 1.370 2.140 1.990 ;
        RECT 1.940 1.790 2.140 2.410 ;
        RECT 1.940 2.210 2.140 2.830 ;
        RECT 1.940 2.630 2.140 3.250 ;
        RECT 1.940 3.050 2.140 3.670 ;
        RECT 1.940 3.005 2.140 3.295 ;
        RECT 1.940 1.370 2.260 1.570 ;
        RECT 2.060 1.370 2.410 1.570 ;
        RECT 2.210 1.370 2.680 1.570 ;
        RECT 2.480 1.370 2.740 1.570 ;
        RECT 2.540 1.370 2.950 1.570 ;
        RECT 2.750 1.370 3.220 1.570 ;
        RECT 1.940 1.790 2.260 1.990 ;
        RECT 2.060 1.570 2.260 1.745 ;
        RECT 2.210 1.570 2.260 1.745 ;
        RECT 1.940 1.325 2.140 1.615 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.290 0.990 0.550 1.490 ;
      RECT 0.830 0.990 1.090 1.490 ;
      RECT 1.370 0.990 1.630 1.490 ;
      RECT 1.910 0.990 2.170 1.490 ;
      RECT 2.450 0.990 2.710 1.490 ;
      RECT 2.990 0.990 3.250 1.490 ;
      RECT 3.530 0.990 3.790 1.490 ;
      RECT 4.070 0.990 4.330 1.490 ;
      RECT 4.610 0.990 4.870 1.490 ;
      RECT 5.150 0.990 5.410 1.490 ;
      RECT 5.690 0.990 5.950 1.490 ;
      RECT 0.290 3.450 0.550 3.950 ;
      RECT 0.830 3.450 1.090 3.950 ;
      RECT 1.370 3.450 1.630 3.950 ;
      RECT 1.910 3.450 2.170 3.950 ;
      RECT 2.450 3.450 2.710 3.950 ;
      RECT 2.990 3.450 3.250 3.950 ;
      RECT 3.530 3.450 3.790 3.950 ;
      RECT 4.070 3.450 4.330 3.950 ;
      RECT 4.610 3.450 4.870 3.950 ;
      RECT 5.150 3.450 5.410 3.950 ;
      RECT 5.690 3.450 5.950 3.950 ;
      RECT 0.880 1.390 1.040 1.970 ;
      RECT 0.880 1.810 1.280 1.970 ;
      RECT 1.120 1.810 1.310 1.970 ;
      RECT 1.150 1.810 1.580 1.970 ;
      RECT 1.420 1.810 1.760 1.970 ;
      RECT 1.600 1.810 1.850 1.970 ;
      RECT 1.640 1.810 1.900 1.970 ;
      RECT 1.690 1.810 2.120 1.970 ;
      RECT 1.960 1.810 2.240 1.970 ;
      RECT 2.080 1.810 2.390 1.970 ;
      RECT 2.180 1.810 2.440 1.970 ;
      RECT 2.230 1.810 2.660 1.970 ;
      RECT 2.500 1.810 2.720 1.970 ;
      RECT 2.560 1.810 2.930 1.970 ;
      RECT 2.720 1.810 2.980 1.970 ;
      RECT 2.770 1.810 3.200 1.970 ;
      RECT 3.040 1.810 3.470 1.970 ;
      RECT 3.260 1.810 3.520 1.970 ;
      RECT 3.310 1.810 3.680 1.970 ;
      RECT 3.520 1.810 3.740 1.970 ;
      RECT 3.580 1.810 4.010 1.970 ;
      RECT 3.800 1.810 4.060 1.970 ;
      RECT 3.850 1.810 4.160 1.970 ;
      RECT 4.000 1.810 4.280 1.970 ;
      RECT 4.120 1.810 4.550 1.970 ;
      RECT 4.340 1.810 4.600 1.970 ;
      RECT 4.390 1.810 4.640 1.970 ;
      RECT 4.480 1.810 4.820 1.970 ;
      RECT 4.660 1.810 5.090 1.970 ;
      RECT 4.880 1.810 5.140 1.970 ;
      RECT 4.930 1.810 5.120 1.970 ;
      RECT 4.960 1.810 5.360 1.970 ;
      RECT 5.200 1.810 5.600 1.970 ;
      RECT 5.440 1.810 5.630 1.970 ;
      RECT 5.420 1.810 5.680 1.970 ;
      RECT 0.815 1.745 1.105 2.035 ;
      RECT 0.815 3.425 1.105 3.715 ;
      RECT 0.560 2.230 0.820 2.390 ;
      RECT 0.610 2.230 0.800 2.390 ;
      RECT 0.640 2.230 1.040 2.390 ;
      RECT 0.880 2.230 1.280 2.390 ;
      RECT 1.120 2.230 1.310 2.390 ;
      RECT 1.100 2.230 1.360 2.390 ;
      RECT 0.340 2.230 0.770 2.390 ;
      RECT 0.160 2.230 0.500 2.390 ;
      RECT 0.095 2.165 0.385 2.455 ;
      RECT 1.895 1.325 2.185 1.615 ;
      RECT 1.895 3.425 2.185 3.715 ;
      RECT 1.895 3.005 2.185 3.295 ;
      RECT 1.910 3.295 2.170 3.450 ;
      RECT 1.895 3.295 2.185 3.425 ;
      RECT 1.960 3.070 2.240 3.230 ;
      RECT 2.080 3.070 2.390 3.230 ;
      RECT 2.230 3.070 2.660 3.230 ;
      RECT 2.500 3.070 2.720 3.230 ;
      RECT 2.560 3.070 2.930 3.230 ;
      RECT 2.770 3.070 3.200 3.230 ;
      RECT 3.040 3.070 3.200 3.650 ;
      RECT 3.040 3.070 3.470 3.230 ;
      RECT 3.310 3.070 3.680 3.230 ;
      RECT 3.520 3.070 3.740 3.230 ;
      RECT 3.580 3.070 4.010 3.230 ;
      RECT 3.850 3.070 4.160 3.230 ;
      RECT 4.000 3.070 4.160 3.650 ;
      RECT 4.000 3.070 4.280 3.230 ;
      RECT 4.120 3.070 4.550 3.230 ;
      RECT 4.390 3.070 4.640 3.230 ;
      RECT 4.480 3.070 4.820 3.230 ;
      RECT 4.660 3.070 5.090 3.230 ;
      RECT 4.930 3.070 5.120 3.230 ;
      RECT 4.960 3.070 5.360 3.230 ;
      RECT 5.200 3.070 5.360 3.650 ;
      RECT 2.975 1.325 3.265 1.615 ;
      RECT 4.055 1.325 4.345 1.615 ;
      RECT 5.135 1.325 5.425 1.615 ;
      RECT 0.340 4.330 0.500 4.910 ;
      RECT 0.340 3.910 0.500 4.490 ;
      RECT 0.340 3.490 0.500 4.070 ;
      RECT 1.420 4.330 1.580 4.910 ;
      RECT 1.420 3.910 1.580 4.490 ;
      RECT 1.420 3.490 1.580 4.070 ;
      RECT 2.500 4.330 2.660 4.910 ;
      RECT 2.500 3.910 2.660 4.490 ;
      RECT 2.500 3.490 2.660 4.070 ;
      RECT 3.580 4.330 3.740 4.910 ;
      RECT 3.580 3.910 3.740 4.490 ;
      RECT 3.580 3.490 3.740 4.070 ;
      RECT 4.660 4.330 4.820 4.910 ;
      RECT 4.660 3.910 4.820 4.490 ;
      RECT 4.660 3.490 4.820 4.070 ;
      RECT 5.740 4.330 5.900 4.910 ;
      RECT 5.740 3.910 5.900 4.490 ;
      RECT 5.740 3.490 5.900 4.070 ;
      RECT 0.340 0.130 0.500 0.710 ;
      RECT 0.340 0.550 0.500 1.130 ;
      RECT 1.420 0.130 1.580 0.710 ;
      RECT 1.420 0.550 1.580 1.130 ;
      RECT 2.500 0.130 2.660 0.710 ;
      RECT 2.500 0.550 2.660 1.130 ;
      RECT 3.580 0.130 3.740 0.710 ;
      RECT 3.580 0.550 3.740 1.130 ;
      RECT 4.660 0.130 4.820 0.710 ;
      RECT 4.660 0.550 4.820 1.130 ;
      RECT 5.740 0.130 5.900 0.710 ;
      RECT 5.740 0.550 5.900 1.130 ;
    LAYER Via1 ;
      RECT 0.865 1.795 1.055 1.985 ;
      RECT 0.865 3.475 1.055 3.665 ;
      RECT 0.145 2.215 0.335 2.405 ;
      RECT 1.945 1.375 2.135 1.565 ;
      RECT 1.945 3.475 2.135 3.665 ;
      RECT 1.945 3.055 2.135 3.245 ;
      RECT 3.025 1.375 3.215 1.565 ;
      RECT 4.105 1.375 4.295 1.565 ;
      RECT 5.185 1.375 5.375 1.565 ;
    LAYER Metal2 ;
      RECT 0.860 1.745 1.060 2.035 ;
      RECT 0.860 1.790 1.060 2.410 ;
      RECT 0.860 2.210 1.060 2.830 ;
      RECT 0.860 2.630 1.060 3.250 ;
      RECT 0.860 3.050 1.060 3.670 ;
      RECT 0.860 3.425 1.060 3.715 ;
      RECT 1.940 3.425 2.140 3.715 ;
      RECT 3.020 1.325 3.220 1.615 ;
      RECT 3.020 1.370 3.490 1.570 ;
      RECT 3.290 1.370 3.700 1.570 ;
      RECT 3.500 1.370 3.760 1.570 ;
      RECT 3.560 1.370 4.030 1.570 ;
      RECT 3.830 1.370 4.180 1.570 ;
      RECT 3.980 1.370 4.300 1.570 ;
      RECT 4.100 1.325 4.300 1.615 ;
      RECT 4.100 1.370 4.570 1.570 ;
      RECT 4.370 1.370 4.660 1.570 ;
      RECT 4.460 1.370 4.840 1.570 ;
      RECT 4.640 1.370 5.110 1.570 ;
      RECT 4.910 1.370 5.140 1.570 ;
      RECT 4.940 1.370 5.380 1.570 ;
      RECT 5.180 1.325 5.380 1.615 ;
  END
END buf_x8

END LIBRARY
