VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sample_cascode_mirror
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sample_cascode_mirror 0 0 ;
  SIZE 22.180 BY 15.070 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.180 0.180 22.000 0.470 ;
    END
  END vdd
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.770 4.860 21.410 5.180 ;
    END
  END g
  PIN vc
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.480 13.470 13.690 13.790 ;
    END
  END vc
  PIN x1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.770 5.500 21.410 5.820 ;
    END
  END x1
  PIN x2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.770 6.140 21.410 6.460 ;
    END
  END x2
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.480 14.110 13.690 14.430 ;
    END
  END in
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.480 14.750 13.690 15.070 ;
    END
  END out
  OBS
      LAYER li1 ;
          RECT 1.870 1.255 2.040 3.285 ;
          RECT 3.160 1.255 3.330 3.285 ;
          RECT 0.995 3.510 3.365 3.680 ;
          RECT 5.310 1.255 5.480 3.285 ;
          RECT 6.600 1.255 6.770 3.285 ;
          RECT 4.435 3.510 6.805 3.680 ;
          RECT 8.750 1.255 8.920 3.285 ;
          RECT 10.040 1.255 10.210 3.285 ;
          RECT 7.875 3.510 10.245 3.680 ;
          RECT 12.190 1.255 12.360 3.285 ;
          RECT 13.480 1.255 13.650 3.285 ;
          RECT 11.315 3.510 13.685 3.680 ;
          RECT 15.630 1.255 15.800 3.285 ;
          RECT 16.920 1.255 17.090 3.285 ;
          RECT 14.755 3.510 17.125 3.680 ;
          RECT 19.070 1.255 19.240 3.285 ;
          RECT 20.360 1.255 20.530 3.285 ;
          RECT 18.195 3.510 20.565 3.680 ;
          RECT 0.180 0.180 22.000 0.470 ;
          RECT 0.180 7.400 22.000 7.690 ;
          RECT 0.180 0.470 0.470 7.400 ;
          RECT 21.710 0.470 22.000 7.400 ;
          RECT 9.580 9.865 9.750 11.895 ;
          RECT 10.370 9.865 10.540 11.895 ;
          RECT 8.780 12.120 10.485 12.290 ;
          RECT 9.520 9.320 10.600 9.610 ;
          RECT 12.290 9.865 12.460 11.895 ;
          RECT 13.080 9.865 13.250 11.895 ;
          RECT 11.490 12.120 13.195 12.290 ;
          RECT 12.230 9.320 13.310 9.610 ;
      LAYER met1 ;
          RECT 1.840 1.060 2.070 3.315 ;
          RECT 3.130 1.225 3.360 4.070 ;
          RECT 1.840 0.770 2.070 1.070 ;
          RECT 3.130 4.060 3.360 4.360 ;
          RECT 1.010 3.445 1.300 3.745 ;
          RECT 3.350 4.060 4.010 4.360 ;
          RECT 3.690 1.060 4.010 4.360 ;
          RECT 1.010 1.060 1.300 3.745 ;
          RECT 5.280 1.060 5.510 3.315 ;
          RECT 6.570 1.225 6.800 4.070 ;
          RECT 5.280 0.770 5.510 1.070 ;
          RECT 6.570 4.060 6.800 4.360 ;
          RECT 4.450 3.445 4.740 3.745 ;
          RECT 6.525 4.060 6.845 5.820 ;
          RECT 4.450 3.445 4.770 5.180 ;
          RECT 8.720 1.060 8.950 3.315 ;
          RECT 10.010 1.225 10.240 4.070 ;
          RECT 8.720 0.770 8.950 1.070 ;
          RECT 10.010 4.060 10.240 4.360 ;
          RECT 7.890 3.445 8.180 3.745 ;
          RECT 9.965 4.060 10.285 6.460 ;
          RECT 7.890 3.445 8.210 5.180 ;
          RECT 12.160 1.060 12.390 3.315 ;
          RECT 13.450 1.225 13.680 4.070 ;
          RECT 12.160 0.770 12.390 1.070 ;
          RECT 13.450 4.060 13.680 4.360 ;
          RECT 11.330 3.445 11.620 3.745 ;
          RECT 13.405 4.060 13.725 6.460 ;
          RECT 11.330 3.445 11.650 5.180 ;
          RECT 15.600 1.060 15.830 3.315 ;
          RECT 16.890 1.225 17.120 4.070 ;
          RECT 15.600 0.770 15.830 1.070 ;
          RECT 16.890 4.060 17.120 4.360 ;
          RECT 14.770 3.445 15.060 3.745 ;
          RECT 16.845 4.060 17.165 5.820 ;
          RECT 14.770 3.445 15.090 5.180 ;
          RECT 19.040 1.060 19.270 3.315 ;
          RECT 20.330 1.225 20.560 4.070 ;
          RECT 19.040 0.770 19.270 1.070 ;
          RECT 20.330 4.060 20.560 4.360 ;
          RECT 18.210 3.445 18.500 3.745 ;
          RECT 20.550 4.060 21.210 4.360 ;
          RECT 20.890 1.060 21.210 4.360 ;
          RECT 18.210 1.060 18.500 3.745 ;
          RECT 0.770 0.770 21.410 1.070 ;
          RECT 9.505 5.500 9.825 7.100 ;
          RECT 12.215 6.140 12.535 7.100 ;
          RECT 0.180 0.180 22.000 0.470 ;
          RECT 0.180 7.400 22.000 7.690 ;
          RECT 0.180 0.470 0.470 7.400 ;
          RECT 21.710 0.470 22.000 7.400 ;
          RECT 0.180 0.770 22.000 1.070 ;
          RECT 9.550 9.670 9.780 11.925 ;
          RECT 10.340 9.835 10.570 12.680 ;
          RECT 9.550 9.380 9.780 9.680 ;
          RECT 10.340 12.670 10.570 12.970 ;
          RECT 8.720 12.055 9.010 12.355 ;
          RECT 9.505 9.360 9.825 9.680 ;
          RECT 9.520 9.320 10.600 9.610 ;
          RECT 10.295 12.670 10.615 14.430 ;
          RECT 8.720 12.055 9.040 13.790 ;
          RECT 12.260 9.670 12.490 11.925 ;
          RECT 13.050 9.835 13.280 12.680 ;
          RECT 12.260 9.380 12.490 9.680 ;
          RECT 13.050 12.670 13.280 12.970 ;
          RECT 11.430 12.055 11.720 12.355 ;
          RECT 12.215 9.360 12.535 9.680 ;
          RECT 12.230 9.320 13.310 9.610 ;
          RECT 13.005 12.670 13.325 15.070 ;
          RECT 11.430 12.055 11.750 13.790 ;
      LAYER met2 ;
          RECT 9.505 6.780 9.825 7.100 ;
          RECT 12.215 6.780 12.535 7.100 ;
          RECT 9.505 9.360 9.825 9.680 ;
          RECT 9.505 6.780 9.825 9.680 ;
          RECT 12.215 9.360 12.535 9.680 ;
          RECT 12.215 6.780 12.535 9.680 ;
  END
END sample_cascode_mirror

END LIBRARY
