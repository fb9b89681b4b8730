VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO decap
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN decap 0 0 ;
  SIZE 3.840 BY 5.040 ;
  SYMMETRY X Y ;
  SITE tall12site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.560 3.840 5.040 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 3.840 0.480 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.170 0.940 0.430 1.440 ;
      RECT 0.710 0.940 0.970 1.440 ;
      RECT 1.250 1.000 1.510 1.350 ;
      RECT 1.790 1.000 2.050 1.350 ;
      RECT 1.790 3.450 2.050 3.950 ;
      RECT 2.330 3.450 2.590 3.950 ;
      RECT 2.870 3.450 3.130 3.950 ;
      RECT 3.410 3.450 3.670 3.950 ;
      RECT 1.600 3.490 2.000 3.650 ;
      RECT 1.570 3.490 1.760 3.650 ;
      RECT 1.300 3.490 1.730 3.650 ;
      RECT 1.120 3.490 1.460 3.650 ;
      RECT 1.030 3.490 1.280 3.650 ;
      RECT 0.980 3.490 1.240 3.650 ;
      RECT 0.760 3.490 1.190 3.650 ;
      RECT 0.640 3.490 0.920 3.650 ;
      RECT 0.490 3.490 0.800 3.650 ;
      RECT 0.440 3.490 0.700 3.650 ;
      RECT 1.570 3.070 1.730 3.650 ;
      RECT 1.730 3.450 1.790 3.650 ;
      RECT 1.520 3.070 1.780 3.230 ;
      RECT 1.840 0.970 2.240 1.130 ;
      RECT 2.080 0.970 2.270 1.130 ;
      RECT 2.110 0.970 2.540 1.130 ;
      RECT 2.380 0.970 2.720 1.130 ;
      RECT 2.560 0.970 2.810 1.130 ;
      RECT 2.650 0.970 2.810 1.550 ;
      RECT 2.600 1.390 2.860 1.550 ;
      RECT 2.650 1.390 3.080 1.550 ;
      RECT 2.920 1.390 3.200 1.550 ;
      RECT 3.040 1.390 3.350 1.550 ;
      RECT 3.140 1.390 3.400 1.550 ;
      RECT 2.560 1.390 2.810 1.550 ;
      RECT 2.380 1.390 2.720 1.550 ;
      RECT 2.380 1.390 2.540 1.970 ;
      RECT 2.110 1.810 2.540 1.970 ;
      RECT 2.060 1.810 2.320 1.970 ;
      RECT 2.380 4.330 2.540 4.910 ;
      RECT 2.380 3.910 2.540 4.490 ;
      RECT 2.380 3.490 2.540 4.070 ;
      RECT 2.380 3.490 2.720 3.650 ;
      RECT 2.720 3.490 2.870 3.650 ;
      RECT 2.560 3.490 2.810 3.650 ;
      RECT 2.650 3.490 3.080 3.650 ;
      RECT 3.040 3.490 3.350 3.650 ;
      RECT 3.350 3.490 3.410 3.650 ;
      RECT 3.190 3.490 3.620 3.650 ;
      RECT 0.160 0.130 0.320 0.710 ;
      RECT 0.160 0.550 0.320 1.130 ;
      RECT 0.220 0.970 0.650 1.130 ;
      RECT 0.650 0.970 0.710 1.130 ;
      RECT 0.490 0.970 0.800 1.130 ;
      RECT 1.300 0.130 1.460 0.710 ;
      RECT 1.300 0.550 1.460 1.130 ;
  END
END decap

END LIBRARY
