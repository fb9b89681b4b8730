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
        RECT 2.060 1.950 2.260 2.670 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 0.690 0.340 1.410 ;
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
      RECT 1.220 0.990 1.480 1.490 ;
      RECT 1.760 0.990 2.020 1.490 ;
      RECT 2.840 0.990 3.100 1.490 ;
      RECT 3.920 0.990 4.180 1.490 ;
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
      RECT 0.730 1.810 0.890 2.390 ;
      RECT 0.730 2.230 0.890 2.810 ;
      RECT 0.730 2.650 1.160 2.810 ;
      RECT 1.000 2.650 1.280 2.810 ;
      RECT 1.120 2.650 1.280 3.230 ;
      RECT 1.120 3.070 1.430 3.230 ;
      RECT 1.270 3.070 1.700 3.230 ;
      RECT 1.540 3.070 1.760 3.230 ;
      RECT 1.600 3.070 1.970 3.230 ;
      RECT 1.810 3.070 2.240 3.230 ;
      RECT 2.080 3.070 2.510 3.230 ;
      RECT 2.350 3.070 2.510 3.650 ;
      RECT 1.205 1.325 1.495 1.615 ;
      RECT 1.205 3.425 1.495 3.715 ;
      RECT 1.270 3.490 1.700 3.650 ;
      RECT 1.700 3.490 1.760 3.650 ;
      RECT 1.540 3.490 1.760 3.650 ;
      RECT 1.600 3.490 1.970 3.650 ;
      RECT 1.745 3.425 2.035 3.715 ;
      RECT 3.905 2.165 4.195 2.455 ;
      RECT 3.700 2.230 4.130 2.390 ;
      RECT 3.650 2.230 3.910 2.390 ;
      RECT 3.700 1.390 4.130 1.550 ;
      RECT 3.520 1.390 3.860 1.550 ;
      RECT 3.430 1.390 3.680 1.550 ;
      RECT 3.430 1.390 3.590 1.970 ;
      RECT 3.160 1.810 3.590 1.970 ;
      RECT 3.040 1.810 3.320 1.970 ;
      RECT 2.890 1.810 3.200 1.970 ;
      RECT 2.620 1.810 3.050 1.970 ;
      RECT 2.570 1.810 2.830 1.970 ;
      RECT 3.430 1.810 3.680 1.970 ;
      RECT 3.455 1.745 3.745 2.035 ;
      RECT 3.455 3.425 3.745 3.715 ;
      RECT 1.490 2.230 1.750 2.390 ;
      RECT 1.540 2.230 1.760 2.390 ;
      RECT 1.600 2.230 1.970 2.390 ;
      RECT 1.810 2.230 2.240 2.390 ;
      RECT 2.030 2.230 2.290 2.390 ;
      RECT 2.080 2.230 2.510 2.390 ;
      RECT 2.350 2.230 2.720 2.390 ;
      RECT 2.560 2.230 2.780 2.390 ;
      RECT 2.620 2.230 3.050 2.390 ;
      RECT 2.890 2.230 3.200 2.390 ;
      RECT 3.040 2.230 3.320 2.390 ;
      RECT 3.110 2.230 3.370 2.390 ;
      RECT 2.015 2.165 2.305 2.455 ;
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
    LAYER Via1 ;
      RECT 1.255 1.375 1.445 1.565 ;
      RECT 1.255 3.475 1.445 3.665 ;
      RECT 1.795 3.475 1.985 3.665 ;
      RECT 3.955 2.215 4.145 2.405 ;
      RECT 3.505 1.795 3.695 1.985 ;
      RECT 3.505 3.475 3.695 3.665 ;
      RECT 2.065 2.215 2.255 2.405 ;
      RECT 0.145 1.375 0.335 1.565 ;
      RECT 0.145 3.475 0.335 3.665 ;
    LAYER Metal2 ;
      RECT 1.250 1.325 1.450 1.615 ;
      RECT 1.250 1.370 1.450 1.990 ;
      RECT 1.250 1.790 1.450 2.410 ;
      RECT 1.250 2.210 1.450 2.830 ;
      RECT 1.250 2.630 1.450 3.250 ;
      RECT 1.250 3.050 1.450 3.670 ;
      RECT 1.250 3.425 1.450 3.715 ;
      RECT 1.790 3.425 1.990 3.715 ;
      RECT 1.790 3.470 2.260 3.670 ;
      RECT 2.060 3.470 2.530 3.670 ;
      RECT 2.330 3.470 2.740 3.670 ;
      RECT 2.540 3.470 2.800 3.670 ;
      RECT 2.600 3.470 3.070 3.670 ;
      RECT 2.870 3.470 3.220 3.670 ;
      RECT 3.020 3.470 3.220 4.090 ;
      RECT 3.020 3.890 3.340 4.090 ;
      RECT 3.140 3.890 3.340 4.510 ;
      RECT 3.140 4.310 3.610 4.510 ;
      RECT 3.410 4.310 3.700 4.510 ;
      RECT 3.500 4.310 3.880 4.510 ;
      RECT 3.680 4.310 4.150 4.510 ;
      RECT 3.950 3.890 4.150 4.510 ;
      RECT 3.950 3.470 4.150 4.090 ;
      RECT 3.950 3.050 4.150 3.670 ;
      RECT 3.950 2.630 4.150 3.250 ;
      RECT 3.950 2.210 4.150 2.830 ;
      RECT 3.950 2.165 4.150 2.455 ;
      RECT 3.500 1.745 3.700 2.035 ;
      RECT 3.500 1.790 3.700 2.410 ;
      RECT 3.500 2.210 3.700 2.830 ;
      RECT 3.500 2.630 3.700 3.250 ;
      RECT 3.500 3.050 3.700 3.670 ;
      RECT 3.500 3.425 3.700 3.715 ;
      RECT 2.060 2.165 2.260 2.455 ;
      RECT 0.140 1.325 0.340 1.615 ;
      RECT 0.140 1.370 0.340 1.990 ;
      RECT 0.140 1.790 0.340 2.410 ;
      RECT 0.140 2.210 0.340 2.830 ;
      RECT 0.140 2.630 0.340 3.250 ;
      RECT 0.140 3.050 0.340 3.670 ;
      RECT 0.140 3.425 0.340 3.715 ;
      RECT 0.140 0.950 0.340 1.570 ;
  END
END tspc_tgl_x1

END LIBRARY
