VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO eiref_mirror
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN eiref_mirror 0 0 ;
  SIZE 501.040 BY 24.590 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.770 0.770 500.270 1.070 ;
    END
  END vdd
  PIN iref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.770 22.860 500.270 23.180 ;
    END
  END iref
  PIN ictrl
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.770 23.500 500.270 23.820 ;
    END
  END ictrl
  OBS
      LAYER li1 ;
          RECT 1.870 1.415 2.040 21.125 ;
          RECT 82.970 1.415 83.140 21.125 ;
          RECT 1.070 21.510 83.050 21.680 ;
          RECT 85.120 1.415 85.290 21.125 ;
          RECT 166.220 1.415 166.390 21.125 ;
          RECT 84.320 21.510 166.300 21.680 ;
          RECT 168.370 1.415 168.540 21.125 ;
          RECT 249.470 1.415 249.640 21.125 ;
          RECT 167.570 21.510 249.550 21.680 ;
          RECT 251.620 1.415 251.790 21.125 ;
          RECT 332.720 1.415 332.890 21.125 ;
          RECT 250.820 21.510 332.800 21.680 ;
          RECT 334.870 1.415 335.040 21.125 ;
          RECT 415.970 1.415 416.140 21.125 ;
          RECT 334.070 21.510 416.050 21.680 ;
          RECT 418.120 1.415 418.290 21.125 ;
          RECT 499.220 1.415 499.390 21.125 ;
          RECT 417.320 21.510 499.300 21.680 ;
          RECT 0.180 0.180 500.860 0.470 ;
          RECT 0.180 24.120 500.860 24.410 ;
          RECT 0.180 0.470 0.470 24.120 ;
          RECT 500.570 0.470 500.860 24.120 ;
      LAYER met1 ;
          RECT 1.840 1.060 2.070 21.135 ;
          RECT 82.940 1.405 83.170 22.070 ;
          RECT 1.840 0.770 2.070 1.070 ;
          RECT 82.940 22.060 83.170 22.360 ;
          RECT 1.010 21.445 1.300 21.745 ;
          RECT 83.160 22.060 83.820 22.360 ;
          RECT 83.500 1.060 83.820 22.360 ;
          RECT 1.010 1.060 1.300 21.745 ;
          RECT 85.090 1.060 85.320 21.135 ;
          RECT 166.190 1.405 166.420 22.070 ;
          RECT 85.090 0.770 85.320 1.070 ;
          RECT 166.190 22.060 166.420 22.360 ;
          RECT 84.260 21.445 84.550 21.745 ;
          RECT 166.145 22.060 166.465 23.180 ;
          RECT 84.260 21.445 84.580 23.180 ;
          RECT 168.340 1.060 168.570 21.135 ;
          RECT 249.440 1.405 249.670 22.070 ;
          RECT 168.340 0.770 168.570 1.070 ;
          RECT 249.440 22.060 249.670 22.360 ;
          RECT 167.510 21.445 167.800 21.745 ;
          RECT 249.395 22.060 249.715 23.820 ;
          RECT 167.510 21.445 167.830 23.180 ;
          RECT 251.590 1.060 251.820 21.135 ;
          RECT 332.690 1.405 332.920 22.070 ;
          RECT 251.590 0.770 251.820 1.070 ;
          RECT 332.690 22.060 332.920 22.360 ;
          RECT 250.760 21.445 251.050 21.745 ;
          RECT 332.645 22.060 332.965 23.820 ;
          RECT 250.760 21.445 251.080 23.180 ;
          RECT 334.840 1.060 335.070 21.135 ;
          RECT 415.940 1.405 416.170 22.070 ;
          RECT 334.840 0.770 335.070 1.070 ;
          RECT 415.940 22.060 416.170 22.360 ;
          RECT 334.010 21.445 334.300 21.745 ;
          RECT 415.895 22.060 416.215 23.180 ;
          RECT 334.010 21.445 334.330 23.180 ;
          RECT 418.090 1.060 418.320 21.135 ;
          RECT 499.190 1.405 499.420 22.070 ;
          RECT 418.090 0.770 418.320 1.070 ;
          RECT 499.190 22.060 499.420 22.360 ;
          RECT 417.260 21.445 417.550 21.745 ;
          RECT 499.410 22.060 500.070 22.360 ;
          RECT 499.750 1.060 500.070 22.360 ;
          RECT 417.260 1.060 417.550 21.745 ;
          RECT 0.180 0.180 500.860 0.470 ;
          RECT 0.180 24.120 500.860 24.410 ;
          RECT 0.180 0.470 0.470 24.120 ;
          RECT 500.570 0.470 500.860 24.120 ;
          RECT 0.180 0.770 500.860 1.070 ;
  END
END eiref_mirror

END LIBRARY
