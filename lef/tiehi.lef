VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN tiehi 0 0 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE tall12site ;
  PIN H
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 3.210 0.820 3.930 ;
        RECT 0.620 3.425 0.820 3.715 ;
    END
  END H
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.560 1.920 5.040 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 1.920 0.480 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.290 1.000 0.550 1.350 ;
      RECT 0.830 1.000 1.090 1.350 ;
      RECT 0.830 3.450 1.090 3.950 ;
      RECT 1.370 3.450 1.630 3.950 ;
      RECT 0.880 0.970 1.040 1.550 ;
      RECT 0.880 1.390 1.040 1.970 ;
      RECT 0.880 1.810 1.280 1.970 ;
      RECT 1.120 1.810 1.310 1.970 ;
      RECT 1.100 1.810 1.360 1.970 ;
      RECT 0.640 3.490 1.040 3.650 ;
      RECT 0.610 3.490 0.800 3.650 ;
      RECT 0.610 3.070 0.770 3.650 ;
      RECT 0.770 3.450 0.830 3.650 ;
      RECT 0.560 3.070 0.820 3.230 ;
      RECT 0.575 3.425 0.865 3.715 ;
      RECT 1.420 4.330 1.580 4.910 ;
      RECT 1.420 3.910 1.580 4.490 ;
      RECT 1.420 3.490 1.580 4.070 ;
      RECT 0.340 0.130 0.500 0.710 ;
      RECT 0.340 0.550 0.500 1.130 ;
    LAYER Via1 ;
      RECT 0.625 3.475 0.815 3.665 ;
  END
END tiehi

END LIBRARY
