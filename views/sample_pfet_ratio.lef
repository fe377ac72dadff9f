VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sample_pfet_ratio
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sample_pfet_ratio 0 0 ;
  SIZE 29.440 BY 6.230 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.770 0.770 28.670 1.070 ;
    END
  END vdd
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.770 3.860 28.670 4.180 ;
    END
  END in
  PIN out1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.770 4.500 28.670 4.820 ;
    END
  END out1
  PIN out2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.770 5.140 28.670 5.460 ;
    END
  END out2
  OBS
      LAYER li1 ;
          RECT 1.870 1.265 2.040 2.275 ;
          RECT 2.510 1.265 2.680 2.275 ;
          RECT 1.010 2.510 2.700 2.680 ;
          RECT 4.660 1.265 4.830 2.275 ;
          RECT 5.300 1.265 5.470 2.275 ;
          RECT 3.800 2.510 5.490 2.680 ;
          RECT 7.450 1.265 7.620 2.275 ;
          RECT 8.090 1.265 8.260 2.275 ;
          RECT 6.590 2.510 8.280 2.680 ;
          RECT 10.240 1.265 10.410 2.275 ;
          RECT 10.880 1.265 11.050 2.275 ;
          RECT 9.380 2.510 11.070 2.680 ;
          RECT 13.030 1.265 13.200 2.275 ;
          RECT 13.670 1.265 13.840 2.275 ;
          RECT 12.170 2.510 13.860 2.680 ;
          RECT 15.820 1.265 15.990 2.275 ;
          RECT 16.460 1.265 16.630 2.275 ;
          RECT 14.960 2.510 16.650 2.680 ;
          RECT 18.610 1.265 18.780 2.275 ;
          RECT 19.250 1.265 19.420 2.275 ;
          RECT 17.750 2.510 19.440 2.680 ;
          RECT 21.400 1.265 21.570 2.275 ;
          RECT 22.040 1.265 22.210 2.275 ;
          RECT 20.540 2.510 22.230 2.680 ;
          RECT 24.190 1.265 24.360 2.275 ;
          RECT 24.830 1.265 25.000 2.275 ;
          RECT 23.330 2.510 25.020 2.680 ;
          RECT 26.980 1.265 27.150 2.275 ;
          RECT 27.620 1.265 27.790 2.275 ;
          RECT 26.120 2.510 27.810 2.680 ;
          RECT 0.180 0.180 29.260 0.470 ;
          RECT 0.180 5.760 29.260 6.050 ;
          RECT 0.180 0.470 0.470 5.760 ;
          RECT 28.970 0.470 29.260 5.760 ;
      LAYER met1 ;
          RECT 1.840 1.060 2.070 2.275 ;
          RECT 2.480 1.265 2.710 3.070 ;
          RECT 1.840 0.770 2.070 1.070 ;
          RECT 2.480 3.060 2.710 3.360 ;
          RECT 1.010 2.445 1.300 2.745 ;
          RECT 2.700 3.060 3.360 3.360 ;
          RECT 3.040 1.060 3.360 3.360 ;
          RECT 1.010 1.060 1.300 2.745 ;
          RECT 4.630 1.060 4.860 2.275 ;
          RECT 5.270 1.265 5.500 3.070 ;
          RECT 4.630 0.770 4.860 1.070 ;
          RECT 5.270 3.060 5.500 3.360 ;
          RECT 3.800 2.445 4.090 2.745 ;
          RECT 5.225 3.060 5.545 5.460 ;
          RECT 3.800 2.445 4.120 4.180 ;
          RECT 7.420 1.060 7.650 2.275 ;
          RECT 8.060 1.265 8.290 3.070 ;
          RECT 7.420 0.770 7.650 1.070 ;
          RECT 8.060 3.060 8.290 3.360 ;
          RECT 6.590 2.445 6.880 2.745 ;
          RECT 8.015 3.060 8.335 4.180 ;
          RECT 6.590 2.445 6.910 4.180 ;
          RECT 10.210 1.060 10.440 2.275 ;
          RECT 10.850 1.265 11.080 3.070 ;
          RECT 10.210 0.770 10.440 1.070 ;
          RECT 10.850 3.060 11.080 3.360 ;
          RECT 9.380 2.445 9.670 2.745 ;
          RECT 10.805 3.060 11.125 4.820 ;
          RECT 9.380 2.445 9.700 4.180 ;
          RECT 13.000 1.060 13.230 2.275 ;
          RECT 13.640 1.265 13.870 3.070 ;
          RECT 13.000 0.770 13.230 1.070 ;
          RECT 13.640 3.060 13.870 3.360 ;
          RECT 12.170 2.445 12.460 2.745 ;
          RECT 13.595 3.060 13.915 5.460 ;
          RECT 12.170 2.445 12.490 4.180 ;
          RECT 15.790 1.060 16.020 2.275 ;
          RECT 16.430 1.265 16.660 3.070 ;
          RECT 15.790 0.770 16.020 1.070 ;
          RECT 16.430 3.060 16.660 3.360 ;
          RECT 14.960 2.445 15.250 2.745 ;
          RECT 16.385 3.060 16.705 5.460 ;
          RECT 14.960 2.445 15.280 4.180 ;
          RECT 18.580 1.060 18.810 2.275 ;
          RECT 19.220 1.265 19.450 3.070 ;
          RECT 18.580 0.770 18.810 1.070 ;
          RECT 19.220 3.060 19.450 3.360 ;
          RECT 17.750 2.445 18.040 2.745 ;
          RECT 19.175 3.060 19.495 4.820 ;
          RECT 17.750 2.445 18.070 4.180 ;
          RECT 21.370 1.060 21.600 2.275 ;
          RECT 22.010 1.265 22.240 3.070 ;
          RECT 21.370 0.770 21.600 1.070 ;
          RECT 22.010 3.060 22.240 3.360 ;
          RECT 20.540 2.445 20.830 2.745 ;
          RECT 21.965 3.060 22.285 4.180 ;
          RECT 20.540 2.445 20.860 4.180 ;
          RECT 24.160 1.060 24.390 2.275 ;
          RECT 24.800 1.265 25.030 3.070 ;
          RECT 24.160 0.770 24.390 1.070 ;
          RECT 24.800 3.060 25.030 3.360 ;
          RECT 23.330 2.445 23.620 2.745 ;
          RECT 24.755 3.060 25.075 5.460 ;
          RECT 23.330 2.445 23.650 4.180 ;
          RECT 26.950 1.060 27.180 2.275 ;
          RECT 27.590 1.265 27.820 3.070 ;
          RECT 26.950 0.770 27.180 1.070 ;
          RECT 27.590 3.060 27.820 3.360 ;
          RECT 26.120 2.445 26.410 2.745 ;
          RECT 27.810 3.060 28.470 3.360 ;
          RECT 28.150 1.060 28.470 3.360 ;
          RECT 26.120 1.060 26.410 2.745 ;
          RECT 0.180 0.180 29.260 0.470 ;
          RECT 0.180 5.760 29.260 6.050 ;
          RECT 0.180 0.470 0.470 5.760 ;
          RECT 28.970 0.470 29.260 5.760 ;
          RECT 0.180 0.770 29.260 1.070 ;
  END
END sample_pfet_ratio

END LIBRARY
