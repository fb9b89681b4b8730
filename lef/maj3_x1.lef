VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO maj3_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN maj3_x1 0 0 ;
  SIZE 4.320 BY 5.040 ;
  SYMMETRY X Y ;
  SITE tall12site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 3.005 1.300 3.725 ;
        RECT 1.100 2.630 1.300 3.250 ;
        RECT 1.100 2.210 1.300 2.830 ;
        RECT 1.100 2.630 1.450 2.830 ;
        RECT 1.250 2.630 1.720 2.830 ;
        RECT 1.520 2.630 1.780 2.830 ;
        RECT 1.580 2.630 1.990 2.830 ;
        RECT 1.790 2.630 2.260 2.830 ;
        RECT 1.100 1.790 1.300 2.410 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.540 1.950 2.740 2.670 ;
        RECT 2.540 2.165 2.740 2.455 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 1.530 1.780 2.250 ;
        RECT 1.580 1.745 1.780 2.035 ;
    END
  END C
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
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.500 1.325 3.700 2.045 ;
        RECT 3.410 1.325 3.610 1.615 ;
        RECT 3.410 1.370 3.610 1.990 ;
        RECT 3.410 1.790 3.610 2.410 ;
        RECT 3.410 2.210 3.610 2.830 ;
        RECT 3.410 2.630 3.610 3.250 ;
        RECT 3.410 1.370 3.700 1.570 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.140 0.990 0.400 1.490 ;
      RECT 0.680 0.990 0.940 1.490 ;
      RECT 1.220 0.990 1.480 1.490 ;
      RECT 1.760 0.990 2.020 1.490 ;
      RECT 2.840 0.990 3.100 1.490 ;
      RECT 3.380 0.990 3.640 1.490 ;
      RECT 0.140 3.450 0.400 3.950 ;
      RECT 1.220 3.450 1.480 3.950 ;
      RECT 1.760 3.450 2.020 3.950 ;
      RECT 2.300 3.450 2.560 3.950 ;
      RECT 2.840 3.450 3.100 3.950 ;
      RECT 3.380 3.450 3.640 3.950 ;
      RECT 3.920 3.450 4.180 3.950 ;
      RECT 0.125 0.905 0.415 1.195 ;
      RECT 1.205 0.905 1.495 1.195 ;
      RECT 1.745 3.425 2.035 3.715 ;
      RECT 2.825 3.425 3.115 3.715 ;
      RECT 1.810 0.970 2.240 1.130 ;
      RECT 2.080 0.970 2.510 1.130 ;
      RECT 2.285 0.905 2.575 1.195 ;
      RECT 3.905 1.745 4.195 2.035 ;
      RECT 3.700 1.810 4.130 1.970 ;
      RECT 3.650 1.810 3.910 1.970 ;
      RECT 3.520 1.810 3.860 1.970 ;
      RECT 3.430 1.810 3.680 1.970 ;
      RECT 3.160 1.810 3.590 1.970 ;
      RECT 3.110 1.810 3.370 1.970 ;
      RECT 3.040 1.810 3.320 1.970 ;
      RECT 3.040 1.810 3.200 2.390 ;
      RECT 3.040 2.230 3.200 2.810 ;
      RECT 2.890 2.650 3.200 2.810 ;
      RECT 2.620 2.650 3.050 2.810 ;
      RECT 2.560 2.650 2.780 2.810 ;
      RECT 2.350 2.650 2.720 2.810 ;
      RECT 2.080 2.650 2.510 2.810 ;
      RECT 1.810 2.650 2.240 2.810 ;
      RECT 1.600 2.650 1.970 2.810 ;
      RECT 1.540 2.650 1.760 2.810 ;
      RECT 1.270 2.650 1.700 2.810 ;
      RECT 1.270 2.650 1.430 3.230 ;
      RECT 1.270 3.070 1.430 3.650 ;
      RECT 0.410 1.810 0.670 1.970 ;
      RECT 0.460 1.810 0.800 1.970 ;
      RECT 0.640 1.810 0.890 1.970 ;
      RECT 0.730 1.810 1.160 1.970 ;
      RECT 0.935 1.745 1.225 2.035 ;
      RECT 2.015 1.745 2.305 2.035 ;
      RECT 2.030 1.810 2.290 1.970 ;
      RECT 0.950 2.230 1.210 2.390 ;
      RECT 1.000 2.230 1.280 2.390 ;
      RECT 1.120 2.230 1.430 2.390 ;
      RECT 1.270 2.230 1.700 2.390 ;
      RECT 1.540 2.230 1.760 2.390 ;
      RECT 1.600 2.230 1.970 2.390 ;
      RECT 1.810 2.230 2.240 2.390 ;
      RECT 2.080 2.230 2.510 2.390 ;
      RECT 2.350 2.230 2.720 2.390 ;
      RECT 2.560 2.230 2.780 2.390 ;
      RECT 2.570 2.230 2.830 2.390 ;
      RECT 2.495 2.165 2.785 2.455 ;
      RECT 1.490 1.810 1.750 1.970 ;
      RECT 1.540 1.810 1.760 1.970 ;
      RECT 1.535 1.745 1.825 2.035 ;
      RECT 3.365 1.325 3.655 1.615 ;
      RECT 3.365 3.425 3.655 3.715 ;
      RECT 0.160 4.330 0.320 4.910 ;
      RECT 0.160 3.910 0.320 4.490 ;
      RECT 0.160 3.490 0.320 4.070 ;
      RECT 2.350 4.330 2.510 4.910 ;
      RECT 2.350 3.910 2.510 4.490 ;
      RECT 2.350 3.490 2.510 4.070 ;
      RECT 3.970 4.330 4.130 4.910 ;
      RECT 3.970 3.910 4.130 4.490 ;
      RECT 3.970 3.490 4.130 4.070 ;
      RECT 0.730 0.130 0.890 0.710 ;
      RECT 0.730 0.550 0.890 1.130 ;
      RECT 2.890 0.130 3.050 0.710 ;
      RECT 2.890 0.550 3.050 1.130 ;
      RECT 2.010 1.740 2.310 2.040 ;
    LAYER Via1 ;
      RECT 0.175 0.955 0.365 1.145 ;
      RECT 1.255 0.955 1.445 1.145 ;
      RECT 1.795 3.475 1.985 3.665 ;
      RECT 2.875 3.475 3.065 3.665 ;
      RECT 2.335 0.955 2.525 1.145 ;
      RECT 3.955 1.795 4.145 1.985 ;
      RECT 0.985 1.795 1.175 1.985 ;
      RECT 2.065 1.795 2.255 1.985 ;
      RECT 2.545 2.215 2.735 2.405 ;
      RECT 1.585 1.795 1.775 1.985 ;
      RECT 3.415 1.375 3.605 1.565 ;
      RECT 3.415 3.475 3.605 3.665 ;
    LAYER Metal2 ;
      RECT 0.170 0.905 0.370 1.195 ;
      RECT 0.170 0.950 0.640 1.150 ;
      RECT 0.440 0.950 0.820 1.150 ;
      RECT 0.620 0.950 0.910 1.150 ;
      RECT 0.710 0.950 1.180 1.150 ;
      RECT 0.980 0.950 1.300 1.150 ;
      RECT 1.100 0.950 1.450 1.150 ;
      RECT 1.250 0.905 1.450 1.195 ;
      RECT 1.790 3.425 1.990 3.715 ;
      RECT 1.790 3.470 2.260 3.670 ;
      RECT 2.060 3.470 2.530 3.670 ;
      RECT 2.330 3.470 2.740 3.670 ;
      RECT 2.540 3.470 2.800 3.670 ;
      RECT 2.600 3.470 3.070 3.670 ;
      RECT 2.870 3.425 3.070 3.715 ;
      RECT 2.330 0.905 2.530 1.195 ;
      RECT 2.330 0.950 2.740 1.150 ;
      RECT 2.540 0.950 2.800 1.150 ;
      RECT 2.600 0.950 3.070 1.150 ;
      RECT 2.870 0.950 3.220 1.150 ;
      RECT 3.020 0.530 3.220 1.150 ;
      RECT 3.020 0.530 3.340 0.730 ;
      RECT 3.140 0.530 3.610 0.730 ;
      RECT 3.410 0.530 3.700 0.730 ;
      RECT 3.500 0.530 3.880 0.730 ;
      RECT 3.680 0.530 4.150 0.730 ;
      RECT 3.950 0.530 4.150 1.150 ;
      RECT 3.950 0.950 4.150 1.570 ;
      RECT 3.950 1.370 4.150 1.990 ;
      RECT 3.950 1.745 4.150 2.035 ;
      RECT 0.980 1.745 1.180 2.035 ;
      RECT 0.980 1.790 1.300 1.990 ;
      RECT 2.060 2.210 2.260 2.830 ;
      RECT 2.060 1.790 2.260 2.410 ;
      RECT 2.060 1.745 2.260 2.035 ;
      RECT 3.410 3.050 3.610 3.670 ;
      RECT 3.410 3.425 3.610 3.715 ;
  END
END maj3_x1

END LIBRARY
