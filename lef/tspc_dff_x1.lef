VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tspc_dff_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tspc_dff_x1 0 0 ;
  SIZE 4.320 BY 5.040 ;
  SYMMETRY X Y ;
  SITE tall12site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 2.370 0.820 3.090 ;
        RECT 0.620 2.585 0.820 2.875 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 1.950 0.340 2.670 ;
        RECT 0.140 2.165 0.340 2.455 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.980 1.325 4.180 2.045 ;
        RECT 3.950 1.325 4.150 1.615 ;
        RECT 3.950 1.370 4.150 1.990 ;
        RECT 3.950 1.790 4.150 2.410 ;
        RECT 3.950 2.210 4.150 2.830 ;
        RECT 3.950 2.630 4.150 3.250 ;
        RECT 3.950 1.370 4.180 1.570 ;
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
      RECT 0.680 0.990 0.940 1.490 ;
      RECT 1.760 0.990 2.020 1.490 ;
      RECT 2.300 0.990 2.560 1.490 ;
      RECT 3.380 0.990 3.640 1.490 ;
      RECT 3.920 0.990 4.180 1.490 ;
      RECT 0.140 3.450 0.400 3.950 ;
      RECT 1.220 3.450 1.480 3.950 ;
      RECT 1.760 3.450 2.020 3.950 ;
      RECT 2.300 3.450 2.560 3.950 ;
      RECT 2.840 3.450 3.100 3.950 ;
      RECT 3.380 3.450 3.640 3.950 ;
      RECT 3.920 3.450 4.180 3.950 ;
      RECT 2.350 1.390 2.510 1.970 ;
      RECT 2.350 1.810 2.720 1.970 ;
      RECT 2.560 1.810 2.780 1.970 ;
      RECT 2.620 1.810 3.050 1.970 ;
      RECT 2.890 1.810 3.200 1.970 ;
      RECT 3.040 1.810 3.320 1.970 ;
      RECT 3.160 1.810 3.590 1.970 ;
      RECT 3.430 1.810 3.680 1.970 ;
      RECT 3.520 1.810 3.860 1.970 ;
      RECT 3.650 1.810 3.910 1.970 ;
      RECT 2.825 1.745 3.115 2.035 ;
      RECT 2.825 3.425 3.115 3.715 ;
      RECT 0.190 1.390 0.350 1.970 ;
      RECT 0.190 1.810 0.620 1.970 ;
      RECT 0.460 1.810 0.800 1.970 ;
      RECT 0.640 1.810 0.890 1.970 ;
      RECT 0.730 1.810 1.160 1.970 ;
      RECT 1.000 1.810 1.280 1.970 ;
      RECT 1.120 1.810 1.430 1.970 ;
      RECT 1.270 1.810 1.700 1.970 ;
      RECT 1.490 1.810 1.750 1.970 ;
      RECT 1.205 1.745 1.495 2.035 ;
      RECT 1.205 3.425 1.495 3.715 ;
      RECT 1.745 1.325 2.035 1.615 ;
      RECT 2.285 3.425 2.575 3.715 ;
      RECT 2.350 3.070 2.510 3.650 ;
      RECT 2.350 3.070 2.720 3.230 ;
      RECT 2.560 3.070 2.780 3.230 ;
      RECT 2.620 3.070 3.050 3.230 ;
      RECT 2.890 3.070 3.200 3.230 ;
      RECT 3.040 3.070 3.320 3.230 ;
      RECT 3.160 2.650 3.320 3.230 ;
      RECT 3.160 2.230 3.320 2.810 ;
      RECT 3.110 2.230 3.370 2.390 ;
      RECT 0.950 2.230 1.210 2.390 ;
      RECT 1.000 2.230 1.280 2.390 ;
      RECT 1.120 2.230 1.430 2.390 ;
      RECT 1.270 2.230 1.700 2.390 ;
      RECT 1.540 2.230 1.760 2.390 ;
      RECT 1.600 2.230 1.970 2.390 ;
      RECT 1.810 2.230 2.240 2.390 ;
      RECT 2.030 2.230 2.290 2.390 ;
      RECT 2.080 2.230 2.510 2.390 ;
      RECT 2.350 2.230 2.720 2.390 ;
      RECT 2.560 2.230 2.780 2.390 ;
      RECT 2.570 2.230 2.830 2.390 ;
      RECT 1.000 2.230 1.160 2.810 ;
      RECT 0.730 2.650 1.160 2.810 ;
      RECT 0.640 2.650 0.890 2.810 ;
      RECT 0.575 2.585 0.865 2.875 ;
      RECT 0.865 2.585 1.000 2.810 ;
      RECT 0.410 2.230 0.670 2.390 ;
      RECT 0.190 2.230 0.620 2.390 ;
      RECT 0.160 2.230 0.350 2.390 ;
      RECT 0.095 2.165 0.385 2.455 ;
      RECT 3.905 1.325 4.195 1.615 ;
      RECT 3.905 3.425 4.195 3.715 ;
      RECT 0.160 4.330 0.320 4.910 ;
      RECT 0.160 3.910 0.320 4.490 ;
      RECT 0.160 3.490 0.320 4.070 ;
      RECT 1.810 4.330 1.970 4.910 ;
      RECT 1.810 3.910 1.970 4.490 ;
      RECT 1.810 3.490 1.970 4.070 ;
      RECT 3.430 4.330 3.590 4.910 ;
      RECT 3.430 3.910 3.590 4.490 ;
      RECT 3.430 3.490 3.590 4.070 ;
      RECT 0.730 0.130 0.890 0.710 ;
      RECT 0.730 0.550 0.890 1.130 ;
      RECT 3.430 0.130 3.590 0.710 ;
      RECT 3.430 0.550 3.590 1.130 ;
    LAYER Via1 ;
      RECT 2.875 1.795 3.065 1.985 ;
      RECT 2.875 3.475 3.065 3.665 ;
      RECT 1.255 1.795 1.445 1.985 ;
      RECT 1.255 3.475 1.445 3.665 ;
      RECT 1.795 1.375 1.985 1.565 ;
      RECT 2.335 3.475 2.525 3.665 ;
      RECT 0.625 2.635 0.815 2.825 ;
      RECT 0.145 2.215 0.335 2.405 ;
      RECT 3.955 1.375 4.145 1.565 ;
      RECT 3.955 3.475 4.145 3.665 ;
    LAYER Metal2 ;
      RECT 2.870 1.745 3.070 2.035 ;
      RECT 2.870 1.790 3.070 2.410 ;
      RECT 2.870 2.210 3.070 2.830 ;
      RECT 2.870 2.630 3.070 3.250 ;
      RECT 2.870 3.050 3.070 3.670 ;
      RECT 2.870 3.425 3.070 3.715 ;
      RECT 1.250 1.745 1.450 2.035 ;
      RECT 1.250 1.790 1.450 2.410 ;
      RECT 1.250 2.210 1.450 2.830 ;
      RECT 1.250 2.630 1.450 3.250 ;
      RECT 1.250 3.050 1.450 3.670 ;
      RECT 1.250 3.425 1.450 3.715 ;
      RECT 1.790 1.325 1.990 1.615 ;
      RECT 1.790 1.370 1.990 1.990 ;
      RECT 1.790 1.790 1.990 2.410 ;
      RECT 1.790 2.210 1.990 2.830 ;
      RECT 1.790 2.630 1.990 3.250 ;
      RECT 1.790 3.050 1.990 3.670 ;
      RECT 1.790 3.470 2.260 3.670 ;
      RECT 2.060 3.470 2.530 3.670 ;
      RECT 2.330 3.425 2.530 3.715 ;
      RECT 3.950 3.050 4.150 3.670 ;
      RECT 3.950 3.425 4.150 3.715 ;
  END
END tspc_dff_x1

END LIBRARY
