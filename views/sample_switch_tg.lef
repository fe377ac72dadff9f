VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sample_switch_tg
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sample_switch_tg 0 0 ;
  SIZE 4.005 BY 2.680 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.995 2.380 3.795 2.680 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.995 0.670 3.795 0.970 ;
    END
  END b
  PIN en
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.165 1.715 0.565 2.115 ;
    END
  END en
  PIN enb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.295 1.715 2.695 2.115 ;
    END
  END enb
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 3.095 0.180 3.825 0.470 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 0.125 0.180 1.695 0.470 ;
    END
  END vss
  OBS
      LAYER li1 ;
          RECT 1.025 1.215 1.195 1.545 ;
          RECT 1.465 1.215 1.635 1.545 ;
          RECT 0.225 1.830 1.585 2.000 ;
          RECT 3.155 1.215 3.325 1.545 ;
          RECT 3.595 1.215 3.765 1.545 ;
          RECT 2.355 1.830 3.715 2.000 ;
          RECT 3.095 0.180 3.825 0.470 ;
          RECT 0.125 0.180 1.695 0.470 ;
      LAYER met1 ;
          RECT 0.995 0.960 1.225 1.525 ;
          RECT 1.435 1.235 1.665 2.390 ;
          RECT 0.995 0.670 1.225 0.970 ;
          RECT 1.435 2.380 1.665 2.680 ;
          RECT 0.165 1.765 0.455 2.065 ;
          RECT 3.125 0.960 3.355 1.525 ;
          RECT 3.565 1.235 3.795 2.390 ;
          RECT 3.125 0.670 3.355 0.970 ;
          RECT 3.565 2.380 3.795 2.680 ;
          RECT 2.295 1.765 2.585 2.065 ;
          RECT 1.435 2.380 1.665 2.680 ;
          RECT 3.565 2.380 3.795 2.680 ;
          RECT 0.995 2.380 3.795 2.680 ;
          RECT 0.995 0.670 3.795 0.970 ;
          RECT 0.165 1.715 0.565 2.115 ;
          RECT 2.295 1.715 2.695 2.115 ;
          RECT 3.095 0.180 3.825 0.470 ;
          RECT 0.125 0.180 1.695 0.470 ;
  END
END sample_switch_tg

END LIBRARY
