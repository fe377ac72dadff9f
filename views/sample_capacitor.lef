VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sample_capacitor
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sample_capacitor 0 0 ;
  SIZE 30.000 BY 21.400 ;
  SYMMETRY X Y ;
  PIN top
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 29.000 0.000 30.000 21.400 ;
    END
  END top
  PIN bot
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.000 1.000 21.400 ;
    END
  END bot
  OBS
      LAYER met3 ;
          RECT 0.000 0.000 26.700 21.400 ;
          RECT 28.000 0.000 30.000 21.400 ;
      LAYER met4 ;
          RECT 1.500 0.200 29.000 21.200 ;
  END
END sample_capacitor

END LIBRARY
