VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tmr_tspc_dff_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tmr_tspc_dff_x1 0 0 ;
  SIZE 20.640 BY 5.040 ;
  SYMMETRY X Y ;
  SITE tall12site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.980 2.155 4.180 2.875 ;
        RECT 4.010 2.585 4.210 2.875 ;
        RECT 4.010 2.630 4.210 3.250 ;
        RECT 4.010 3.050 4.210 3.670 ;
        RECT 4.010 3.470 4.480 3.670 ;
        RECT 4.280 3.470 4.660 3.670 ;
        RECT 4.460 3.470 4.660 4.090 ;
        RECT 3.980 2.630 4.210 2.830 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.100 1.530 13.300 2.250 ;
        RECT 13.100 1.745 13.300 2.035 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.900 2.370 6.100 3.090 ;
        RECT 5.630 3.050 6.100 3.250 ;
        RECT 5.900 3.005 6.100 3.295 ;
        RECT 5.900 2.630 6.100 3.250 ;
        RECT 5.420 3.050 5.830 3.250 ;
        RECT 5.420 2.630 5.620 3.250 ;
        RECT 5.420 2.210 5.620 2.830 ;
        RECT 5.090 2.210 5.560 2.410 ;
        RECT 5.360 2.210 5.620 2.410 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.560 20.640 5.040 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 20.640 0.480 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.200 0.990 0.460 1.490 ;
      RECT 0.740 0.990 1.000 1.490 ;
      RECT 1.280 0.990 1.540 1.490 ;
      RECT 2.360 0.990 2.620 1.490 ;
      RECT 3.440 0.990 3.700 1.490 ;
      RECT 3.980 0.990 4.240 1.490 ;
      RECT 5.060 0.990 5.320 1.490 ;
      RECT 5.600 0.990 5.860 1.490 ;
      RECT 6.140 0.990 6.400 1.490 ;
      RECT 6.680 0.990 6.940 1.490 ;
      RECT 7.220 0.990 7.480 1.490 ;
      RECT 7.760 0.990 8.020 1.490 ;
      RECT 8.300 0.990 8.560 1.490 ;
      RECT 9.380 0.990 9.640 1.490 ;
      RECT 10.460 0.990 10.720 1.490 ;
      RECT 11.000 0.990 11.260 1.490 ;
      RECT 11.540 0.940 11.800 1.290 ;
      RECT 12.080 0.940 12.340 1.290 ;
      RECT 13.160 0.940 13.420 1.290 ;
      RECT 13.700 0.940 13.960 1.290 ;
      RECT 14.240 0.940 14.500 1.290 ;
      RECT 14.780 0.940 15.040 1.290 ;
      RECT 15.320 0.940 15.580 1.290 ;
      RECT 15.860 0.940 16.120 1.290 ;
      RECT 16.400 0.940 16.660 1.290 ;
      RECT 16.940 0.990 17.200 1.490 ;
      RECT 17.480 0.990 17.740 1.490 ;
      RECT 18.020 0.990 18.280 1.490 ;
      RECT 19.100 0.990 19.360 1.490 ;
      RECT 20.180 0.990 20.440 1.490 ;
      RECT 0.200 3.450 0.460 3.950 ;
      RECT 0.740 3.450 1.000 3.950 ;
      RECT 1.280 3.450 1.540 3.950 ;
      RECT 1.820 3.450 2.080 3.950 ;
      RECT 2.360 3.450 2.620 3.950 ;
      RECT 2.900 3.450 3.160 3.950 ;
      RECT 3.440 3.450 3.700 3.950 ;
      RECT 3.980 3.450 4.240 3.950 ;
      RECT 4.520 3.450 4.780 3.950 ;
      RECT 5.060 3.450 5.320 3.950 ;
      RECT 5.600 3.450 5.860 3.950 ;
      RECT 6.680 3.450 6.940 3.950 ;
      RECT 7.220 3.450 7.480 3.950 ;
      RECT 7.760 3.450 8.020 3.950 ;
      RECT 8.300 3.450 8.560 3.950 ;
      RECT 8.840 3.450 9.100 3.950 ;
      RECT 9.380 3.450 9.640 3.950 ;
      RECT 9.920 3.450 10.180 3.950 ;
      RECT 10.460 3.450 10.720 3.950 ;
      RECT 11.000 3.450 11.260 3.950 ;
      RECT 11.540 3.570 11.800 3.950 ;
      RECT 12.080 3.570 12.340 3.950 ;
      RECT 13.160 3.570 13.420 3.950 ;
      RECT 13.700 3.570 13.960 3.950 ;
      RECT 14.240 3.570 14.500 3.950 ;
      RECT 14.780 3.570 15.040 3.950 ;
      RECT 15.320 3.570 15.580 3.950 ;
      RECT 15.860 3.570 16.120 3.950 ;
      RECT 16.400 3.570 16.660 3.950 ;
      RECT 16.940 3.450 17.200 3.950 ;
      RECT 17.480 3.450 17.740 3.950 ;
      RECT 18.020 3.450 18.280 3.950 ;
      RECT 18.560 3.450 18.820 3.950 ;
      RECT 19.100 3.450 19.360 3.950 ;
      RECT 19.640 3.450 19.900 3.950 ;
      RECT 20.180 3.450 20.440 3.950 ;
      RECT 14.225 0.905 14.515 1.195 ;
      RECT 14.225 3.425 14.515 3.715 ;
      RECT 12.575 2.165 12.865 2.455 ;
      RECT 12.400 2.230 12.800 2.390 ;
      RECT 12.350 2.230 12.610 2.390 ;
      RECT 11.050 1.390 11.210 1.970 ;
      RECT 11.050 1.810 11.360 1.970 ;
      RECT 11.200 1.810 11.480 1.970 ;
      RECT 11.320 1.810 11.750 1.970 ;
      RECT 11.590 1.810 11.840 1.970 ;
      RECT 11.680 1.810 12.020 1.970 ;
      RECT 11.810 1.810 12.070 1.970 ;
      RECT 10.985 1.745 11.275 2.035 ;
      RECT 10.985 3.425 11.275 3.715 ;
      RECT 11.135 2.585 11.425 2.875 ;
      RECT 11.200 2.650 11.480 2.810 ;
      RECT 11.320 2.650 11.750 2.810 ;
      RECT 11.590 2.650 11.840 2.810 ;
      RECT 11.680 2.650 12.020 2.810 ;
      RECT 11.860 2.650 12.290 2.810 ;
      RECT 12.130 2.650 12.320 2.810 ;
      RECT 12.160 2.650 12.560 2.810 ;
      RECT 12.400 2.650 12.800 2.810 ;
      RECT 12.640 2.650 12.830 2.810 ;
      RECT 12.670 2.650 13.100 2.810 ;
      RECT 12.940 2.650 13.280 2.810 ;
      RECT 13.120 2.650 13.370 2.810 ;
      RECT 13.210 2.230 13.370 2.810 ;
      RECT 13.210 2.230 13.640 2.390 ;
      RECT 13.480 2.230 13.760 2.390 ;
      RECT 13.600 2.230 13.910 2.390 ;
      RECT 13.750 2.230 14.180 2.390 ;
      RECT 14.020 2.230 14.240 2.390 ;
      RECT 14.080 2.230 14.450 2.390 ;
      RECT 14.290 2.230 14.720 2.390 ;
      RECT 14.560 2.230 14.990 2.390 ;
      RECT 14.830 2.230 15.200 2.390 ;
      RECT 15.040 2.230 15.260 2.390 ;
      RECT 15.100 2.230 15.530 2.390 ;
      RECT 15.370 2.230 15.680 2.390 ;
      RECT 15.520 2.230 15.800 2.390 ;
      RECT 15.640 2.230 16.070 2.390 ;
      RECT 15.910 2.230 16.160 2.390 ;
      RECT 16.000 2.230 16.340 2.390 ;
      RECT 16.180 2.230 16.610 2.390 ;
      RECT 16.450 2.230 16.640 2.390 ;
      RECT 16.480 2.230 16.880 2.390 ;
      RECT 16.720 2.230 17.120 2.390 ;
      RECT 16.960 2.230 17.150 2.390 ;
      RECT 16.990 2.230 17.420 2.390 ;
      RECT 17.210 2.230 17.470 2.390 ;
      RECT 10.985 0.905 11.275 1.195 ;
      RECT 7.295 1.745 7.585 2.035 ;
      RECT 7.360 1.810 7.700 1.970 ;
      RECT 7.490 1.810 7.750 1.970 ;
      RECT 0.185 2.165 0.475 2.455 ;
      RECT 0.250 2.230 0.680 2.390 ;
      RECT 0.470 2.230 0.730 2.390 ;
      RECT 3.520 1.390 3.680 1.970 ;
      RECT 3.520 1.810 3.920 1.970 ;
      RECT 3.760 1.810 3.920 2.390 ;
      RECT 3.760 2.230 4.160 2.390 ;
      RECT 4.000 2.230 4.190 2.390 ;
      RECT 4.030 2.230 4.460 2.390 ;
      RECT 4.300 2.230 4.640 2.390 ;
      RECT 4.480 2.230 4.730 2.390 ;
      RECT 4.570 2.230 5.000 2.390 ;
      RECT 4.790 2.230 5.050 2.390 ;
      RECT 3.220 0.970 3.650 1.130 ;
      RECT 3.040 0.970 3.380 1.130 ;
      RECT 2.950 0.970 3.200 1.130 ;
      RECT 2.885 0.905 3.175 1.195 ;
      RECT 1.265 3.425 1.555 3.715 ;
      RECT 4.505 2.165 4.795 2.455 ;
      RECT 6.335 2.165 6.625 2.455 ;
      RECT 6.400 2.230 6.620 2.390 ;
      RECT 6.410 2.230 6.670 2.390 ;
      RECT 19.960 1.390 20.390 1.550 ;
      RECT 19.840 1.390 20.120 1.550 ;
      RECT 19.690 1.390 20.000 1.550 ;
      RECT 19.625 1.325 19.915 1.615 ;
      RECT 18.005 3.425 18.295 3.715 ;
      RECT 4.505 1.325 4.795 1.615 ;
      RECT 4.480 1.390 4.730 1.550 ;
      RECT 4.480 1.390 4.640 1.970 ;
      RECT 4.300 1.810 4.640 1.970 ;
      RECT 4.250 1.810 4.510 1.970 ;
      RECT 4.480 1.810 4.730 1.970 ;
      RECT 4.570 1.810 5.000 1.970 ;
      RECT 4.840 1.810 5.120 1.970 ;
      RECT 4.960 1.810 5.270 1.970 ;
      RECT 5.110 1.810 5.540 1.970 ;
      RECT 5.380 1.810 5.600 1.970 ;
      RECT 5.440 1.810 5.810 1.970 ;
      RECT 5.650 1.810 6.080 1.970 ;
      RECT 5.870 1.810 6.130 1.970 ;
      RECT 10.240 1.390 10.670 1.550 ;
      RECT 9.970 1.390 10.400 1.550 ;
      RECT 9.905 1.325 10.195 1.615 ;
      RECT 8.285 3.425 8.575 3.715 ;
      RECT 7.295 2.585 7.585 2.875 ;
      RECT 7.270 2.650 7.520 2.810 ;
      RECT 7.000 2.650 7.430 2.810 ;
      RECT 6.880 2.650 7.160 2.810 ;
      RECT 6.730 2.650 7.040 2.810 ;
      RECT 6.460 2.650 6.890 2.810 ;
      RECT 6.400 2.650 6.620 2.810 ;
      RECT 6.190 2.650 6.560 2.810 ;
      RECT 5.920 2.650 6.350 2.810 ;
      RECT 5.650 2.650 6.080 2.810 ;
      RECT 5.440 2.650 5.810 2.810 ;
      RECT 5.380 2.650 5.600 2.810 ;
      RECT 5.380 2.230 5.540 2.810 ;
      RECT 5.330 2.230 5.590 2.390 ;
      RECT 5.585 1.325 5.875 1.615 ;
      RECT 6.665 1.325 6.955 1.615 ;
      RECT 4.030 3.070 4.190 3.650 ;
      RECT 4.030 3.070 4.460 3.230 ;
      RECT 4.300 3.070 4.640 3.230 ;
      RECT 4.480 3.070 4.730 3.230 ;
      RECT 4.570 3.070 5.000 3.230 ;
      RECT 4.840 3.070 5.120 3.230 ;
      RECT 4.960 3.070 5.270 3.230 ;
      RECT 5.110 3.070 5.270 3.650 ;
      RECT 0.250 3.070 0.410 3.650 ;
      RECT 0.250 3.070 0.680 3.230 ;
      RECT 0.520 3.070 0.800 3.230 ;
      RECT 0.640 3.070 0.950 3.230 ;
      RECT 0.790 3.070 1.220 3.230 ;
      RECT 1.060 3.070 1.280 3.230 ;
      RECT 1.120 3.070 1.490 3.230 ;
      RECT 1.330 3.070 1.760 3.230 ;
      RECT 1.600 3.070 2.030 3.230 ;
      RECT 1.870 3.070 2.030 3.650 ;
      RECT 16.990 3.070 17.150 3.650 ;
      RECT 16.990 3.070 17.420 3.230 ;
      RECT 17.260 3.070 17.600 3.230 ;
      RECT 17.440 3.070 17.690 3.230 ;
      RECT 17.530 3.070 17.960 3.230 ;
      RECT 17.800 3.070 18.080 3.230 ;
      RECT 17.920 3.070 18.230 3.230 ;
      RECT 18.070 3.070 18.500 3.230 ;
      RECT 18.340 3.070 18.560 3.230 ;
      RECT 18.400 3.070 18.770 3.230 ;
      RECT 18.610 3.070 19.040 3.230 ;
      RECT 18.880 3.070 19.310 3.230 ;
      RECT 19.150 3.070 19.310 3.650 ;
      RECT 7.360 3.070 7.520 3.650 ;
      RECT 7.360 3.070 7.700 3.230 ;
      RECT 7.540 3.070 7.970 3.230 ;
      RECT 7.810 3.070 8.000 3.230 ;
      RECT 7.840 3.070 8.240 3.230 ;
      RECT 8.080 3.070 8.480 3.230 ;
      RECT 8.320 3.070 8.510 3.230 ;
      RECT 8.350 3.070 8.780 3.230 ;
      RECT 8.620 3.070 8.960 3.230 ;
      RECT 8.800 3.070 8.960 3.650 ;
      RECT 0.725 1.325 1.015 1.615 ;
      RECT 2.345 3.425 2.635 3.715 ;
      RECT 0.725 1.745 1.015 2.035 ;
      RECT 0.725 1.615 1.015 1.745 ;
      RECT 0.790 1.810 1.220 1.970 ;
      RECT 1.060 1.810 1.280 1.970 ;
      RECT 1.120 1.810 1.490 1.970 ;
      RECT 1.330 1.810 1.760 1.970 ;
      RECT 1.550 1.810 1.810 1.970 ;
      RECT 17.530 1.390 17.690 1.970 ;
      RECT 17.530 1.810 17.960 1.970 ;
      RECT 17.800 1.810 18.080 1.970 ;
      RECT 17.920 1.810 18.230 1.970 ;
      RECT 18.070 1.810 18.500 1.970 ;
      RECT 18.290 1.810 18.550 1.970 ;
      RECT 18.340 1.810 18.560 1.970 ;
      RECT 18.400 1.810 18.770 1.970 ;
      RECT 18.545 1.745 18.835 2.035 ;
      RECT 18.545 3.425 18.835 3.715 ;
      RECT 7.775 1.325 8.065 1.615 ;
      RECT 7.775 2.165 8.065 2.455 ;
      RECT 7.840 2.230 8.240 2.390 ;
      RECT 8.080 2.230 8.480 2.390 ;
      RECT 8.320 2.230 8.510 2.390 ;
      RECT 8.350 2.230 8.780 2.390 ;
      RECT 8.570 2.230 8.830 2.390 ;
      RECT 8.620 2.230 8.780 2.810 ;
      RECT 8.620 2.650 8.960 2.810 ;
      RECT 8.735 2.585 9.025 2.875 ;
      RECT 9.365 3.425 9.655 3.715 ;
      RECT 1.265 1.325 1.555 1.615 ;
      RECT 1.265 2.165 1.555 2.455 ;
      RECT 1.120 2.230 1.490 2.390 ;
      RECT 1.060 2.230 1.280 2.390 ;
      RECT 1.010 2.230 1.270 2.390 ;
      RECT 1.330 2.230 1.760 2.390 ;
      RECT 1.600 2.230 1.760 2.810 ;
      RECT 1.555 2.230 1.600 2.455 ;
      RECT 1.600 2.650 2.030 2.810 ;
      RECT 1.870 2.650 2.240 2.810 ;
      RECT 2.080 2.650 2.300 2.810 ;
      RECT 2.140 2.650 2.570 2.810 ;
      RECT 2.410 2.650 2.720 2.810 ;
      RECT 2.495 2.585 2.785 2.875 ;
      RECT 2.495 1.745 2.785 2.035 ;
      RECT 2.560 1.810 2.840 1.970 ;
      RECT 2.630 1.810 2.890 1.970 ;
      RECT 2.560 2.650 2.840 2.810 ;
      RECT 2.680 2.650 2.840 3.230 ;
      RECT 2.680 3.070 3.110 3.230 ;
      RECT 2.950 3.070 3.110 3.650 ;
      RECT 18.005 1.325 18.295 1.615 ;
      RECT 18.005 2.165 18.295 2.455 ;
      RECT 17.920 2.230 18.230 2.390 ;
      RECT 17.800 2.230 18.080 2.390 ;
      RECT 17.750 2.230 18.010 2.390 ;
      RECT 18.070 0.970 18.500 1.130 ;
      RECT 18.340 0.970 18.560 1.130 ;
      RECT 18.400 0.970 18.770 1.130 ;
      RECT 18.545 0.905 18.835 1.195 ;
      RECT 19.085 1.745 19.375 2.035 ;
      RECT 19.150 1.810 19.520 1.970 ;
      RECT 19.360 1.810 19.580 1.970 ;
      RECT 19.370 1.810 19.630 1.970 ;
      RECT 19.085 2.585 19.375 2.875 ;
      RECT 19.150 2.650 19.520 2.810 ;
      RECT 19.360 2.650 19.580 2.810 ;
      RECT 19.420 2.650 19.850 2.810 ;
      RECT 19.690 2.650 19.850 3.230 ;
      RECT 19.690 3.070 19.850 3.650 ;
      RECT 8.320 1.390 8.480 1.970 ;
      RECT 8.080 1.810 8.480 1.970 ;
      RECT 8.030 1.810 8.290 1.970 ;
      RECT 8.320 1.810 8.510 1.970 ;
      RECT 8.350 1.810 8.780 1.970 ;
      RECT 8.620 1.810 8.960 1.970 ;
      RECT 8.800 1.810 9.050 1.970 ;
      RECT 8.890 1.810 9.320 1.970 ;
      RECT 9.160 1.810 9.440 1.970 ;
      RECT 9.280 1.810 9.590 1.970 ;
      RECT 9.430 1.810 9.860 1.970 ;
      RECT 9.650 1.810 9.910 1.970 ;
      RECT 9.700 1.810 9.920 1.970 ;
      RECT 9.760 1.810 9.920 2.390 ;
      RECT 9.760 2.230 10.130 2.390 ;
      RECT 9.905 2.165 10.195 2.455 ;
      RECT 9.905 3.425 10.195 3.715 ;
      RECT 13.685 0.905 13.975 1.195 ;
      RECT 13.685 3.425 13.975 3.715 ;
      RECT 13.685 2.585 13.975 2.875 ;
      RECT 13.750 2.650 14.180 2.810 ;
      RECT 14.020 2.650 14.240 2.810 ;
      RECT 14.080 2.650 14.450 2.810 ;
      RECT 14.290 2.650 14.720 2.810 ;
      RECT 14.560 2.650 14.990 2.810 ;
      RECT 14.830 2.650 15.200 2.810 ;
      RECT 15.040 2.650 15.260 2.810 ;
      RECT 15.050 2.650 15.310 2.810 ;
      RECT 15.370 0.970 15.530 1.550 ;
      RECT 15.370 1.390 15.680 1.550 ;
      RECT 15.370 1.290 15.580 1.390 ;
      RECT 15.520 1.390 15.680 1.970 ;
      RECT 15.520 1.810 15.800 1.970 ;
      RECT 15.640 1.810 16.070 1.970 ;
      RECT 15.910 1.810 16.160 1.970 ;
      RECT 16.000 1.810 16.340 1.970 ;
      RECT 16.130 1.810 16.390 1.970 ;
      RECT 15.370 1.810 15.680 1.970 ;
      RECT 15.305 1.745 15.595 2.035 ;
      RECT 15.305 3.425 15.595 3.715 ;
      RECT 15.845 0.905 16.135 1.195 ;
      RECT 15.845 3.425 16.135 3.715 ;
      RECT 14.765 1.745 15.055 2.035 ;
      RECT 14.560 1.810 14.990 1.970 ;
      RECT 14.510 1.810 14.770 1.970 ;
      RECT 12.065 0.905 12.355 1.195 ;
      RECT 11.615 2.165 11.905 2.455 ;
      RECT 11.590 2.230 11.840 2.390 ;
      RECT 11.320 2.230 11.750 2.390 ;
      RECT 11.270 2.230 11.530 2.390 ;
      RECT 12.065 3.425 12.355 3.715 ;
      RECT 2.090 2.230 2.350 2.390 ;
      RECT 2.140 2.230 2.570 2.390 ;
      RECT 2.410 2.230 2.720 2.390 ;
      RECT 2.560 2.230 2.840 2.390 ;
      RECT 2.680 2.230 3.110 2.390 ;
      RECT 2.950 2.230 3.200 2.390 ;
      RECT 3.040 2.230 3.380 2.390 ;
      RECT 3.170 2.230 3.430 2.390 ;
      RECT 3.220 2.230 3.380 2.810 ;
      RECT 3.220 2.650 3.650 2.810 ;
      RECT 3.490 2.650 3.680 2.810 ;
      RECT 3.520 2.650 3.920 2.810 ;
      RECT 3.760 2.650 4.160 2.810 ;
      RECT 4.000 2.650 4.190 2.810 ;
      RECT 3.965 2.585 4.255 2.875 ;
      RECT 10.445 1.745 10.735 2.035 ;
      RECT 10.240 1.810 10.670 1.970 ;
      RECT 10.190 1.810 10.450 1.970 ;
      RECT 10.445 2.585 10.735 2.875 ;
      RECT 10.240 2.650 10.670 2.810 ;
      RECT 9.970 2.650 10.400 2.810 ;
      RECT 9.760 2.650 10.130 2.810 ;
      RECT 9.700 2.650 9.920 2.810 ;
      RECT 9.430 2.650 9.860 2.810 ;
      RECT 9.280 2.650 9.590 2.810 ;
      RECT 9.280 2.230 9.440 2.810 ;
      RECT 9.160 2.230 9.440 2.390 ;
      RECT 9.110 2.230 9.370 2.390 ;
      RECT 10.510 2.650 10.880 2.810 ;
      RECT 10.720 2.650 10.940 2.810 ;
      RECT 10.780 2.650 10.940 3.230 ;
      RECT 10.735 2.650 10.780 2.875 ;
      RECT 10.780 3.070 11.210 3.230 ;
      RECT 11.050 3.070 11.360 3.230 ;
      RECT 11.200 3.070 11.480 3.230 ;
      RECT 11.320 3.070 11.750 3.230 ;
      RECT 11.590 3.070 11.840 3.230 ;
      RECT 11.680 3.070 12.020 3.230 ;
      RECT 11.860 3.070 12.290 3.230 ;
      RECT 12.130 3.070 12.320 3.230 ;
      RECT 12.160 3.070 12.560 3.230 ;
      RECT 12.400 3.070 12.800 3.230 ;
      RECT 12.640 3.070 12.830 3.230 ;
      RECT 12.670 3.070 13.100 3.230 ;
      RECT 12.940 3.070 13.280 3.230 ;
      RECT 13.120 3.070 13.370 3.230 ;
      RECT 13.210 3.070 13.640 3.230 ;
      RECT 13.480 3.070 13.760 3.230 ;
      RECT 13.600 3.070 13.910 3.230 ;
      RECT 13.750 3.070 14.180 3.230 ;
      RECT 14.020 3.070 14.240 3.230 ;
      RECT 14.080 3.070 14.450 3.230 ;
      RECT 14.290 3.070 14.720 3.230 ;
      RECT 14.560 3.070 14.990 3.230 ;
      RECT 14.830 3.070 15.200 3.230 ;
      RECT 15.040 3.070 15.260 3.230 ;
      RECT 15.100 3.070 15.530 3.230 ;
      RECT 15.370 3.070 15.680 3.230 ;
      RECT 15.520 3.070 15.800 3.230 ;
      RECT 15.640 3.070 16.070 3.230 ;
      RECT 15.910 3.070 16.160 3.230 ;
      RECT 16.000 3.070 16.340 3.230 ;
      RECT 16.180 3.070 16.610 3.230 ;
      RECT 16.450 3.070 16.640 3.230 ;
      RECT 16.480 2.650 16.640 3.230 ;
      RECT 16.480 2.650 16.880 2.810 ;
      RECT 16.720 2.650 17.120 2.810 ;
      RECT 16.960 2.650 17.150 2.810 ;
      RECT 16.990 2.650 17.420 2.810 ;
      RECT 17.260 2.650 17.600 2.810 ;
      RECT 17.440 2.650 17.690 2.810 ;
      RECT 17.530 2.650 17.960 2.810 ;
      RECT 17.800 2.650 18.080 2.810 ;
      RECT 17.920 2.650 18.230 2.810 ;
      RECT 18.070 2.650 18.500 2.810 ;
      RECT 18.340 2.650 18.560 2.810 ;
      RECT 18.400 2.650 18.770 2.810 ;
      RECT 18.610 2.230 18.770 2.810 ;
      RECT 18.610 2.230 19.040 2.390 ;
      RECT 18.830 2.230 19.090 2.390 ;
      RECT 18.880 2.230 19.310 2.390 ;
      RECT 19.150 2.230 19.520 2.390 ;
      RECT 19.360 2.230 19.580 2.390 ;
      RECT 19.420 2.230 19.850 2.390 ;
      RECT 19.690 2.230 20.000 2.390 ;
      RECT 19.840 2.230 20.120 2.390 ;
      RECT 19.910 2.230 20.170 2.390 ;
      RECT 12.890 1.810 13.150 1.970 ;
      RECT 12.940 1.810 13.280 1.970 ;
      RECT 13.120 1.810 13.370 1.970 ;
      RECT 13.210 1.810 13.640 1.970 ;
      RECT 13.430 1.810 13.690 1.970 ;
      RECT 13.055 1.745 13.345 2.035 ;
      RECT 5.045 1.325 5.335 1.615 ;
      RECT 5.855 3.005 6.145 3.295 ;
      RECT 5.855 3.295 5.860 3.450 ;
      RECT 5.650 3.070 6.080 3.230 ;
      RECT 5.650 3.070 5.810 3.650 ;
      RECT 5.810 3.070 5.855 3.295 ;
      RECT 5.810 3.295 5.855 3.450 ;
      RECT 5.810 3.295 5.855 3.450 ;
      RECT 0.790 4.330 0.950 4.910 ;
      RECT 0.790 3.910 0.950 4.490 ;
      RECT 0.790 3.490 0.950 4.070 ;
      RECT 3.490 4.330 3.650 4.910 ;
      RECT 3.490 3.910 3.650 4.490 ;
      RECT 3.490 3.490 3.650 4.070 ;
      RECT 4.570 4.330 4.730 4.910 ;
      RECT 4.570 3.910 4.730 4.490 ;
      RECT 4.570 3.490 4.730 4.070 ;
      RECT 6.730 4.330 6.890 4.910 ;
      RECT 6.730 3.910 6.890 4.490 ;
      RECT 6.730 3.490 6.890 4.070 ;
      RECT 7.810 4.330 7.970 4.910 ;
      RECT 7.810 3.910 7.970 4.490 ;
      RECT 7.810 3.490 7.970 4.070 ;
      RECT 10.510 4.330 10.670 4.910 ;
      RECT 10.510 3.910 10.670 4.490 ;
      RECT 10.510 3.490 10.670 4.070 ;
      RECT 11.590 4.330 11.750 4.910 ;
      RECT 11.590 3.910 11.750 4.490 ;
      RECT 11.590 3.490 11.750 4.070 ;
      RECT 13.210 4.330 13.370 4.910 ;
      RECT 13.210 3.910 13.370 4.490 ;
      RECT 13.210 3.490 13.370 4.070 ;
      RECT 14.830 4.330 14.990 4.910 ;
      RECT 14.830 3.910 14.990 4.490 ;
      RECT 14.830 3.490 14.990 4.070 ;
      RECT 16.450 4.330 16.610 4.910 ;
      RECT 16.450 3.910 16.610 4.490 ;
      RECT 16.450 3.490 16.610 4.070 ;
      RECT 17.530 4.330 17.690 4.910 ;
      RECT 17.530 3.910 17.690 4.490 ;
      RECT 17.530 3.490 17.690 4.070 ;
      RECT 20.230 4.330 20.390 4.910 ;
      RECT 20.230 3.910 20.390 4.490 ;
      RECT 20.230 3.490 20.390 4.070 ;
      RECT 0.250 0.130 0.410 0.710 ;
      RECT 0.250 0.550 0.410 1.130 ;
      RECT 2.410 0.130 2.570 0.710 ;
      RECT 2.410 0.550 2.570 1.130 ;
      RECT 4.000 0.130 4.160 0.710 ;
      RECT 4.000 0.550 4.160 1.130 ;
      RECT 6.190 0.130 6.350 0.710 ;
      RECT 6.190 0.550 6.350 1.130 ;
      RECT 7.270 0.130 7.430 0.710 ;
      RECT 7.270 0.550 7.430 1.130 ;
      RECT 9.430 0.130 9.590 0.710 ;
      RECT 9.430 0.550 9.590 1.130 ;
      RECT 11.590 0.130 11.750 0.710 ;
      RECT 11.590 0.550 11.750 1.130 ;
      RECT 13.120 0.130 13.280 0.710 ;
      RECT 13.120 0.550 13.280 1.130 ;
      RECT 14.830 0.130 14.990 0.710 ;
      RECT 14.830 0.550 14.990 1.130 ;
      RECT 16.450 0.130 16.610 0.710 ;
      RECT 16.450 0.550 16.610 1.130 ;
      RECT 16.480 0.970 16.880 1.130 ;
      RECT 16.880 0.990 16.940 1.130 ;
      RECT 16.720 0.970 17.120 1.130 ;
      RECT 19.150 0.130 19.310 0.710 ;
      RECT 19.150 0.550 19.310 1.130 ;
    LAYER Via1 ;
      RECT 14.275 0.955 14.465 1.145 ;
      RECT 14.275 3.475 14.465 3.665 ;
      RECT 12.625 2.215 12.815 2.405 ;
      RECT 11.035 1.795 11.225 1.985 ;
      RECT 11.035 3.475 11.225 3.665 ;
      RECT 11.185 2.635 11.375 2.825 ;
      RECT 11.035 0.955 11.225 1.145 ;
      RECT 7.345 1.795 7.535 1.985 ;
      RECT 0.235 2.215 0.425 2.405 ;
      RECT 2.935 0.955 3.125 1.145 ;
      RECT 1.315 3.475 1.505 3.665 ;
      RECT 4.555 2.215 4.745 2.405 ;
      RECT 6.385 2.215 6.575 2.405 ;
      RECT 19.675 1.375 19.865 1.565 ;
      RECT 18.055 3.475 18.245 3.665 ;
      RECT 4.555 1.375 4.745 1.565 ;
      RECT 9.955 1.375 10.145 1.565 ;
      RECT 8.335 3.475 8.525 3.665 ;
      RECT 7.345 2.635 7.535 2.825 ;
      RECT 5.635 1.375 5.825 1.565 ;
      RECT 6.715 1.375 6.905 1.565 ;
      RECT 0.775 1.375 0.965 1.565 ;
      RECT 2.395 3.475 2.585 3.665 ;
      RECT 0.775 1.795 0.965 1.985 ;
      RECT 18.595 1.795 18.785 1.985 ;
      RECT 18.595 3.475 18.785 3.665 ;
      RECT 7.825 1.375 8.015 1.565 ;
      RECT 7.825 2.215 8.015 2.405 ;
      RECT 8.785 2.635 8.975 2.825 ;
      RECT 9.415 3.475 9.605 3.665 ;
      RECT 1.315 1.375 1.505 1.565 ;
      RECT 1.315 2.215 1.505 2.405 ;
      RECT 2.545 2.635 2.735 2.825 ;
      RECT 2.545 1.795 2.735 1.985 ;
      RECT 18.055 1.375 18.245 1.565 ;
      RECT 18.055 2.215 18.245 2.405 ;
      RECT 18.595 0.955 18.785 1.145 ;
      RECT 19.135 1.795 19.325 1.985 ;
      RECT 19.135 2.635 19.325 2.825 ;
      RECT 9.955 2.215 10.145 2.405 ;
      RECT 9.955 3.475 10.145 3.665 ;
      RECT 13.735 0.955 13.925 1.145 ;
      RECT 13.735 3.475 13.925 3.665 ;
      RECT 13.735 2.635 13.925 2.825 ;
      RECT 15.355 1.795 15.545 1.985 ;
      RECT 15.355 3.475 15.545 3.665 ;
      RECT 15.895 0.955 16.085 1.145 ;
      RECT 15.895 3.475 16.085 3.665 ;
      RECT 14.815 1.795 15.005 1.985 ;
      RECT 12.115 0.955 12.305 1.145 ;
      RECT 11.665 2.215 11.855 2.405 ;
      RECT 12.115 3.475 12.305 3.665 ;
      RECT 4.015 2.635 4.205 2.825 ;
      RECT 10.495 1.795 10.685 1.985 ;
      RECT 10.495 2.635 10.685 2.825 ;
      RECT 13.105 1.795 13.295 1.985 ;
      RECT 5.095 1.375 5.285 1.565 ;
      RECT 5.905 3.055 6.095 3.245 ;
    LAYER Metal2 ;
      RECT 14.270 0.905 14.470 1.195 ;
      RECT 14.270 0.950 14.470 1.570 ;
      RECT 14.270 1.370 14.470 1.990 ;
      RECT 14.270 1.790 14.470 2.410 ;
      RECT 14.270 2.210 14.470 2.830 ;
      RECT 14.270 2.630 14.470 3.250 ;
      RECT 14.270 3.050 14.470 3.670 ;
      RECT 14.270 3.425 14.470 3.715 ;
      RECT 14.270 0.530 14.470 1.150 ;
      RECT 14.270 0.110 14.470 0.730 ;
      RECT 14.060 0.110 14.470 0.310 ;
      RECT 14.000 0.110 14.260 0.310 ;
      RECT 13.730 0.110 14.200 0.310 ;
      RECT 13.580 0.110 13.930 0.310 ;
      RECT 13.460 0.110 13.780 0.310 ;
      RECT 13.190 0.110 13.660 0.310 ;
      RECT 13.100 0.110 13.390 0.310 ;
      RECT 12.920 0.110 13.300 0.310 ;
      RECT 12.650 0.110 13.120 0.310 ;
      RECT 12.620 0.110 12.850 0.310 ;
      RECT 12.620 0.110 12.820 0.730 ;
      RECT 12.620 0.530 12.820 1.150 ;
      RECT 12.620 0.950 12.820 1.570 ;
      RECT 12.620 1.370 12.820 1.990 ;
      RECT 12.620 1.790 12.820 2.410 ;
      RECT 12.620 2.165 12.820 2.455 ;
      RECT 11.030 1.745 11.230 2.035 ;
      RECT 11.030 1.790 11.230 2.410 ;
      RECT 11.030 2.210 11.230 2.830 ;
      RECT 11.030 2.630 11.230 3.250 ;
      RECT 11.030 3.050 11.230 3.670 ;
      RECT 11.030 3.425 11.230 3.715 ;
      RECT 11.030 2.630 11.380 2.830 ;
      RECT 11.180 2.585 11.380 2.875 ;
      RECT 11.030 0.905 11.230 1.195 ;
      RECT 10.760 0.950 11.230 1.150 ;
      RECT 10.700 0.950 10.960 1.150 ;
      RECT 10.490 0.950 10.900 1.150 ;
      RECT 10.490 0.530 10.690 1.150 ;
      RECT 10.220 0.530 10.690 0.730 ;
      RECT 9.950 0.530 10.420 0.730 ;
      RECT 9.740 0.530 10.150 0.730 ;
      RECT 9.680 0.530 9.940 0.730 ;
      RECT 9.410 0.530 9.880 0.730 ;
      RECT 9.260 0.530 9.610 0.730 ;
      RECT 9.140 0.530 9.460 0.730 ;
      RECT 8.870 0.530 9.340 0.730 ;
      RECT 8.780 0.530 9.070 0.730 ;
      RECT 8.600 0.530 8.980 0.730 ;
      RECT 8.330 0.530 8.800 0.730 ;
      RECT 8.300 0.530 8.530 0.730 ;
      RECT 8.060 0.530 8.500 0.730 ;
      RECT 7.820 0.530 8.260 0.730 ;
      RECT 7.790 0.530 8.020 0.730 ;
      RECT 7.520 0.530 7.990 0.730 ;
      RECT 7.340 0.530 7.720 0.730 ;
      RECT 7.340 0.530 7.540 1.150 ;
      RECT 7.340 0.950 7.540 1.570 ;
      RECT 7.340 1.370 7.540 1.990 ;
      RECT 7.340 1.745 7.540 2.035 ;
      RECT 7.250 0.530 7.540 0.730 ;
      RECT 6.980 0.530 7.450 0.730 ;
      RECT 6.860 0.530 7.180 0.730 ;
      RECT 6.710 0.530 7.060 0.730 ;
      RECT 6.440 0.530 6.910 0.730 ;
      RECT 6.380 0.530 6.640 0.730 ;
      RECT 6.170 0.530 6.580 0.730 ;
      RECT 5.900 0.530 6.370 0.730 ;
      RECT 5.630 0.530 6.100 0.730 ;
      RECT 5.420 0.530 5.830 0.730 ;
      RECT 5.360 0.530 5.620 0.730 ;
      RECT 5.090 0.530 5.560 0.730 ;
      RECT 4.940 0.530 5.290 0.730 ;
      RECT 4.820 0.530 5.140 0.730 ;
      RECT 4.550 0.530 5.020 0.730 ;
      RECT 4.460 0.530 4.750 0.730 ;
      RECT 4.280 0.530 4.660 0.730 ;
      RECT 4.010 0.530 4.480 0.730 ;
      RECT 3.980 0.530 4.210 0.730 ;
      RECT 3.740 0.530 4.180 0.730 ;
      RECT 3.500 0.530 3.940 0.730 ;
      RECT 3.470 0.530 3.700 0.730 ;
      RECT 3.470 0.110 3.670 0.730 ;
      RECT 3.200 0.110 3.670 0.310 ;
      RECT 3.020 0.110 3.400 0.310 ;
      RECT 2.930 0.110 3.220 0.310 ;
      RECT 2.660 0.110 3.130 0.310 ;
      RECT 2.540 0.110 2.860 0.310 ;
      RECT 2.390 0.110 2.740 0.310 ;
      RECT 2.120 0.110 2.590 0.310 ;
      RECT 2.060 0.110 2.320 0.310 ;
      RECT 1.850 0.110 2.260 0.310 ;
      RECT 1.580 0.110 2.050 0.310 ;
      RECT 1.310 0.110 1.780 0.310 ;
      RECT 1.100 0.110 1.510 0.310 ;
      RECT 1.040 0.110 1.300 0.310 ;
      RECT 0.770 0.110 1.240 0.310 ;
      RECT 0.620 0.110 0.970 0.310 ;
      RECT 0.500 0.110 0.820 0.310 ;
      RECT 0.500 0.110 0.700 0.730 ;
      RECT 0.230 0.530 0.700 0.730 ;
      RECT 0.230 0.530 0.430 1.150 ;
      RECT 0.230 0.950 0.430 1.570 ;
      RECT 0.230 1.370 0.430 1.990 ;
      RECT 0.230 1.790 0.430 2.410 ;
      RECT 0.230 2.165 0.430 2.455 ;
      RECT 2.930 0.905 3.130 1.195 ;
      RECT 2.660 0.950 3.130 1.150 ;
      RECT 2.540 0.950 2.860 1.150 ;
      RECT 2.390 0.950 2.740 1.150 ;
      RECT 2.120 0.950 2.590 1.150 ;
      RECT 2.060 0.950 2.320 1.150 ;
      RECT 1.850 0.950 2.260 1.150 ;
      RECT 1.850 0.950 2.050 1.570 ;
      RECT 1.850 1.370 2.050 1.990 ;
      RECT 1.850 1.790 2.050 2.410 ;
      RECT 1.850 2.210 2.050 2.830 ;
      RECT 1.850 2.630 2.050 3.250 ;
      RECT 1.850 3.050 2.050 3.670 ;
      RECT 1.580 3.470 2.050 3.670 ;
      RECT 1.310 3.470 1.780 3.670 ;
      RECT 1.310 3.425 1.510 3.715 ;
      RECT 4.550 2.165 4.750 2.455 ;
      RECT 4.550 2.210 4.750 2.830 ;
      RECT 4.550 2.630 4.750 3.250 ;
      RECT 4.550 3.050 5.020 3.250 ;
      RECT 4.820 3.050 5.140 3.250 ;
      RECT 4.940 3.050 5.140 3.670 ;
      RECT 4.940 3.470 5.290 3.670 ;
      RECT 5.090 3.470 5.560 3.670 ;
      RECT 5.360 3.470 5.620 3.670 ;
      RECT 5.420 3.470 5.620 4.090 ;
      RECT 5.420 3.890 5.830 4.090 ;
      RECT 5.630 3.890 6.100 4.090 ;
      RECT 5.900 3.890 6.370 4.090 ;
      RECT 6.170 3.890 6.580 4.090 ;
      RECT 6.380 3.470 6.580 4.090 ;
      RECT 6.380 3.050 6.580 3.670 ;
      RECT 6.380 2.630 6.580 3.250 ;
      RECT 6.380 2.210 6.580 2.830 ;
      RECT 6.380 2.165 6.580 2.455 ;
      RECT 19.670 1.325 19.870 1.615 ;
      RECT 19.670 1.370 19.870 1.990 ;
      RECT 19.670 1.790 19.870 2.410 ;
      RECT 19.670 2.210 19.870 2.830 ;
      RECT 19.670 2.630 19.870 3.250 ;
      RECT 19.670 3.050 19.870 3.670 ;
      RECT 19.400 3.470 19.870 3.670 ;
      RECT 19.340 3.470 19.600 3.670 ;
      RECT 19.130 3.470 19.540 3.670 ;
      RECT 19.130 3.470 19.330 4.090 ;
      RECT 19.130 3.890 19.330 4.510 ;
      RECT 18.860 4.310 19.330 4.510 ;
      RECT 18.590 4.310 19.060 4.510 ;
      RECT 18.380 4.310 18.790 4.510 ;
      RECT 18.320 4.310 18.580 4.510 ;
      RECT 18.050 4.310 18.520 4.510 ;
      RECT 18.050 3.890 18.250 4.510 ;
      RECT 18.050 3.470 18.250 4.090 ;
      RECT 18.050 3.425 18.250 3.715 ;
      RECT 17.900 4.310 18.250 4.510 ;
      RECT 17.780 4.310 18.100 4.510 ;
      RECT 17.510 4.310 17.980 4.510 ;
      RECT 17.420 4.310 17.710 4.510 ;
      RECT 17.240 4.310 17.620 4.510 ;
      RECT 16.970 4.310 17.440 4.510 ;
      RECT 16.940 4.310 17.170 4.510 ;
      RECT 16.700 4.310 17.140 4.510 ;
      RECT 16.460 4.310 16.900 4.510 ;
      RECT 16.430 4.310 16.660 4.510 ;
      RECT 16.160 4.310 16.630 4.510 ;
      RECT 15.980 4.310 16.360 4.510 ;
      RECT 15.890 4.310 16.180 4.510 ;
      RECT 15.620 4.310 16.090 4.510 ;
      RECT 15.500 4.310 15.820 4.510 ;
      RECT 15.350 4.310 15.700 4.510 ;
      RECT 15.080 4.310 15.550 4.510 ;
      RECT 15.020 4.310 15.280 4.510 ;
      RECT 14.810 4.310 15.220 4.510 ;
      RECT 14.540 4.310 15.010 4.510 ;
      RECT 14.270 4.310 14.740 4.510 ;
      RECT 14.060 4.310 14.470 4.510 ;
      RECT 14.000 4.310 14.260 4.510 ;
      RECT 13.730 4.310 14.200 4.510 ;
      RECT 13.580 4.310 13.930 4.510 ;
      RECT 13.460 4.310 13.780 4.510 ;
      RECT 13.190 4.310 13.660 4.510 ;
      RECT 13.100 4.310 13.390 4.510 ;
      RECT 12.920 4.310 13.300 4.510 ;
      RECT 12.650 4.310 13.120 4.510 ;
      RECT 12.620 4.310 12.850 4.510 ;
      RECT 12.380 4.310 12.820 4.510 ;
      RECT 12.140 4.310 12.580 4.510 ;
      RECT 12.110 4.310 12.340 4.510 ;
      RECT 11.840 4.310 12.310 4.510 ;
      RECT 11.660 4.310 12.040 4.510 ;
      RECT 11.570 4.310 11.860 4.510 ;
      RECT 11.300 4.310 11.770 4.510 ;
      RECT 11.180 4.310 11.500 4.510 ;
      RECT 11.030 4.310 11.380 4.510 ;
      RECT 11.030 4.310 11.230 4.930 ;
      RECT 10.760 4.730 11.230 4.930 ;
      RECT 10.700 4.730 10.960 4.930 ;
      RECT 10.490 4.730 10.900 4.930 ;
      RECT 10.220 4.730 10.690 4.930 ;
      RECT 9.950 4.730 10.420 4.930 ;
      RECT 9.740 4.730 10.150 4.930 ;
      RECT 9.680 4.730 9.940 4.930 ;
      RECT 9.410 4.730 9.880 4.930 ;
      RECT 9.260 4.730 9.610 4.930 ;
      RECT 9.140 4.730 9.460 4.930 ;
      RECT 8.870 4.730 9.340 4.930 ;
      RECT 8.780 4.730 9.070 4.930 ;
      RECT 8.600 4.730 8.980 4.930 ;
      RECT 8.330 4.730 8.800 4.930 ;
      RECT 8.300 4.730 8.530 4.930 ;
      RECT 8.060 4.730 8.500 4.930 ;
      RECT 7.820 4.730 8.260 4.930 ;
      RECT 7.790 4.730 8.020 4.930 ;
      RECT 7.520 4.730 7.990 4.930 ;
      RECT 7.340 4.730 7.720 4.930 ;
      RECT 7.250 4.730 7.540 4.930 ;
      RECT 6.980 4.730 7.450 4.930 ;
      RECT 6.860 4.730 7.180 4.930 ;
      RECT 6.710 4.730 7.060 4.930 ;
      RECT 6.440 4.730 6.910 4.930 ;
      RECT 6.380 4.730 6.640 4.930 ;
      RECT 6.170 4.730 6.580 4.930 ;
      RECT 5.900 4.730 6.370 4.930 ;
      RECT 5.630 4.730 6.100 4.930 ;
      RECT 5.420 4.730 5.830 4.930 ;
      RECT 5.360 4.730 5.620 4.930 ;
      RECT 5.090 4.730 5.560 4.930 ;
      RECT 4.940 4.730 5.290 4.930 ;
      RECT 4.820 4.730 5.140 4.930 ;
      RECT 4.550 4.730 5.020 4.930 ;
      RECT 4.460 4.730 4.750 4.930 ;
      RECT 4.280 4.730 4.660 4.930 ;
      RECT 4.010 4.730 4.480 4.930 ;
      RECT 3.980 4.730 4.210 4.930 ;
      RECT 3.740 4.730 4.180 4.930 ;
      RECT 3.500 4.730 3.940 4.930 ;
      RECT 3.470 4.730 3.700 4.930 ;
      RECT 3.200 4.730 3.670 4.930 ;
      RECT 3.020 4.730 3.400 4.930 ;
      RECT 3.020 4.310 3.220 4.930 ;
      RECT 3.020 3.890 3.220 4.510 ;
      RECT 3.020 3.470 3.220 4.090 ;
      RECT 3.020 3.050 3.220 3.670 ;
      RECT 3.020 2.630 3.220 3.250 ;
      RECT 3.020 2.210 3.220 2.830 ;
      RECT 3.020 1.790 3.220 2.410 ;
      RECT 3.020 1.790 3.400 1.990 ;
      RECT 3.200 1.790 3.670 1.990 ;
      RECT 3.470 1.370 3.670 1.990 ;
      RECT 3.470 1.370 3.700 1.570 ;
      RECT 3.500 1.370 3.940 1.570 ;
      RECT 3.740 1.370 4.180 1.570 ;
      RECT 3.980 1.370 4.210 1.570 ;
      RECT 4.010 1.370 4.480 1.570 ;
      RECT 4.280 1.370 4.660 1.570 ;
      RECT 4.460 1.370 4.750 1.570 ;
      RECT 4.550 1.325 4.750 1.615 ;
      RECT 9.950 1.325 10.150 1.615 ;
      RECT 9.740 1.370 10.150 1.570 ;
      RECT 9.680 1.370 9.940 1.570 ;
      RECT 9.410 1.370 9.880 1.570 ;
      RECT 9.260 1.370 9.610 1.570 ;
      RECT 9.140 1.370 9.460 1.570 ;
      RECT 8.870 1.370 9.340 1.570 ;
      RECT 8.780 1.370 9.070 1.570 ;
      RECT 8.600 1.370 8.980 1.570 ;
      RECT 8.600 1.370 8.800 1.990 ;
      RECT 8.330 1.790 8.800 1.990 ;
      RECT 8.330 1.790 8.530 2.410 ;
      RECT 8.330 2.210 8.530 2.830 ;
      RECT 8.330 2.630 8.530 3.250 ;
      RECT 8.330 3.050 8.530 3.670 ;
      RECT 8.330 3.425 8.530 3.715 ;
      RECT 8.300 3.470 8.530 3.670 ;
      RECT 8.060 3.470 8.500 3.670 ;
      RECT 7.820 3.470 8.260 3.670 ;
      RECT 7.790 3.470 8.020 3.670 ;
      RECT 7.520 3.470 7.990 3.670 ;
      RECT 7.340 3.470 7.720 3.670 ;
      RECT 7.340 3.050 7.540 3.670 ;
      RECT 7.340 2.630 7.540 3.250 ;
      RECT 7.340 2.585 7.540 2.875 ;
      RECT 5.630 1.325 5.830 1.615 ;
      RECT 5.630 1.370 6.100 1.570 ;
      RECT 5.900 1.370 6.370 1.570 ;
      RECT 6.170 1.370 6.580 1.570 ;
      RECT 6.380 1.370 6.640 1.570 ;
      RECT 6.440 1.370 6.910 1.570 ;
      RECT 6.710 1.325 6.910 1.615 ;
      RECT 0.770 1.325 0.970 1.615 ;
      RECT 0.770 1.370 0.970 1.990 ;
      RECT 0.770 1.790 0.970 2.410 ;
      RECT 0.770 2.210 0.970 2.830 ;
      RECT 0.770 2.630 0.970 3.250 ;
      RECT 0.770 3.050 0.970 3.670 ;
      RECT 0.770 3.470 0.970 4.090 ;
      RECT 0.770 3.890 0.970 4.510 ;
      RECT 0.770 4.310 0.970 4.930 ;
      RECT 0.770 4.730 1.240 4.930 ;
      RECT 1.040 4.730 1.300 4.930 ;
      RECT 1.100 4.730 1.510 4.930 ;
      RECT 1.310 4.730 1.780 4.930 ;
      RECT 1.580 4.730 2.050 4.930 ;
      RECT 1.850 4.730 2.260 4.930 ;
      RECT 2.060 4.730 2.320 4.930 ;
      RECT 2.120 4.310 2.320 4.930 ;
      RECT 2.120 4.310 2.590 4.510 ;
      RECT 2.390 3.890 2.590 4.510 ;
      RECT 2.390 3.470 2.590 4.090 ;
      RECT 2.390 3.425 2.590 3.715 ;
      RECT 0.770 1.745 0.970 2.035 ;
      RECT 18.590 1.745 18.790 2.035 ;
      RECT 18.590 1.790 18.790 2.410 ;
      RECT 18.590 2.210 18.790 2.830 ;
      RECT 18.590 2.630 18.790 3.250 ;
      RECT 18.590 3.050 18.790 3.670 ;
      RECT 18.590 3.425 18.790 3.715 ;
      RECT 7.820 1.325 8.020 1.615 ;
      RECT 7.820 1.370 8.020 1.990 ;
      RECT 7.820 1.790 8.020 2.410 ;
      RECT 7.820 2.165 8.020 2.455 ;
      RECT 8.780 2.585 8.980 2.875 ;
      RECT 8.780 2.630 9.070 2.830 ;
      RECT 8.870 2.630 9.340 2.830 ;
      RECT 9.140 2.630 9.460 2.830 ;
      RECT 9.260 2.630 9.610 2.830 ;
      RECT 9.410 2.630 9.610 3.250 ;
      RECT 9.410 3.050 9.610 3.670 ;
      RECT 9.410 3.425 9.610 3.715 ;
      RECT 1.310 1.325 1.510 1.615 ;
      RECT 1.310 1.370 1.510 1.990 ;
      RECT 1.310 1.790 1.510 2.410 ;
      RECT 1.310 2.165 1.510 2.455 ;
      RECT 2.540 2.585 2.740 2.875 ;
      RECT 2.540 2.210 2.740 2.830 ;
      RECT 2.540 1.790 2.740 2.410 ;
      RECT 2.540 1.745 2.740 2.035 ;
      RECT 18.050 1.325 18.250 1.615 ;
      RECT 18.050 1.370 18.250 1.990 ;
      RECT 18.050 1.790 18.250 2.410 ;
      RECT 18.050 2.165 18.250 2.455 ;
      RECT 18.590 0.905 18.790 1.195 ;
      RECT 18.590 0.950 19.060 1.150 ;
      RECT 18.860 0.950 19.330 1.150 ;
      RECT 19.130 0.950 19.330 1.570 ;
      RECT 19.130 1.370 19.330 1.990 ;
      RECT 19.130 1.745 19.330 2.035 ;
      RECT 19.130 1.790 19.330 2.410 ;
      RECT 19.130 2.210 19.330 2.830 ;
      RECT 19.130 2.585 19.330 2.875 ;
      RECT 9.950 2.165 10.150 2.455 ;
      RECT 9.950 2.210 10.150 2.830 ;
      RECT 9.950 2.630 10.150 3.250 ;
      RECT 9.950 3.050 10.150 3.670 ;
      RECT 9.950 3.425 10.150 3.715 ;
      RECT 13.730 0.905 13.930 1.195 ;
      RECT 13.730 0.950 13.930 1.570 ;
      RECT 13.730 1.370 13.930 1.990 ;
      RECT 13.730 1.790 13.930 2.410 ;
      RECT 13.730 2.210 13.930 2.830 ;
      RECT 13.730 2.630 13.930 3.250 ;
      RECT 13.730 3.050 13.930 3.670 ;
      RECT 13.730 3.425 13.930 3.715 ;
      RECT 13.730 2.585 13.930 2.875 ;
      RECT 15.350 1.745 15.550 2.035 ;
      RECT 15.350 1.790 15.550 2.410 ;
      RECT 15.350 2.210 15.550 2.830 ;
      RECT 15.350 2.630 15.550 3.250 ;
      RECT 15.350 3.050 15.550 3.670 ;
      RECT 15.350 3.425 15.550 3.715 ;
      RECT 15.890 0.905 16.090 1.195 ;
      RECT 15.890 0.950 16.090 1.570 ;
      RECT 15.890 1.370 16.090 1.990 ;
      RECT 15.890 1.790 16.090 2.410 ;
      RECT 15.890 2.210 16.090 2.830 ;
      RECT 15.890 2.630 16.090 3.250 ;
      RECT 15.890 3.050 16.090 3.670 ;
      RECT 15.890 3.425 16.090 3.715 ;
      RECT 15.620 0.950 16.090 1.150 ;
      RECT 15.500 0.950 15.820 1.150 ;
      RECT 15.350 0.950 15.700 1.150 ;
      RECT 15.080 0.950 15.550 1.150 ;
      RECT 15.020 0.950 15.280 1.150 ;
      RECT 14.810 0.950 15.220 1.150 ;
      RECT 14.810 0.950 15.010 1.570 ;
      RECT 14.810 1.370 15.010 1.990 ;
      RECT 14.810 1.745 15.010 2.035 ;
      RECT 12.110 0.905 12.310 1.195 ;
      RECT 11.840 0.950 12.310 1.150 ;
      RECT 11.660 0.950 12.040 1.150 ;
      RECT 11.660 0.950 11.860 1.570 ;
      RECT 11.660 1.370 11.860 1.990 ;
      RECT 11.660 1.790 11.860 2.410 ;
      RECT 11.660 2.165 11.860 2.455 ;
      RECT 11.660 2.210 12.040 2.410 ;
      RECT 11.840 2.210 12.310 2.410 ;
      RECT 12.110 2.210 12.310 2.830 ;
      RECT 12.110 2.630 12.310 3.250 ;
      RECT 12.110 3.050 12.310 3.670 ;
      RECT 12.110 3.425 12.310 3.715 ;
      RECT 4.460 3.890 4.750 4.090 ;
      RECT 4.550 3.890 5.020 4.090 ;
      RECT 4.820 3.890 5.140 4.090 ;
      RECT 4.940 3.890 5.140 4.510 ;
      RECT 4.940 4.310 5.290 4.510 ;
      RECT 5.090 4.310 5.560 4.510 ;
      RECT 5.360 4.310 5.620 4.510 ;
      RECT 5.420 4.310 5.830 4.510 ;
      RECT 5.630 4.310 6.100 4.510 ;
      RECT 5.900 4.310 6.370 4.510 ;
      RECT 6.170 4.310 6.580 4.510 ;
      RECT 6.380 4.310 6.640 4.510 ;
      RECT 6.440 4.310 6.910 4.510 ;
      RECT 6.710 4.310 7.060 4.510 ;
      RECT 6.860 4.310 7.180 4.510 ;
      RECT 6.980 4.310 7.450 4.510 ;
      RECT 7.250 4.310 7.540 4.510 ;
      RECT 7.340 4.310 7.720 4.510 ;
      RECT 7.520 4.310 7.990 4.510 ;
      RECT 7.790 4.310 8.020 4.510 ;
      RECT 7.820 4.310 8.260 4.510 ;
      RECT 8.060 4.310 8.500 4.510 ;
      RECT 8.300 4.310 8.530 4.510 ;
      RECT 8.330 4.310 8.800 4.510 ;
      RECT 8.600 4.310 8.980 4.510 ;
      RECT 8.780 4.310 9.070 4.510 ;
      RECT 8.870 4.310 9.340 4.510 ;
      RECT 9.140 4.310 9.460 4.510 ;
      RECT 9.260 4.310 9.610 4.510 ;
      RECT 9.410 4.310 9.880 4.510 ;
      RECT 9.680 4.310 9.940 4.510 ;
      RECT 9.740 4.310 10.150 4.510 ;
      RECT 9.950 4.310 10.420 4.510 ;
      RECT 10.220 4.310 10.690 4.510 ;
      RECT 10.490 3.890 10.690 4.510 ;
      RECT 10.490 3.470 10.690 4.090 ;
      RECT 10.490 3.050 10.690 3.670 ;
      RECT 10.490 2.630 10.690 3.250 ;
      RECT 10.490 2.210 10.690 2.830 ;
      RECT 10.490 1.790 10.690 2.410 ;
      RECT 10.490 1.745 10.690 2.035 ;
      RECT 10.490 2.585 10.690 2.875 ;
      RECT 5.090 1.325 5.290 1.615 ;
      RECT 5.090 1.370 5.290 1.990 ;
      RECT 5.090 1.790 5.290 2.410 ;
  END
END tmr_tspc_dff_x1

END LIBRARY
