VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sample_nor2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sample_nor2 0 0 ;
  SIZE 4.990 BY 7.085 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.180 6.615 4.810 6.905 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 0.180 0.125 4.810 0.415 ;
    END
  END vss
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.065 2.705 0.665 3.005 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.300 3.145 2.900 3.445 ;
    END
  END b
  PIN y
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.795 3.585 4.350 3.885 ;
    END
  END y
  OBS
      LAYER li1 ;
          RECT 1.080 1.100 1.250 1.430 ;
          RECT 1.870 1.100 2.040 1.430 ;
          RECT 0.280 1.715 1.985 1.885 ;
          RECT 3.315 1.100 3.485 1.430 ;
          RECT 4.105 1.100 4.275 1.430 ;
          RECT 2.515 1.715 4.220 1.885 ;
          RECT 0.180 0.125 4.810 0.415 ;
          RECT 1.080 5.600 1.250 5.930 ;
          RECT 1.870 5.600 2.040 5.930 ;
          RECT 0.280 5.145 1.985 5.315 ;
          RECT 3.315 5.600 3.485 5.930 ;
          RECT 4.105 5.600 4.275 5.930 ;
          RECT 2.515 5.145 4.220 5.315 ;
          RECT 0.180 6.615 4.810 6.905 ;
      LAYER met1 ;
          RECT 1.050 0.845 1.280 1.410 ;
          RECT 1.840 1.120 2.070 2.275 ;
          RECT 1.050 0.555 1.280 0.855 ;
          RECT 1.840 2.265 2.070 2.565 ;
          RECT 0.220 1.650 0.510 1.950 ;
          RECT 3.285 0.845 3.515 1.410 ;
          RECT 4.075 1.120 4.305 2.275 ;
          RECT 3.285 0.555 3.515 0.855 ;
          RECT 4.075 2.265 4.305 2.565 ;
          RECT 2.455 1.650 2.745 1.950 ;
          RECT 0.180 0.125 4.810 0.415 ;
          RECT 1.050 0.125 1.280 0.855 ;
          RECT 3.285 0.125 3.515 0.855 ;
          RECT 1.050 5.620 1.280 6.185 ;
          RECT 1.840 4.755 2.070 5.910 ;
          RECT 1.050 6.175 1.280 6.475 ;
          RECT 1.840 4.465 2.070 4.765 ;
          RECT 0.220 5.080 0.510 5.380 ;
          RECT 3.285 5.620 3.515 6.185 ;
          RECT 4.075 4.755 4.305 5.910 ;
          RECT 3.285 6.175 3.515 6.475 ;
          RECT 4.075 4.465 4.305 4.765 ;
          RECT 2.455 5.080 2.745 5.380 ;
          RECT 3.505 6.175 4.810 6.475 ;
          RECT 0.180 6.615 4.810 6.905 ;
          RECT 1.050 6.175 1.280 6.905 ;
          RECT 0.205 1.650 0.525 3.005 ;
          RECT 1.795 2.265 2.115 3.885 ;
          RECT 2.440 1.650 2.760 3.445 ;
          RECT 4.030 2.265 4.350 3.885 ;
          RECT 0.205 2.705 0.525 5.380 ;
          RECT 1.795 4.025 2.115 4.765 ;
          RECT 2.440 3.145 2.760 5.380 ;
          RECT 4.030 3.585 4.350 4.765 ;
          RECT 4.490 4.025 4.810 6.475 ;
      LAYER met2 ;
          RECT 1.795 4.025 4.810 4.325 ;
  END
END sample_nor2

END LIBRARY
