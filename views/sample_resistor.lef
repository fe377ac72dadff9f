VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sample_resistor
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sample_resistor 0 0 ;
  SIZE 5.900 BY 50.390 ;
  SYMMETRY X Y ;
  PIN p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.115 1.115 1.465 3.195 ;
    END
  END p
  PIN n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.435 47.195 4.785 49.275 ;
    END
  END n
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 5.775 0.415 ;
    END
  END vss
  OBS
      LAYER li1 ;
          RECT 1.115 47.195 2.295 49.275 ;
          RECT 1.945 1.115 3.125 3.195 ;
          RECT 2.775 47.195 3.955 49.275 ;
          RECT 3.605 1.115 4.785 3.195 ;
          RECT 1.115 1.115 1.465 3.195 ;
          RECT 4.435 47.195 4.785 49.275 ;
          RECT 0.125 0.125 5.775 0.415 ;
          RECT 0.125 49.975 5.775 50.265 ;
          RECT 0.125 0.415 0.415 49.975 ;
          RECT 5.485 0.415 5.775 49.975 ;
      LAYER met1 ;
          RECT 1.115 1.115 1.465 3.195 ;
          RECT 4.435 47.195 4.785 49.275 ;
          RECT 0.125 49.975 5.775 50.265 ;
          RECT 0.125 0.415 0.415 49.975 ;
          RECT 5.485 0.415 5.775 49.975 ;
  END
END sample_resistor

END LIBRARY
