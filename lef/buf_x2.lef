VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO buf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN buf_x2 0 0 ;
  SIZE 2.400 BY 5.040 ;
  SYMMETRY X Y ;
  SITE tall12site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 1.950 1.300 2.670 ;
        RECT 1.100 2.165 1.300 2.455 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.560 2.400 5.040 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 2.400 0.480 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.060 1.325 2.260 2.045 ;
        RECT 1.640 1.370 2.110 1.570 ;
        RECT 1.910 1.370 2.110 1.990 ;
        RECT 1.910 1.790 2.110 2.410 ;
        RECT 1.910 2.210 2.110 2.830 ;
        RECT 1.910 2.585 2.110 2.875 ;
        RECT 1.910 1.370 2.260 1.570 ;
        RECT 1.370 1.370 1.780 1.570 ;
        RECT 1.580 1.370 1.840 1.570 ;
        RECT 1.370 1.325 1.570 1.615 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.260 0.990 0.520 1.490 ;
      RECT 0.800 0.990 1.060 1.490 ;
      RECT 1.340 0.990 1.600 1.490 ;
      RECT 1.880 0.990 2.140 1.490 ;
      RECT 0.260 3.450 0.520 3.950 ;
      RECT 0.800 3.450 1.060 3.950 ;
      RECT 1.340 3.450 1.600 3.950 ;
      RECT 1.880 3.450 2.140 3.950 ;
      RECT 0.310 1.390 0.470 1.970 ;
      RECT 0.310 1.810 0.740 1.970 ;
      RECT 0.580 1.810 0.800 1.970 ;
      RECT 0.640 1.810 1.010 1.970 ;
      RECT 0.850 1.810 1.280 1.970 ;
      RECT 1.070 1.810 1.330 1.970 ;
      RECT 1.120 1.810 1.550 1.970 ;
      RECT 1.390 1.810 1.760 1.970 ;
      RECT 1.600 1.810 1.820 1.970 ;
      RECT 1.610 1.810 1.870 1.970 ;
      RECT 0.245 1.745 0.535 2.035 ;
      RECT 0.245 3.425 0.535 3.715 ;
      RECT 0.530 2.230 0.790 2.390 ;
      RECT 0.580 2.230 0.800 2.390 ;
      RECT 0.640 2.230 1.010 2.390 ;
      RECT 0.850 2.230 1.280 2.390 ;
      RECT 1.055 2.165 1.345 2.455 ;
      RECT 1.325 1.325 1.615 1.615 ;
      RECT 1.865 2.585 2.155 2.875 ;
      RECT 1.660 2.650 2.090 2.810 ;
      RECT 1.600 2.650 1.820 2.810 ;
      RECT 1.390 2.650 1.760 2.810 ;
      RECT 1.390 2.650 1.550 3.230 ;
      RECT 1.390 3.070 1.550 3.650 ;
      RECT 0.850 4.330 1.010 4.910 ;
      RECT 0.850 3.910 1.010 4.490 ;
      RECT 0.850 3.490 1.010 4.070 ;
      RECT 1.930 4.330 2.090 4.910 ;
      RECT 1.930 3.910 2.090 4.490 ;
      RECT 1.930 3.490 2.090 4.070 ;
      RECT 0.850 0.130 1.010 0.710 ;
      RECT 0.850 0.550 1.010 1.130 ;
      RECT 1.930 0.130 2.090 0.710 ;
      RECT 1.930 0.550 2.090 1.130 ;
    LAYER Via1 ;
      RECT 0.295 1.795 0.485 1.985 ;
      RECT 0.295 3.475 0.485 3.665 ;
      RECT 1.105 2.215 1.295 2.405 ;
      RECT 1.375 1.375 1.565 1.565 ;
      RECT 1.915 2.635 2.105 2.825 ;
    LAYER Metal2 ;
      RECT 0.290 1.745 0.490 2.035 ;
      RECT 0.290 1.790 0.490 2.410 ;
      RECT 0.290 2.210 0.490 2.830 ;
      RECT 0.290 2.630 0.490 3.250 ;
      RECT 0.290 3.050 0.490 3.670 ;
      RECT 0.290 3.425 0.490 3.715 ;
  END
END buf_x2

END LIBRARY
