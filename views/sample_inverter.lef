VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sample_inverter
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sample_inverter 0 0 ;
  SIZE 2.295 BY 6.205 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.180 5.735 2.115 6.025 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 0.180 0.125 2.115 0.415 ;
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
  PIN y
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.655 3.145 2.255 3.445 ;
    END
  END y
  OBS
      LAYER li1 ;
          RECT 1.080 1.100 1.250 1.430 ;
          RECT 1.870 1.100 2.040 1.430 ;
          RECT 0.280 1.715 1.985 1.885 ;
          RECT 0.180 0.125 2.115 0.415 ;
          RECT 1.080 4.720 1.250 5.050 ;
          RECT 1.870 4.720 2.040 5.050 ;
          RECT 0.280 4.265 1.985 4.435 ;
          RECT 0.180 5.735 2.115 6.025 ;
      LAYER met1 ;
          RECT 1.050 0.845 1.280 1.410 ;
          RECT 1.840 1.120 2.070 2.275 ;
          RECT 1.050 0.555 1.280 0.855 ;
          RECT 1.840 2.265 2.070 2.565 ;
          RECT 0.220 1.650 0.510 1.950 ;
          RECT 0.180 0.125 2.115 0.415 ;
          RECT 1.050 0.125 1.280 0.855 ;
          RECT 1.050 4.740 1.280 5.305 ;
          RECT 1.840 3.875 2.070 5.030 ;
          RECT 1.050 5.295 1.280 5.595 ;
          RECT 1.840 3.585 2.070 3.885 ;
          RECT 0.220 4.200 0.510 4.500 ;
          RECT 0.180 5.735 2.115 6.025 ;
          RECT 1.050 5.295 1.280 6.025 ;
          RECT 0.205 1.650 0.525 3.005 ;
          RECT 1.795 2.265 2.115 3.445 ;
          RECT 0.205 2.705 0.525 4.500 ;
          RECT 1.795 3.145 2.115 3.885 ;
  END
END sample_inverter

END LIBRARY
