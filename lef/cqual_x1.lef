VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cqual_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cqual_x1 0 0 ;
  SIZE 4.320 BY 5.040 ;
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
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.020 1.530 3.220 2.250 ;
        RECT 3.020 1.745 3.220 2.035 ;
    END
  END B
  PIN CON
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 1.950 0.820 2.670 ;
        RECT 0.620 2.165 0.820 2.455 ;
    END
  END CON
  PIN CONQ
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 3.425 1.300 4.145 ;
        RECT 1.250 3.050 1.450 3.670 ;
        RECT 1.250 3.470 1.450 4.090 ;
        RECT 1.250 3.890 1.450 4.510 ;
        RECT 1.250 4.310 1.720 4.510 ;
        RECT 1.520 4.310 1.780 4.510 ;
        RECT 1.580 4.310 1.990 4.510 ;
        RECT 1.790 4.310 2.260 4.510 ;
        RECT 1.100 3.470 1.450 3.670 ;
        RECT 1.100 3.250 1.300 3.425 ;
        RECT 1.100 2.630 1.300 3.250 ;
        RECT 1.100 3.050 1.450 3.250 ;
        RECT 1.100 2.210 1.300 2.830 ;
    END
  END CONQ
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.560 4.320 5.040 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 4.320 0.480 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.140 0.990 0.400 1.490 ;
      RECT 0.680 0.990 0.940 1.490 ;
      RECT 1.220 0.990 1.480 1.490 ;
      RECT 1.760 0.990 2.020 1.490 ;
      RECT 2.300 0.990 2.560 1.490 ;
      RECT 2.840 0.990 3.100 1.490 ;
      RECT 0.140 3.450 0.400 3.950 ;
      RECT 0.680 3.350 0.940 3.850 ;
      RECT 1.220 3.350 1.480 3.850 ;
      RECT 1.760 3.350 2.020 3.850 ;
      RECT 2.300 3.350 2.560 3.850 ;
      RECT 2.840 3.350 3.100 3.850 ;
      RECT 3.380 3.350 3.640 3.850 ;
      RECT 3.920 3.350 4.180 3.850 ;
      RECT 0.190 1.390 0.350 1.970 ;
      RECT 0.190 1.810 0.620 1.970 ;
      RECT 0.460 1.810 0.800 1.970 ;
      RECT 0.640 1.810 0.890 1.970 ;
      RECT 0.730 1.810 1.160 1.970 ;
      RECT 0.950 1.810 1.210 1.970 ;
      RECT 0.125 1.745 0.415 2.035 ;
      RECT 0.125 3.425 0.415 3.715 ;
      RECT 0.125 0.905 0.415 1.195 ;
      RECT 3.455 1.325 3.745 1.615 ;
      RECT 3.520 1.390 3.860 1.550 ;
      RECT 3.650 1.390 3.910 1.550 ;
      RECT 1.270 3.070 1.430 3.650 ;
      RECT 1.270 2.650 1.430 3.230 ;
      RECT 1.270 2.650 1.700 2.810 ;
      RECT 1.540 2.650 1.760 2.810 ;
      RECT 1.600 2.650 1.970 2.810 ;
      RECT 1.810 2.650 2.240 2.810 ;
      RECT 2.080 2.650 2.510 2.810 ;
      RECT 2.350 2.650 2.720 2.810 ;
      RECT 2.560 2.650 2.780 2.810 ;
      RECT 2.620 2.650 3.050 2.810 ;
      RECT 2.890 2.650 3.200 2.810 ;
      RECT 3.040 2.650 3.320 2.810 ;
      RECT 3.160 2.650 3.590 2.810 ;
      RECT 3.430 2.650 3.590 3.230 ;
      RECT 3.430 3.230 3.590 3.350 ;
      RECT 3.430 3.070 3.590 3.650 ;
      RECT 1.745 3.425 2.035 3.715 ;
      RECT 2.825 3.425 3.115 3.715 ;
      RECT 1.490 2.230 1.750 2.390 ;
      RECT 1.540 2.230 1.760 2.390 ;
      RECT 1.600 2.230 1.970 2.390 ;
      RECT 1.810 2.230 2.240 2.390 ;
      RECT 2.080 2.230 2.510 2.390 ;
      RECT 2.350 2.230 2.720 2.390 ;
      RECT 2.560 2.230 2.780 2.390 ;
      RECT 2.620 2.230 3.050 2.390 ;
      RECT 2.890 2.230 3.200 2.390 ;
      RECT 3.040 2.230 3.320 2.390 ;
      RECT 3.110 2.230 3.370 2.390 ;
      RECT 3.160 2.230 3.590 2.390 ;
      RECT 3.430 2.230 3.680 2.390 ;
      RECT 3.455 2.165 3.745 2.455 ;
      RECT 2.030 1.810 2.290 1.970 ;
      RECT 2.080 1.810 2.510 1.970 ;
      RECT 2.350 1.810 2.720 1.970 ;
      RECT 2.560 1.810 2.780 1.970 ;
      RECT 2.570 1.810 2.830 1.970 ;
      RECT 2.620 1.810 3.050 1.970 ;
      RECT 2.890 1.810 3.200 1.970 ;
      RECT 2.975 1.745 3.265 2.035 ;
      RECT 0.410 2.230 0.670 2.390 ;
      RECT 0.460 2.230 0.800 2.390 ;
      RECT 0.575 2.165 0.865 2.455 ;
      RECT 1.205 1.325 1.495 1.615 ;
      RECT 2.285 1.325 2.575 1.615 ;
      RECT 2.285 3.425 2.575 3.715 ;
      RECT 0.640 4.330 0.800 4.910 ;
      RECT 0.640 3.910 0.800 4.490 ;
      RECT 0.680 3.850 0.800 3.910 ;
      RECT 0.640 3.490 0.800 4.070 ;
      RECT 3.970 4.330 4.130 4.910 ;
      RECT 3.970 3.910 4.130 4.490 ;
      RECT 3.970 3.850 4.130 3.910 ;
      RECT 3.970 3.490 4.130 4.070 ;
      RECT 0.730 0.130 0.890 0.710 ;
      RECT 0.730 0.550 0.890 1.130 ;
      RECT 1.810 0.130 1.970 0.710 ;
      RECT 1.810 0.550 1.970 1.130 ;
      RECT 2.890 0.130 3.050 0.710 ;
      RECT 2.890 0.550 3.050 1.130 ;
    LAYER Via1 ;
      RECT 0.175 1.795 0.365 1.985 ;
      RECT 0.175 3.475 0.365 3.665 ;
      RECT 0.175 0.955 0.365 1.145 ;
      RECT 3.505 1.375 3.695 1.565 ;
      RECT 1.795 3.475 1.985 3.665 ;
      RECT 2.875 3.475 3.065 3.665 ;
      RECT 3.505 2.215 3.695 2.405 ;
      RECT 3.025 1.795 3.215 1.985 ;
      RECT 0.625 2.215 0.815 2.405 ;
      RECT 1.255 1.375 1.445 1.565 ;
      RECT 2.335 1.375 2.525 1.565 ;
      RECT 2.335 3.475 2.525 3.665 ;
    LAYER Metal2 ;
      RECT 0.170 1.745 0.370 2.035 ;
      RECT 0.170 1.790 0.370 2.410 ;
      RECT 0.170 2.210 0.370 2.830 ;
      RECT 0.170 2.630 0.370 3.250 ;
      RECT 0.170 3.050 0.370 3.670 ;
      RECT 0.170 3.425 0.370 3.715 ;
      RECT 0.170 0.905 0.370 1.195 ;
      RECT 0.170 0.950 0.640 1.150 ;
      RECT 0.440 0.950 0.820 1.150 ;
      RECT 0.620 0.950 0.910 1.150 ;
      RECT 0.710 0.530 0.910 1.150 ;
      RECT 0.710 0.530 1.180 0.730 ;
      RECT 0.980 0.530 1.300 0.730 ;
      RECT 1.100 0.110 1.300 0.730 ;
      RECT 1.100 0.110 1.450 0.310 ;
      RECT 1.250 0.110 1.720 0.310 ;
      RECT 1.520 0.110 1.780 0.310 ;
      RECT 1.580 0.110 1.990 0.310 ;
      RECT 1.790 0.110 2.260 0.310 ;
      RECT 2.060 0.110 2.530 0.310 ;
      RECT 2.330 0.110 2.740 0.310 ;
      RECT 2.540 0.110 2.800 0.310 ;
      RECT 2.600 0.110 3.070 0.310 ;
      RECT 2.870 0.110 3.220 0.310 ;
      RECT 3.020 0.110 3.340 0.310 ;
      RECT 3.140 0.110 3.610 0.310 ;
      RECT 3.410 0.110 3.700 0.310 ;
      RECT 3.500 0.110 3.700 0.730 ;
      RECT 3.500 0.530 3.700 1.150 ;
      RECT 3.500 0.950 3.700 1.570 ;
      RECT 3.500 1.325 3.700 1.615 ;
      RECT 1.790 3.425 1.990 3.715 ;
      RECT 1.790 3.050 1.990 3.670 ;
      RECT 1.790 2.630 1.990 3.250 ;
      RECT 1.790 2.630 2.260 2.830 ;
      RECT 2.060 2.630 2.530 2.830 ;
      RECT 2.330 2.630 2.740 2.830 ;
      RECT 2.540 2.630 2.800 2.830 ;
      RECT 2.600 2.630 3.070 2.830 ;
      RECT 2.870 2.630 3.070 3.250 ;
      RECT 2.870 3.050 3.070 3.670 ;
      RECT 2.870 3.425 3.070 3.715 ;
      RECT 1.250 1.325 1.450 1.615 ;
      RECT 1.250 1.370 1.720 1.570 ;
      RECT 1.520 1.370 1.780 1.570 ;
      RECT 1.580 1.370 1.990 1.570 ;
      RECT 1.790 1.370 2.260 1.570 ;
      RECT 2.060 1.370 2.530 1.570 ;
      RECT 2.330 1.325 2.530 1.615 ;
      RECT 1.100 1.370 1.450 1.570 ;
      RECT 1.100 1.370 1.300 1.990 ;
      RECT 1.100 1.790 1.300 2.410 ;
      RECT 2.060 4.310 2.530 4.510 ;
      RECT 2.330 3.890 2.530 4.510 ;
      RECT 2.330 3.470 2.530 4.090 ;
      RECT 2.330 3.425 2.530 3.715 ;
  END
END cqual_x1

END LIBRARY
