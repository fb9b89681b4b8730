VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_x4 0 0 ;
  SIZE 2.880 BY 5.040 ;
  SYMMETRY X Y ;
  SITE tall12site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 1.530 0.820 2.250 ;
        RECT 0.620 1.745 0.820 2.035 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.560 2.880 5.040 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 2.880 0.480 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 0.475 0.820 1.195 ;
        RECT 0.800 0.905 1.000 1.195 ;
        RECT 0.800 0.950 1.270 1.150 ;
        RECT 1.070 0.950 1.300 1.150 ;
        RECT 1.100 0.950 1.540 1.150 ;
        RECT 1.340 0.950 1.780 1.150 ;
        RECT 0.620 0.950 1.000 1.150 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.230 0.990 0.490 1.490 ;
      RECT 0.770 0.990 1.030 1.490 ;
      RECT 1.310 0.990 1.570 1.490 ;
      RECT 1.850 0.990 2.110 1.490 ;
      RECT 2.390 0.990 2.650 1.490 ;
      RECT 0.230 3.450 0.490 3.950 ;
      RECT 0.770 3.450 1.030 3.950 ;
      RECT 1.310 3.450 1.570 3.950 ;
      RECT 1.850 3.450 2.110 3.950 ;
      RECT 2.390 3.450 2.650 3.950 ;
      RECT 0.500 1.810 0.760 1.970 ;
      RECT 0.550 1.810 0.800 1.970 ;
      RECT 0.640 1.810 0.980 1.970 ;
      RECT 0.820 1.810 1.250 1.970 ;
      RECT 1.040 1.810 1.300 1.970 ;
      RECT 1.090 1.810 1.280 1.970 ;
      RECT 1.120 1.810 1.520 1.970 ;
      RECT 1.360 1.810 1.760 1.970 ;
      RECT 1.600 1.810 1.790 1.970 ;
      RECT 1.580 1.810 1.840 1.970 ;
      RECT 1.630 1.810 2.060 1.970 ;
      RECT 1.900 1.810 2.240 1.970 ;
      RECT 2.080 1.810 2.330 1.970 ;
      RECT 2.120 1.810 2.380 1.970 ;
      RECT 0.575 1.745 0.865 2.035 ;
      RECT 0.755 0.905 1.045 1.195 ;
      RECT 1.835 0.905 2.125 1.195 ;
      RECT 1.835 3.425 2.125 3.715 ;
      RECT 1.835 3.005 2.125 3.295 ;
      RECT 1.850 3.295 2.110 3.450 ;
      RECT 1.835 3.295 2.125 3.425 ;
      RECT 1.630 3.070 2.060 3.230 ;
      RECT 1.600 3.070 1.790 3.230 ;
      RECT 1.360 3.070 1.760 3.230 ;
      RECT 1.120 3.070 1.520 3.230 ;
      RECT 1.090 3.070 1.280 3.230 ;
      RECT 0.820 3.070 1.250 3.230 ;
      RECT 0.820 3.070 0.980 3.650 ;
      RECT 0.280 4.330 0.440 4.910 ;
      RECT 0.280 3.910 0.440 4.490 ;
      RECT 0.280 3.490 0.440 4.070 ;
      RECT 1.360 4.330 1.520 4.910 ;
      RECT 1.360 3.910 1.520 4.490 ;
      RECT 1.360 3.490 1.520 4.070 ;
      RECT 2.440 4.330 2.600 4.910 ;
      RECT 2.440 3.910 2.600 4.490 ;
      RECT 2.440 3.490 2.600 4.070 ;
      RECT 0.280 0.130 0.440 0.710 ;
      RECT 0.280 0.550 0.440 1.130 ;
      RECT 1.360 0.130 1.520 0.710 ;
      RECT 1.360 0.550 1.520 1.130 ;
      RECT 2.440 0.130 2.600 0.710 ;
      RECT 2.440 0.550 2.600 1.130 ;
    LAYER Via1 ;
      RECT 0.625 1.795 0.815 1.985 ;
      RECT 0.805 0.955 0.995 1.145 ;
      RECT 1.885 0.955 2.075 1.145 ;
      RECT 1.885 3.475 2.075 3.665 ;
      RECT 1.885 3.055 2.075 3.245 ;
    LAYER Metal2 ;
      RECT 1.580 0.950 1.810 1.150 ;
      RECT 1.610 0.950 2.080 1.150 ;
      RECT 1.880 0.905 2.080 1.195 ;
      RECT 1.880 0.950 2.080 1.570 ;
      RECT 1.880 1.370 2.080 1.990 ;
      RECT 1.880 1.790 2.080 2.410 ;
      RECT 1.880 2.210 2.080 2.830 ;
      RECT 1.880 2.630 2.080 3.250 ;
      RECT 1.880 3.050 2.080 3.670 ;
      RECT 1.880 3.425 2.080 3.715 ;
      RECT 1.880 3.005 2.080 3.295 ;
  END
END inv_x4

END LIBRARY
