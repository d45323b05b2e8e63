# Written by make lef (layout/lef.py on build/gds/lufmuxbuf.gds); do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lufmuxbuf
  CLASS BLOCK ;
  FOREIGN lufmuxbuf 0 0 ;
  ORIGIN 0 0 ;
  SIZE 101.900 BY 172.765 ;
  PIN in0
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 100.900 37.540 101.900 37.840 ;
    END
  END in0
  PIN in1
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 100.900 58.020 101.900 58.320 ;
    END
  END in1
  PIN in2
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 100.900 65.020 101.900 65.320 ;
    END
  END in2
  PIN in3
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 100.900 85.500 101.900 85.800 ;
    END
  END in3
  PIN sel0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 95.500 171.765 96.100 172.765 ;
    END
  END sel0
  PIN sel1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 97.100 171.765 97.700 172.765 ;
    END
  END sel1
  PIN sel2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 98.700 171.765 99.300 172.765 ;
    END
  END sel2
  PIN sel3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 100.300 171.765 100.900 172.765 ;
    END
  END sel3
  PIN en
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 93.900 171.765 94.500 172.765 ;
    END
  END en
  PIN lp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 61.650 171.765 62.350 172.765 ;
    END
  END lp
  PIN ibias
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 80.080 1.000 81.080 ;
    END
  END ibias
  PIN out
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 59.530 1.000 60.530 ;
    END
  END out
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 74.500 0.000 78.500 1.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 79.500 0.000 83.500 1.000 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 2.600 0.060 57.300 1.000 ;
      RECT 3.000 1.000 3.300 15.360 ;
      RECT 5.380 1.000 5.680 14.030 ;
      RECT 10.140 1.000 10.440 14.030 ;
      RECT 14.900 1.000 15.200 14.030 ;
      RECT 19.660 1.000 19.960 14.030 ;
      RECT 24.420 1.000 24.720 14.030 ;
      RECT 29.180 1.000 29.480 14.030 ;
      RECT 33.940 1.000 34.240 14.030 ;
      RECT 38.700 1.000 39.000 14.030 ;
      RECT 41.080 1.000 41.380 15.360 ;
      RECT 42.080 1.000 42.380 15.360 ;
      RECT 46.840 1.000 47.140 14.030 ;
      RECT 51.600 1.000 51.900 14.030 ;
      RECT 56.360 1.000 56.660 15.360 ;
      RECT 7.760 2.030 8.060 3.130 ;
      RECT 12.520 2.030 12.820 3.130 ;
      RECT 17.280 2.030 17.580 3.130 ;
      RECT 22.040 2.030 22.340 3.130 ;
      RECT 26.800 2.030 27.100 3.130 ;
      RECT 31.560 2.030 31.860 3.130 ;
      RECT 36.320 2.030 36.620 7.830 ;
      RECT 44.460 2.030 44.760 11.830 ;
      RECT 49.220 2.030 49.520 14.260 ;
      RECT 53.980 2.030 54.280 11.830 ;
      RECT 76.080 2.100 76.920 29.900 ;
      RECT 81.080 2.100 81.920 29.900 ;
      RECT 7.710 3.130 8.110 3.530 ;
      RECT 12.470 3.130 12.870 3.530 ;
      RECT 17.230 3.130 17.630 3.530 ;
      RECT 21.990 3.130 22.390 3.530 ;
      RECT 26.750 3.130 27.150 3.530 ;
      RECT 31.510 3.130 31.910 3.530 ;
      RECT 7.760 3.530 8.060 14.030 ;
      RECT 12.520 3.530 12.820 14.030 ;
      RECT 17.280 3.530 17.580 14.030 ;
      RECT 22.040 3.530 22.340 14.030 ;
      RECT 26.800 3.530 27.100 14.030 ;
      RECT 31.560 3.530 31.860 14.030 ;
      RECT 36.270 7.830 36.670 8.230 ;
      RECT 36.320 8.230 36.620 14.310 ;
      RECT 44.410 11.830 44.810 12.230 ;
      RECT 53.930 11.830 54.330 12.230 ;
      RECT 44.460 12.230 44.760 14.310 ;
      RECT 53.980 12.230 54.280 14.610 ;
      RECT 7.710 14.260 8.110 14.310 ;
      RECT 12.470 14.260 12.870 14.310 ;
      RECT 17.230 14.260 17.630 14.310 ;
      RECT 21.990 14.260 22.390 14.310 ;
      RECT 26.750 14.260 27.150 14.310 ;
      RECT 31.510 14.260 31.910 14.660 ;
      RECT 49.170 14.260 49.570 14.660 ;
      RECT 6.570 14.310 31.510 14.610 ;
      RECT 31.910 14.310 33.050 14.610 ;
      RECT 35.130 14.310 37.810 14.610 ;
      RECT 44.460 14.310 48.330 14.610 ;
      RECT 50.410 14.310 53.980 14.610 ;
      RECT 7.710 14.610 8.110 14.660 ;
      RECT 12.470 14.610 12.870 14.660 ;
      RECT 17.230 14.610 17.630 14.660 ;
      RECT 21.990 14.610 22.390 14.660 ;
      RECT 26.750 14.610 27.150 14.660 ;
      RECT 49.220 14.660 49.520 14.730 ;
      RECT 2.600 15.360 57.300 16.300 ;
      RECT 36.330 16.300 37.270 53.030 ;
      RECT 44.830 16.300 45.130 18.530 ;
      RECT 47.680 16.300 47.980 18.530 ;
      RECT 44.000 17.530 44.300 18.530 ;
      RECT 43.800 17.680 44.000 18.380 ;
      RECT 44.300 17.680 44.500 18.380 ;
      RECT 46.850 18.030 47.150 18.530 ;
      RECT 48.510 18.030 48.810 18.530 ;
      RECT 46.800 18.080 46.850 18.480 ;
      RECT 47.150 18.080 47.200 18.480 ;
      RECT 48.460 18.080 48.510 18.480 ;
      RECT 48.810 18.080 48.860 18.480 ;
      RECT 39.400 18.530 39.700 24.830 ;
      RECT 40.780 18.530 41.080 19.830 ;
      RECT 45.800 18.760 46.200 19.160 ;
      RECT 40.730 19.830 41.130 20.230 ;
      RECT 40.780 20.230 41.080 32.530 ;
      RECT 39.350 24.830 39.750 25.230 ;
      RECT 39.400 25.230 39.700 32.530 ;
      RECT 42.100 28.530 42.400 32.760 ;
      RECT 43.480 28.530 43.780 30.330 ;
      RECT 49.700 29.460 66.600 30.400 ;
      RECT 43.430 30.330 43.830 30.730 ;
      RECT 50.920 30.400 51.220 52.060 ;
      RECT 64.720 30.400 65.020 52.060 ;
      RECT 43.480 30.730 43.780 32.530 ;
      RECT 52.300 31.330 52.600 32.230 ;
      RECT 53.680 31.330 53.980 38.030 ;
      RECT 55.060 31.330 55.360 32.230 ;
      RECT 56.440 31.330 56.740 35.130 ;
      RECT 57.820 31.330 58.120 32.230 ;
      RECT 59.200 31.330 59.500 35.130 ;
      RECT 60.580 31.330 60.880 32.230 ;
      RECT 61.960 31.330 62.260 38.030 ;
      RECT 63.340 31.330 63.640 32.230 ;
      RECT 52.250 32.230 52.650 32.630 ;
      RECT 55.010 32.230 55.410 32.630 ;
      RECT 57.770 32.230 58.170 32.630 ;
      RECT 60.530 32.230 60.930 32.630 ;
      RECT 63.290 32.230 63.690 32.630 ;
      RECT 52.300 32.630 52.600 39.330 ;
      RECT 55.060 32.630 55.360 39.330 ;
      RECT 57.820 32.630 58.120 39.330 ;
      RECT 60.580 32.630 60.880 39.330 ;
      RECT 63.340 32.630 63.640 39.330 ;
      RECT 42.050 32.760 42.450 32.810 ;
      RECT 40.090 32.810 43.090 33.110 ;
      RECT 42.050 33.110 42.450 33.160 ;
      RECT 79.500 34.190 92.900 35.490 ;
      RECT 56.390 35.130 56.790 35.530 ;
      RECT 59.150 35.130 59.550 35.530 ;
      RECT 89.130 35.490 89.430 41.390 ;
      RECT 91.560 35.490 91.860 41.390 ;
      RECT 56.440 35.530 56.740 39.330 ;
      RECT 59.200 35.530 59.500 39.330 ;
      RECT 85.700 36.390 86.000 37.490 ;
      RECT 86.530 36.390 86.830 38.990 ;
      RECT 87.360 36.390 87.660 37.490 ;
      RECT 85.650 37.490 86.050 37.890 ;
      RECT 87.310 37.490 87.710 37.890 ;
      RECT 85.700 37.890 86.000 41.390 ;
      RECT 87.360 37.890 87.660 44.790 ;
      RECT 53.630 38.030 54.030 38.430 ;
      RECT 61.910 38.030 62.310 38.430 ;
      RECT 53.680 38.430 53.980 39.330 ;
      RECT 61.960 38.430 62.260 39.330 ;
      RECT 86.480 38.990 86.880 39.390 ;
      RECT 86.530 39.390 86.830 41.390 ;
      RECT 54.370 39.510 54.670 41.230 ;
      RECT 58.510 39.510 58.810 40.230 ;
      RECT 61.270 39.510 61.570 41.680 ;
      RECT 52.990 39.610 54.370 39.910 ;
      RECT 55.750 39.610 58.510 39.910 ;
      RECT 58.810 39.610 60.190 39.910 ;
      RECT 61.570 39.610 62.950 39.910 ;
      RECT 52.990 40.180 53.290 42.350 ;
      RECT 62.650 40.180 62.950 42.350 ;
      RECT 52.940 40.230 52.990 40.630 ;
      RECT 53.290 40.230 53.340 40.630 ;
      RECT 58.460 40.230 58.860 40.630 ;
      RECT 62.600 40.230 62.650 40.630 ;
      RECT 62.950 40.230 63.000 40.630 ;
      RECT 88.290 40.390 88.640 41.620 ;
      RECT 89.900 40.390 90.250 43.160 ;
      RECT 90.800 40.390 90.960 41.390 ;
      RECT 58.510 40.630 58.810 40.680 ;
      RECT 57.130 41.180 57.430 41.230 ;
      RECT 54.320 41.230 54.720 41.630 ;
      RECT 57.080 41.230 57.480 41.630 ;
      RECT 61.220 41.230 61.270 41.630 ;
      RECT 61.570 41.230 61.620 41.630 ;
      RECT 86.065 41.620 86.465 42.020 ;
      RECT 88.265 41.620 88.665 42.020 ;
      RECT 54.370 41.630 54.670 41.680 ;
      RECT 57.130 41.630 57.430 42.350 ;
      RECT 90.465 41.690 90.865 42.090 ;
      RECT 53.290 41.950 54.670 42.250 ;
      RECT 55.750 41.950 57.130 42.250 ;
      RECT 57.430 41.950 60.190 42.250 ;
      RECT 61.270 41.950 62.650 42.250 ;
      RECT 88.290 42.020 88.640 45.790 ;
      RECT 91.295 42.390 91.695 42.790 ;
      RECT 52.300 42.530 52.600 43.430 ;
      RECT 53.680 42.530 53.980 46.330 ;
      RECT 55.060 42.530 55.360 43.430 ;
      RECT 56.440 42.530 56.740 49.230 ;
      RECT 57.820 42.530 58.120 43.430 ;
      RECT 59.200 42.530 59.500 49.230 ;
      RECT 60.580 42.530 60.880 43.430 ;
      RECT 61.960 42.530 62.260 46.330 ;
      RECT 63.340 42.530 63.640 43.430 ;
      RECT 86.065 43.160 86.465 43.560 ;
      RECT 88.865 43.160 89.265 43.560 ;
      RECT 89.875 43.160 90.275 43.560 ;
      RECT 52.250 43.430 52.650 43.830 ;
      RECT 55.010 43.430 55.410 43.830 ;
      RECT 57.770 43.430 58.170 43.830 ;
      RECT 60.530 43.430 60.930 43.830 ;
      RECT 63.290 43.430 63.690 43.830 ;
      RECT 89.900 43.560 90.250 43.890 ;
      RECT 86.580 43.790 86.880 44.090 ;
      RECT 89.105 43.790 89.405 46.690 ;
      RECT 90.730 43.790 91.030 52.070 ;
      RECT 91.510 43.790 91.810 43.890 ;
      RECT 52.300 43.830 52.600 50.530 ;
      RECT 55.060 43.830 55.360 50.530 ;
      RECT 57.820 43.830 58.120 50.530 ;
      RECT 60.580 43.830 60.880 50.530 ;
      RECT 63.340 43.830 63.640 50.530 ;
      RECT 89.875 43.890 90.275 44.290 ;
      RECT 91.460 43.890 91.860 44.290 ;
      RECT 86.530 44.090 86.930 44.490 ;
      RECT 89.900 44.290 90.250 44.390 ;
      RECT 91.510 44.290 91.810 44.390 ;
      RECT 86.580 44.490 86.880 44.790 ;
      RECT 53.630 46.330 54.030 46.730 ;
      RECT 61.910 46.330 62.310 46.730 ;
      RECT 74.500 46.690 90.730 49.170 ;
      RECT 91.030 46.690 92.900 49.170 ;
      RECT 53.680 46.730 53.980 50.530 ;
      RECT 61.960 46.730 62.260 50.530 ;
      RECT 89.105 49.170 89.405 52.070 ;
      RECT 56.390 49.230 56.790 49.630 ;
      RECT 59.150 49.230 59.550 49.630 ;
      RECT 56.440 49.630 56.740 50.530 ;
      RECT 59.200 49.630 59.500 50.530 ;
      RECT 88.290 50.070 88.640 53.840 ;
      RECT 86.580 51.070 86.880 51.370 ;
      RECT 87.360 51.070 87.660 57.970 ;
      RECT 86.530 51.370 86.930 51.770 ;
      RECT 89.900 51.470 90.250 51.570 ;
      RECT 91.510 51.470 91.810 51.570 ;
      RECT 89.875 51.570 90.275 51.970 ;
      RECT 91.460 51.570 91.860 51.970 ;
      RECT 86.580 51.770 86.880 52.070 ;
      RECT 89.900 51.970 90.250 52.300 ;
      RECT 91.510 51.970 91.810 52.070 ;
      RECT 49.700 52.060 66.600 53.000 ;
      RECT 86.065 52.300 86.465 52.700 ;
      RECT 88.865 52.300 89.265 52.700 ;
      RECT 89.875 52.300 90.275 52.700 ;
      RECT 89.900 52.700 90.250 55.470 ;
      RECT 35.500 53.030 39.500 54.230 ;
      RECT 91.295 53.070 91.695 53.470 ;
      RECT 90.465 53.770 90.865 54.170 ;
      RECT 86.065 53.840 86.465 54.240 ;
      RECT 88.265 53.840 88.665 54.240 ;
      RECT 88.290 54.240 88.640 55.470 ;
      RECT 85.700 54.470 86.000 57.970 ;
      RECT 86.530 54.470 86.830 56.470 ;
      RECT 89.130 54.470 89.430 60.370 ;
      RECT 90.800 54.470 90.960 55.470 ;
      RECT 91.560 54.470 91.860 68.870 ;
      RECT 86.480 56.470 86.880 56.870 ;
      RECT 86.530 56.870 86.830 59.470 ;
      RECT 85.650 57.970 86.050 58.370 ;
      RECT 87.310 57.970 87.710 58.370 ;
      RECT 85.700 58.370 86.000 59.470 ;
      RECT 87.360 58.370 87.660 59.470 ;
      RECT 79.500 60.370 91.560 62.970 ;
      RECT 91.860 60.370 92.900 62.970 ;
      RECT 89.130 62.970 89.430 68.870 ;
      RECT 85.700 63.870 86.000 64.970 ;
      RECT 86.530 63.870 86.830 66.470 ;
      RECT 87.360 63.870 87.660 64.970 ;
      RECT 85.650 64.970 86.050 65.370 ;
      RECT 87.310 64.970 87.710 65.370 ;
      RECT 85.700 65.370 86.000 68.870 ;
      RECT 87.360 65.370 87.660 72.270 ;
      RECT 86.480 66.470 86.880 66.870 ;
      RECT 86.530 66.870 86.830 68.870 ;
      RECT 88.290 67.870 88.640 69.100 ;
      RECT 89.900 67.870 90.250 70.640 ;
      RECT 90.800 67.870 90.960 68.870 ;
      RECT 86.065 69.100 86.465 69.500 ;
      RECT 88.265 69.100 88.665 69.500 ;
      RECT 90.465 69.170 90.865 69.570 ;
      RECT 88.290 69.500 88.640 73.270 ;
      RECT 91.295 69.870 91.695 70.270 ;
      RECT 86.065 70.640 86.465 71.040 ;
      RECT 88.865 70.640 89.265 71.040 ;
      RECT 89.875 70.640 90.275 71.040 ;
      RECT 89.900 71.040 90.250 71.370 ;
      RECT 86.580 71.270 86.880 71.570 ;
      RECT 89.105 71.270 89.405 74.170 ;
      RECT 90.730 71.270 91.030 79.550 ;
      RECT 91.510 71.270 91.810 71.370 ;
      RECT 89.875 71.370 90.275 71.770 ;
      RECT 91.460 71.370 91.860 71.770 ;
      RECT 86.530 71.570 86.930 71.970 ;
      RECT 89.900 71.770 90.250 71.870 ;
      RECT 91.510 71.770 91.810 71.870 ;
      RECT 86.580 71.970 86.880 72.270 ;
      RECT 74.500 74.170 90.730 76.650 ;
      RECT 91.030 74.170 92.900 76.650 ;
      RECT 89.105 76.650 89.405 79.550 ;
      RECT 69.500 77.030 73.500 133.030 ;
      RECT 88.290 77.550 88.640 81.320 ;
      RECT 86.580 78.550 86.880 78.850 ;
      RECT 87.360 78.550 87.660 85.450 ;
      RECT 86.530 78.850 86.930 79.250 ;
      RECT 89.900 78.950 90.250 79.050 ;
      RECT 91.510 78.950 91.810 79.050 ;
      RECT 89.875 79.050 90.275 79.450 ;
      RECT 91.460 79.050 91.860 79.450 ;
      RECT 86.580 79.250 86.880 79.550 ;
      RECT 89.900 79.450 90.250 79.780 ;
      RECT 91.510 79.450 91.810 79.550 ;
      RECT 33.500 79.530 59.500 80.730 ;
      RECT 86.065 79.780 86.465 80.180 ;
      RECT 88.865 79.780 89.265 80.180 ;
      RECT 89.875 79.780 90.275 80.180 ;
      RECT 89.900 80.180 90.250 82.950 ;
      RECT 91.295 80.550 91.695 80.950 ;
      RECT 33.500 80.730 34.500 90.130 ;
      RECT 50.570 80.730 50.730 87.030 ;
      RECT 53.570 80.730 53.730 87.030 ;
      RECT 56.570 80.730 56.730 87.030 ;
      RECT 58.270 80.730 58.430 87.030 ;
      RECT 0.220 81.100 3.180 81.400 ;
      RECT 4.220 81.100 7.180 81.400 ;
      RECT 8.220 81.100 11.180 81.400 ;
      RECT 12.220 81.100 15.180 81.400 ;
      RECT 16.220 81.100 19.180 81.400 ;
      RECT 20.220 81.100 23.180 81.400 ;
      RECT 24.220 81.100 27.180 81.400 ;
      RECT 28.220 81.100 31.180 81.400 ;
      RECT 90.465 81.250 90.865 81.650 ;
      RECT 86.065 81.320 86.465 81.720 ;
      RECT 88.265 81.320 88.665 81.720 ;
      RECT 88.290 81.720 88.640 82.950 ;
      RECT 85.700 81.950 86.000 85.450 ;
      RECT 86.530 81.950 86.830 83.950 ;
      RECT 89.130 81.950 89.430 87.850 ;
      RECT 90.800 81.950 90.960 82.950 ;
      RECT 91.560 81.950 91.860 87.850 ;
      RECT 35.070 83.030 35.230 85.680 ;
      RECT 35.900 83.030 36.060 87.030 ;
      RECT 36.730 83.030 36.890 85.680 ;
      RECT 41.070 83.030 41.230 85.680 ;
      RECT 41.900 83.030 42.060 87.030 ;
      RECT 42.730 83.030 42.890 85.680 ;
      RECT 47.070 83.030 47.230 85.680 ;
      RECT 47.900 83.030 48.060 87.030 ;
      RECT 35.630 83.680 35.900 84.380 ;
      RECT 36.060 83.680 36.330 84.380 ;
      RECT 41.630 83.680 41.900 84.380 ;
      RECT 42.060 83.680 42.330 84.380 ;
      RECT 47.630 83.680 47.900 84.380 ;
      RECT 48.060 83.680 48.330 84.380 ;
      RECT 51.130 83.680 51.830 84.380 ;
      RECT 54.130 83.680 54.830 84.380 ;
      RECT 57.130 83.680 57.830 84.380 ;
      RECT 60.630 83.680 61.330 84.380 ;
      RECT 86.480 83.950 86.880 84.350 ;
      RECT 86.530 84.350 86.830 86.950 ;
      RECT 51.400 84.380 51.560 87.030 ;
      RECT 54.400 84.380 54.560 87.030 ;
      RECT 57.400 84.380 57.560 87.030 ;
      RECT 60.900 84.380 61.060 87.030 ;
      RECT 60.070 85.030 60.230 87.030 ;
      RECT 85.650 85.450 86.050 85.850 ;
      RECT 87.310 85.450 87.710 85.850 ;
      RECT 34.800 85.680 35.500 86.380 ;
      RECT 36.460 85.680 37.160 86.380 ;
      RECT 40.800 85.680 41.500 86.380 ;
      RECT 42.460 85.680 43.160 86.380 ;
      RECT 46.800 85.680 47.500 86.380 ;
      RECT 59.800 85.680 60.070 86.380 ;
      RECT 60.230 85.680 60.500 86.380 ;
      RECT 85.700 85.850 86.000 86.950 ;
      RECT 87.360 85.850 87.660 86.950 ;
      RECT 35.070 86.380 35.230 87.030 ;
      RECT 36.730 86.380 36.890 87.030 ;
      RECT 41.070 86.380 41.230 87.030 ;
      RECT 42.730 86.380 42.890 87.030 ;
      RECT 47.070 86.380 47.230 87.030 ;
      RECT 59.100 86.530 59.260 86.630 ;
      RECT 59.100 86.630 60.070 86.930 ;
      RECT 59.100 86.930 59.260 87.030 ;
      RECT 39.150 87.280 39.850 87.980 ;
      RECT 48.950 87.280 49.650 87.980 ;
      RECT 55.450 87.280 56.150 87.980 ;
      RECT 61.650 87.280 62.350 87.980 ;
      RECT 35.435 87.500 39.150 87.760 ;
      RECT 39.850 87.500 42.525 87.760 ;
      RECT 47.435 87.500 48.950 87.760 ;
      RECT 49.650 87.500 51.195 87.760 ;
      RECT 53.935 87.500 55.450 87.760 ;
      RECT 56.150 87.500 58.895 87.760 ;
      RECT 60.435 87.500 61.650 87.760 ;
      RECT 79.500 87.850 92.900 89.150 ;
      RECT 34.500 88.930 59.500 90.130 ;
      RECT 33.500 90.130 34.500 97.930 ;
      RECT 35.070 90.130 35.230 95.500 ;
      RECT 37.450 90.130 37.610 95.030 ;
      RECT 42.210 90.130 42.370 95.030 ;
      RECT 46.970 90.130 47.130 95.030 ;
      RECT 51.730 90.130 51.890 95.030 ;
      RECT 56.490 90.130 56.650 95.030 ;
      RECT 58.870 90.130 59.030 95.500 ;
      RECT 39.830 91.030 39.990 95.030 ;
      RECT 44.590 91.030 44.750 93.680 ;
      RECT 49.350 91.030 49.510 93.680 ;
      RECT 54.110 91.030 54.270 95.030 ;
      RECT 39.560 91.680 39.830 92.380 ;
      RECT 39.990 91.680 40.260 92.380 ;
      RECT 53.840 91.680 54.110 92.380 ;
      RECT 54.270 91.680 54.540 92.380 ;
      RECT 44.320 93.680 45.020 94.380 ;
      RECT 49.080 93.680 49.780 94.380 ;
      RECT 44.590 94.380 44.750 95.030 ;
      RECT 49.350 94.380 49.510 95.030 ;
      RECT 40.750 95.280 41.450 95.980 ;
      RECT 35.070 95.500 36.470 95.760 ;
      RECT 38.590 95.500 40.750 95.760 ;
      RECT 41.450 95.500 55.510 95.760 ;
      RECT 57.630 95.500 59.030 95.760 ;
      RECT 34.500 96.730 68.800 97.930 ;
      RECT 35.070 97.930 35.230 103.000 ;
      RECT 37.450 97.930 37.610 102.530 ;
      RECT 42.210 97.930 42.370 102.530 ;
      RECT 46.970 97.930 47.130 102.530 ;
      RECT 51.730 97.930 51.890 102.530 ;
      RECT 56.490 97.930 56.650 102.530 ;
      RECT 61.250 97.930 61.410 102.530 ;
      RECT 66.010 97.930 66.170 102.530 ;
      RECT 68.390 97.930 68.550 103.000 ;
      RECT 39.830 98.530 39.990 102.530 ;
      RECT 44.590 98.530 44.750 102.530 ;
      RECT 49.350 98.530 49.510 102.530 ;
      RECT 54.110 98.530 54.270 102.530 ;
      RECT 58.870 98.530 59.030 102.530 ;
      RECT 63.630 98.530 63.790 102.530 ;
      RECT 39.560 99.180 39.830 99.880 ;
      RECT 39.990 99.180 40.260 99.880 ;
      RECT 44.320 99.180 44.590 99.880 ;
      RECT 44.750 99.180 45.020 99.880 ;
      RECT 49.080 99.180 49.350 99.880 ;
      RECT 49.510 99.180 49.780 99.880 ;
      RECT 53.840 99.180 54.110 99.880 ;
      RECT 54.270 99.180 54.540 99.880 ;
      RECT 58.600 99.180 58.870 99.880 ;
      RECT 59.030 99.180 59.300 99.880 ;
      RECT 63.360 99.180 63.630 99.880 ;
      RECT 63.790 99.180 64.060 99.880 ;
      RECT 40.750 102.780 41.450 103.480 ;
      RECT 35.070 103.000 36.470 103.260 ;
      RECT 38.590 103.000 40.750 103.260 ;
      RECT 41.450 103.000 65.030 103.260 ;
      RECT 67.150 103.000 68.550 103.260 ;
      RECT 0.350 103.085 1.050 103.285 ;
      RECT 14.350 103.085 15.050 103.285 ;
      RECT 16.350 103.085 17.050 103.285 ;
      RECT 30.350 103.085 31.050 103.285 ;
      RECT 0.220 103.285 1.180 103.585 ;
      RECT 2.220 103.285 5.180 103.585 ;
      RECT 6.220 103.285 9.180 103.585 ;
      RECT 10.220 103.285 13.180 103.585 ;
      RECT 14.220 103.285 15.180 103.585 ;
      RECT 16.220 103.285 17.180 103.585 ;
      RECT 18.220 103.285 21.180 103.585 ;
      RECT 22.220 103.285 25.180 103.585 ;
      RECT 26.220 103.285 29.180 103.585 ;
      RECT 30.220 103.285 31.180 103.585 ;
      RECT 0.350 103.585 1.050 103.785 ;
      RECT 14.350 103.585 15.050 103.785 ;
      RECT 16.350 103.585 17.050 103.785 ;
      RECT 30.350 103.585 31.050 103.785 ;
      RECT 1.000 106.430 69.500 107.630 ;
      RECT 2.570 107.630 2.730 113.930 ;
      RECT 5.570 107.630 5.730 113.930 ;
      RECT 8.570 107.630 8.730 113.930 ;
      RECT 12.570 108.930 12.730 112.680 ;
      RECT 13.950 108.930 14.110 113.930 ;
      RECT 15.330 108.930 15.490 112.680 ;
      RECT 16.710 108.930 16.870 113.930 ;
      RECT 18.090 108.930 18.250 112.680 ;
      RECT 20.570 108.930 20.730 112.680 ;
      RECT 21.950 108.930 22.110 111.080 ;
      RECT 23.330 108.930 23.490 112.680 ;
      RECT 24.710 108.930 24.870 111.080 ;
      RECT 26.090 108.930 26.250 112.680 ;
      RECT 28.570 108.930 28.730 112.680 ;
      RECT 29.950 108.930 30.110 113.930 ;
      RECT 31.330 108.930 31.490 112.680 ;
      RECT 32.710 108.930 32.870 113.930 ;
      RECT 34.090 108.930 34.250 112.680 ;
      RECT 35.470 108.930 35.630 113.930 ;
      RECT 36.850 108.930 37.010 112.680 ;
      RECT 38.230 108.930 38.390 113.930 ;
      RECT 39.610 108.930 39.770 112.680 ;
      RECT 40.990 108.930 41.150 113.930 ;
      RECT 42.370 108.930 42.530 112.680 ;
      RECT 43.750 108.930 43.910 113.930 ;
      RECT 45.130 108.930 45.290 112.680 ;
      RECT 46.510 108.930 46.670 113.930 ;
      RECT 47.890 108.930 48.050 112.680 ;
      RECT 49.270 108.930 49.430 113.930 ;
      RECT 50.650 108.930 50.810 112.680 ;
      RECT 52.030 108.930 52.190 113.930 ;
      RECT 53.410 108.930 53.570 112.680 ;
      RECT 54.790 108.930 54.950 113.930 ;
      RECT 56.170 108.930 56.330 112.680 ;
      RECT 57.550 108.930 57.710 113.930 ;
      RECT 58.930 108.930 59.090 112.680 ;
      RECT 60.310 108.930 60.470 113.930 ;
      RECT 61.690 108.930 61.850 112.680 ;
      RECT 13.680 109.480 13.950 110.180 ;
      RECT 14.110 109.480 14.380 110.180 ;
      RECT 16.440 109.480 16.710 110.180 ;
      RECT 16.870 109.480 17.140 110.180 ;
      RECT 29.680 109.480 29.950 110.180 ;
      RECT 30.110 109.480 30.380 110.180 ;
      RECT 32.440 109.480 32.710 110.180 ;
      RECT 32.870 109.480 33.140 110.180 ;
      RECT 35.200 109.480 35.470 110.180 ;
      RECT 35.630 109.480 35.900 110.180 ;
      RECT 37.960 109.480 38.230 110.180 ;
      RECT 38.390 109.480 38.660 110.180 ;
      RECT 40.720 109.480 40.990 110.180 ;
      RECT 41.150 109.480 41.420 110.180 ;
      RECT 43.480 109.480 43.750 110.180 ;
      RECT 43.910 109.480 44.180 110.180 ;
      RECT 46.240 109.480 46.510 110.180 ;
      RECT 46.670 109.480 46.940 110.180 ;
      RECT 49.000 109.480 49.270 110.180 ;
      RECT 49.430 109.480 49.700 110.180 ;
      RECT 51.760 109.480 52.030 110.180 ;
      RECT 52.190 109.480 52.460 110.180 ;
      RECT 54.520 109.480 54.790 110.180 ;
      RECT 54.950 109.480 55.220 110.180 ;
      RECT 57.280 109.480 57.550 110.180 ;
      RECT 57.710 109.480 57.980 110.180 ;
      RECT 60.040 109.480 60.310 110.180 ;
      RECT 60.470 109.480 60.740 110.180 ;
      RECT 3.080 110.580 3.780 111.280 ;
      RECT 6.080 110.580 6.780 111.280 ;
      RECT 9.080 110.580 9.780 111.280 ;
      RECT 21.680 111.080 22.380 111.780 ;
      RECT 24.440 111.080 25.140 111.780 ;
      RECT 3.350 111.280 3.510 113.930 ;
      RECT 6.350 111.280 6.510 113.930 ;
      RECT 9.350 111.280 9.510 113.930 ;
      RECT 21.950 111.780 22.110 113.930 ;
      RECT 24.710 111.780 24.870 113.930 ;
      RECT 12.300 112.680 13.000 113.380 ;
      RECT 15.060 112.680 15.760 113.380 ;
      RECT 17.820 112.680 18.520 113.380 ;
      RECT 20.300 112.680 21.000 113.380 ;
      RECT 23.060 112.680 23.760 113.380 ;
      RECT 25.820 112.680 26.520 113.380 ;
      RECT 28.300 112.680 29.000 113.380 ;
      RECT 31.060 112.680 31.760 113.380 ;
      RECT 33.820 112.680 34.520 113.380 ;
      RECT 36.580 112.680 37.280 113.380 ;
      RECT 39.340 112.680 40.040 113.380 ;
      RECT 42.100 112.680 42.800 113.380 ;
      RECT 44.860 112.680 45.560 113.380 ;
      RECT 47.620 112.680 48.320 113.380 ;
      RECT 50.380 112.680 51.080 113.380 ;
      RECT 53.140 112.680 53.840 113.380 ;
      RECT 55.900 112.680 56.600 113.380 ;
      RECT 58.660 112.680 59.360 113.380 ;
      RECT 61.420 112.680 62.120 113.380 ;
      RECT 12.570 113.380 12.730 113.930 ;
      RECT 15.330 113.380 15.490 113.930 ;
      RECT 18.090 113.380 18.250 113.930 ;
      RECT 20.570 113.380 20.730 113.930 ;
      RECT 23.330 113.380 23.490 113.930 ;
      RECT 26.090 113.380 26.250 113.930 ;
      RECT 28.570 113.380 28.730 113.930 ;
      RECT 31.330 113.380 31.490 113.930 ;
      RECT 34.090 113.380 34.250 113.930 ;
      RECT 36.850 113.380 37.010 113.930 ;
      RECT 39.610 113.380 39.770 113.930 ;
      RECT 42.370 113.380 42.530 113.930 ;
      RECT 45.130 113.380 45.290 113.930 ;
      RECT 47.890 113.380 48.050 113.930 ;
      RECT 50.650 113.380 50.810 113.930 ;
      RECT 53.410 113.380 53.570 113.930 ;
      RECT 56.170 113.380 56.330 113.930 ;
      RECT 58.930 113.380 59.090 113.930 ;
      RECT 61.690 113.380 61.850 113.930 ;
      RECT 4.200 114.180 4.900 114.880 ;
      RECT 19.050 114.180 19.750 114.880 ;
      RECT 2.910 114.400 4.200 114.660 ;
      RECT 4.900 114.400 9.170 114.660 ;
      RECT 13.210 114.400 19.050 114.660 ;
      RECT 19.750 114.400 61.210 114.660 ;
      RECT 1.000 115.830 69.500 117.030 ;
      RECT 2.070 117.030 2.230 123.400 ;
      RECT 4.450 117.030 4.610 122.930 ;
      RECT 9.210 117.030 9.370 122.930 ;
      RECT 13.970 117.030 14.130 122.930 ;
      RECT 18.730 117.030 18.890 122.930 ;
      RECT 23.490 117.030 23.650 122.930 ;
      RECT 28.250 117.030 28.410 122.930 ;
      RECT 33.010 117.030 33.170 122.930 ;
      RECT 37.770 117.030 37.930 122.930 ;
      RECT 42.530 117.030 42.690 122.930 ;
      RECT 47.290 117.030 47.450 122.930 ;
      RECT 52.050 117.030 52.210 122.930 ;
      RECT 56.810 117.030 56.970 122.930 ;
      RECT 61.570 117.030 61.730 122.930 ;
      RECT 63.950 117.030 64.110 123.400 ;
      RECT 6.830 117.930 6.990 122.930 ;
      RECT 11.590 117.930 11.750 122.930 ;
      RECT 16.350 117.930 16.510 122.930 ;
      RECT 21.110 117.930 21.270 122.930 ;
      RECT 25.870 117.930 26.030 122.930 ;
      RECT 30.630 117.930 30.790 122.930 ;
      RECT 35.390 117.930 35.550 121.080 ;
      RECT 40.150 117.930 40.310 121.080 ;
      RECT 44.910 117.930 45.070 121.080 ;
      RECT 49.670 117.930 49.830 122.930 ;
      RECT 54.430 117.930 54.590 122.930 ;
      RECT 59.190 117.930 59.350 122.930 ;
      RECT 6.560 119.080 6.830 119.780 ;
      RECT 6.990 119.080 7.260 119.780 ;
      RECT 11.320 119.080 11.590 119.780 ;
      RECT 11.750 119.080 12.020 119.780 ;
      RECT 16.080 119.080 16.350 119.780 ;
      RECT 16.510 119.080 16.780 119.780 ;
      RECT 20.840 119.080 21.110 119.780 ;
      RECT 21.270 119.080 21.540 119.780 ;
      RECT 25.600 119.080 25.870 119.780 ;
      RECT 26.030 119.080 26.300 119.780 ;
      RECT 30.360 119.080 30.630 119.780 ;
      RECT 30.790 119.080 31.060 119.780 ;
      RECT 49.400 119.080 49.670 119.780 ;
      RECT 49.830 119.080 50.100 119.780 ;
      RECT 54.160 119.080 54.430 119.780 ;
      RECT 54.590 119.080 54.860 119.780 ;
      RECT 58.920 119.080 59.190 119.780 ;
      RECT 59.350 119.080 59.620 119.780 ;
      RECT 35.120 121.080 35.820 121.780 ;
      RECT 39.880 121.080 40.580 121.780 ;
      RECT 44.640 121.080 45.340 121.780 ;
      RECT 35.390 121.780 35.550 122.930 ;
      RECT 40.150 121.780 40.310 122.930 ;
      RECT 44.910 121.780 45.070 122.930 ;
      RECT 27.050 123.180 27.750 123.880 ;
      RECT 2.070 123.400 3.470 123.660 ;
      RECT 5.590 123.400 27.050 123.660 ;
      RECT 27.750 123.400 60.590 123.660 ;
      RECT 62.710 123.400 64.110 123.660 ;
      RECT 1.000 124.430 69.500 125.630 ;
      RECT 2.070 125.630 2.230 132.260 ;
      RECT 4.450 125.630 4.610 131.530 ;
      RECT 6.830 125.630 6.990 131.530 ;
      RECT 9.210 125.630 9.370 131.530 ;
      RECT 11.590 125.630 11.750 131.530 ;
      RECT 13.970 125.630 14.130 131.530 ;
      RECT 16.350 125.630 16.510 131.530 ;
      RECT 18.730 125.630 18.890 131.530 ;
      RECT 23.490 125.630 23.650 131.530 ;
      RECT 28.250 125.630 28.410 131.530 ;
      RECT 33.010 125.630 33.170 131.530 ;
      RECT 37.770 125.630 37.930 131.530 ;
      RECT 42.530 125.630 42.690 131.530 ;
      RECT 47.290 125.630 47.450 131.530 ;
      RECT 49.670 125.630 49.830 131.530 ;
      RECT 52.050 125.630 52.210 131.530 ;
      RECT 54.430 125.630 54.590 131.530 ;
      RECT 56.810 125.630 56.970 131.530 ;
      RECT 59.190 125.630 59.350 131.530 ;
      RECT 61.570 125.630 61.730 131.530 ;
      RECT 63.950 125.630 64.110 132.260 ;
      RECT 21.110 126.530 21.270 131.530 ;
      RECT 25.870 126.530 26.030 131.530 ;
      RECT 30.630 126.530 30.790 131.530 ;
      RECT 35.390 126.530 35.550 129.680 ;
      RECT 40.150 126.530 40.310 129.680 ;
      RECT 44.910 126.530 45.070 129.680 ;
      RECT 20.840 127.680 21.110 128.380 ;
      RECT 21.270 127.680 21.540 128.380 ;
      RECT 25.600 127.680 25.870 128.380 ;
      RECT 26.030 127.680 26.300 128.380 ;
      RECT 30.360 127.680 30.630 128.380 ;
      RECT 30.790 127.680 31.060 128.380 ;
      RECT 35.120 129.680 35.820 130.380 ;
      RECT 39.880 129.680 40.580 130.380 ;
      RECT 44.640 129.680 45.340 130.380 ;
      RECT 35.390 130.380 35.550 131.530 ;
      RECT 40.150 130.380 40.310 131.530 ;
      RECT 44.910 130.380 45.070 131.530 ;
      RECT 27.050 131.780 27.750 132.480 ;
      RECT 2.230 132.000 17.750 132.260 ;
      RECT 19.870 132.000 27.050 132.260 ;
      RECT 27.750 132.000 46.310 132.260 ;
      RECT 48.430 132.000 63.950 132.260 ;
      RECT 1.000 133.030 73.500 134.230 ;
      RECT 2.070 134.230 2.230 140.600 ;
      RECT 4.450 134.230 4.610 140.130 ;
      RECT 9.210 134.230 9.370 140.130 ;
      RECT 13.970 134.230 14.130 140.130 ;
      RECT 18.730 134.230 18.890 140.130 ;
      RECT 23.490 134.230 23.650 140.130 ;
      RECT 28.250 134.230 28.410 140.130 ;
      RECT 33.010 134.230 33.170 140.130 ;
      RECT 37.770 134.230 37.930 140.130 ;
      RECT 42.530 134.230 42.690 140.130 ;
      RECT 47.290 134.230 47.450 140.130 ;
      RECT 52.050 134.230 52.210 140.130 ;
      RECT 56.810 134.230 56.970 140.130 ;
      RECT 61.570 134.230 61.730 140.130 ;
      RECT 63.950 134.230 64.110 140.600 ;
      RECT 6.830 135.130 6.990 140.130 ;
      RECT 11.590 135.130 11.750 140.130 ;
      RECT 16.350 135.130 16.510 140.130 ;
      RECT 21.110 135.130 21.270 138.280 ;
      RECT 25.870 135.130 26.030 138.280 ;
      RECT 30.630 135.130 30.790 138.280 ;
      RECT 35.390 135.130 35.550 140.130 ;
      RECT 40.150 135.130 40.310 140.130 ;
      RECT 44.910 135.130 45.070 140.130 ;
      RECT 49.670 135.130 49.830 140.130 ;
      RECT 54.430 135.130 54.590 140.130 ;
      RECT 59.190 135.130 59.350 140.130 ;
      RECT 6.560 136.280 6.830 136.980 ;
      RECT 6.990 136.280 7.260 136.980 ;
      RECT 11.320 136.280 11.590 136.980 ;
      RECT 11.750 136.280 12.020 136.980 ;
      RECT 16.080 136.280 16.350 136.980 ;
      RECT 16.510 136.280 16.780 136.980 ;
      RECT 35.120 136.280 35.390 136.980 ;
      RECT 35.550 136.280 35.820 136.980 ;
      RECT 39.880 136.280 40.150 136.980 ;
      RECT 40.310 136.280 40.580 136.980 ;
      RECT 44.640 136.280 44.910 136.980 ;
      RECT 45.070 136.280 45.340 136.980 ;
      RECT 49.400 136.280 49.670 136.980 ;
      RECT 49.830 136.280 50.100 136.980 ;
      RECT 54.160 136.280 54.430 136.980 ;
      RECT 54.590 136.280 54.860 136.980 ;
      RECT 58.920 136.280 59.190 136.980 ;
      RECT 59.350 136.280 59.620 136.980 ;
      RECT 20.840 138.280 21.540 138.980 ;
      RECT 25.600 138.280 26.300 138.980 ;
      RECT 30.360 138.280 31.060 138.980 ;
      RECT 21.110 138.980 21.270 140.130 ;
      RECT 25.870 138.980 26.030 140.130 ;
      RECT 30.630 138.980 30.790 140.130 ;
      RECT 27.050 140.380 27.750 141.080 ;
      RECT 2.070 140.600 3.470 140.860 ;
      RECT 5.590 140.600 27.050 140.860 ;
      RECT 27.750 140.600 60.590 140.860 ;
      RECT 62.710 140.600 64.110 140.860 ;
      RECT 15.840 142.530 16.000 146.530 ;
      RECT 16.620 142.530 16.780 144.680 ;
      RECT 15.570 143.180 15.840 143.880 ;
      RECT 16.000 143.180 16.270 143.880 ;
      RECT 16.350 144.680 17.050 145.380 ;
      RECT 16.620 145.380 16.780 146.530 ;
      RECT 12.120 146.780 12.820 147.480 ;
      RECT 12.820 147.000 16.440 147.260 ;
      RECT 10.550 149.900 11.250 150.600 ;
      RECT 27.050 149.900 27.750 150.600 ;
      RECT 12.170 150.100 14.130 150.400 ;
      RECT 15.170 150.100 17.130 150.400 ;
      RECT 18.170 150.100 20.130 150.400 ;
      RECT 21.170 150.100 23.130 150.400 ;
      RECT 24.170 150.100 26.130 150.400 ;
      RECT 10.670 172.285 12.630 172.585 ;
      RECT 13.670 172.285 15.630 172.585 ;
      RECT 16.670 172.285 18.630 172.585 ;
      RECT 19.670 172.285 21.630 172.585 ;
      RECT 22.670 172.285 24.630 172.585 ;
      RECT 25.670 172.285 27.630 172.585 ;
    LAYER Metal2 ;
      RECT 19.460 2.980 20.160 3.680 ;
      RECT 7.710 3.030 19.460 3.630 ;
      RECT 20.160 3.030 31.910 3.630 ;
      RECT 76.300 3.240 76.700 4.760 ;
      RECT 81.300 3.240 81.700 4.760 ;
      RECT 76.300 7.240 76.700 8.760 ;
      RECT 81.300 7.240 81.700 8.760 ;
      RECT 36.270 7.830 36.670 8.230 ;
      RECT 76.300 11.240 76.700 12.760 ;
      RECT 81.300 11.240 81.700 12.760 ;
      RECT 44.410 11.730 54.330 12.330 ;
      RECT 6.520 14.210 49.570 14.710 ;
      RECT 76.300 15.240 76.700 16.760 ;
      RECT 81.300 15.240 81.700 16.760 ;
      RECT 43.800 17.680 44.500 18.380 ;
      RECT 46.800 18.080 47.200 18.480 ;
      RECT 48.460 18.080 48.860 18.480 ;
      RECT 45.800 18.760 46.200 19.160 ;
      RECT 76.300 19.240 76.700 20.760 ;
      RECT 81.300 19.240 81.700 20.760 ;
      RECT 40.730 19.830 47.200 20.230 ;
      RECT 76.300 23.240 76.700 24.760 ;
      RECT 81.300 23.240 81.700 24.760 ;
      RECT 37.500 24.725 38.200 25.335 ;
      RECT 38.200 24.830 39.750 25.230 ;
      RECT 76.300 27.240 76.700 28.760 ;
      RECT 81.300 27.240 81.700 28.760 ;
      RECT 36.220 30.330 43.830 30.730 ;
      RECT 52.200 32.130 67.250 32.730 ;
      RECT 42.050 32.760 42.450 33.160 ;
      RECT 79.920 34.490 83.080 35.190 ;
      RECT 46.750 35.030 59.600 35.630 ;
      RECT 85.650 37.490 86.050 37.540 ;
      RECT 87.310 37.490 87.710 37.890 ;
      RECT 85.650 37.540 87.310 37.840 ;
      RECT 87.710 37.540 100.900 37.840 ;
      RECT 85.650 37.840 86.050 37.890 ;
      RECT 48.410 37.930 62.360 38.530 ;
      RECT 84.700 38.990 85.100 39.040 ;
      RECT 86.480 38.990 86.880 39.390 ;
      RECT 84.700 39.040 86.480 39.340 ;
      RECT 84.700 39.340 85.100 39.390 ;
      RECT 52.300 40.230 70.250 40.630 ;
      RECT 52.300 41.230 73.250 41.630 ;
      RECT 86.065 41.620 86.465 41.670 ;
      RECT 88.265 41.620 88.665 42.020 ;
      RECT 86.065 41.670 88.265 41.970 ;
      RECT 90.465 41.690 90.865 41.740 ;
      RECT 95.450 41.690 96.150 42.090 ;
      RECT 90.465 41.740 95.450 42.040 ;
      RECT 86.065 41.970 86.465 42.020 ;
      RECT 90.465 42.040 90.865 42.090 ;
      RECT 91.295 42.390 91.695 42.440 ;
      RECT 93.850 42.390 94.550 42.790 ;
      RECT 91.295 42.440 93.850 42.740 ;
      RECT 91.295 42.740 91.695 42.790 ;
      RECT 86.065 43.160 86.465 43.210 ;
      RECT 88.865 43.160 89.265 43.210 ;
      RECT 89.875 43.160 90.275 43.560 ;
      RECT 86.065 43.210 89.875 43.510 ;
      RECT 52.200 43.330 67.250 43.930 ;
      RECT 86.065 43.510 86.465 43.560 ;
      RECT 88.865 43.510 89.265 43.560 ;
      RECT 89.875 43.890 90.275 43.940 ;
      RECT 91.460 43.890 91.860 44.290 ;
      RECT 89.875 43.940 91.460 44.240 ;
      RECT 84.700 44.090 85.100 44.140 ;
      RECT 86.530 44.090 86.930 44.490 ;
      RECT 84.700 44.140 86.530 44.440 ;
      RECT 89.875 44.240 90.275 44.290 ;
      RECT 84.700 44.440 85.100 44.490 ;
      RECT 46.750 46.230 62.360 46.830 ;
      RECT 74.920 47.580 78.080 48.280 ;
      RECT 48.410 49.130 59.600 49.730 ;
      RECT 84.700 51.370 85.100 51.420 ;
      RECT 86.530 51.370 86.930 51.770 ;
      RECT 84.700 51.420 86.530 51.720 ;
      RECT 89.875 51.570 90.275 51.620 ;
      RECT 91.460 51.570 91.860 51.970 ;
      RECT 89.875 51.620 91.460 51.920 ;
      RECT 84.700 51.720 85.100 51.770 ;
      RECT 89.875 51.920 90.275 51.970 ;
      RECT 55.500 52.230 59.500 69.530 ;
      RECT 86.065 52.300 86.465 52.350 ;
      RECT 88.865 52.300 89.265 52.350 ;
      RECT 89.875 52.300 90.275 52.700 ;
      RECT 86.065 52.350 89.875 52.650 ;
      RECT 86.065 52.650 86.465 52.700 ;
      RECT 88.865 52.650 89.265 52.700 ;
      RECT 35.500 53.030 39.500 74.530 ;
      RECT 91.295 53.070 91.695 53.120 ;
      RECT 93.850 53.070 94.550 53.470 ;
      RECT 91.295 53.120 93.850 53.420 ;
      RECT 1.500 53.130 2.500 60.530 ;
      RECT 41.750 53.330 42.750 62.530 ;
      RECT 45.500 53.330 46.500 64.530 ;
      RECT 66.500 53.330 67.500 58.530 ;
      RECT 69.500 53.330 70.500 55.530 ;
      RECT 72.500 53.330 73.500 60.530 ;
      RECT 91.295 53.420 91.695 53.470 ;
      RECT 90.465 53.770 90.865 53.820 ;
      RECT 97.050 53.770 97.750 54.170 ;
      RECT 90.465 53.820 97.050 54.120 ;
      RECT 86.065 53.840 86.465 53.890 ;
      RECT 88.265 53.840 88.665 54.240 ;
      RECT 86.065 53.890 88.265 54.190 ;
      RECT 90.465 54.120 90.865 54.170 ;
      RECT 86.065 54.190 86.465 54.240 ;
      RECT 84.700 56.470 85.100 56.520 ;
      RECT 86.480 56.470 86.880 56.870 ;
      RECT 84.700 56.520 86.480 56.820 ;
      RECT 84.700 56.820 85.100 56.870 ;
      RECT 85.650 57.970 86.050 58.020 ;
      RECT 87.310 57.970 87.710 58.370 ;
      RECT 85.650 58.020 87.310 58.320 ;
      RECT 87.710 58.020 100.900 58.320 ;
      RECT 85.650 58.320 86.050 58.370 ;
      RECT 79.920 61.320 83.080 62.020 ;
      RECT 85.650 64.970 86.050 65.020 ;
      RECT 87.310 64.970 87.710 65.370 ;
      RECT 85.650 65.020 87.310 65.320 ;
      RECT 87.710 65.020 100.900 65.320 ;
      RECT 85.650 65.320 86.050 65.370 ;
      RECT 84.700 66.470 85.100 66.520 ;
      RECT 86.480 66.470 86.880 66.870 ;
      RECT 84.700 66.520 86.480 66.820 ;
      RECT 84.700 66.820 85.100 66.870 ;
      RECT 86.065 69.100 86.465 69.150 ;
      RECT 88.265 69.100 88.665 69.500 ;
      RECT 86.065 69.150 88.265 69.450 ;
      RECT 90.465 69.170 90.865 69.220 ;
      RECT 98.650 69.170 99.350 69.570 ;
      RECT 90.465 69.220 98.650 69.520 ;
      RECT 86.065 69.450 86.465 69.500 ;
      RECT 90.465 69.520 90.865 69.570 ;
      RECT 91.295 69.870 91.695 69.920 ;
      RECT 93.850 69.870 94.550 70.270 ;
      RECT 91.295 69.920 93.850 70.220 ;
      RECT 91.295 70.220 91.695 70.270 ;
      RECT 86.065 70.640 86.465 70.690 ;
      RECT 88.865 70.640 89.265 70.690 ;
      RECT 89.875 70.640 90.275 71.040 ;
      RECT 86.065 70.690 89.875 70.990 ;
      RECT 86.065 70.990 86.465 71.040 ;
      RECT 88.865 70.990 89.265 71.040 ;
      RECT 89.875 71.370 90.275 71.420 ;
      RECT 91.460 71.370 91.860 71.770 ;
      RECT 89.875 71.420 91.460 71.720 ;
      RECT 84.700 71.570 85.100 71.620 ;
      RECT 86.530 71.570 86.930 71.970 ;
      RECT 84.700 71.620 86.530 71.920 ;
      RECT 89.875 71.720 90.275 71.770 ;
      RECT 84.700 71.920 85.100 71.970 ;
      RECT 74.920 75.060 78.080 75.760 ;
      RECT 35.500 75.530 39.500 80.730 ;
      RECT 50.980 75.530 51.980 79.530 ;
      RECT 62.700 75.530 63.700 79.530 ;
      RECT 64.300 75.530 65.300 79.530 ;
      RECT 65.900 75.530 66.900 79.530 ;
      RECT 69.500 75.530 73.500 79.530 ;
      RECT 44.000 76.530 45.000 79.530 ;
      RECT 47.480 76.530 48.480 83.430 ;
      RECT 61.600 76.530 62.400 79.530 ;
      RECT 84.700 78.850 85.100 78.900 ;
      RECT 86.530 78.850 86.930 79.250 ;
      RECT 84.700 78.900 86.530 79.200 ;
      RECT 89.875 79.050 90.275 79.100 ;
      RECT 91.460 79.050 91.860 79.450 ;
      RECT 89.875 79.100 91.460 79.400 ;
      RECT 84.700 79.200 85.100 79.250 ;
      RECT 89.875 79.400 90.275 79.450 ;
      RECT 86.065 79.780 86.465 79.830 ;
      RECT 88.865 79.780 89.265 79.830 ;
      RECT 89.875 79.780 90.275 80.180 ;
      RECT 86.065 79.830 89.875 80.130 ;
      RECT 86.065 80.130 86.465 80.180 ;
      RECT 88.865 80.130 89.265 80.180 ;
      RECT 91.295 80.550 91.695 80.600 ;
      RECT 93.850 80.550 94.550 80.950 ;
      RECT 91.295 80.600 93.850 80.900 ;
      RECT 91.295 80.900 91.695 80.950 ;
      RECT 90.465 81.250 90.865 81.300 ;
      RECT 100.250 81.250 100.950 81.650 ;
      RECT 90.465 81.300 100.250 81.600 ;
      RECT 86.065 81.320 86.465 81.370 ;
      RECT 88.265 81.320 88.665 81.720 ;
      RECT 86.065 81.370 88.265 81.670 ;
      RECT 90.465 81.600 90.865 81.650 ;
      RECT 86.065 81.670 86.465 81.720 ;
      RECT 35.000 83.430 38.060 84.630 ;
      RECT 41.000 83.430 44.060 84.630 ;
      RECT 47.000 83.430 48.480 84.630 ;
      RECT 58.250 83.430 61.330 84.630 ;
      RECT 51.130 83.680 51.830 84.380 ;
      RECT 54.130 83.680 54.830 84.380 ;
      RECT 57.130 83.680 57.830 84.380 ;
      RECT 84.700 83.950 85.100 84.000 ;
      RECT 86.480 83.950 86.880 84.350 ;
      RECT 84.700 84.000 86.480 84.300 ;
      RECT 84.700 84.300 85.100 84.350 ;
      RECT 35.000 85.430 38.060 86.630 ;
      RECT 41.000 85.430 44.060 86.630 ;
      RECT 46.250 85.430 48.130 86.630 ;
      RECT 85.650 85.450 86.050 85.500 ;
      RECT 87.310 85.450 87.710 85.850 ;
      RECT 85.650 85.500 87.310 85.800 ;
      RECT 87.710 85.500 100.900 85.800 ;
      RECT 34.800 85.680 35.000 86.380 ;
      RECT 40.800 85.680 41.000 86.380 ;
      RECT 59.800 85.680 60.500 86.380 ;
      RECT 85.650 85.800 86.050 85.850 ;
      RECT 39.150 87.280 39.850 87.980 ;
      RECT 48.950 87.280 49.650 87.980 ;
      RECT 55.450 87.280 56.150 87.980 ;
      RECT 61.650 87.280 62.350 87.980 ;
      RECT 79.920 88.150 83.080 88.850 ;
      RECT 35.000 91.430 59.100 92.630 ;
      RECT 35.000 93.430 59.100 94.630 ;
      RECT 40.750 95.280 41.450 95.980 ;
      RECT 35.000 98.930 68.620 100.130 ;
      RECT 40.750 102.780 41.450 103.480 ;
      RECT 0.350 103.085 1.050 103.785 ;
      RECT 14.350 103.085 15.050 103.785 ;
      RECT 16.350 103.085 17.050 103.785 ;
      RECT 30.350 103.085 31.050 103.785 ;
      RECT 12.500 109.330 27.900 110.330 ;
      RECT 28.500 109.330 63.700 110.330 ;
      RECT 3.080 110.580 3.780 111.280 ;
      RECT 6.080 110.580 6.780 111.280 ;
      RECT 9.080 110.580 9.780 111.280 ;
      RECT 20.500 110.930 65.300 111.930 ;
      RECT 12.500 112.530 18.320 112.680 ;
      RECT 20.500 112.530 26.320 112.680 ;
      RECT 28.500 112.530 61.920 112.680 ;
      RECT 12.300 112.680 18.520 113.380 ;
      RECT 20.300 112.680 26.520 113.380 ;
      RECT 28.300 112.680 62.120 113.380 ;
      RECT 12.500 113.380 18.320 113.530 ;
      RECT 20.500 113.380 26.320 113.530 ;
      RECT 28.500 113.380 61.920 113.530 ;
      RECT 4.200 114.180 4.900 114.880 ;
      RECT 19.050 114.180 19.750 114.880 ;
      RECT 4.380 118.930 61.800 119.930 ;
      RECT 32.940 120.930 66.900 121.930 ;
      RECT 27.050 123.180 27.750 123.880 ;
      RECT 14.900 127.530 33.240 128.530 ;
      RECT 22.900 129.530 47.520 130.530 ;
      RECT 27.050 131.780 27.750 132.480 ;
      RECT 4.380 136.130 61.800 137.130 ;
      RECT 18.660 138.130 66.900 139.130 ;
      RECT 27.050 140.380 27.750 141.080 ;
      RECT 15.570 143.030 27.750 144.030 ;
      RECT 16.350 144.680 17.050 145.380 ;
      RECT 12.120 146.780 12.820 147.480 ;
      RECT 10.550 149.900 17.050 150.600 ;
      RECT 27.050 149.900 27.750 150.600 ;
    LAYER Metal3 ;
      RECT 19.460 2.980 20.160 3.680 ;
      RECT 76.300 3.240 76.700 4.760 ;
      RECT 81.300 3.240 81.700 4.760 ;
      RECT 76.300 7.240 76.700 8.760 ;
      RECT 81.300 7.240 81.700 8.760 ;
      RECT 36.270 7.830 36.670 8.030 ;
      RECT 36.220 8.030 36.720 30.730 ;
      RECT 76.300 11.240 76.700 12.760 ;
      RECT 81.300 11.240 81.700 12.760 ;
      RECT 48.410 11.780 48.910 49.680 ;
      RECT 46.750 14.230 47.250 46.780 ;
      RECT 76.300 15.240 76.700 16.760 ;
      RECT 81.300 15.240 81.700 16.760 ;
      RECT 43.800 17.680 44.500 18.380 ;
      RECT 45.750 18.760 46.250 53.830 ;
      RECT 76.300 19.240 76.700 20.760 ;
      RECT 81.300 19.240 81.700 20.760 ;
      RECT 76.300 23.240 76.700 24.760 ;
      RECT 81.300 23.240 81.700 24.760 ;
      RECT 37.500 24.725 38.200 25.335 ;
      RECT 76.300 27.240 76.700 28.760 ;
      RECT 81.300 27.240 81.700 28.760 ;
      RECT 66.750 32.230 67.250 53.830 ;
      RECT 42.000 32.760 42.500 53.830 ;
      RECT 84.500 34.190 85.300 89.150 ;
      RECT 79.920 34.490 83.080 35.190 ;
      RECT 69.750 40.230 70.250 53.830 ;
      RECT 72.750 41.230 73.250 53.830 ;
      RECT 95.450 41.690 96.150 42.090 ;
      RECT 95.500 42.090 96.100 171.765 ;
      RECT 93.850 42.390 94.550 42.790 ;
      RECT 93.900 42.790 94.500 53.070 ;
      RECT 74.920 47.580 78.080 48.280 ;
      RECT 93.850 53.070 94.550 53.470 ;
      RECT 1.650 53.130 2.350 53.830 ;
      RECT 93.900 53.470 94.500 69.870 ;
      RECT 97.050 53.770 97.750 54.170 ;
      RECT 69.500 54.130 84.500 55.130 ;
      RECT 97.100 54.170 97.700 171.765 ;
      RECT 65.900 57.530 67.500 58.530 ;
      RECT 1.000 59.530 73.500 60.530 ;
      RECT 79.920 61.320 83.080 62.020 ;
      RECT 41.750 61.530 65.300 62.530 ;
      RECT 45.500 63.530 51.980 64.530 ;
      RECT 55.500 65.530 78.500 69.530 ;
      RECT 98.650 69.170 99.350 69.570 ;
      RECT 98.700 69.570 99.300 171.765 ;
      RECT 93.850 69.870 94.550 70.270 ;
      RECT 93.900 70.270 94.500 80.550 ;
      RECT 35.500 70.530 83.500 74.530 ;
      RECT 74.920 75.060 78.080 75.760 ;
      RECT 35.500 75.530 39.500 76.530 ;
      RECT 50.980 75.530 51.980 76.530 ;
      RECT 62.700 75.530 63.700 76.530 ;
      RECT 64.300 75.530 65.300 76.530 ;
      RECT 65.900 75.530 66.900 76.530 ;
      RECT 69.500 75.530 73.500 76.530 ;
      RECT 44.150 77.680 44.850 78.380 ;
      RECT 61.800 77.680 62.200 78.380 ;
      RECT 44.150 78.830 44.850 100.680 ;
      RECT 51.130 78.830 51.830 102.080 ;
      RECT 61.650 78.830 62.350 106.480 ;
      RECT 62.850 78.830 63.550 110.180 ;
      RECT 64.450 78.830 65.150 111.780 ;
      RECT 66.050 78.830 66.750 138.980 ;
      RECT 47.630 80.230 48.330 80.930 ;
      RECT 93.850 80.550 94.550 80.950 ;
      RECT 93.900 80.950 94.500 171.765 ;
      RECT 100.250 81.250 100.950 81.650 ;
      RECT 100.300 81.650 100.900 171.765 ;
      RECT 37.150 83.680 37.850 99.280 ;
      RECT 42.950 83.680 43.650 103.480 ;
      RECT 54.130 83.680 54.830 97.880 ;
      RECT 57.130 83.680 57.830 99.280 ;
      RECT 58.250 83.680 58.950 96.480 ;
      RECT 35.650 85.680 36.350 96.480 ;
      RECT 41.650 85.680 42.350 94.380 ;
      RECT 46.250 85.680 46.950 97.880 ;
      RECT 59.800 85.680 60.500 99.880 ;
      RECT 39.150 87.280 39.850 97.880 ;
      RECT 48.950 87.280 49.650 100.680 ;
      RECT 55.450 87.280 56.150 102.080 ;
      RECT 79.920 88.150 83.080 88.850 ;
      RECT 40.750 95.280 41.450 103.480 ;
      RECT 0.350 97.180 1.050 103.785 ;
      RECT 14.350 98.580 15.050 103.785 ;
      RECT 4.200 99.980 4.900 114.880 ;
      RECT 3.080 101.380 3.780 111.280 ;
      RECT 6.080 102.780 6.780 111.280 ;
      RECT 19.050 102.780 19.750 114.880 ;
      RECT 30.350 102.780 31.050 103.785 ;
      RECT 16.350 103.085 17.050 150.600 ;
      RECT 9.080 104.180 9.780 111.280 ;
      RECT 27.050 104.180 27.750 150.600 ;
      RECT 12.120 105.780 12.820 147.480 ;
      RECT 15.050 112.680 15.750 128.380 ;
      RECT 23.050 112.680 23.750 130.380 ;
      RECT 41.150 112.680 41.850 136.980 ;
    LAYER Metal4 ;
      RECT 74.500 1.000 78.500 76.650 ;
      RECT 79.500 1.000 83.500 89.150 ;
      RECT 19.460 2.980 20.160 3.680 ;
      RECT 43.800 17.680 44.500 18.380 ;
      RECT 37.500 24.725 38.200 25.335 ;
      RECT 1.650 53.130 2.350 53.830 ;
      RECT 65.900 57.530 66.900 76.530 ;
      RECT 62.700 59.530 63.700 76.530 ;
      RECT 64.300 61.530 65.300 76.530 ;
      RECT 50.980 63.530 51.980 76.530 ;
      RECT 69.500 65.530 73.500 76.530 ;
      RECT 35.500 70.530 39.500 76.530 ;
      RECT 44.150 77.680 44.850 78.380 ;
      RECT 61.650 77.680 62.350 171.765 ;
      RECT 94.000 77.680 94.400 78.380 ;
      RECT 1.000 80.080 48.330 81.080 ;
      RECT 35.650 95.730 58.950 96.530 ;
      RECT 0.350 97.130 54.830 97.930 ;
      RECT 14.350 98.530 57.830 99.330 ;
      RECT 4.200 99.930 49.650 100.730 ;
      RECT 3.080 101.330 56.150 102.130 ;
      RECT 6.080 102.730 43.650 103.530 ;
      RECT 9.080 104.130 27.750 104.930 ;
      RECT 12.120 105.730 61.650 106.530 ;
    LAYER Metal5 ;
      RECT 18.810 2.930 20.810 17.030 ;
      RECT 0.000 17.030 35.800 52.830 ;
      RECT 35.800 17.530 44.500 18.530 ;
      RECT 37.120 24.300 38.580 25.760 ;
      RECT 1.500 52.830 2.500 53.790 ;
      RECT 1.650 53.790 2.350 53.830 ;
      RECT 44.150 77.530 94.550 78.530 ;
    LAYER TopMetal1 ;
      RECT 0.890 17.920 34.910 51.940 ;
      RECT 34.910 23.980 38.900 26.080 ;
  END
END lufmuxbuf

END LIBRARY
