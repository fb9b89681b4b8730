VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_x1 0 0 ;
  SIZE 1.440 BY 5.040 ;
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
        RECT 0.000 4.560 1.440 5.040 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 1.440 0.480 ;
    END
  END VSS
  PIN Y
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
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.320 0.990 0.580 1.490 ;
      RECT 0.860 0.990 1.120 1.490 ;
      RECT 0.320 3.450 0.580 3.950 ;
      RECT 0.860 3.450 1.120 3.950 ;
      RECT 0.590 1.810 0.850 1.970 ;
      RECT 0.575 1.745 0.865 2.035 ;
      RECT 0.160 1.390 0.530 1.550 ;
      RECT 0.095 1.325 0.385 1.615 ;
      RECT 0.095 3.425 0.385 3.715 ;
      RECT 0.160 3.490 0.530 3.650 ;
      RECT 0.910 4.330 1.070 4.910 ;
      RECT 0.910 3.910 1.070 4.490 ;
      RECT 0.910 3.490 1.070 4.070 ;
      RECT 0.910 0.130 1.070 0.710 ;
      RECT 0.910 0.550 1.070 1.130 ;
      RECT 0.570 1.740 0.870 2.040 ;
    LAYER Via1 ;
      RECT 0.625 1.795 0.815 1.985 ;
      RECT 0.145 1.375 0.335 1.565 ;
      RECT 0.145 3.475 0.335 3.665 ;
    LAYER Metal2 ;
      RECT 0.140 2.210 0.340 2.830 ;
      RECT 0.140 2.630 0.340 3.250 ;
      RECT 0.140 3.050 0.340 3.670 ;
      RECT 0.140 3.425 0.340 3.715 ;
  END
END inv_x1

END LIBRARY
