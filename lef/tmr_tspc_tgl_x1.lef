VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tmr_tspc_tgl_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tmr_tspc_tgl_x1 0 0 ;
  SIZE 24.000 BY 5.040 ;
  SYMMETRY X Y ;
  SITE tall12site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.500 2.165 3.700 2.885 ;
        RECT 3.530 2.165 3.730 2.455 ;
        RECT 3.530 2.210 3.730 2.830 ;
        RECT 3.530 2.630 3.730 3.250 ;
        RECT 3.530 3.050 3.730 3.670 ;
        RECT 3.530 3.470 3.730 4.090 ;
        RECT 3.500 2.210 3.730 2.410 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.980 0.690 16.180 1.410 ;
        RECT 15.980 1.325 16.180 1.615 ;
        RECT 15.980 1.370 16.180 1.990 ;
        RECT 15.980 1.790 16.180 2.410 ;
        RECT 15.980 0.950 16.180 1.570 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.560 24.000 5.040 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 24.000 0.480 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.260 0.990 0.520 1.490 ;
      RECT 1.340 0.990 1.600 1.490 ;
      RECT 1.880 0.990 2.140 1.490 ;
      RECT 2.420 0.990 2.680 1.490 ;
      RECT 2.960 0.990 3.220 1.490 ;
      RECT 3.500 0.990 3.760 1.490 ;
      RECT 4.580 0.990 4.840 1.490 ;
      RECT 5.660 0.990 5.920 1.490 ;
      RECT 8.360 0.990 8.620 1.490 ;
      RECT 8.900 0.990 9.160 1.490 ;
      RECT 9.440 0.990 9.700 1.490 ;
      RECT 10.520 0.990 10.780 1.490 ;
      RECT 11.060 0.990 11.320 1.490 ;
      RECT 11.600 0.990 11.860 1.490 ;
      RECT 12.680 0.990 12.940 1.490 ;
      RECT 13.220 0.990 13.480 1.490 ;
      RECT 14.300 0.990 14.560 1.490 ;
      RECT 14.840 0.990 15.100 1.490 ;
      RECT 15.920 0.990 16.180 1.490 ;
      RECT 16.460 0.990 16.720 1.490 ;
      RECT 17.000 0.990 17.260 1.490 ;
      RECT 17.540 0.990 17.800 1.490 ;
      RECT 18.080 0.990 18.340 1.490 ;
      RECT 19.160 0.990 19.420 1.490 ;
      RECT 19.700 0.990 19.960 1.490 ;
      RECT 20.240 0.990 20.500 1.490 ;
      RECT 20.780 0.990 21.040 1.490 ;
      RECT 21.320 0.990 21.580 1.490 ;
      RECT 22.400 0.990 22.660 1.490 ;
      RECT 23.480 0.990 23.740 1.490 ;
      RECT 0.260 3.450 0.520 3.950 ;
      RECT 0.800 3.450 1.060 3.950 ;
      RECT 1.340 3.450 1.600 3.950 ;
      RECT 1.880 3.450 2.140 3.950 ;
      RECT 2.960 3.450 3.220 3.950 ;
      RECT 3.500 3.450 3.760 3.950 ;
      RECT 4.040 3.450 4.300 3.950 ;
      RECT 4.580 3.450 4.840 3.950 ;
      RECT 5.120 3.450 5.380 3.950 ;
      RECT 8.360 3.450 8.620 3.950 ;
      RECT 9.440 3.450 9.700 3.950 ;
      RECT 9.980 3.450 10.240 3.950 ;
      RECT 10.520 3.450 10.780 3.950 ;
      RECT 11.060 3.450 11.320 3.950 ;
      RECT 11.600 3.450 11.860 3.950 ;
      RECT 12.140 3.450 12.400 3.950 ;
      RECT 12.680 3.450 12.940 3.950 ;
      RECT 13.220 3.450 13.480 3.950 ;
      RECT 13.760 3.450 14.020 3.950 ;
      RECT 14.300 3.450 14.560 3.950 ;
      RECT 14.840 3.450 15.100 3.950 ;
      RECT 15.380 3.450 15.640 3.950 ;
      RECT 15.920 3.450 16.180 3.950 ;
      RECT 16.460 3.450 16.720 3.950 ;
      RECT 17.540 3.450 17.800 3.950 ;
      RECT 18.080 3.450 18.340 3.950 ;
      RECT 18.620 3.450 18.880 3.950 ;
      RECT 19.160 3.450 19.420 3.950 ;
      RECT 19.700 3.450 19.960 3.950 ;
      RECT 20.780 3.450 21.040 3.950 ;
      RECT 21.320 3.450 21.580 3.950 ;
      RECT 21.860 3.450 22.120 3.950 ;
      RECT 22.400 3.450 22.660 3.950 ;
      RECT 22.940 3.450 23.200 3.950 ;
      RECT 3.520 1.390 3.680 1.970 ;
      RECT 3.280 1.810 3.680 1.970 ;
      RECT 3.040 1.810 3.440 1.970 ;
      RECT 3.010 1.810 3.200 1.970 ;
      RECT 2.740 1.810 3.170 1.970 ;
      RECT 2.690 1.810 2.950 1.970 ;
      RECT 2.560 1.810 2.900 1.970 ;
      RECT 2.470 1.810 2.720 1.970 ;
      RECT 2.200 1.810 2.630 1.970 ;
      RECT 2.080 1.810 2.360 1.970 ;
      RECT 1.930 1.810 2.240 1.970 ;
      RECT 1.660 1.810 2.090 1.970 ;
      RECT 1.600 1.810 1.820 1.970 ;
      RECT 1.390 1.810 1.760 1.970 ;
      RECT 1.120 1.810 1.550 1.970 ;
      RECT 1.070 1.810 1.330 1.970 ;
      RECT 3.550 1.390 3.980 1.550 ;
      RECT 3.820 1.390 4.160 1.550 ;
      RECT 4.000 1.390 4.250 1.550 ;
      RECT 4.025 1.325 4.315 1.615 ;
      RECT 4.025 3.425 4.315 3.715 ;
      RECT 6.725 1.745 7.015 2.035 ;
      RECT 6.790 1.810 7.040 1.970 ;
      RECT 6.880 1.810 7.220 1.970 ;
      RECT 7.060 1.810 7.490 1.970 ;
      RECT 7.330 1.810 7.520 1.970 ;
      RECT 7.360 1.810 7.760 1.970 ;
      RECT 7.600 1.810 8.000 1.970 ;
      RECT 7.840 1.810 8.030 1.970 ;
      RECT 7.870 1.810 8.300 1.970 ;
      RECT 8.140 1.810 8.480 1.970 ;
      RECT 8.320 1.810 8.570 1.970 ;
      RECT 8.410 1.810 8.840 1.970 ;
      RECT 8.680 1.810 8.960 1.970 ;
      RECT 8.800 1.810 9.110 1.970 ;
      RECT 8.950 1.810 9.380 1.970 ;
      RECT 9.170 1.810 9.430 1.970 ;
      RECT 9.220 1.810 9.440 1.970 ;
      RECT 9.280 1.810 9.650 1.970 ;
      RECT 9.490 1.810 9.920 1.970 ;
      RECT 9.760 1.810 10.190 1.970 ;
      RECT 10.030 1.810 10.400 1.970 ;
      RECT 10.240 1.810 10.460 1.970 ;
      RECT 10.250 1.810 10.510 1.970 ;
      RECT 8.345 1.745 8.635 2.035 ;
      RECT 14.825 1.745 15.115 2.035 ;
      RECT 14.890 1.810 15.200 1.970 ;
      RECT 15.040 1.810 15.320 1.970 ;
      RECT 15.160 1.810 15.590 1.970 ;
      RECT 15.430 1.810 15.680 1.970 ;
      RECT 15.520 1.810 15.860 1.970 ;
      RECT 15.650 1.810 15.910 1.970 ;
      RECT 15.700 1.810 16.130 1.970 ;
      RECT 15.970 1.810 16.160 1.970 ;
      RECT 16.000 1.810 16.400 1.970 ;
      RECT 16.240 1.810 16.640 1.970 ;
      RECT 16.480 1.810 16.670 1.970 ;
      RECT 16.510 1.810 16.940 1.970 ;
      RECT 16.780 1.810 17.120 1.970 ;
      RECT 16.960 1.810 17.210 1.970 ;
      RECT 17.050 1.810 17.480 1.970 ;
      RECT 17.270 1.810 17.530 1.970 ;
      RECT 17.320 1.810 17.600 1.970 ;
      RECT 17.440 1.810 17.750 1.970 ;
      RECT 17.590 1.810 18.020 1.970 ;
      RECT 17.860 1.810 18.080 1.970 ;
      RECT 17.920 1.810 18.290 1.970 ;
      RECT 18.130 1.810 18.560 1.970 ;
      RECT 18.400 1.810 18.830 1.970 ;
      RECT 18.670 1.810 19.040 1.970 ;
      RECT 18.880 1.810 19.100 1.970 ;
      RECT 18.890 1.810 19.150 1.970 ;
      RECT 18.940 1.810 19.370 1.970 ;
      RECT 19.210 1.810 19.520 1.970 ;
      RECT 19.360 1.810 19.640 1.970 ;
      RECT 19.480 1.810 19.910 1.970 ;
      RECT 19.750 1.810 20.000 1.970 ;
      RECT 19.840 1.810 20.180 1.970 ;
      RECT 20.020 1.810 20.450 1.970 ;
      RECT 20.290 1.810 20.480 1.970 ;
      RECT 20.320 1.810 20.720 1.970 ;
      RECT 20.510 1.810 20.770 1.970 ;
      RECT 21.305 0.905 21.595 1.195 ;
      RECT 18.605 2.165 18.895 2.455 ;
      RECT 18.400 2.230 18.830 2.390 ;
      RECT 18.350 2.230 18.610 2.390 ;
      RECT 18.130 2.230 18.560 2.390 ;
      RECT 17.920 2.230 18.290 2.390 ;
      RECT 17.860 2.230 18.080 2.390 ;
      RECT 17.590 2.230 18.020 2.390 ;
      RECT 17.440 2.230 17.750 2.390 ;
      RECT 17.320 2.230 17.600 2.390 ;
      RECT 17.050 2.230 17.480 2.390 ;
      RECT 16.960 2.230 17.210 2.390 ;
      RECT 16.780 2.230 17.120 2.390 ;
      RECT 16.730 2.230 16.990 2.390 ;
      RECT 15.455 2.165 15.745 2.455 ;
      RECT 15.430 2.230 15.680 2.390 ;
      RECT 15.160 2.230 15.590 2.390 ;
      RECT 15.110 2.230 15.370 2.390 ;
      RECT 23.465 3.005 23.755 3.295 ;
      RECT 23.260 3.070 23.690 3.230 ;
      RECT 23.200 3.070 23.420 3.230 ;
      RECT 22.990 3.070 23.360 3.230 ;
      RECT 22.720 3.070 23.150 3.230 ;
      RECT 22.450 3.070 22.880 3.230 ;
      RECT 22.240 3.070 22.610 3.230 ;
      RECT 22.180 3.070 22.400 3.230 ;
      RECT 21.910 3.070 22.340 3.230 ;
      RECT 21.910 3.070 22.070 3.650 ;
      RECT 21.760 3.070 22.070 3.230 ;
      RECT 21.695 3.005 21.985 3.295 ;
      RECT 21.860 3.295 21.985 3.450 ;
      RECT 21.695 2.165 21.985 2.455 ;
      RECT 21.640 2.230 21.920 2.390 ;
      RECT 21.370 2.230 21.800 2.390 ;
      RECT 21.280 2.230 21.530 2.390 ;
      RECT 21.100 2.230 21.440 2.390 ;
      RECT 20.830 2.230 21.260 2.390 ;
      RECT 20.800 2.230 20.990 2.390 ;
      RECT 20.560 2.230 20.960 2.390 ;
      RECT 20.320 2.230 20.720 2.390 ;
      RECT 20.290 2.230 20.480 2.390 ;
      RECT 20.020 2.230 20.450 2.390 ;
      RECT 19.970 2.230 20.230 2.390 ;
      RECT 7.295 2.165 7.585 2.455 ;
      RECT 7.360 2.230 7.760 2.390 ;
      RECT 7.600 2.230 8.000 2.390 ;
      RECT 7.840 2.230 8.030 2.390 ;
      RECT 7.870 2.230 8.300 2.390 ;
      RECT 8.140 2.230 8.480 2.390 ;
      RECT 8.320 2.230 8.570 2.390 ;
      RECT 8.410 2.230 8.840 2.390 ;
      RECT 8.630 2.230 8.890 2.390 ;
      RECT 8.680 2.230 8.960 2.390 ;
      RECT 8.800 2.230 9.110 2.390 ;
      RECT 8.950 2.230 9.380 2.390 ;
      RECT 9.220 2.230 9.440 2.390 ;
      RECT 9.280 2.230 9.650 2.390 ;
      RECT 9.490 2.230 9.920 2.390 ;
      RECT 9.710 2.230 9.970 2.390 ;
      RECT 2.495 2.165 2.785 2.455 ;
      RECT 2.470 2.230 2.720 2.390 ;
      RECT 2.200 2.230 2.630 2.390 ;
      RECT 2.150 2.230 2.410 2.390 ;
      RECT 0.245 2.165 0.535 2.455 ;
      RECT 0.310 2.230 0.740 2.390 ;
      RECT 0.530 2.230 0.790 2.390 ;
      RECT 13.270 1.390 13.700 1.550 ;
      RECT 13.540 1.390 13.760 1.550 ;
      RECT 13.600 1.390 13.970 1.550 ;
      RECT 13.745 1.325 14.035 1.615 ;
      RECT 13.745 3.425 14.035 3.715 ;
      RECT 13.745 2.585 14.035 2.875 ;
      RECT 13.810 2.650 14.240 2.810 ;
      RECT 14.080 2.650 14.510 2.810 ;
      RECT 14.350 2.650 14.720 2.810 ;
      RECT 14.560 2.650 14.780 2.810 ;
      RECT 14.620 2.650 15.050 2.810 ;
      RECT 14.890 2.650 15.200 2.810 ;
      RECT 15.040 2.650 15.320 2.810 ;
      RECT 15.160 2.650 15.590 2.810 ;
      RECT 15.430 2.650 15.680 2.810 ;
      RECT 15.520 2.650 15.860 2.810 ;
      RECT 15.700 2.650 16.130 2.810 ;
      RECT 15.970 2.650 16.160 2.810 ;
      RECT 16.000 2.650 16.400 2.810 ;
      RECT 16.240 2.230 16.400 2.810 ;
      RECT 16.190 2.230 16.450 2.390 ;
      RECT 16.240 2.650 16.640 2.810 ;
      RECT 16.480 2.650 16.670 2.810 ;
      RECT 16.510 2.650 16.940 2.810 ;
      RECT 16.780 2.650 17.120 2.810 ;
      RECT 16.960 2.650 17.210 2.810 ;
      RECT 17.050 2.650 17.480 2.810 ;
      RECT 17.320 2.650 17.600 2.810 ;
      RECT 17.440 2.650 17.750 2.810 ;
      RECT 17.590 2.650 18.020 2.810 ;
      RECT 17.860 2.650 18.080 2.810 ;
      RECT 17.920 2.650 18.290 2.810 ;
      RECT 18.130 2.650 18.560 2.810 ;
      RECT 18.400 2.650 18.830 2.810 ;
      RECT 18.670 2.650 19.040 2.810 ;
      RECT 18.880 2.650 19.100 2.810 ;
      RECT 18.940 2.650 19.370 2.810 ;
      RECT 19.210 2.650 19.520 2.810 ;
      RECT 19.360 2.650 19.640 2.810 ;
      RECT 19.480 2.230 19.640 2.810 ;
      RECT 19.430 2.230 19.690 2.390 ;
      RECT 13.600 2.650 13.970 2.810 ;
      RECT 13.540 2.650 13.760 2.810 ;
      RECT 13.270 2.650 13.700 2.810 ;
      RECT 13.120 2.650 13.430 2.810 ;
      RECT 13.000 2.650 13.280 2.810 ;
      RECT 12.730 2.650 13.160 2.810 ;
      RECT 12.640 2.650 12.890 2.810 ;
      RECT 12.460 2.650 12.800 2.810 ;
      RECT 12.190 2.650 12.620 2.810 ;
      RECT 12.160 2.650 12.350 2.810 ;
      RECT 12.160 2.230 12.320 2.810 ;
      RECT 11.920 2.230 12.320 2.390 ;
      RECT 11.680 2.230 12.080 2.390 ;
      RECT 11.650 2.230 11.840 2.390 ;
      RECT 11.380 2.230 11.810 2.390 ;
      RECT 11.330 2.230 11.590 2.390 ;
      RECT 11.200 2.230 11.540 2.390 ;
      RECT 11.110 2.230 11.360 2.390 ;
      RECT 10.840 2.230 11.270 2.390 ;
      RECT 10.790 2.230 11.050 2.390 ;
      RECT 10.720 2.230 11.000 2.390 ;
      RECT 10.570 2.230 10.880 2.390 ;
      RECT 10.300 2.230 10.730 2.390 ;
      RECT 10.240 2.230 10.460 2.390 ;
      RECT 10.240 2.230 10.400 2.810 ;
      RECT 10.030 2.650 10.400 2.810 ;
      RECT 9.760 2.650 10.190 2.810 ;
      RECT 9.490 2.650 9.920 2.810 ;
      RECT 9.280 2.650 9.650 2.810 ;
      RECT 9.220 2.650 9.440 2.810 ;
      RECT 8.950 2.650 9.380 2.810 ;
      RECT 8.800 2.650 9.110 2.810 ;
      RECT 8.680 2.650 8.960 2.810 ;
      RECT 8.410 2.650 8.840 2.810 ;
      RECT 8.320 2.650 8.570 2.810 ;
      RECT 8.140 2.650 8.480 2.810 ;
      RECT 7.870 2.650 8.300 2.810 ;
      RECT 7.840 2.650 8.030 2.810 ;
      RECT 7.600 2.650 8.000 2.810 ;
      RECT 7.360 2.650 7.760 2.810 ;
      RECT 7.330 2.650 7.520 2.810 ;
      RECT 7.060 2.650 7.490 2.810 ;
      RECT 6.880 2.650 7.220 2.810 ;
      RECT 6.790 2.650 7.040 2.810 ;
      RECT 6.520 2.650 6.950 2.810 ;
      RECT 6.400 2.650 6.680 2.810 ;
      RECT 6.250 2.650 6.560 2.810 ;
      RECT 5.980 2.650 6.410 2.810 ;
      RECT 5.920 2.650 6.140 2.810 ;
      RECT 5.710 2.650 6.080 2.810 ;
      RECT 5.440 2.650 5.870 2.810 ;
      RECT 5.170 2.650 5.600 2.810 ;
      RECT 4.960 2.650 5.330 2.810 ;
      RECT 4.900 2.650 5.120 2.810 ;
      RECT 4.630 2.650 5.060 2.810 ;
      RECT 4.480 2.650 4.790 2.810 ;
      RECT 4.360 2.650 4.640 2.810 ;
      RECT 4.090 2.650 4.520 2.810 ;
      RECT 4.000 2.650 4.250 2.810 ;
      RECT 3.820 2.650 4.160 2.810 ;
      RECT 3.550 2.650 3.980 2.810 ;
      RECT 3.520 2.650 3.710 2.810 ;
      RECT 3.280 2.650 3.680 2.810 ;
      RECT 3.040 2.650 3.440 2.810 ;
      RECT 3.010 2.650 3.200 2.810 ;
      RECT 2.740 2.650 3.170 2.810 ;
      RECT 2.560 2.650 2.900 2.810 ;
      RECT 2.470 2.650 2.720 2.810 ;
      RECT 2.200 2.650 2.630 2.810 ;
      RECT 2.080 2.650 2.360 2.810 ;
      RECT 1.930 2.650 2.240 2.810 ;
      RECT 1.660 2.650 2.090 2.810 ;
      RECT 1.660 2.230 1.820 2.810 ;
      RECT 1.610 2.230 1.870 2.390 ;
      RECT 16.445 0.905 16.735 1.195 ;
      RECT 17.525 0.905 17.815 1.195 ;
      RECT 14.890 3.490 15.200 3.650 ;
      RECT 15.040 3.070 15.200 3.650 ;
      RECT 15.040 3.070 15.320 3.230 ;
      RECT 15.160 3.070 15.590 3.230 ;
      RECT 15.430 3.070 15.680 3.230 ;
      RECT 15.520 3.070 15.860 3.230 ;
      RECT 15.700 3.070 16.130 3.230 ;
      RECT 15.970 3.070 16.130 3.650 ;
      RECT 1.865 0.905 2.155 1.195 ;
      RECT 2.945 0.905 3.235 1.195 ;
      RECT 0.310 3.070 0.470 3.650 ;
      RECT 0.310 3.070 0.740 3.230 ;
      RECT 0.580 3.070 0.800 3.230 ;
      RECT 0.640 3.070 1.010 3.230 ;
      RECT 0.850 3.070 1.280 3.230 ;
      RECT 1.120 3.070 1.550 3.230 ;
      RECT 1.390 3.070 1.550 3.650 ;
      RECT 0.785 3.425 1.075 3.715 ;
      RECT 2.495 3.845 2.785 4.135 ;
      RECT 2.785 3.845 2.960 3.950 ;
      RECT 2.560 3.910 2.900 4.070 ;
      RECT 2.740 3.910 3.170 4.070 ;
      RECT 3.010 3.490 3.170 4.070 ;
      RECT 19.685 0.905 19.975 1.195 ;
      RECT 20.735 0.905 21.025 1.195 ;
      RECT 18.130 3.070 18.290 3.650 ;
      RECT 18.130 3.070 18.560 3.230 ;
      RECT 18.400 3.070 18.830 3.230 ;
      RECT 18.670 3.070 19.040 3.230 ;
      RECT 18.880 3.070 19.100 3.230 ;
      RECT 18.940 3.070 19.370 3.230 ;
      RECT 19.210 3.070 19.370 3.650 ;
      RECT 18.605 3.425 18.895 3.715 ;
      RECT 20.225 3.425 20.515 3.715 ;
      RECT 20.290 3.490 20.480 3.650 ;
      RECT 20.320 3.490 20.720 3.650 ;
      RECT 20.720 3.490 20.780 3.650 ;
      RECT 20.560 3.490 20.960 3.650 ;
      RECT 8.885 0.905 9.175 1.195 ;
      RECT 11.135 1.745 11.425 2.035 ;
      RECT 11.110 1.810 11.360 1.970 ;
      RECT 11.110 1.390 11.270 1.970 ;
      RECT 10.030 3.070 10.190 3.650 ;
      RECT 10.030 3.070 10.400 3.230 ;
      RECT 10.240 3.070 10.460 3.230 ;
      RECT 10.300 3.070 10.730 3.230 ;
      RECT 10.570 3.070 10.880 3.230 ;
      RECT 10.720 3.070 11.000 3.230 ;
      RECT 10.840 3.070 11.270 3.230 ;
      RECT 11.110 3.070 11.270 3.650 ;
      RECT 9.425 3.425 9.715 3.715 ;
      RECT 10.505 3.425 10.795 3.715 ;
      RECT 12.095 3.425 12.385 3.715 ;
      RECT 1.325 1.325 1.615 1.615 ;
      RECT 2.495 3.005 2.785 3.295 ;
      RECT 2.470 3.070 2.720 3.230 ;
      RECT 2.200 3.070 2.630 3.230 ;
      RECT 2.080 3.070 2.360 3.230 ;
      RECT 1.930 3.070 2.240 3.230 ;
      RECT 1.930 3.070 2.090 3.650 ;
      RECT 2.560 3.070 2.900 3.230 ;
      RECT 2.740 3.070 3.170 3.230 ;
      RECT 3.010 3.070 3.200 3.230 ;
      RECT 3.040 3.070 3.440 3.230 ;
      RECT 3.280 3.070 3.680 3.230 ;
      RECT 3.520 3.070 3.710 3.230 ;
      RECT 3.550 3.070 3.980 3.230 ;
      RECT 3.820 3.070 4.160 3.230 ;
      RECT 4.000 3.070 4.250 3.230 ;
      RECT 4.090 3.070 4.520 3.230 ;
      RECT 4.360 3.070 4.640 3.230 ;
      RECT 4.480 3.070 4.790 3.230 ;
      RECT 4.630 3.070 5.060 3.230 ;
      RECT 4.900 3.070 5.120 3.230 ;
      RECT 4.960 3.070 5.330 3.230 ;
      RECT 5.170 3.070 5.600 3.230 ;
      RECT 5.440 3.070 5.870 3.230 ;
      RECT 5.645 3.005 5.935 3.295 ;
      RECT 5.645 2.165 5.935 2.455 ;
      RECT 5.440 2.230 5.870 2.390 ;
      RECT 5.390 2.230 5.650 2.390 ;
      RECT 19.145 1.325 19.435 1.615 ;
      RECT 19.955 2.585 20.245 2.875 ;
      RECT 19.840 2.650 20.180 2.810 ;
      RECT 19.840 2.650 20.000 3.230 ;
      RECT 19.840 3.070 20.000 3.650 ;
      RECT 20.020 2.650 20.450 2.810 ;
      RECT 20.290 2.650 20.480 2.810 ;
      RECT 20.320 2.650 20.720 2.810 ;
      RECT 20.560 2.650 20.960 2.810 ;
      RECT 20.800 2.650 20.990 2.810 ;
      RECT 20.830 2.650 21.260 2.810 ;
      RECT 21.100 2.650 21.440 2.810 ;
      RECT 21.280 2.650 21.530 2.810 ;
      RECT 21.370 2.650 21.800 2.810 ;
      RECT 21.640 2.650 21.920 2.810 ;
      RECT 21.760 2.650 22.070 2.810 ;
      RECT 21.910 2.650 22.340 2.810 ;
      RECT 22.180 2.650 22.400 2.810 ;
      RECT 22.240 2.650 22.610 2.810 ;
      RECT 22.450 2.650 22.880 2.810 ;
      RECT 22.720 2.650 23.150 2.810 ;
      RECT 22.990 2.650 23.360 2.810 ;
      RECT 23.200 2.650 23.420 2.810 ;
      RECT 23.260 2.230 23.420 2.810 ;
      RECT 23.210 2.230 23.470 2.390 ;
      RECT 10.505 1.325 10.795 1.615 ;
      RECT 10.655 2.585 10.945 2.875 ;
      RECT 10.720 2.650 11.000 2.810 ;
      RECT 10.840 2.650 11.270 2.810 ;
      RECT 11.110 2.650 11.360 2.810 ;
      RECT 11.200 2.650 11.540 2.810 ;
      RECT 11.380 2.650 11.810 2.810 ;
      RECT 11.650 2.650 11.810 3.230 ;
      RECT 11.650 3.070 11.810 3.650 ;
      RECT 11.650 2.650 11.840 2.810 ;
      RECT 11.615 2.585 11.905 2.875 ;
      RECT 11.615 1.745 11.905 2.035 ;
      RECT 11.680 1.810 12.080 1.970 ;
      RECT 11.870 1.810 12.130 1.970 ;
      RECT 8.885 3.425 9.175 3.715 ;
      RECT 8.800 3.490 9.110 3.650 ;
      RECT 8.680 3.490 8.960 3.650 ;
      RECT 8.620 3.490 8.680 3.650 ;
      RECT 8.410 3.490 8.840 3.650 ;
      RECT 5.440 1.390 5.870 1.550 ;
      RECT 5.170 1.390 5.600 1.550 ;
      RECT 5.105 1.325 5.395 1.615 ;
      RECT 5.105 3.425 5.395 3.715 ;
      RECT 4.565 2.165 4.855 2.455 ;
      RECT 4.480 2.230 4.790 2.390 ;
      RECT 4.360 2.230 4.640 2.390 ;
      RECT 4.310 2.230 4.570 2.390 ;
      RECT 23.260 1.390 23.690 1.550 ;
      RECT 23.200 1.390 23.420 1.550 ;
      RECT 22.990 1.390 23.360 1.550 ;
      RECT 22.990 1.390 23.150 1.970 ;
      RECT 22.720 1.810 23.150 1.970 ;
      RECT 22.450 1.810 22.880 1.970 ;
      RECT 22.240 1.810 22.610 1.970 ;
      RECT 22.180 1.810 22.400 1.970 ;
      RECT 22.130 1.810 22.390 1.970 ;
      RECT 22.925 1.745 23.215 2.035 ;
      RECT 22.925 3.425 23.215 3.715 ;
      RECT 11.680 1.390 12.080 1.550 ;
      RECT 11.920 1.390 12.320 1.550 ;
      RECT 12.160 1.390 12.350 1.550 ;
      RECT 12.125 1.325 12.415 1.615 ;
      RECT 13.055 1.745 13.345 2.035 ;
      RECT 13.120 1.810 13.430 1.970 ;
      RECT 13.270 1.810 13.700 1.970 ;
      RECT 13.540 1.810 13.760 1.970 ;
      RECT 13.600 1.810 13.970 1.970 ;
      RECT 13.810 1.810 14.240 1.970 ;
      RECT 14.030 1.810 14.290 1.970 ;
      RECT 13.205 3.425 13.495 3.715 ;
      RECT 3.230 2.230 3.490 2.390 ;
      RECT 3.280 2.230 3.680 2.390 ;
      RECT 3.520 2.230 3.710 2.390 ;
      RECT 3.550 2.230 3.980 2.390 ;
      RECT 3.770 2.230 4.030 2.390 ;
      RECT 3.485 2.165 3.775 2.455 ;
      RECT 6.185 1.745 6.475 2.035 ;
      RECT 5.980 1.810 6.410 1.970 ;
      RECT 5.920 1.810 6.140 1.970 ;
      RECT 5.710 1.810 6.080 1.970 ;
      RECT 5.440 1.810 5.870 1.970 ;
      RECT 5.170 1.810 5.600 1.970 ;
      RECT 4.960 1.810 5.330 1.970 ;
      RECT 4.900 1.810 5.120 1.970 ;
      RECT 4.850 1.810 5.110 1.970 ;
      RECT 6.185 3.005 6.475 3.295 ;
      RECT 6.250 3.070 6.560 3.230 ;
      RECT 6.400 3.070 6.680 3.230 ;
      RECT 6.520 3.070 6.950 3.230 ;
      RECT 6.790 3.070 7.040 3.230 ;
      RECT 6.880 3.070 7.220 3.230 ;
      RECT 7.060 3.070 7.490 3.230 ;
      RECT 7.330 3.070 7.520 3.230 ;
      RECT 7.360 3.070 7.760 3.230 ;
      RECT 7.600 3.070 8.000 3.230 ;
      RECT 7.840 3.070 8.030 3.230 ;
      RECT 7.805 3.005 8.095 3.295 ;
      RECT 12.575 2.165 12.865 2.455 ;
      RECT 12.640 2.230 12.890 2.390 ;
      RECT 12.730 2.230 13.160 2.390 ;
      RECT 12.950 2.230 13.210 2.390 ;
      RECT 13.000 2.230 13.280 2.390 ;
      RECT 13.120 2.230 13.430 2.390 ;
      RECT 13.270 2.230 13.700 2.390 ;
      RECT 13.490 2.230 13.750 2.390 ;
      RECT 12.640 1.810 12.800 2.390 ;
      RECT 12.460 1.810 12.800 1.970 ;
      RECT 12.410 1.810 12.670 1.970 ;
      RECT 21.215 1.745 21.505 2.035 ;
      RECT 21.100 1.810 21.440 1.970 ;
      RECT 21.050 1.810 21.310 1.970 ;
      RECT 21.280 1.810 21.530 1.970 ;
      RECT 21.370 1.810 21.800 1.970 ;
      RECT 21.590 1.810 21.850 1.970 ;
      RECT 21.640 1.810 21.920 1.970 ;
      RECT 21.760 1.390 21.920 1.970 ;
      RECT 21.760 1.390 22.070 1.550 ;
      RECT 21.845 1.325 22.135 1.615 ;
      RECT 22.175 2.165 22.465 2.455 ;
      RECT 22.240 2.230 22.610 2.390 ;
      RECT 22.450 2.230 22.880 2.390 ;
      RECT 22.670 2.230 22.930 2.390 ;
      RECT 15.935 1.325 16.225 1.615 ;
      RECT 16.415 3.425 16.705 3.715 ;
      RECT 3.520 4.330 3.680 4.910 ;
      RECT 3.520 3.910 3.680 4.490 ;
      RECT 3.520 3.490 3.680 4.070 ;
      RECT 4.630 4.330 4.790 4.910 ;
      RECT 4.630 3.910 4.790 4.490 ;
      RECT 4.630 3.490 4.790 4.070 ;
      RECT 12.730 4.330 12.890 4.910 ;
      RECT 12.730 3.910 12.890 4.490 ;
      RECT 12.730 3.490 12.890 4.070 ;
      RECT 14.350 4.330 14.510 4.910 ;
      RECT 14.350 3.910 14.510 4.490 ;
      RECT 14.350 3.490 14.510 4.070 ;
      RECT 15.430 4.330 15.590 4.910 ;
      RECT 15.430 3.910 15.590 4.490 ;
      RECT 15.430 3.490 15.590 4.070 ;
      RECT 17.590 4.330 17.750 4.910 ;
      RECT 17.590 3.910 17.750 4.490 ;
      RECT 17.590 3.490 17.750 4.070 ;
      RECT 21.370 4.330 21.530 4.910 ;
      RECT 21.370 3.910 21.530 4.490 ;
      RECT 21.370 3.490 21.530 4.070 ;
      RECT 22.450 4.330 22.610 4.910 ;
      RECT 22.450 3.910 22.610 4.490 ;
      RECT 22.450 3.490 22.610 4.070 ;
      RECT 0.310 0.130 0.470 0.710 ;
      RECT 0.310 0.550 0.470 1.130 ;
      RECT 2.470 0.130 2.630 0.710 ;
      RECT 2.470 0.550 2.630 1.130 ;
      RECT 4.630 0.130 4.790 0.710 ;
      RECT 4.630 0.550 4.790 1.130 ;
      RECT 8.410 0.130 8.570 0.710 ;
      RECT 8.410 0.550 8.570 1.130 ;
      RECT 9.490 0.130 9.650 0.710 ;
      RECT 9.490 0.550 9.650 1.130 ;
      RECT 12.730 0.130 12.890 0.710 ;
      RECT 12.730 0.550 12.890 1.130 ;
      RECT 14.350 0.130 14.510 0.710 ;
      RECT 14.350 0.550 14.510 1.130 ;
      RECT 14.350 0.550 14.720 0.710 ;
      RECT 14.350 0.480 14.720 0.550 ;
      RECT 14.560 0.550 14.780 0.710 ;
      RECT 14.560 0.480 14.780 0.550 ;
      RECT 14.620 0.550 15.050 0.710 ;
      RECT 14.620 0.480 15.050 0.550 ;
      RECT 14.890 0.550 15.050 1.130 ;
      RECT 17.050 0.130 17.210 0.710 ;
      RECT 17.050 0.550 17.210 1.130 ;
      RECT 18.130 0.130 18.290 0.710 ;
      RECT 18.130 0.550 18.290 1.130 ;
      RECT 20.290 0.130 20.450 0.710 ;
      RECT 20.290 0.550 20.450 1.130 ;
      RECT 22.450 0.130 22.610 0.710 ;
      RECT 22.450 0.550 22.610 1.130 ;
    LAYER Via1 ;
      RECT 4.075 1.375 4.265 1.565 ;
      RECT 4.075 3.475 4.265 3.665 ;
      RECT 6.775 1.795 6.965 1.985 ;
      RECT 8.395 1.795 8.585 1.985 ;
      RECT 14.875 1.795 15.065 1.985 ;
      RECT 21.355 0.955 21.545 1.145 ;
      RECT 18.655 2.215 18.845 2.405 ;
      RECT 15.505 2.215 15.695 2.405 ;
      RECT 23.515 3.055 23.705 3.245 ;
      RECT 21.745 3.055 21.935 3.245 ;
      RECT 21.745 2.215 21.935 2.405 ;
      RECT 7.345 2.215 7.535 2.405 ;
      RECT 2.545 2.215 2.735 2.405 ;
      RECT 0.295 2.215 0.485 2.405 ;
      RECT 13.795 1.375 13.985 1.565 ;
      RECT 13.795 3.475 13.985 3.665 ;
      RECT 13.795 2.635 13.985 2.825 ;
      RECT 16.495 0.955 16.685 1.145 ;
      RECT 17.575 0.955 17.765 1.145 ;
      RECT 1.915 0.955 2.105 1.145 ;
      RECT 2.995 0.955 3.185 1.145 ;
      RECT 0.835 3.475 1.025 3.665 ;
      RECT 2.545 3.895 2.735 4.085 ;
      RECT 19.735 0.955 19.925 1.145 ;
      RECT 20.785 0.955 20.975 1.145 ;
      RECT 18.655 3.475 18.845 3.665 ;
      RECT 20.275 3.475 20.465 3.665 ;
      RECT 8.935 0.955 9.125 1.145 ;
      RECT 11.185 1.795 11.375 1.985 ;
      RECT 9.475 3.475 9.665 3.665 ;
      RECT 10.555 3.475 10.745 3.665 ;
      RECT 12.145 3.475 12.335 3.665 ;
      RECT 1.375 1.375 1.565 1.565 ;
      RECT 2.545 3.055 2.735 3.245 ;
      RECT 5.695 3.055 5.885 3.245 ;
      RECT 5.695 2.215 5.885 2.405 ;
      RECT 19.195 1.375 19.385 1.565 ;
      RECT 20.005 2.635 20.195 2.825 ;
      RECT 10.555 1.375 10.745 1.565 ;
      RECT 10.705 2.635 10.895 2.825 ;
      RECT 11.665 2.635 11.855 2.825 ;
      RECT 11.665 1.795 11.855 1.985 ;
      RECT 8.935 3.475 9.125 3.665 ;
      RECT 5.155 1.375 5.345 1.565 ;
      RECT 5.155 3.475 5.345 3.665 ;
      RECT 4.615 2.215 4.805 2.405 ;
      RECT 22.975 1.795 23.165 1.985 ;
      RECT 22.975 3.475 23.165 3.665 ;
      RECT 12.175 1.375 12.365 1.565 ;
      RECT 13.105 1.795 13.295 1.985 ;
      RECT 13.255 3.475 13.445 3.665 ;
      RECT 3.535 2.215 3.725 2.405 ;
      RECT 6.235 1.795 6.425 1.985 ;
      RECT 6.235 3.055 6.425 3.245 ;
      RECT 7.855 3.055 8.045 3.245 ;
      RECT 12.625 2.215 12.815 2.405 ;
      RECT 21.265 1.795 21.455 1.985 ;
      RECT 21.895 1.375 22.085 1.565 ;
      RECT 22.225 2.215 22.415 2.405 ;
      RECT 15.985 1.375 16.175 1.565 ;
      RECT 16.465 3.475 16.655 3.665 ;
    LAYER Metal2 ;
      RECT 4.070 1.325 4.270 1.615 ;
      RECT 4.070 1.370 4.270 1.990 ;
      RECT 4.070 1.790 4.270 2.410 ;
      RECT 4.070 2.210 4.270 2.830 ;
      RECT 4.070 2.630 4.270 3.250 ;
      RECT 4.070 3.050 4.270 3.670 ;
      RECT 4.070 3.425 4.270 3.715 ;
      RECT 4.070 1.370 4.540 1.570 ;
      RECT 4.340 1.370 4.660 1.570 ;
      RECT 4.460 1.370 4.810 1.570 ;
      RECT 4.610 0.950 4.810 1.570 ;
      RECT 4.610 0.530 4.810 1.150 ;
      RECT 4.610 0.530 5.080 0.730 ;
      RECT 4.880 0.530 5.140 0.730 ;
      RECT 4.940 0.530 5.350 0.730 ;
      RECT 5.150 0.530 5.620 0.730 ;
      RECT 5.420 0.530 5.890 0.730 ;
      RECT 5.690 0.530 6.100 0.730 ;
      RECT 5.900 0.530 6.160 0.730 ;
      RECT 5.960 0.530 6.430 0.730 ;
      RECT 6.230 0.530 6.580 0.730 ;
      RECT 6.380 0.530 6.700 0.730 ;
      RECT 6.500 0.530 6.700 1.150 ;
      RECT 6.500 0.950 6.970 1.150 ;
      RECT 6.770 0.950 6.970 1.570 ;
      RECT 6.770 1.370 6.970 1.990 ;
      RECT 6.770 1.745 6.970 2.035 ;
      RECT 8.390 1.745 8.590 2.035 ;
      RECT 8.390 1.370 8.590 1.990 ;
      RECT 8.390 0.950 8.590 1.570 ;
      RECT 8.390 0.530 8.590 1.150 ;
      RECT 8.390 0.110 8.590 0.730 ;
      RECT 8.390 0.110 8.860 0.310 ;
      RECT 8.660 0.110 8.980 0.310 ;
      RECT 8.780 0.110 9.130 0.310 ;
      RECT 8.930 0.110 9.400 0.310 ;
      RECT 9.200 0.110 9.460 0.310 ;
      RECT 9.260 0.110 9.670 0.310 ;
      RECT 9.470 0.110 9.940 0.310 ;
      RECT 9.740 0.110 10.210 0.310 ;
      RECT 10.010 0.110 10.420 0.310 ;
      RECT 10.220 0.110 10.480 0.310 ;
      RECT 10.280 0.110 10.750 0.310 ;
      RECT 10.550 0.110 10.900 0.310 ;
      RECT 10.700 0.110 11.020 0.310 ;
      RECT 10.820 0.110 11.290 0.310 ;
      RECT 11.090 0.110 11.380 0.310 ;
      RECT 11.180 0.110 11.560 0.310 ;
      RECT 11.360 0.110 11.830 0.310 ;
      RECT 11.630 0.110 11.860 0.310 ;
      RECT 11.660 0.110 12.100 0.310 ;
      RECT 11.900 0.110 12.340 0.310 ;
      RECT 12.140 0.110 12.370 0.310 ;
      RECT 12.170 0.110 12.640 0.310 ;
      RECT 12.440 0.110 12.820 0.310 ;
      RECT 12.620 0.110 12.910 0.310 ;
      RECT 12.710 0.110 13.180 0.310 ;
      RECT 12.980 0.110 13.300 0.310 ;
      RECT 13.100 0.110 13.450 0.310 ;
      RECT 13.250 0.110 13.720 0.310 ;
      RECT 13.520 0.110 13.780 0.310 ;
      RECT 13.580 0.110 13.990 0.310 ;
      RECT 13.790 0.110 14.260 0.310 ;
      RECT 14.060 0.110 14.530 0.310 ;
      RECT 14.330 0.110 14.740 0.310 ;
      RECT 14.540 0.110 14.800 0.310 ;
      RECT 14.600 0.110 15.070 0.310 ;
      RECT 14.870 0.110 15.070 0.730 ;
      RECT 14.870 0.530 15.070 1.150 ;
      RECT 14.870 0.950 15.070 1.570 ;
      RECT 14.870 1.370 15.070 1.990 ;
      RECT 14.870 1.745 15.070 2.035 ;
      RECT 21.350 0.905 21.550 1.195 ;
      RECT 21.260 0.950 21.550 1.150 ;
      RECT 21.260 0.530 21.460 1.150 ;
      RECT 21.260 0.110 21.460 0.730 ;
      RECT 21.080 0.110 21.460 0.310 ;
      RECT 20.810 0.110 21.280 0.310 ;
      RECT 20.780 0.110 21.010 0.310 ;
      RECT 20.540 0.110 20.980 0.310 ;
      RECT 20.300 0.110 20.740 0.310 ;
      RECT 20.270 0.110 20.500 0.310 ;
      RECT 20.000 0.110 20.470 0.310 ;
      RECT 19.820 0.110 20.200 0.310 ;
      RECT 19.730 0.110 20.020 0.310 ;
      RECT 19.460 0.110 19.930 0.310 ;
      RECT 19.340 0.110 19.660 0.310 ;
      RECT 19.190 0.110 19.540 0.310 ;
      RECT 18.920 0.110 19.390 0.310 ;
      RECT 18.860 0.110 19.120 0.310 ;
      RECT 18.650 0.110 19.060 0.310 ;
      RECT 18.650 0.110 18.850 0.730 ;
      RECT 18.650 0.530 18.850 1.150 ;
      RECT 18.650 0.950 18.850 1.570 ;
      RECT 18.650 1.370 18.850 1.990 ;
      RECT 18.650 1.790 18.850 2.410 ;
      RECT 18.650 2.165 18.850 2.455 ;
      RECT 18.380 0.110 18.850 0.310 ;
      RECT 18.110 0.110 18.580 0.310 ;
      RECT 17.900 0.110 18.310 0.310 ;
      RECT 17.840 0.110 18.100 0.310 ;
      RECT 17.570 0.110 18.040 0.310 ;
      RECT 17.420 0.110 17.770 0.310 ;
      RECT 17.300 0.110 17.620 0.310 ;
      RECT 17.030 0.110 17.500 0.310 ;
      RECT 16.940 0.110 17.230 0.310 ;
      RECT 16.760 0.110 17.140 0.310 ;
      RECT 16.490 0.110 16.960 0.310 ;
      RECT 16.460 0.110 16.690 0.310 ;
      RECT 16.220 0.110 16.660 0.310 ;
      RECT 15.980 0.110 16.420 0.310 ;
      RECT 15.950 0.110 16.180 0.310 ;
      RECT 15.680 0.110 16.150 0.310 ;
      RECT 15.500 0.110 15.880 0.310 ;
      RECT 15.500 0.110 15.700 0.730 ;
      RECT 15.500 0.530 15.700 1.150 ;
      RECT 15.500 0.950 15.700 1.570 ;
      RECT 15.500 1.370 15.700 1.990 ;
      RECT 15.500 1.790 15.700 2.410 ;
      RECT 15.500 2.165 15.700 2.455 ;
      RECT 21.260 0.110 21.550 0.310 ;
      RECT 21.350 0.110 21.820 0.310 ;
      RECT 21.620 0.110 21.940 0.310 ;
      RECT 21.740 0.110 22.090 0.310 ;
      RECT 21.890 0.110 22.360 0.310 ;
      RECT 22.160 0.110 22.420 0.310 ;
      RECT 22.220 0.110 22.630 0.310 ;
      RECT 22.430 0.110 22.900 0.310 ;
      RECT 22.700 0.110 23.170 0.310 ;
      RECT 22.970 0.110 23.380 0.310 ;
      RECT 23.180 0.110 23.440 0.310 ;
      RECT 23.240 0.110 23.440 0.730 ;
      RECT 23.240 0.530 23.440 1.150 ;
      RECT 23.240 0.950 23.710 1.150 ;
      RECT 23.510 0.950 23.710 1.570 ;
      RECT 23.510 1.370 23.710 1.990 ;
      RECT 23.510 1.790 23.710 2.410 ;
      RECT 23.510 2.210 23.710 2.830 ;
      RECT 23.510 2.630 23.710 3.250 ;
      RECT 23.510 3.005 23.710 3.295 ;
      RECT 21.740 3.005 21.940 3.295 ;
      RECT 21.740 2.630 21.940 3.250 ;
      RECT 21.740 2.210 21.940 2.830 ;
      RECT 21.740 2.165 21.940 2.455 ;
      RECT 21.740 3.050 21.940 3.670 ;
      RECT 21.740 3.470 21.940 4.090 ;
      RECT 21.740 3.890 21.940 4.510 ;
      RECT 21.740 4.310 21.940 4.930 ;
      RECT 21.620 4.730 21.940 4.930 ;
      RECT 21.350 4.730 21.820 4.930 ;
      RECT 21.260 4.730 21.550 4.930 ;
      RECT 21.080 4.730 21.460 4.930 ;
      RECT 20.810 4.730 21.280 4.930 ;
      RECT 20.780 4.730 21.010 4.930 ;
      RECT 20.540 4.730 20.980 4.930 ;
      RECT 20.300 4.730 20.740 4.930 ;
      RECT 20.270 4.730 20.500 4.930 ;
      RECT 20.000 4.730 20.470 4.930 ;
      RECT 19.820 4.730 20.200 4.930 ;
      RECT 19.730 4.730 20.020 4.930 ;
      RECT 19.460 4.730 19.930 4.930 ;
      RECT 19.340 4.730 19.660 4.930 ;
      RECT 19.190 4.730 19.540 4.930 ;
      RECT 18.920 4.730 19.390 4.930 ;
      RECT 18.860 4.730 19.120 4.930 ;
      RECT 18.650 4.730 19.060 4.930 ;
      RECT 18.380 4.730 18.850 4.930 ;
      RECT 18.110 4.730 18.580 4.930 ;
      RECT 17.900 4.730 18.310 4.930 ;
      RECT 17.840 4.730 18.100 4.930 ;
      RECT 17.570 4.730 18.040 4.930 ;
      RECT 17.420 4.730 17.770 4.930 ;
      RECT 17.300 4.730 17.620 4.930 ;
      RECT 17.030 4.730 17.500 4.930 ;
      RECT 16.940 4.730 17.230 4.930 ;
      RECT 16.760 4.730 17.140 4.930 ;
      RECT 16.490 4.730 16.960 4.930 ;
      RECT 16.460 4.730 16.690 4.930 ;
      RECT 16.220 4.730 16.660 4.930 ;
      RECT 15.980 4.730 16.420 4.930 ;
      RECT 15.950 4.730 16.180 4.930 ;
      RECT 15.680 4.730 16.150 4.930 ;
      RECT 15.500 4.730 15.880 4.930 ;
      RECT 15.410 4.730 15.700 4.930 ;
      RECT 15.140 4.730 15.610 4.930 ;
      RECT 15.020 4.730 15.340 4.930 ;
      RECT 14.870 4.730 15.220 4.930 ;
      RECT 14.600 4.730 15.070 4.930 ;
      RECT 14.540 4.730 14.800 4.930 ;
      RECT 14.330 4.730 14.740 4.930 ;
      RECT 14.060 4.730 14.530 4.930 ;
      RECT 13.790 4.730 14.260 4.930 ;
      RECT 13.580 4.730 13.990 4.930 ;
      RECT 13.520 4.730 13.780 4.930 ;
      RECT 13.250 4.730 13.720 4.930 ;
      RECT 13.100 4.730 13.450 4.930 ;
      RECT 12.980 4.730 13.300 4.930 ;
      RECT 12.710 4.730 13.180 4.930 ;
      RECT 12.620 4.730 12.910 4.930 ;
      RECT 12.440 4.730 12.820 4.930 ;
      RECT 12.170 4.730 12.640 4.930 ;
      RECT 12.140 4.730 12.370 4.930 ;
      RECT 11.900 4.730 12.340 4.930 ;
      RECT 11.660 4.730 12.100 4.930 ;
      RECT 11.630 4.730 11.860 4.930 ;
      RECT 11.360 4.730 11.830 4.930 ;
      RECT 11.180 4.730 11.560 4.930 ;
      RECT 11.090 4.730 11.380 4.930 ;
      RECT 10.820 4.730 11.290 4.930 ;
      RECT 10.700 4.730 11.020 4.930 ;
      RECT 10.550 4.730 10.900 4.930 ;
      RECT 10.280 4.730 10.750 4.930 ;
      RECT 10.220 4.730 10.480 4.930 ;
      RECT 10.010 4.730 10.420 4.930 ;
      RECT 9.740 4.730 10.210 4.930 ;
      RECT 9.470 4.730 9.940 4.930 ;
      RECT 9.260 4.730 9.670 4.930 ;
      RECT 9.200 4.730 9.460 4.930 ;
      RECT 8.930 4.730 9.400 4.930 ;
      RECT 8.780 4.730 9.130 4.930 ;
      RECT 8.660 4.730 8.980 4.930 ;
      RECT 8.390 4.730 8.860 4.930 ;
      RECT 8.300 4.730 8.590 4.930 ;
      RECT 8.120 4.730 8.500 4.930 ;
      RECT 7.850 4.730 8.320 4.930 ;
      RECT 7.820 4.730 8.050 4.930 ;
      RECT 7.820 4.310 8.020 4.930 ;
      RECT 7.820 3.890 8.020 4.510 ;
      RECT 7.580 3.890 8.020 4.090 ;
      RECT 7.340 3.890 7.780 4.090 ;
      RECT 7.340 3.470 7.540 4.090 ;
      RECT 7.340 3.050 7.540 3.670 ;
      RECT 7.340 2.630 7.540 3.250 ;
      RECT 7.340 2.210 7.540 2.830 ;
      RECT 7.340 2.165 7.540 2.455 ;
      RECT 7.310 3.890 7.540 4.090 ;
      RECT 7.040 3.890 7.510 4.090 ;
      RECT 6.860 3.890 7.240 4.090 ;
      RECT 6.770 3.890 7.060 4.090 ;
      RECT 6.770 3.890 6.970 4.510 ;
      RECT 6.500 4.310 6.970 4.510 ;
      RECT 6.380 4.310 6.700 4.510 ;
      RECT 6.380 4.310 6.580 4.930 ;
      RECT 6.230 4.730 6.580 4.930 ;
      RECT 5.960 4.730 6.430 4.930 ;
      RECT 5.900 4.730 6.160 4.930 ;
      RECT 5.690 4.730 6.100 4.930 ;
      RECT 5.420 4.730 5.890 4.930 ;
      RECT 5.150 4.730 5.620 4.930 ;
      RECT 4.940 4.730 5.350 4.930 ;
      RECT 4.880 4.730 5.140 4.930 ;
      RECT 4.610 4.730 5.080 4.930 ;
      RECT 4.460 4.730 4.810 4.930 ;
      RECT 4.340 4.730 4.660 4.930 ;
      RECT 4.070 4.730 4.540 4.930 ;
      RECT 3.980 4.730 4.270 4.930 ;
      RECT 3.800 4.730 4.180 4.930 ;
      RECT 3.530 4.730 4.000 4.930 ;
      RECT 3.500 4.730 3.730 4.930 ;
      RECT 3.260 4.730 3.700 4.930 ;
      RECT 3.020 4.730 3.460 4.930 ;
      RECT 2.990 4.730 3.220 4.930 ;
      RECT 2.990 4.310 3.190 4.930 ;
      RECT 2.990 3.890 3.190 4.510 ;
      RECT 2.990 3.470 3.190 4.090 ;
      RECT 2.990 3.050 3.190 3.670 ;
      RECT 2.990 2.630 3.190 3.250 ;
      RECT 2.990 2.210 3.190 2.830 ;
      RECT 2.720 2.210 3.190 2.410 ;
      RECT 2.540 2.210 2.920 2.410 ;
      RECT 2.540 2.165 2.740 2.455 ;
      RECT 2.720 4.730 3.190 4.930 ;
      RECT 2.540 4.730 2.920 4.930 ;
      RECT 2.450 4.730 2.740 4.930 ;
      RECT 2.180 4.730 2.650 4.930 ;
      RECT 2.060 4.730 2.380 4.930 ;
      RECT 1.910 4.730 2.260 4.930 ;
      RECT 1.640 4.730 2.110 4.930 ;
      RECT 1.580 4.730 1.840 4.930 ;
      RECT 1.370 4.730 1.780 4.930 ;
      RECT 1.100 4.730 1.570 4.930 ;
      RECT 0.830 4.730 1.300 4.930 ;
      RECT 0.620 4.730 1.030 4.930 ;
      RECT 0.560 4.730 0.820 4.930 ;
      RECT 0.560 4.310 0.760 4.930 ;
      RECT 0.290 4.310 0.760 4.510 ;
      RECT 0.290 3.890 0.490 4.510 ;
      RECT 0.290 3.470 0.490 4.090 ;
      RECT 0.290 3.050 0.490 3.670 ;
      RECT 0.290 2.630 0.490 3.250 ;
      RECT 0.290 2.210 0.490 2.830 ;
      RECT 0.290 2.165 0.490 2.455 ;
      RECT 13.790 1.325 13.990 1.615 ;
      RECT 13.790 1.370 13.990 1.990 ;
      RECT 13.790 1.790 13.990 2.410 ;
      RECT 13.790 2.210 13.990 2.830 ;
      RECT 13.790 2.630 13.990 3.250 ;
      RECT 13.790 3.050 13.990 3.670 ;
      RECT 13.790 3.425 13.990 3.715 ;
      RECT 13.790 2.585 13.990 2.875 ;
      RECT 16.490 0.905 16.690 1.195 ;
      RECT 16.490 0.950 16.960 1.150 ;
      RECT 16.760 0.950 17.140 1.150 ;
      RECT 16.940 0.950 17.230 1.150 ;
      RECT 17.030 0.950 17.500 1.150 ;
      RECT 17.300 0.950 17.620 1.150 ;
      RECT 17.420 0.950 17.770 1.150 ;
      RECT 17.570 0.905 17.770 1.195 ;
      RECT 1.910 0.905 2.110 1.195 ;
      RECT 1.910 0.950 2.260 1.150 ;
      RECT 2.060 0.950 2.380 1.150 ;
      RECT 2.180 0.950 2.650 1.150 ;
      RECT 2.450 0.950 2.740 1.150 ;
      RECT 2.540 0.950 2.920 1.150 ;
      RECT 2.720 0.950 3.190 1.150 ;
      RECT 2.990 0.905 3.190 1.195 ;
      RECT 0.830 3.425 1.030 3.715 ;
      RECT 0.830 3.470 1.300 3.670 ;
      RECT 1.100 3.470 1.570 3.670 ;
      RECT 1.370 3.470 1.780 3.670 ;
      RECT 1.580 3.470 1.840 3.670 ;
      RECT 1.640 3.470 2.110 3.670 ;
      RECT 1.910 3.470 2.260 3.670 ;
      RECT 2.060 3.470 2.380 3.670 ;
      RECT 2.180 3.470 2.380 4.090 ;
      RECT 2.180 3.890 2.650 4.090 ;
      RECT 2.450 3.890 2.740 4.090 ;
      RECT 2.540 3.845 2.740 4.135 ;
      RECT 2.380 3.845 2.540 4.090 ;
      RECT 19.730 0.905 19.930 1.195 ;
      RECT 19.730 0.950 20.020 1.150 ;
      RECT 19.820 0.950 20.200 1.150 ;
      RECT 20.000 0.950 20.470 1.150 ;
      RECT 20.270 0.950 20.500 1.150 ;
      RECT 20.300 0.950 20.740 1.150 ;
      RECT 20.540 0.950 20.980 1.150 ;
      RECT 20.780 0.905 20.980 1.195 ;
      RECT 18.650 3.425 18.850 3.715 ;
      RECT 18.650 3.470 19.060 3.670 ;
      RECT 18.860 3.470 19.120 3.670 ;
      RECT 18.920 3.470 19.390 3.670 ;
      RECT 19.190 3.470 19.540 3.670 ;
      RECT 19.340 3.470 19.660 3.670 ;
      RECT 19.460 3.470 19.930 3.670 ;
      RECT 19.730 3.470 20.020 3.670 ;
      RECT 19.820 3.470 20.200 3.670 ;
      RECT 20.000 3.470 20.470 3.670 ;
      RECT 20.270 3.425 20.470 3.715 ;
      RECT 8.930 0.905 9.130 1.195 ;
      RECT 8.930 0.950 9.400 1.150 ;
      RECT 9.200 0.950 9.460 1.150 ;
      RECT 9.260 0.530 9.460 1.150 ;
      RECT 9.130 0.905 9.260 1.150 ;
      RECT 9.260 0.530 9.670 0.730 ;
      RECT 9.470 0.530 9.940 0.730 ;
      RECT 9.740 0.530 10.210 0.730 ;
      RECT 10.010 0.530 10.420 0.730 ;
      RECT 10.220 0.530 10.480 0.730 ;
      RECT 10.280 0.530 10.750 0.730 ;
      RECT 10.550 0.530 10.900 0.730 ;
      RECT 10.700 0.530 11.020 0.730 ;
      RECT 10.820 0.530 11.290 0.730 ;
      RECT 11.090 0.530 11.380 0.730 ;
      RECT 11.180 0.530 11.380 1.150 ;
      RECT 11.180 0.950 11.380 1.570 ;
      RECT 11.180 1.370 11.380 1.990 ;
      RECT 11.180 1.745 11.380 2.035 ;
      RECT 9.470 3.425 9.670 3.715 ;
      RECT 9.470 3.470 9.940 3.670 ;
      RECT 9.740 3.470 10.210 3.670 ;
      RECT 10.010 3.470 10.420 3.670 ;
      RECT 10.220 3.470 10.480 3.670 ;
      RECT 10.280 3.470 10.750 3.670 ;
      RECT 10.550 3.425 10.750 3.715 ;
      RECT 10.550 3.470 10.900 3.670 ;
      RECT 10.700 3.470 11.020 3.670 ;
      RECT 10.820 3.470 11.290 3.670 ;
      RECT 11.090 3.470 11.380 3.670 ;
      RECT 11.180 3.470 11.560 3.670 ;
      RECT 11.360 3.470 11.830 3.670 ;
      RECT 11.630 3.470 11.860 3.670 ;
      RECT 11.660 3.470 12.100 3.670 ;
      RECT 11.900 3.470 12.340 3.670 ;
      RECT 12.140 3.425 12.340 3.715 ;
      RECT 1.370 1.325 1.570 1.615 ;
      RECT 1.370 1.370 1.570 1.990 ;
      RECT 1.370 1.790 1.570 2.410 ;
      RECT 1.370 2.210 1.780 2.410 ;
      RECT 1.580 2.210 1.840 2.410 ;
      RECT 1.640 2.210 2.110 2.410 ;
      RECT 1.910 2.210 2.260 2.410 ;
      RECT 2.060 2.210 2.260 2.830 ;
      RECT 2.060 2.630 2.380 2.830 ;
      RECT 2.180 2.630 2.380 3.250 ;
      RECT 2.180 3.050 2.650 3.250 ;
      RECT 2.450 3.050 2.740 3.250 ;
      RECT 2.540 3.005 2.740 3.295 ;
      RECT 2.380 3.005 2.540 3.250 ;
      RECT 5.690 3.005 5.890 3.295 ;
      RECT 5.690 2.630 5.890 3.250 ;
      RECT 5.690 2.210 5.890 2.830 ;
      RECT 5.690 2.165 5.890 2.455 ;
      RECT 19.190 1.325 19.390 1.615 ;
      RECT 19.190 1.370 19.540 1.570 ;
      RECT 19.340 1.370 19.540 1.990 ;
      RECT 19.340 1.790 19.660 1.990 ;
      RECT 19.460 1.790 19.930 1.990 ;
      RECT 19.730 1.790 20.020 1.990 ;
      RECT 19.820 1.790 20.200 1.990 ;
      RECT 20.000 1.790 20.200 2.410 ;
      RECT 20.000 2.210 20.200 2.830 ;
      RECT 20.000 2.585 20.200 2.875 ;
      RECT 10.550 1.325 10.750 1.615 ;
      RECT 10.550 1.370 10.900 1.570 ;
      RECT 10.700 1.370 10.900 1.990 ;
      RECT 10.700 1.790 10.900 2.410 ;
      RECT 10.700 2.210 10.900 2.830 ;
      RECT 10.700 2.585 10.900 2.875 ;
      RECT 11.660 2.585 11.860 2.875 ;
      RECT 11.660 2.210 11.860 2.830 ;
      RECT 11.660 1.790 11.860 2.410 ;
      RECT 11.660 1.745 11.860 2.035 ;
      RECT 10.550 2.630 10.900 2.830 ;
      RECT 10.280 2.630 10.750 2.830 ;
      RECT 10.220 2.630 10.480 2.830 ;
      RECT 10.010 2.630 10.420 2.830 ;
      RECT 9.740 2.630 10.210 2.830 ;
      RECT 9.470 2.630 9.940 2.830 ;
      RECT 9.260 2.630 9.670 2.830 ;
      RECT 9.200 2.630 9.460 2.830 ;
      RECT 8.930 2.630 9.400 2.830 ;
      RECT 8.930 2.630 9.130 3.250 ;
      RECT 8.930 3.050 9.130 3.670 ;
      RECT 8.930 3.425 9.130 3.715 ;
      RECT 5.150 1.325 5.350 1.615 ;
      RECT 5.150 1.370 5.350 1.990 ;
      RECT 5.150 1.790 5.350 2.410 ;
      RECT 5.150 2.210 5.350 2.830 ;
      RECT 5.150 2.630 5.350 3.250 ;
      RECT 5.150 3.050 5.350 3.670 ;
      RECT 5.150 3.425 5.350 3.715 ;
      RECT 4.940 2.210 5.350 2.410 ;
      RECT 4.880 2.210 5.140 2.410 ;
      RECT 4.610 2.210 5.080 2.410 ;
      RECT 4.610 2.165 4.810 2.455 ;
      RECT 22.970 1.745 23.170 2.035 ;
      RECT 22.970 1.790 23.170 2.410 ;
      RECT 22.970 2.210 23.170 2.830 ;
      RECT 22.970 2.630 23.170 3.250 ;
      RECT 22.970 3.050 23.170 3.670 ;
      RECT 22.970 3.425 23.170 3.715 ;
      RECT 12.170 1.325 12.370 1.615 ;
      RECT 12.170 1.370 12.640 1.570 ;
      RECT 12.440 1.370 12.820 1.570 ;
      RECT 12.620 1.370 12.910 1.570 ;
      RECT 12.710 1.370 13.180 1.570 ;
      RECT 12.980 1.370 13.300 1.570 ;
      RECT 13.100 1.370 13.300 1.990 ;
      RECT 13.100 1.745 13.300 2.035 ;
      RECT 13.100 1.790 13.450 1.990 ;
      RECT 13.250 1.790 13.450 2.410 ;
      RECT 13.250 2.210 13.450 2.830 ;
      RECT 13.250 2.630 13.450 3.250 ;
      RECT 13.250 3.050 13.450 3.670 ;
      RECT 13.250 3.425 13.450 3.715 ;
      RECT 3.530 3.890 3.730 4.510 ;
      RECT 3.530 4.310 4.000 4.510 ;
      RECT 3.800 4.310 4.180 4.510 ;
      RECT 3.980 4.310 4.270 4.510 ;
      RECT 4.070 4.310 4.540 4.510 ;
      RECT 4.340 4.310 4.660 4.510 ;
      RECT 4.460 4.310 4.810 4.510 ;
      RECT 4.610 4.310 5.080 4.510 ;
      RECT 4.880 4.310 5.140 4.510 ;
      RECT 4.940 4.310 5.350 4.510 ;
      RECT 5.150 4.310 5.620 4.510 ;
      RECT 5.420 4.310 5.890 4.510 ;
      RECT 5.690 4.310 6.100 4.510 ;
      RECT 5.900 4.310 6.160 4.510 ;
      RECT 5.960 3.890 6.160 4.510 ;
      RECT 5.960 3.890 6.430 4.090 ;
      RECT 6.230 3.470 6.430 4.090 ;
      RECT 6.230 3.050 6.430 3.670 ;
      RECT 6.230 2.630 6.430 3.250 ;
      RECT 6.230 2.210 6.430 2.830 ;
      RECT 6.230 1.790 6.430 2.410 ;
      RECT 6.230 1.745 6.430 2.035 ;
      RECT 6.230 3.005 6.430 3.295 ;
      RECT 7.850 3.005 8.050 3.295 ;
      RECT 7.850 3.050 8.320 3.250 ;
      RECT 8.120 3.050 8.500 3.250 ;
      RECT 8.300 3.050 8.590 3.250 ;
      RECT 8.390 3.050 8.590 3.670 ;
      RECT 8.390 3.470 8.590 4.090 ;
      RECT 8.390 3.890 8.590 4.510 ;
      RECT 8.390 4.310 8.860 4.510 ;
      RECT 8.660 4.310 8.980 4.510 ;
      RECT 8.780 4.310 9.130 4.510 ;
      RECT 8.930 4.310 9.400 4.510 ;
      RECT 9.200 4.310 9.460 4.510 ;
      RECT 9.260 4.310 9.670 4.510 ;
      RECT 9.470 4.310 9.940 4.510 ;
      RECT 9.740 4.310 10.210 4.510 ;
      RECT 10.010 4.310 10.420 4.510 ;
      RECT 10.220 4.310 10.480 4.510 ;
      RECT 10.280 4.310 10.750 4.510 ;
      RECT 10.550 4.310 10.900 4.510 ;
      RECT 10.700 4.310 11.020 4.510 ;
      RECT 10.820 4.310 11.290 4.510 ;
      RECT 11.090 4.310 11.380 4.510 ;
      RECT 11.180 4.310 11.560 4.510 ;
      RECT 11.360 4.310 11.830 4.510 ;
      RECT 11.630 4.310 11.860 4.510 ;
      RECT 11.660 4.310 12.100 4.510 ;
      RECT 11.900 4.310 12.340 4.510 ;
      RECT 12.140 4.310 12.370 4.510 ;
      RECT 12.170 4.310 12.640 4.510 ;
      RECT 12.440 4.310 12.820 4.510 ;
      RECT 12.620 3.890 12.820 4.510 ;
      RECT 12.620 3.470 12.820 4.090 ;
      RECT 12.620 3.050 12.820 3.670 ;
      RECT 12.620 2.630 12.820 3.250 ;
      RECT 12.620 2.210 12.820 2.830 ;
      RECT 12.620 2.165 12.820 2.455 ;
      RECT 12.620 4.310 12.910 4.510 ;
      RECT 12.710 4.310 13.180 4.510 ;
      RECT 12.980 4.310 13.300 4.510 ;
      RECT 13.100 4.310 13.450 4.510 ;
      RECT 13.250 4.310 13.720 4.510 ;
      RECT 13.520 4.310 13.780 4.510 ;
      RECT 13.580 4.310 13.990 4.510 ;
      RECT 13.790 4.310 14.260 4.510 ;
      RECT 14.060 4.310 14.530 4.510 ;
      RECT 14.330 4.310 14.740 4.510 ;
      RECT 14.540 4.310 14.800 4.510 ;
      RECT 14.600 4.310 15.070 4.510 ;
      RECT 14.870 4.310 15.220 4.510 ;
      RECT 15.020 4.310 15.340 4.510 ;
      RECT 15.140 4.310 15.610 4.510 ;
      RECT 15.410 4.310 15.700 4.510 ;
      RECT 15.500 4.310 15.880 4.510 ;
      RECT 15.680 4.310 16.150 4.510 ;
      RECT 15.950 4.310 16.180 4.510 ;
      RECT 15.980 4.310 16.420 4.510 ;
      RECT 16.220 4.310 16.660 4.510 ;
      RECT 16.460 4.310 16.690 4.510 ;
      RECT 16.490 4.310 16.960 4.510 ;
      RECT 16.760 4.310 17.140 4.510 ;
      RECT 16.940 4.310 17.230 4.510 ;
      RECT 17.030 4.310 17.500 4.510 ;
      RECT 17.300 4.310 17.620 4.510 ;
      RECT 17.420 4.310 17.770 4.510 ;
      RECT 17.570 4.310 18.040 4.510 ;
      RECT 17.840 4.310 18.100 4.510 ;
      RECT 17.900 4.310 18.310 4.510 ;
      RECT 18.110 4.310 18.580 4.510 ;
      RECT 18.380 4.310 18.850 4.510 ;
      RECT 18.650 4.310 19.060 4.510 ;
      RECT 18.860 4.310 19.120 4.510 ;
      RECT 18.920 4.310 19.390 4.510 ;
      RECT 19.190 4.310 19.540 4.510 ;
      RECT 19.340 4.310 19.660 4.510 ;
      RECT 19.460 4.310 19.930 4.510 ;
      RECT 19.730 4.310 20.020 4.510 ;
      RECT 19.820 4.310 20.200 4.510 ;
      RECT 20.000 4.310 20.470 4.510 ;
      RECT 20.270 4.310 20.500 4.510 ;
      RECT 20.300 4.310 20.740 4.510 ;
      RECT 20.540 4.310 20.980 4.510 ;
      RECT 20.780 4.310 21.010 4.510 ;
      RECT 20.810 4.310 21.280 4.510 ;
      RECT 21.080 4.310 21.460 4.510 ;
      RECT 21.260 3.890 21.460 4.510 ;
      RECT 21.260 3.470 21.460 4.090 ;
      RECT 21.260 3.050 21.460 3.670 ;
      RECT 21.260 2.630 21.460 3.250 ;
      RECT 21.260 2.210 21.460 2.830 ;
      RECT 21.260 1.790 21.460 2.410 ;
      RECT 21.260 1.745 21.460 2.035 ;
      RECT 21.890 1.325 22.090 1.615 ;
      RECT 21.890 1.370 22.360 1.570 ;
      RECT 22.160 1.370 22.420 1.570 ;
      RECT 22.220 1.370 22.420 1.990 ;
      RECT 22.090 1.370 22.220 1.615 ;
      RECT 22.220 1.790 22.420 2.410 ;
      RECT 22.220 2.165 22.420 2.455 ;
      RECT 15.980 2.210 16.180 2.830 ;
      RECT 15.980 2.630 16.180 3.250 ;
      RECT 15.980 3.050 16.180 3.670 ;
      RECT 15.980 3.470 16.420 3.670 ;
      RECT 16.220 3.470 16.660 3.670 ;
      RECT 16.460 3.425 16.660 3.715 ;
  END
END tmr_tspc_tgl_x1

END LIBRARY
