VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sample_nfet_mirror
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sample_nfet_mirror 0 0 ;
  SIZE 31.270 BY 5.980 ;
  SYMMETRY X Y ;
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.715 0.715 30.555 1.015 ;
    END
  END vss
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.715 4.305 30.555 4.625 ;
    END
  END in
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.715 4.945 30.555 5.265 ;
    END
  END out
  OBS
      LAYER li1 ;
          RECT 1.815 1.290 1.985 2.640 ;
          RECT 2.605 1.290 2.775 2.640 ;
          RECT 3.395 1.290 3.565 2.640 ;
          RECT 0.915 2.955 3.625 3.125 ;
          RECT 5.545 1.290 5.715 2.640 ;
          RECT 6.335 1.290 6.505 2.640 ;
          RECT 7.125 1.290 7.295 2.640 ;
          RECT 4.645 2.955 7.355 3.125 ;
          RECT 9.275 1.290 9.445 2.640 ;
          RECT 10.065 1.290 10.235 2.640 ;
          RECT 10.855 1.290 11.025 2.640 ;
          RECT 8.375 2.955 11.085 3.125 ;
          RECT 13.005 1.290 13.175 2.640 ;
          RECT 13.795 1.290 13.965 2.640 ;
          RECT 14.585 1.290 14.755 2.640 ;
          RECT 12.105 2.955 14.815 3.125 ;
          RECT 16.735 1.290 16.905 2.640 ;
          RECT 17.525 1.290 17.695 2.640 ;
          RECT 18.315 1.290 18.485 2.640 ;
          RECT 15.835 2.955 18.545 3.125 ;
          RECT 20.465 1.290 20.635 2.640 ;
          RECT 21.255 1.290 21.425 2.640 ;
          RECT 22.045 1.290 22.215 2.640 ;
          RECT 19.565 2.955 22.275 3.125 ;
          RECT 24.195 1.290 24.365 2.640 ;
          RECT 24.985 1.290 25.155 2.640 ;
          RECT 25.775 1.290 25.945 2.640 ;
          RECT 23.295 2.955 26.005 3.125 ;
          RECT 27.925 1.290 28.095 2.640 ;
          RECT 28.715 1.290 28.885 2.640 ;
          RECT 29.505 1.290 29.675 2.640 ;
          RECT 27.025 2.955 29.735 3.125 ;
          RECT 0.125 0.125 31.145 0.415 ;
          RECT 0.125 5.565 31.145 5.855 ;
          RECT 0.125 0.415 0.415 5.565 ;
          RECT 30.855 0.415 31.145 5.565 ;
      LAYER met1 ;
          RECT 1.785 1.005 2.015 2.650 ;
          RECT 2.575 1.280 2.805 3.515 ;
          RECT 3.365 1.005 3.595 2.650 ;
          RECT 1.785 0.715 3.595 1.015 ;
          RECT 2.575 3.505 2.805 3.805 ;
          RECT 0.955 2.890 1.245 3.190 ;
          RECT 2.795 3.505 4.245 3.805 ;
          RECT 3.925 1.005 4.245 3.805 ;
          RECT 0.955 1.005 1.245 3.190 ;
          RECT 5.515 1.005 5.745 2.650 ;
          RECT 6.305 1.280 6.535 3.515 ;
          RECT 7.095 1.005 7.325 2.650 ;
          RECT 5.515 0.715 7.325 1.015 ;
          RECT 6.305 3.505 6.535 3.805 ;
          RECT 4.685 2.890 4.975 3.190 ;
          RECT 6.260 3.505 6.580 5.265 ;
          RECT 4.685 2.890 5.005 4.625 ;
          RECT 9.245 1.005 9.475 2.650 ;
          RECT 10.035 1.280 10.265 3.515 ;
          RECT 10.825 1.005 11.055 2.650 ;
          RECT 9.245 0.715 11.055 1.015 ;
          RECT 10.035 3.505 10.265 3.805 ;
          RECT 8.415 2.890 8.705 3.190 ;
          RECT 9.990 3.505 10.310 5.265 ;
          RECT 8.415 2.890 8.735 4.625 ;
          RECT 12.975 1.005 13.205 2.650 ;
          RECT 13.765 1.280 13.995 3.515 ;
          RECT 14.555 1.005 14.785 2.650 ;
          RECT 12.975 0.715 14.785 1.015 ;
          RECT 13.765 3.505 13.995 3.805 ;
          RECT 12.145 2.890 12.435 3.190 ;
          RECT 13.720 3.505 14.040 4.625 ;
          RECT 12.145 2.890 12.465 4.625 ;
          RECT 16.705 1.005 16.935 2.650 ;
          RECT 17.495 1.280 17.725 3.515 ;
          RECT 18.285 1.005 18.515 2.650 ;
          RECT 16.705 0.715 18.515 1.015 ;
          RECT 17.495 3.505 17.725 3.805 ;
          RECT 15.875 2.890 16.165 3.190 ;
          RECT 17.450 3.505 17.770 4.625 ;
          RECT 15.875 2.890 16.195 4.625 ;
          RECT 20.435 1.005 20.665 2.650 ;
          RECT 21.225 1.280 21.455 3.515 ;
          RECT 22.015 1.005 22.245 2.650 ;
          RECT 20.435 0.715 22.245 1.015 ;
          RECT 21.225 3.505 21.455 3.805 ;
          RECT 19.605 2.890 19.895 3.190 ;
          RECT 21.180 3.505 21.500 5.265 ;
          RECT 19.605 2.890 19.925 4.625 ;
          RECT 24.165 1.005 24.395 2.650 ;
          RECT 24.955 1.280 25.185 3.515 ;
          RECT 25.745 1.005 25.975 2.650 ;
          RECT 24.165 0.715 25.975 1.015 ;
          RECT 24.955 3.505 25.185 3.805 ;
          RECT 23.335 2.890 23.625 3.190 ;
          RECT 24.910 3.505 25.230 5.265 ;
          RECT 23.335 2.890 23.655 4.625 ;
          RECT 27.895 1.005 28.125 2.650 ;
          RECT 28.685 1.280 28.915 3.515 ;
          RECT 29.475 1.005 29.705 2.650 ;
          RECT 27.895 0.715 29.705 1.015 ;
          RECT 28.685 3.505 28.915 3.805 ;
          RECT 27.065 2.890 27.355 3.190 ;
          RECT 28.905 3.505 30.355 3.805 ;
          RECT 30.035 1.005 30.355 3.805 ;
          RECT 27.065 1.005 27.355 3.190 ;
          RECT 0.125 0.125 31.145 0.415 ;
          RECT 0.125 5.565 31.145 5.855 ;
          RECT 0.125 0.415 0.415 5.565 ;
          RECT 30.855 0.415 31.145 5.565 ;
          RECT 0.125 0.715 31.145 1.015 ;
  END
END sample_nfet_mirror

END LIBRARY
