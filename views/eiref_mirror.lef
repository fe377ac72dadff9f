VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO eiref_mirror
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN eiref_mirror 0 0 ;
  SIZE 41.920 BY 6.590 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.770 0.770 41.150 1.070 ;
    END
  END vdd
  PIN iref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.770 4.860 41.150 5.180 ;
    END
  END iref
  PIN ictrl
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.770 5.500 41.150 5.820 ;
    END
  END ictrl
  OBS
      LAYER li1 ;
          RECT 1.870 1.255 2.040 3.285 ;
          RECT 4.160 1.255 4.330 3.285 ;
          RECT 6.450 1.255 6.620 3.285 ;
          RECT 1.070 3.510 6.540 3.680 ;
          RECT 8.600 1.255 8.770 3.285 ;
          RECT 10.890 1.255 11.060 3.285 ;
          RECT 13.180 1.255 13.350 3.285 ;
          RECT 7.800 3.510 13.270 3.680 ;
          RECT 15.330 1.255 15.500 3.285 ;
          RECT 17.620 1.255 17.790 3.285 ;
          RECT 19.910 1.255 20.080 3.285 ;
          RECT 14.530 3.510 20.000 3.680 ;
          RECT 22.060 1.255 22.230 3.285 ;
          RECT 24.350 1.255 24.520 3.285 ;
          RECT 26.640 1.255 26.810 3.285 ;
          RECT 21.260 3.510 26.730 3.680 ;
          RECT 28.790 1.255 28.960 3.285 ;
          RECT 31.080 1.255 31.250 3.285 ;
          RECT 33.370 1.255 33.540 3.285 ;
          RECT 27.990 3.510 33.460 3.680 ;
          RECT 35.520 1.255 35.690 3.285 ;
          RECT 37.810 1.255 37.980 3.285 ;
          RECT 40.100 1.255 40.270 3.285 ;
          RECT 34.720 3.510 40.190 3.680 ;
          RECT 0.180 0.180 41.740 0.470 ;
          RECT 0.180 6.120 41.740 6.410 ;
          RECT 0.180 0.470 0.470 6.120 ;
          RECT 41.450 0.470 41.740 6.120 ;
      LAYER met1 ;
          RECT 1.840 1.060 2.070 3.315 ;
          RECT 4.130 1.225 4.360 4.070 ;
          RECT 6.420 1.060 6.650 3.315 ;
          RECT 1.840 0.770 6.650 1.070 ;
          RECT 4.130 4.060 4.360 4.360 ;
          RECT 1.010 3.445 1.300 3.745 ;
          RECT 4.350 4.060 7.300 4.360 ;
          RECT 6.980 1.060 7.300 4.360 ;
          RECT 1.010 1.060 1.300 3.745 ;
          RECT 8.570 1.060 8.800 3.315 ;
          RECT 10.860 1.225 11.090 4.070 ;
          RECT 13.150 1.060 13.380 3.315 ;
          RECT 8.570 0.770 13.380 1.070 ;
          RECT 10.860 4.060 11.090 4.360 ;
          RECT 7.740 3.445 8.030 3.745 ;
          RECT 10.815 4.060 11.135 5.180 ;
          RECT 7.740 3.445 8.060 5.180 ;
          RECT 15.300 1.060 15.530 3.315 ;
          RECT 17.590 1.225 17.820 4.070 ;
          RECT 19.880 1.060 20.110 3.315 ;
          RECT 15.300 0.770 20.110 1.070 ;
          RECT 17.590 4.060 17.820 4.360 ;
          RECT 14.470 3.445 14.760 3.745 ;
          RECT 17.545 4.060 17.865 5.820 ;
          RECT 14.470 3.445 14.790 5.180 ;
          RECT 22.030 1.060 22.260 3.315 ;
          RECT 24.320 1.225 24.550 4.070 ;
          RECT 26.610 1.060 26.840 3.315 ;
          RECT 22.030 0.770 26.840 1.070 ;
          RECT 24.320 4.060 24.550 4.360 ;
          RECT 21.200 3.445 21.490 3.745 ;
          RECT 24.275 4.060 24.595 5.820 ;
          RECT 21.200 3.445 21.520 5.180 ;
          RECT 28.760 1.060 28.990 3.315 ;
          RECT 31.050 1.225 31.280 4.070 ;
          RECT 33.340 1.060 33.570 3.315 ;
          RECT 28.760 0.770 33.570 1.070 ;
          RECT 31.050 4.060 31.280 4.360 ;
          RECT 27.930 3.445 28.220 3.745 ;
          RECT 31.005 4.060 31.325 5.180 ;
          RECT 27.930 3.445 28.250 5.180 ;
          RECT 35.490 1.060 35.720 3.315 ;
          RECT 37.780 1.225 38.010 4.070 ;
          RECT 40.070 1.060 40.300 3.315 ;
          RECT 35.490 0.770 40.300 1.070 ;
          RECT 37.780 4.060 38.010 4.360 ;
          RECT 34.660 3.445 34.950 3.745 ;
          RECT 38.000 4.060 40.950 4.360 ;
          RECT 40.630 1.060 40.950 4.360 ;
          RECT 34.660 1.060 34.950 3.745 ;
          RECT 0.180 0.180 41.740 0.470 ;
          RECT 0.180 6.120 41.740 6.410 ;
          RECT 0.180 0.470 0.470 6.120 ;
          RECT 41.450 0.470 41.740 6.120 ;
          RECT 0.180 0.770 41.740 1.070 ;
  END
END eiref_mirror

END LIBRARY
