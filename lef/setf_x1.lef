VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO setf_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN setf_x1 0 0 ;
  SIZE 6.720 BY 5.040 ;
  SYMMETRY X Y ;
  SITE tall12site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.500 1.950 3.700 2.670 ;
        RECT 3.500 2.165 3.700 2.455 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.560 6.720 5.040 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 6.720 0.480 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.380 1.325 6.580 2.045 ;
        RECT 6.230 1.325 6.430 1.615 ;
        RECT 6.230 1.370 6.430 1.990 ;
        RECT 6.230 1.790 6.430 2.410 ;
        RECT 6.230 2.165 6.430 2.455 ;
        RECT 6.230 2.210 6.430 2.830 ;
        RECT 6.230 2.630 6.430 3.250 ;
        RECT 6.230 1.370 6.580 1.570 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.260 0.940 0.520 1.290 ;
      RECT 0.800 0.940 1.060 1.290 ;
      RECT 1.340 0.940 1.600 1.290 ;
      RECT 1.880 0.940 2.140 1.290 ;
      RECT 2.420 0.940 2.680 1.290 ;
      RECT 2.960 0.940 3.220 1.290 ;
      RECT 3.500 0.940 3.760 1.290 ;
      RECT 4.580 0.940 4.840 1.290 ;
      RECT 5.660 0.940 5.920 1.290 ;
      RECT 6.200 0.990 6.460 1.490 ;
      RECT 0.260 3.570 0.520 3.950 ;
      RECT 0.800 3.570 1.060 3.950 ;
      RECT 1.340 3.570 1.600 3.950 ;
      RECT 1.880 3.570 2.140 3.950 ;
      RECT 2.420 3.570 2.680 3.950 ;
      RECT 2.960 3.570 3.220 3.950 ;
      RECT 3.500 3.570 3.760 3.950 ;
      RECT 4.580 3.450 4.840 3.950 ;
      RECT 5.120 3.570 5.380 3.950 ;
      RECT 5.660 3.570 5.920 3.950 ;
      RECT 6.200 3.450 6.460 3.950 ;
      RECT 2.560 0.970 2.720 1.550 ;
      RECT 2.560 1.390 2.720 1.970 ;
      RECT 2.560 1.810 2.900 1.970 ;
      RECT 2.740 1.810 3.170 1.970 ;
      RECT 3.010 1.810 3.200 1.970 ;
      RECT 3.040 1.810 3.440 1.970 ;
      RECT 3.280 1.810 3.680 1.970 ;
      RECT 3.520 1.810 3.710 1.970 ;
      RECT 3.550 1.810 3.980 1.970 ;
      RECT 3.820 1.810 4.160 1.970 ;
      RECT 4.000 1.810 4.250 1.970 ;
      RECT 4.090 1.810 4.520 1.970 ;
      RECT 4.310 1.810 4.570 1.970 ;
      RECT 2.470 1.810 2.720 1.970 ;
      RECT 2.405 1.745 2.695 2.035 ;
      RECT 2.405 3.425 2.695 3.715 ;
      RECT 2.945 0.905 3.235 1.195 ;
      RECT 2.945 3.425 3.235 3.715 ;
      RECT 2.945 3.005 3.235 3.295 ;
      RECT 2.945 3.295 3.235 3.425 ;
      RECT 2.740 3.070 3.170 3.230 ;
      RECT 2.560 3.070 2.900 3.230 ;
      RECT 2.470 3.070 2.720 3.230 ;
      RECT 2.200 3.070 2.630 3.230 ;
      RECT 2.080 3.070 2.360 3.230 ;
      RECT 1.930 3.070 2.240 3.230 ;
      RECT 1.660 3.070 2.090 3.230 ;
      RECT 1.610 3.070 1.870 3.230 ;
      RECT 1.390 0.970 1.550 1.550 ;
      RECT 1.390 1.390 1.550 1.970 ;
      RECT 1.120 1.810 1.550 1.970 ;
      RECT 0.850 1.810 1.280 1.970 ;
      RECT 0.640 1.810 1.010 1.970 ;
      RECT 0.580 1.810 0.800 1.970 ;
      RECT 0.530 1.810 0.790 1.970 ;
      RECT 1.325 1.745 1.615 2.035 ;
      RECT 1.325 3.425 1.615 3.715 ;
      RECT 0.785 0.905 1.075 1.195 ;
      RECT 0.785 3.425 1.075 3.715 ;
      RECT 0.785 2.585 1.075 2.875 ;
      RECT 0.850 2.650 1.280 2.810 ;
      RECT 1.120 2.650 1.550 2.810 ;
      RECT 1.390 2.650 1.760 2.810 ;
      RECT 1.600 2.650 1.820 2.810 ;
      RECT 1.660 2.650 2.090 2.810 ;
      RECT 1.930 2.650 2.240 2.810 ;
      RECT 2.080 2.650 2.360 2.810 ;
      RECT 2.150 2.650 2.410 2.810 ;
      RECT 4.630 0.970 5.060 1.130 ;
      RECT 4.900 0.970 5.120 1.130 ;
      RECT 4.960 0.970 5.330 1.130 ;
      RECT 5.170 0.970 5.330 1.550 ;
      RECT 5.170 1.390 5.330 1.970 ;
      RECT 5.170 1.810 5.600 1.970 ;
      RECT 5.440 1.810 5.870 1.970 ;
      RECT 5.710 1.810 6.080 1.970 ;
      RECT 5.920 1.810 6.140 1.970 ;
      RECT 5.930 1.810 6.190 1.970 ;
      RECT 5.105 1.745 5.395 2.035 ;
      RECT 5.105 3.425 5.395 3.715 ;
      RECT 4.565 3.425 4.855 3.715 ;
      RECT 3.230 2.230 3.490 2.390 ;
      RECT 3.280 2.230 3.680 2.390 ;
      RECT 3.520 2.230 3.710 2.390 ;
      RECT 3.550 2.230 3.980 2.390 ;
      RECT 3.770 2.230 4.030 2.390 ;
      RECT 3.455 2.165 3.745 2.455 ;
      RECT 6.185 1.325 6.475 1.615 ;
      RECT 6.185 2.165 6.475 2.455 ;
      RECT 5.980 2.230 6.410 2.390 ;
      RECT 5.920 2.230 6.140 2.390 ;
      RECT 5.710 2.230 6.080 2.390 ;
      RECT 5.440 2.230 5.870 2.390 ;
      RECT 5.390 2.230 5.650 2.390 ;
      RECT 5.170 2.230 5.600 2.390 ;
      RECT 4.960 2.230 5.330 2.390 ;
      RECT 4.900 2.230 5.120 2.390 ;
      RECT 4.850 2.230 5.110 2.390 ;
      RECT 6.185 3.425 6.475 3.715 ;
      RECT 0.310 4.330 0.470 4.910 ;
      RECT 0.310 3.910 0.470 4.490 ;
      RECT 0.310 3.490 0.470 4.070 ;
      RECT 1.930 4.330 2.090 4.910 ;
      RECT 1.930 3.910 2.090 4.490 ;
      RECT 1.930 3.490 2.090 4.070 ;
      RECT 3.520 4.330 3.680 4.910 ;
      RECT 3.520 3.910 3.680 4.490 ;
      RECT 3.520 3.490 3.680 4.070 ;
      RECT 5.710 4.330 5.870 4.910 ;
      RECT 5.710 3.910 5.870 4.490 ;
      RECT 5.710 3.490 5.870 4.070 ;
      RECT 0.310 0.130 0.470 0.710 ;
      RECT 0.310 0.550 0.470 1.130 ;
      RECT 1.930 0.130 2.090 0.710 ;
      RECT 1.930 0.550 2.090 1.130 ;
      RECT 3.520 0.130 3.680 0.710 ;
      RECT 3.520 0.550 3.680 1.130 ;
      RECT 5.710 0.130 5.870 0.710 ;
      RECT 5.710 0.550 5.870 1.130 ;
    LAYER Via1 ;
      RECT 2.455 1.795 2.645 1.985 ;
      RECT 2.455 3.475 2.645 3.665 ;
      RECT 2.995 0.955 3.185 1.145 ;
      RECT 2.995 3.475 3.185 3.665 ;
      RECT 2.995 3.055 3.185 3.245 ;
      RECT 1.375 1.795 1.565 1.985 ;
      RECT 1.375 3.475 1.565 3.665 ;
      RECT 0.835 0.955 1.025 1.145 ;
      RECT 0.835 3.475 1.025 3.665 ;
      RECT 0.835 2.635 1.025 2.825 ;
      RECT 5.155 1.795 5.345 1.985 ;
      RECT 5.155 3.475 5.345 3.665 ;
      RECT 4.615 3.475 4.805 3.665 ;
      RECT 3.505 2.215 3.695 2.405 ;
      RECT 6.235 1.375 6.425 1.565 ;
      RECT 6.235 2.215 6.425 2.405 ;
      RECT 6.235 3.475 6.425 3.665 ;
    LAYER Metal2 ;
      RECT 2.450 1.745 2.650 2.035 ;
      RECT 2.450 1.790 2.650 2.410 ;
      RECT 2.450 2.210 2.650 2.830 ;
      RECT 2.450 2.630 2.650 3.250 ;
      RECT 2.450 3.050 2.650 3.670 ;
      RECT 2.450 3.425 2.650 3.715 ;
      RECT 2.990 0.905 3.190 1.195 ;
      RECT 2.990 0.950 3.190 1.570 ;
      RECT 2.990 1.370 3.190 1.990 ;
      RECT 2.990 1.790 3.190 2.410 ;
      RECT 2.990 2.210 3.190 2.830 ;
      RECT 2.990 2.630 3.190 3.250 ;
      RECT 2.990 3.050 3.190 3.670 ;
      RECT 2.990 3.425 3.190 3.715 ;
      RECT 2.990 3.005 3.190 3.295 ;
      RECT 1.370 1.745 1.570 2.035 ;
      RECT 1.370 1.790 1.570 2.410 ;
      RECT 1.370 2.210 1.570 2.830 ;
      RECT 1.370 2.630 1.570 3.250 ;
      RECT 1.370 3.050 1.570 3.670 ;
      RECT 1.370 3.425 1.570 3.715 ;
      RECT 0.830 0.905 1.030 1.195 ;
      RECT 0.830 0.950 1.030 1.570 ;
      RECT 0.830 1.370 1.030 1.990 ;
      RECT 0.830 1.790 1.030 2.410 ;
      RECT 0.830 2.210 1.030 2.830 ;
      RECT 0.830 2.630 1.030 3.250 ;
      RECT 0.830 3.050 1.030 3.670 ;
      RECT 0.830 3.425 1.030 3.715 ;
      RECT 0.830 2.585 1.030 2.875 ;
      RECT 5.150 1.745 5.350 2.035 ;
      RECT 5.150 1.790 5.350 2.410 ;
      RECT 5.150 2.210 5.350 2.830 ;
      RECT 5.150 2.630 5.350 3.250 ;
      RECT 5.150 3.050 5.350 3.670 ;
      RECT 5.150 3.425 5.350 3.715 ;
      RECT 4.940 3.470 5.350 3.670 ;
      RECT 4.880 3.470 5.140 3.670 ;
      RECT 4.610 3.470 5.080 3.670 ;
      RECT 4.610 3.425 4.810 3.715 ;
      RECT 6.230 3.050 6.430 3.670 ;
      RECT 6.230 3.425 6.430 3.715 ;
  END
END setf_x1

END LIBRARY
