VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sample_resistor_r0
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sample_resistor_r0 0 0 ;
  SIZE 34.950 BY 50.140 ;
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
        RECT 33.485 1.115 33.835 3.195 ;
    END
  END n
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 34.825 0.415 ;
    END
  END vss
  OBS
      LAYER li1 ;
          RECT 1.115 46.945 2.295 49.025 ;
          RECT 1.945 1.115 3.125 3.195 ;
          RECT 2.775 46.945 3.955 49.025 ;
          RECT 3.605 1.115 4.785 3.195 ;
          RECT 4.435 46.945 5.615 49.025 ;
          RECT 5.265 1.115 6.445 3.195 ;
          RECT 6.095 46.945 7.275 49.025 ;
          RECT 6.925 1.115 8.105 3.195 ;
          RECT 7.755 46.945 8.935 49.025 ;
          RECT 8.585 1.115 9.765 3.195 ;
          RECT 9.415 46.945 10.595 49.025 ;
          RECT 10.245 1.115 11.425 3.195 ;
          RECT 11.075 46.945 12.255 49.025 ;
          RECT 11.905 1.115 13.085 3.195 ;
          RECT 12.735 46.945 13.915 49.025 ;
          RECT 13.565 1.115 14.745 3.195 ;
          RECT 14.395 46.945 15.575 49.025 ;
          RECT 15.225 1.115 16.405 3.195 ;
          RECT 16.055 46.945 17.235 49.025 ;
          RECT 16.885 1.115 18.065 3.195 ;
          RECT 17.715 46.945 18.895 49.025 ;
          RECT 18.545 1.115 19.725 3.195 ;
          RECT 19.375 46.945 20.555 49.025 ;
          RECT 20.205 1.115 21.385 3.195 ;
          RECT 21.035 46.945 22.215 49.025 ;
          RECT 21.865 1.115 23.045 3.195 ;
          RECT 22.695 46.945 23.875 49.025 ;
          RECT 23.525 1.115 24.705 3.195 ;
          RECT 24.355 46.945 25.535 49.025 ;
          RECT 25.185 1.115 26.365 3.195 ;
          RECT 26.015 46.945 27.195 49.025 ;
          RECT 26.845 1.115 28.025 3.195 ;
          RECT 27.675 46.945 28.855 49.025 ;
          RECT 28.505 1.115 29.685 3.195 ;
          RECT 29.335 46.945 30.515 49.025 ;
          RECT 30.165 1.115 31.345 3.195 ;
          RECT 30.995 46.945 32.175 49.025 ;
          RECT 31.825 1.115 33.005 3.195 ;
          RECT 32.655 46.945 33.835 49.025 ;
          RECT 1.115 1.115 1.465 3.195 ;
          RECT 33.485 1.115 33.835 3.195 ;
          RECT 0.125 0.125 34.825 0.415 ;
          RECT 0.125 49.725 34.825 50.015 ;
          RECT 0.125 0.415 0.415 49.725 ;
          RECT 34.535 0.415 34.825 49.725 ;
      LAYER met1 ;
          RECT 1.115 1.115 1.465 3.195 ;
          RECT 33.485 1.115 33.835 3.195 ;
          RECT 0.125 49.725 34.825 50.015 ;
          RECT 0.125 0.415 0.415 49.725 ;
          RECT 34.535 0.415 34.825 49.725 ;
  END
END sample_resistor_r0

END LIBRARY
