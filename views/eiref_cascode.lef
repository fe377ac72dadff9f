VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO eiref_cascode
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN eiref_cascode 0 0 ;
  SIZE 501.040 BY 39.070 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.180 0.180 500.860 0.470 ;
    END
  END vdd
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.770 22.860 500.270 23.180 ;
    END
  END g
  PIN iref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 244.415 37.470 256.625 37.790 ;
    END
  END iref
  PIN x1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.770 23.500 500.270 23.820 ;
    END
  END x1
  PIN x2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.770 24.140 500.270 24.460 ;
    END
  END x2
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 244.415 38.110 256.625 38.430 ;
    END
  END a
  PIN ictrl
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 244.415 38.750 256.625 39.070 ;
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
          RECT 0.180 25.400 500.860 25.690 ;
          RECT 0.180 0.470 0.470 25.400 ;
          RECT 500.570 0.470 500.860 25.400 ;
          RECT 245.515 27.975 245.685 35.785 ;
          RECT 249.805 27.975 249.975 35.785 ;
          RECT 244.715 36.120 249.870 36.290 ;
          RECT 245.455 27.320 250.035 27.610 ;
          RECT 251.725 27.975 251.895 35.785 ;
          RECT 256.015 27.975 256.185 35.785 ;
          RECT 250.925 36.120 256.080 36.290 ;
          RECT 251.665 27.320 256.245 27.610 ;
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
          RECT 166.145 22.060 166.465 23.820 ;
          RECT 84.260 21.445 84.580 23.180 ;
          RECT 168.340 1.060 168.570 21.135 ;
          RECT 249.440 1.405 249.670 22.070 ;
          RECT 168.340 0.770 168.570 1.070 ;
          RECT 249.440 22.060 249.670 22.360 ;
          RECT 167.510 21.445 167.800 21.745 ;
          RECT 249.395 22.060 249.715 24.460 ;
          RECT 167.510 21.445 167.830 23.180 ;
          RECT 251.590 1.060 251.820 21.135 ;
          RECT 332.690 1.405 332.920 22.070 ;
          RECT 251.590 0.770 251.820 1.070 ;
          RECT 332.690 22.060 332.920 22.360 ;
          RECT 250.760 21.445 251.050 21.745 ;
          RECT 332.645 22.060 332.965 24.460 ;
          RECT 250.760 21.445 251.080 23.180 ;
          RECT 334.840 1.060 335.070 21.135 ;
          RECT 415.940 1.405 416.170 22.070 ;
          RECT 334.840 0.770 335.070 1.070 ;
          RECT 415.940 22.060 416.170 22.360 ;
          RECT 334.010 21.445 334.300 21.745 ;
          RECT 415.895 22.060 416.215 23.820 ;
          RECT 334.010 21.445 334.330 23.180 ;
          RECT 418.090 1.060 418.320 21.135 ;
          RECT 499.190 1.405 499.420 22.070 ;
          RECT 418.090 0.770 418.320 1.070 ;
          RECT 499.190 22.060 499.420 22.360 ;
          RECT 417.260 21.445 417.550 21.745 ;
          RECT 499.410 22.060 500.070 22.360 ;
          RECT 499.750 1.060 500.070 22.360 ;
          RECT 417.260 1.060 417.550 21.745 ;
          RECT 0.770 0.770 500.270 1.070 ;
          RECT 245.440 23.500 245.760 25.100 ;
          RECT 251.650 24.140 251.970 25.100 ;
          RECT 0.180 0.180 500.860 0.470 ;
          RECT 0.180 25.400 500.860 25.690 ;
          RECT 0.180 0.470 0.470 25.400 ;
          RECT 500.570 0.470 500.860 25.400 ;
          RECT 0.180 0.770 500.860 1.070 ;
          RECT 245.485 27.670 245.715 35.805 ;
          RECT 249.775 27.955 250.005 36.680 ;
          RECT 245.485 27.380 245.715 27.680 ;
          RECT 249.775 36.670 250.005 36.970 ;
          RECT 244.655 36.055 244.945 36.355 ;
          RECT 245.440 27.360 245.760 27.680 ;
          RECT 245.455 27.320 250.035 27.610 ;
          RECT 249.730 36.670 250.050 38.430 ;
          RECT 244.655 36.055 244.975 37.790 ;
          RECT 251.695 27.670 251.925 35.805 ;
          RECT 255.985 27.955 256.215 36.680 ;
          RECT 251.695 27.380 251.925 27.680 ;
          RECT 255.985 36.670 256.215 36.970 ;
          RECT 250.865 36.055 251.155 36.355 ;
          RECT 251.650 27.360 251.970 27.680 ;
          RECT 251.665 27.320 256.245 27.610 ;
          RECT 255.940 36.670 256.260 39.070 ;
          RECT 250.865 36.055 251.185 37.790 ;
      LAYER met2 ;
          RECT 245.440 24.780 245.760 25.100 ;
          RECT 251.650 24.780 251.970 25.100 ;
          RECT 245.440 27.360 245.760 27.680 ;
          RECT 245.440 24.780 245.760 27.680 ;
          RECT 251.650 27.360 251.970 27.680 ;
          RECT 251.650 24.780 251.970 27.680 ;
  END
END eiref_cascode

END LIBRARY
