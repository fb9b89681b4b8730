VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO setf_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN setf_x1 0 0 ;
  SIZE 6.240 BY 5.040 ;
  SYMMETRY X Y ;
  SITE tall12site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.540 1.950 2.740 2.670 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.560 6.240 5.040 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 6.240 0.480 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 1.745 0.340 2.465 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.290 0.990 0.550 1.490 ;
      RECT 0.830 0.940 1.090 1.290 ;
      RECT 1.370 0.940 1.630 1.290 ;
      RECT 2.450 0.940 2.710 1.290 ;
      RECT 2.990 0.940 3.250 1.290 ;
      RECT 3.530 0.940 3.790 1.290 ;
      RECT 4.070 0.940 4.330 1.290 ;
      RECT 4.610 0.940 4.870 1.290 ;
      RECT 5.150 0.940 5.410 1.290 ;
      RECT 5.690 0.940 5.950 1.290 ;
      RECT 0.290 3.450 0.550 3.950 ;
      RECT 0.830 3.570 1.090 3.950 ;
      RECT 1.370 3.570 1.630 3.950 ;
      RECT 2.450 3.570 2.710 3.950 ;
      RECT 2.990 3.570 3.250 3.950 ;
      RECT 3.530 3.570 3.790 3.950 ;
      RECT 4.070 3.570 4.330 3.950 ;
      RECT 4.610 3.570 4.870 3.950 ;
      RECT 5.150 3.570 5.410 3.950 ;
      RECT 5.690 3.570 5.950 3.950 ;
      RECT 3.520 0.970 3.680 1.550 ;
      RECT 3.520 1.390 3.680 1.970 ;
      RECT 3.310 1.810 3.680 1.970 ;
      RECT 3.040 1.810 3.470 1.970 ;
      RECT 2.770 1.810 3.200 1.970 ;
      RECT 2.560 1.810 2.930 1.970 ;
      RECT 2.500 1.810 2.720 1.970 ;
      RECT 2.230 1.810 2.660 1.970 ;
      RECT 2.080 1.810 2.390 1.970 ;
      RECT 1.960 1.810 2.240 1.970 ;
      RECT 1.690 1.810 2.120 1.970 ;
      RECT 1.640 1.810 1.900 1.970 ;
      RECT 3.455 1.745 3.745 2.035 ;
      RECT 3.455 3.425 3.745 3.715 ;
      RECT 2.975 0.905 3.265 1.195 ;
      RECT 2.975 3.425 3.265 3.715 ;
      RECT 2.975 3.005 3.265 3.295 ;
      RECT 2.975 3.295 3.265 3.425 ;
      RECT 3.040 3.070 3.470 3.230 ;
      RECT 3.310 3.070 3.680 3.230 ;
      RECT 3.520 3.070 3.740 3.230 ;
      RECT 3.580 3.070 4.010 3.230 ;
      RECT 3.850 3.070 4.160 3.230 ;
      RECT 4.000 3.070 4.280 3.230 ;
      RECT 4.120 3.070 4.550 3.230 ;
      RECT 4.340 3.070 4.600 3.230 ;
      RECT 4.660 0.970 4.820 1.550 ;
      RECT 4.660 1.390 4.820 1.970 ;
      RECT 4.660 1.810 5.090 1.970 ;
      RECT 4.930 1.810 5.120 1.970 ;
      RECT 4.960 1.810 5.360 1.970 ;
      RECT 5.200 1.810 5.600 1.970 ;
      RECT 5.440 1.810 5.630 1.970 ;
      RECT 5.420 1.810 5.680 1.970 ;
      RECT 4.595 1.745 4.885 2.035 ;
      RECT 4.595 3.425 4.885 3.715 ;
      RECT 5.135 0.905 5.425 1.195 ;
      RECT 5.135 3.425 5.425 3.715 ;
      RECT 5.135 2.585 5.425 2.875 ;
      RECT 4.960 2.650 5.360 2.810 ;
      RECT 4.930 2.650 5.120 2.810 ;
      RECT 4.660 2.650 5.090 2.810 ;
      RECT 4.480 2.650 4.820 2.810 ;
      RECT 4.390 2.650 4.640 2.810 ;
      RECT 4.120 2.650 4.550 2.810 ;
      RECT 4.000 2.650 4.280 2.810 ;
      RECT 3.850 2.650 4.160 2.810 ;
      RECT 3.800 2.650 4.060 2.810 ;
      RECT 1.355 0.905 1.645 1.195 ;
      RECT 1.355 2.165 1.645 2.455 ;
      RECT 1.150 2.230 1.580 2.390 ;
      RECT 1.120 2.230 1.310 2.390 ;
      RECT 0.880 2.230 1.280 2.390 ;
      RECT 0.640 2.230 1.040 2.390 ;
      RECT 0.610 2.230 0.800 2.390 ;
      RECT 0.560 2.230 0.820 2.390 ;
      RECT 1.355 3.425 1.645 3.715 ;
      RECT 2.180 2.230 2.440 2.390 ;
      RECT 2.230 2.230 2.660 2.390 ;
      RECT 2.500 2.230 2.720 2.390 ;
      RECT 2.560 2.230 2.930 2.390 ;
      RECT 2.720 2.230 2.980 2.390 ;
      RECT 2.495 2.165 2.785 2.455 ;
      RECT 0.340 1.390 0.500 1.970 ;
      RECT 0.340 1.810 0.770 1.970 ;
      RECT 0.610 1.810 0.800 1.970 ;
      RECT 0.640 1.810 1.040 1.970 ;
      RECT 0.880 1.810 1.280 1.970 ;
      RECT 1.120 1.810 1.310 1.970 ;
      RECT 1.100 1.810 1.360 1.970 ;
      RECT 0.275 1.745 0.565 2.035 ;
      RECT 0.275 3.425 0.565 3.715 ;
      RECT 0.880 4.330 1.040 4.910 ;
      RECT 0.880 3.910 1.040 4.490 ;
      RECT 0.880 3.490 1.040 4.070 ;
      RECT 2.500 4.330 2.660 4.910 ;
      RECT 2.500 3.910 2.660 4.490 ;
      RECT 2.500 3.490 2.660 4.070 ;
      RECT 4.120 4.330 4.280 4.910 ;
      RECT 4.120 3.910 4.280 4.490 ;
      RECT 4.120 3.490 4.280 4.070 ;
      RECT 5.740 4.330 5.900 4.910 ;
      RECT 5.740 3.910 5.900 4.490 ;
      RECT 5.740 3.490 5.900 4.070 ;
      RECT 0.880 0.130 1.040 0.710 ;
      RECT 0.880 0.550 1.040 1.130 ;
      RECT 2.500 0.130 2.660 0.710 ;
      RECT 2.500 0.550 2.660 1.130 ;
      RECT 4.000 0.130 4.160 0.710 ;
      RECT 4.000 0.550 4.160 1.130 ;
      RECT 5.740 0.130 5.900 0.710 ;
      RECT 5.740 0.550 5.900 1.130 ;
    LAYER Via1 ;
      RECT 3.505 1.795 3.695 1.985 ;
      RECT 3.505 3.475 3.695 3.665 ;
      RECT 3.025 0.955 3.215 1.145 ;
      RECT 3.025 3.475 3.215 3.665 ;
      RECT 3.025 3.055 3.215 3.245 ;
      RECT 4.645 1.795 4.835 1.985 ;
      RECT 4.645 3.475 4.835 3.665 ;
      RECT 5.185 0.955 5.375 1.145 ;
      RECT 5.185 3.475 5.375 3.665 ;
      RECT 5.185 2.635 5.375 2.825 ;
      RECT 1.405 0.955 1.595 1.145 ;
      RECT 1.405 2.215 1.595 2.405 ;
      RECT 1.405 3.475 1.595 3.665 ;
      RECT 2.545 2.215 2.735 2.405 ;
      RECT 0.325 1.795 0.515 1.985 ;
      RECT 0.325 3.475 0.515 3.665 ;
    LAYER Metal2 ;
      RECT 3.500 1.745 3.700 2.035 ;
      RECT 3.500 1.790 3.700 2.410 ;
      RECT 3.500 2.210 3.700 2.830 ;
      RECT 3.500 2.630 3.700 3.250 ;
      RECT 3.500 3.050 3.700 3.670 ;
      RECT 3.500 3.425 3.700 3.715 ;
      RECT 3.020 0.905 3.220 1.195 ;
      RECT 3.020 0.950 3.220 1.570 ;
      RECT 3.020 1.370 3.220 1.990 ;
      RECT 3.020 1.790 3.220 2.410 ;
      RECT 3.020 2.210 3.220 2.830 ;
      RECT 3.020 2.630 3.220 3.250 ;
      RECT 3.020 3.050 3.220 3.670 ;
      RECT 3.020 3.425 3.220 3.715 ;
      RECT 3.020 3.005 3.220 3.295 ;
      RECT 4.640 1.745 4.840 2.035 ;
      RECT 4.640 1.790 4.840 2.410 ;
      RECT 4.640 2.210 4.840 2.830 ;
      RECT 4.640 2.630 4.840 3.250 ;
      RECT 4.640 3.050 4.840 3.670 ;
      RECT 4.640 3.425 4.840 3.715 ;
      RECT 5.180 0.905 5.380 1.195 ;
      RECT 5.180 0.950 5.380 1.570 ;
      RECT 5.180 1.370 5.380 1.990 ;
      RECT 5.180 1.790 5.380 2.410 ;
      RECT 5.180 2.210 5.380 2.830 ;
      RECT 5.180 2.630 5.380 3.250 ;
      RECT 5.180 3.050 5.380 3.670 ;
      RECT 5.180 3.425 5.380 3.715 ;
      RECT 5.180 2.585 5.380 2.875 ;
      RECT 1.400 0.905 1.600 1.195 ;
      RECT 1.400 0.950 1.600 1.570 ;
      RECT 1.400 1.370 1.600 1.990 ;
      RECT 1.400 1.790 1.600 2.410 ;
      RECT 1.400 2.165 1.600 2.455 ;
      RECT 1.400 2.210 1.600 2.830 ;
      RECT 1.400 2.630 1.600 3.250 ;
      RECT 1.400 3.050 1.600 3.670 ;
      RECT 1.400 3.425 1.600 3.715 ;
      RECT 2.540 2.165 2.740 2.455 ;
      RECT 0.320 1.745 0.520 2.035 ;
      RECT 0.320 1.790 0.520 2.410 ;
      RECT 0.320 2.210 0.520 2.830 ;
      RECT 0.320 2.630 0.520 3.250 ;
      RECT 0.320 3.050 0.520 3.670 ;
      RECT 0.320 3.425 0.520 3.715 ;
      RECT 0.140 1.790 0.520 1.990 ;
  END
END setf_x1

END LIBRARY
