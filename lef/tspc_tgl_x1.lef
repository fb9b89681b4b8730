VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tspc_tgl_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tspc_tgl_x1 0 0 ;
  SIZE 4.320 BY 5.040 ;
  SYMMETRY X Y ;
  SITE tall12site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.020 2.165 3.220 2.885 ;
        RECT 3.140 2.630 3.340 3.250 ;
        RECT 3.140 2.210 3.340 2.830 ;
        RECT 3.140 2.165 3.340 2.455 ;
        RECT 3.020 2.210 3.340 2.410 ;
        RECT 3.140 3.050 3.340 3.670 ;
        RECT 3.140 3.470 3.340 4.090 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 0.690 0.340 1.410 ;
        RECT 0.140 1.325 0.340 1.615 ;
        RECT 0.140 1.370 0.340 1.990 ;
        RECT 0.140 1.790 0.340 2.410 ;
        RECT 0.140 0.950 0.340 1.570 ;
    END
  END Q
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
      RECT 0.680 1.040 0.940 1.390 ;
      RECT 1.220 1.040 1.480 1.390 ;
      RECT 1.760 1.070 2.020 1.570 ;
      RECT 2.840 1.070 3.100 1.570 ;
      RECT 3.920 1.070 4.180 1.570 ;
      RECT 0.140 3.450 0.400 3.950 ;
      RECT 0.680 3.450 0.940 3.950 ;
      RECT 1.760 3.450 2.020 3.950 ;
      RECT 2.300 3.450 2.560 3.950 ;
      RECT 2.840 3.450 3.100 3.950 ;
      RECT 3.380 3.450 3.640 3.950 ;
      RECT 1.810 1.390 1.970 1.970 ;
      RECT 1.600 1.810 1.970 1.970 ;
      RECT 1.540 1.810 1.760 1.970 ;
      RECT 1.270 1.810 1.700 1.970 ;
      RECT 1.120 1.810 1.430 1.970 ;
      RECT 1.000 1.810 1.280 1.970 ;
      RECT 0.950 1.810 1.210 1.970 ;
      RECT 0.730 1.810 1.160 1.970 ;
      RECT 0.640 1.810 0.890 1.970 ;
      RECT 0.460 1.810 0.800 1.970 ;
      RECT 0.410 1.810 0.670 1.970 ;
      RECT 1.810 1.810 2.240 1.970 ;
      RECT 2.080 1.810 2.510 1.970 ;
      RECT 2.285 1.745 2.575 2.035 ;
      RECT 2.285 3.425 2.575 3.715 ;
      RECT 1.205 0.905 1.495 1.195 ;
      RECT 1.205 3.425 1.495 3.715 ;
      RECT 1.270 3.490 1.700 3.650 ;
      RECT 1.700 3.490 1.760 3.650 ;
      RECT 1.540 3.490 1.760 3.650 ;
      RECT 1.600 3.490 1.970 3.650 ;
      RECT 3.365 0.905 3.655 1.195 ;
      RECT 3.430 0.970 3.680 1.130 ;
      RECT 3.520 0.970 3.680 1.550 ;
      RECT 3.520 1.390 3.680 1.970 ;
      RECT 3.520 1.810 3.860 1.970 ;
      RECT 3.700 1.810 3.860 2.390 ;
      RECT 3.650 2.230 3.910 2.390 ;
      RECT 3.905 1.325 4.195 1.615 ;
      RECT 3.905 3.425 4.195 3.715 ;
      RECT 3.700 3.490 4.130 3.650 ;
      RECT 3.640 3.490 3.700 3.650 ;
      RECT 3.520 3.490 3.860 3.650 ;
      RECT 3.430 3.070 3.590 3.650 ;
      RECT 3.160 3.070 3.590 3.230 ;
      RECT 3.040 3.070 3.320 3.230 ;
      RECT 2.890 3.070 3.200 3.230 ;
      RECT 2.620 3.070 3.050 3.230 ;
      RECT 2.620 2.650 2.780 3.230 ;
      RECT 2.620 2.230 2.780 2.810 ;
      RECT 2.570 2.230 2.830 2.390 ;
      RECT 1.490 2.230 1.750 2.390 ;
      RECT 1.540 2.230 1.760 2.390 ;
      RECT 1.600 2.230 1.970 2.390 ;
      RECT 1.810 2.230 2.240 2.390 ;
      RECT 2.030 2.230 2.290 2.390 ;
      RECT 1.745 2.165 2.035 2.455 ;
      RECT 3.095 2.165 3.385 2.455 ;
      RECT 3.110 2.230 3.370 2.390 ;
      RECT 0.095 1.325 0.385 1.615 ;
      RECT 0.095 3.425 0.385 3.715 ;
      RECT 0.730 4.330 0.890 4.910 ;
      RECT 0.730 3.910 0.890 4.490 ;
      RECT 0.730 3.490 0.890 4.070 ;
      RECT 2.890 4.330 3.050 4.910 ;
      RECT 2.890 3.910 3.050 4.490 ;
      RECT 2.890 3.490 3.050 4.070 ;
      RECT 0.730 0.130 0.890 0.710 ;
      RECT 0.730 0.550 0.890 1.130 ;
      RECT 2.890 0.130 3.050 0.710 ;
      RECT 2.890 0.550 3.050 1.130 ;
      RECT 2.890 0.970 3.050 1.550 ;
      RECT 3.090 2.160 3.390 2.460 ;
    LAYER Via1 ;
      RECT 2.335 1.795 2.525 1.985 ;
      RECT 2.335 3.475 2.525 3.665 ;
      RECT 1.255 0.955 1.445 1.145 ;
      RECT 1.255 3.475 1.445 3.665 ;
      RECT 3.415 0.955 3.605 1.145 ;
      RECT 3.955 1.375 4.145 1.565 ;
      RECT 3.955 3.475 4.145 3.665 ;
      RECT 1.795 2.215 1.985 2.405 ;
      RECT 3.145 2.215 3.335 2.405 ;
      RECT 0.145 1.375 0.335 1.565 ;
      RECT 0.145 3.475 0.335 3.665 ;
    LAYER Metal2 ;
      RECT 2.330 1.745 2.530 2.035 ;
      RECT 2.330 1.790 2.530 2.410 ;
      RECT 2.330 2.210 2.530 2.830 ;
      RECT 2.330 2.630 2.530 3.250 ;
      RECT 2.330 3.050 2.530 3.670 ;
      RECT 2.330 3.425 2.530 3.715 ;
      RECT 1.250 0.905 1.450 1.195 ;
      RECT 1.250 0.950 1.450 1.570 ;
      RECT 1.250 1.370 1.450 1.990 ;
      RECT 1.250 1.790 1.450 2.410 ;
      RECT 1.250 2.210 1.450 2.830 ;
      RECT 1.250 2.630 1.450 3.250 ;
      RECT 1.250 3.050 1.450 3.670 ;
      RECT 1.250 3.425 1.450 3.715 ;
      RECT 1.250 0.950 1.720 1.150 ;
      RECT 1.520 0.950 1.780 1.150 ;
      RECT 1.580 0.950 1.990 1.150 ;
      RECT 1.790 0.950 2.260 1.150 ;
      RECT 2.060 0.950 2.530 1.150 ;
      RECT 2.330 0.950 2.740 1.150 ;
      RECT 2.540 0.950 2.800 1.150 ;
      RECT 2.600 0.950 3.070 1.150 ;
      RECT 2.870 0.950 3.220 1.150 ;
      RECT 3.020 0.950 3.340 1.150 ;
      RECT 3.140 0.950 3.610 1.150 ;
      RECT 3.410 0.905 3.610 1.195 ;
      RECT 3.950 1.325 4.150 1.615 ;
      RECT 3.950 1.370 4.150 1.990 ;
      RECT 3.950 1.790 4.150 2.410 ;
      RECT 3.950 2.210 4.150 2.830 ;
      RECT 3.950 2.630 4.150 3.250 ;
      RECT 3.950 3.050 4.150 3.670 ;
      RECT 3.950 3.425 4.150 3.715 ;
      RECT 1.790 2.165 1.990 2.455 ;
      RECT 1.790 2.210 1.990 2.830 ;
      RECT 1.790 2.630 1.990 3.250 ;
      RECT 1.790 3.050 1.990 3.670 ;
      RECT 1.790 3.470 1.990 4.090 ;
      RECT 1.790 3.890 1.990 4.510 ;
      RECT 1.790 4.310 2.260 4.510 ;
      RECT 2.060 4.310 2.530 4.510 ;
      RECT 2.330 4.310 2.740 4.510 ;
      RECT 2.540 4.310 2.800 4.510 ;
      RECT 2.600 4.310 3.070 4.510 ;
      RECT 2.870 4.310 3.220 4.510 ;
      RECT 3.020 4.310 3.340 4.510 ;
      RECT 3.140 3.890 3.340 4.510 ;
      RECT 0.140 2.210 0.340 2.830 ;
      RECT 0.140 2.630 0.340 3.250 ;
      RECT 0.140 3.050 0.340 3.670 ;
      RECT 0.140 3.425 0.340 3.715 ;
  END
END tspc_tgl_x1

END LIBRARY
