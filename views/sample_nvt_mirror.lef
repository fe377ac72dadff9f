VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sample_nvt_mirror
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sample_nvt_mirror 0 0 ;
  SIZE 19.670 BY 6.480 ;
  SYMMETRY X Y ;
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.715 0.715 18.955 1.015 ;
    END
  END vss
  PIN in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.715 4.805 18.955 5.125 ;
    END
  END in
  PIN out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.715 5.445 18.955 5.765 ;
    END
  END out
  OBS
      LAYER li1 ;
          RECT 1.815 1.200 1.985 3.230 ;
          RECT 2.705 1.200 2.875 3.230 ;
          RECT 1.015 3.455 2.770 3.625 ;
          RECT 4.855 1.200 5.025 3.230 ;
          RECT 5.745 1.200 5.915 3.230 ;
          RECT 4.055 3.455 5.810 3.625 ;
          RECT 7.895 1.200 8.065 3.230 ;
          RECT 8.785 1.200 8.955 3.230 ;
          RECT 7.095 3.455 8.850 3.625 ;
          RECT 10.935 1.200 11.105 3.230 ;
          RECT 11.825 1.200 11.995 3.230 ;
          RECT 10.135 3.455 11.890 3.625 ;
          RECT 13.975 1.200 14.145 3.230 ;
          RECT 14.865 1.200 15.035 3.230 ;
          RECT 13.175 3.455 14.930 3.625 ;
          RECT 17.015 1.200 17.185 3.230 ;
          RECT 17.905 1.200 18.075 3.230 ;
          RECT 16.215 3.455 17.970 3.625 ;
          RECT 0.125 0.125 19.545 0.415 ;
          RECT 0.125 6.065 19.545 6.355 ;
          RECT 0.125 0.415 0.415 6.065 ;
          RECT 19.255 0.415 19.545 6.065 ;
      LAYER met1 ;
          RECT 1.785 1.005 2.015 3.260 ;
          RECT 2.675 1.170 2.905 4.015 ;
          RECT 1.785 0.715 2.015 1.015 ;
          RECT 2.675 4.005 2.905 4.305 ;
          RECT 0.955 3.390 1.245 3.690 ;
          RECT 2.895 4.005 3.555 4.305 ;
          RECT 3.235 1.005 3.555 4.305 ;
          RECT 0.955 1.005 1.245 3.690 ;
          RECT 4.825 1.005 5.055 3.260 ;
          RECT 5.715 1.170 5.945 4.015 ;
          RECT 4.825 0.715 5.055 1.015 ;
          RECT 5.715 4.005 5.945 4.305 ;
          RECT 3.995 3.390 4.285 3.690 ;
          RECT 5.670 4.005 5.990 5.125 ;
          RECT 3.995 3.390 4.315 5.125 ;
          RECT 7.865 1.005 8.095 3.260 ;
          RECT 8.755 1.170 8.985 4.015 ;
          RECT 7.865 0.715 8.095 1.015 ;
          RECT 8.755 4.005 8.985 4.305 ;
          RECT 7.035 3.390 7.325 3.690 ;
          RECT 8.710 4.005 9.030 5.765 ;
          RECT 7.035 3.390 7.355 5.125 ;
          RECT 10.905 1.005 11.135 3.260 ;
          RECT 11.795 1.170 12.025 4.015 ;
          RECT 10.905 0.715 11.135 1.015 ;
          RECT 11.795 4.005 12.025 4.305 ;
          RECT 10.075 3.390 10.365 3.690 ;
          RECT 11.750 4.005 12.070 5.765 ;
          RECT 10.075 3.390 10.395 5.125 ;
          RECT 13.945 1.005 14.175 3.260 ;
          RECT 14.835 1.170 15.065 4.015 ;
          RECT 13.945 0.715 14.175 1.015 ;
          RECT 14.835 4.005 15.065 4.305 ;
          RECT 13.115 3.390 13.405 3.690 ;
          RECT 14.790 4.005 15.110 5.125 ;
          RECT 13.115 3.390 13.435 5.125 ;
          RECT 16.985 1.005 17.215 3.260 ;
          RECT 17.875 1.170 18.105 4.015 ;
          RECT 16.985 0.715 17.215 1.015 ;
          RECT 17.875 4.005 18.105 4.305 ;
          RECT 16.155 3.390 16.445 3.690 ;
          RECT 18.095 4.005 18.755 4.305 ;
          RECT 18.435 1.005 18.755 4.305 ;
          RECT 16.155 1.005 16.445 3.690 ;
          RECT 0.125 0.125 19.545 0.415 ;
          RECT 0.125 6.065 19.545 6.355 ;
          RECT 0.125 0.415 0.415 6.065 ;
          RECT 19.255 0.415 19.545 6.065 ;
          RECT 0.125 0.715 19.545 1.015 ;
  END
END sample_nvt_mirror

END LIBRARY
