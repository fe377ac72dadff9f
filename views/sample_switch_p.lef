VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sample_switch_p
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sample_switch_p 0 0 ;
  SIZE 8.195 BY 7.260 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.435 6.960 7.985 7.260 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.435 0.670 7.985 0.970 ;
    END
  END b
  PIN enb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.605 6.295 1.005 6.695 ;
    END
  END enb
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 1.405 0.180 8.015 0.470 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 0.125 0.180 0.825 0.470 ;
    END
  END vss
  OBS
      LAYER li1 ;
          RECT 1.465 1.295 1.635 6.045 ;
          RECT 2.255 1.295 2.425 6.045 ;
          RECT 3.045 1.295 3.215 6.045 ;
          RECT 3.835 1.295 4.005 6.045 ;
          RECT 4.625 1.295 4.795 6.045 ;
          RECT 5.415 1.295 5.585 6.045 ;
          RECT 6.205 1.295 6.375 6.045 ;
          RECT 6.995 1.295 7.165 6.045 ;
          RECT 7.785 1.295 7.955 6.045 ;
          RECT 0.665 6.410 7.855 6.580 ;
          RECT 1.405 0.180 8.015 0.470 ;
          RECT 0.125 0.180 0.825 0.470 ;
      LAYER met1 ;
          RECT 1.435 0.960 1.665 5.975 ;
          RECT 2.225 1.365 2.455 6.970 ;
          RECT 3.015 0.960 3.245 5.975 ;
          RECT 3.805 1.365 4.035 6.970 ;
          RECT 4.595 0.960 4.825 5.975 ;
          RECT 5.385 1.365 5.615 6.970 ;
          RECT 6.175 0.960 6.405 5.975 ;
          RECT 6.965 1.365 7.195 6.970 ;
          RECT 7.755 0.960 7.985 5.975 ;
          RECT 1.435 0.670 7.985 0.970 ;
          RECT 2.225 6.960 7.195 7.260 ;
          RECT 0.605 6.345 0.895 6.645 ;
          RECT 2.225 6.960 7.195 7.260 ;
          RECT 1.435 6.960 7.985 7.260 ;
          RECT 1.435 0.670 7.985 0.970 ;
          RECT 0.605 6.295 1.005 6.695 ;
          RECT 1.405 0.180 8.015 0.470 ;
          RECT 0.125 0.180 0.825 0.470 ;
  END
END sample_switch_p

END LIBRARY
