VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bias_rc
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bias_rc 0 0 ;
  SIZE 501.040 BY 123.570 ;
  SYMMETRY X Y ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 36.465 80.600 251.985 80.900 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 96.390 78.100 186.375 78.400 ;
    END
  END vss
  PIN iref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 156.785 80.100 250.705 80.400 ;
    END
  END iref
  PIN ictrl
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 250.975 81.100 252.975 81.400 ;
    END
  END ictrl
  PIN pd
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 163.425 75.600 219.195 75.900 ;
    END
  END pd
  PIN fast
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 179.830 75.100 181.830 75.400 ;
    END
  END fast
  PIN pbias
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 75.415 78.600 205.460 78.900 ;
    END
  END pbias
  PIN ibn_re
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 211.830 76.100 213.830 76.400 ;
    END
  END ibn_re
  PIN ibn_we
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 233.745 76.600 235.745 76.900 ;
    END
  END ibn_we
  OBS
      LAYER li1 ;
          RECT 1.870 85.915 2.040 105.625 ;
          RECT 82.970 85.915 83.140 105.625 ;
          RECT 1.070 106.010 83.050 106.180 ;
          RECT 85.120 85.915 85.290 105.625 ;
          RECT 166.220 85.915 166.390 105.625 ;
          RECT 84.320 106.010 166.300 106.180 ;
          RECT 168.370 85.915 168.540 105.625 ;
          RECT 249.470 85.915 249.640 105.625 ;
          RECT 167.570 106.010 249.550 106.180 ;
          RECT 251.620 85.915 251.790 105.625 ;
          RECT 332.720 85.915 332.890 105.625 ;
          RECT 250.820 106.010 332.800 106.180 ;
          RECT 334.870 85.915 335.040 105.625 ;
          RECT 415.970 85.915 416.140 105.625 ;
          RECT 334.070 106.010 416.050 106.180 ;
          RECT 418.120 85.915 418.290 105.625 ;
          RECT 499.220 85.915 499.390 105.625 ;
          RECT 417.320 106.010 499.300 106.180 ;
          RECT 0.180 84.680 500.860 84.970 ;
          RECT 0.180 109.900 500.860 110.190 ;
          RECT 0.180 84.970 0.470 109.900 ;
          RECT 500.570 84.970 500.860 109.900 ;
          RECT 245.515 112.475 245.685 120.285 ;
          RECT 249.805 112.475 249.975 120.285 ;
          RECT 244.715 120.620 249.870 120.790 ;
          RECT 245.455 111.820 250.035 112.110 ;
          RECT 251.725 112.475 251.895 120.285 ;
          RECT 256.015 112.475 256.185 120.285 ;
          RECT 250.925 120.620 256.080 120.790 ;
          RECT 251.665 111.820 256.245 112.110 ;
          RECT 80.215 68.805 81.395 70.885 ;
          RECT 81.045 22.975 82.225 25.055 ;
          RECT 81.875 68.805 83.055 70.885 ;
          RECT 82.705 22.975 83.885 25.055 ;
          RECT 83.535 68.805 84.715 70.885 ;
          RECT 84.365 22.975 85.545 25.055 ;
          RECT 85.195 68.805 86.375 70.885 ;
          RECT 86.025 22.975 87.205 25.055 ;
          RECT 86.855 68.805 88.035 70.885 ;
          RECT 87.685 22.975 88.865 25.055 ;
          RECT 88.515 68.805 89.695 70.885 ;
          RECT 89.345 22.975 90.525 25.055 ;
          RECT 90.175 68.805 91.355 70.885 ;
          RECT 91.005 22.975 92.185 25.055 ;
          RECT 91.835 68.805 93.015 70.885 ;
          RECT 92.665 22.975 93.845 25.055 ;
          RECT 93.495 68.805 94.675 70.885 ;
          RECT 94.325 22.975 95.505 25.055 ;
          RECT 95.155 68.805 96.335 70.885 ;
          RECT 95.985 22.975 97.165 25.055 ;
          RECT 96.815 68.805 97.995 70.885 ;
          RECT 97.645 22.975 98.825 25.055 ;
          RECT 98.475 68.805 99.655 70.885 ;
          RECT 99.305 22.975 100.485 25.055 ;
          RECT 100.135 68.805 101.315 70.885 ;
          RECT 100.965 22.975 102.145 25.055 ;
          RECT 101.795 68.805 102.975 70.885 ;
          RECT 102.625 22.975 103.805 25.055 ;
          RECT 103.455 68.805 104.635 70.885 ;
          RECT 104.285 22.975 105.465 25.055 ;
          RECT 105.115 68.805 106.295 70.885 ;
          RECT 105.945 22.975 107.125 25.055 ;
          RECT 106.775 68.805 107.955 70.885 ;
          RECT 107.605 22.975 108.785 25.055 ;
          RECT 108.435 68.805 109.615 70.885 ;
          RECT 109.265 22.975 110.445 25.055 ;
          RECT 110.095 68.805 111.275 70.885 ;
          RECT 110.925 22.975 112.105 25.055 ;
          RECT 111.755 68.805 112.935 70.885 ;
          RECT 80.215 22.975 80.565 25.055 ;
          RECT 112.585 22.975 112.935 25.055 ;
          RECT 79.225 21.985 113.925 22.275 ;
          RECT 79.225 71.585 113.925 71.875 ;
          RECT 79.225 22.275 79.515 71.585 ;
          RECT 113.635 22.275 113.925 71.585 ;
          RECT 147.565 68.805 148.745 70.885 ;
          RECT 148.395 22.725 149.575 24.805 ;
          RECT 149.225 68.805 150.405 70.885 ;
          RECT 150.055 22.725 151.235 24.805 ;
          RECT 147.565 22.725 147.915 24.805 ;
          RECT 150.885 68.805 151.235 70.885 ;
          RECT 146.575 21.735 152.225 22.025 ;
          RECT 146.575 71.585 152.225 71.875 ;
          RECT 146.575 22.025 146.865 71.585 ;
          RECT 151.935 22.025 152.225 71.585 ;
          RECT 155.965 68.805 157.145 70.885 ;
          RECT 155.965 56.725 156.315 58.805 ;
          RECT 156.795 56.725 157.145 58.805 ;
          RECT 154.975 55.735 158.135 56.025 ;
          RECT 154.975 71.585 158.135 71.875 ;
          RECT 154.975 56.025 155.265 71.585 ;
          RECT 157.845 56.025 158.135 71.585 ;
          RECT 161.840 63.815 162.010 64.145 ;
          RECT 162.630 63.815 162.800 64.145 ;
          RECT 161.040 64.430 162.745 64.600 ;
          RECT 164.075 63.815 164.245 64.145 ;
          RECT 164.865 63.815 165.035 64.145 ;
          RECT 163.275 64.430 164.980 64.600 ;
          RECT 166.310 63.815 166.480 64.145 ;
          RECT 167.600 63.815 167.770 64.145 ;
          RECT 165.435 64.430 167.805 64.600 ;
          RECT 169.045 63.815 169.215 64.145 ;
          RECT 170.335 63.815 170.505 64.145 ;
          RECT 168.170 64.430 170.540 64.600 ;
          RECT 172.240 63.815 172.410 64.145 ;
          RECT 173.530 63.815 173.700 64.145 ;
          RECT 171.365 64.430 173.735 64.600 ;
          RECT 175.435 63.815 175.605 64.145 ;
          RECT 176.725 63.815 176.895 64.145 ;
          RECT 174.560 64.430 176.930 64.600 ;
          RECT 160.940 62.840 176.970 63.130 ;
          RECT 161.840 70.515 162.010 70.845 ;
          RECT 162.630 70.515 162.800 70.845 ;
          RECT 161.040 70.060 162.745 70.230 ;
          RECT 164.075 70.515 164.245 70.845 ;
          RECT 165.365 70.515 165.535 70.845 ;
          RECT 163.200 70.060 165.570 70.230 ;
          RECT 166.810 70.515 166.980 70.845 ;
          RECT 167.600 70.515 167.770 70.845 ;
          RECT 166.010 70.060 167.715 70.230 ;
          RECT 169.045 70.515 169.215 70.845 ;
          RECT 170.335 70.515 170.505 70.845 ;
          RECT 168.170 70.060 170.540 70.230 ;
          RECT 160.940 71.530 176.970 71.820 ;
          RECT 180.730 64.255 180.900 64.585 ;
          RECT 181.520 64.255 181.690 64.585 ;
          RECT 179.930 64.870 181.635 65.040 ;
          RECT 182.965 64.255 183.135 64.585 ;
          RECT 183.755 64.255 183.925 64.585 ;
          RECT 182.165 64.870 183.870 65.040 ;
          RECT 185.200 64.255 185.370 64.585 ;
          RECT 185.990 64.255 186.160 64.585 ;
          RECT 184.400 64.870 186.105 65.040 ;
          RECT 187.435 64.255 187.605 64.585 ;
          RECT 188.225 64.255 188.395 64.585 ;
          RECT 186.635 64.870 188.340 65.040 ;
          RECT 189.670 64.255 189.840 64.585 ;
          RECT 190.110 64.255 190.280 64.585 ;
          RECT 188.870 64.870 190.230 65.040 ;
          RECT 179.830 63.280 191.275 63.570 ;
          RECT 180.730 70.515 180.900 70.845 ;
          RECT 181.520 70.515 181.690 70.845 ;
          RECT 179.930 70.060 181.635 70.230 ;
          RECT 182.965 70.515 183.135 70.845 ;
          RECT 183.755 70.515 183.925 70.845 ;
          RECT 182.165 70.060 183.870 70.230 ;
          RECT 185.200 70.515 185.370 70.845 ;
          RECT 185.990 70.515 186.160 70.845 ;
          RECT 184.400 70.060 186.105 70.230 ;
          RECT 187.895 70.515 188.065 70.845 ;
          RECT 188.685 70.515 188.855 70.845 ;
          RECT 187.095 70.060 188.800 70.230 ;
          RECT 190.130 70.515 190.300 70.845 ;
          RECT 190.570 70.515 190.740 70.845 ;
          RECT 189.330 70.060 190.690 70.230 ;
          RECT 179.830 71.530 191.275 71.820 ;
          RECT 195.035 68.875 195.205 70.905 ;
          RECT 207.325 68.875 207.495 70.905 ;
          RECT 194.220 68.480 207.470 68.650 ;
          RECT 208.770 66.015 208.940 70.765 ;
          RECT 209.560 66.015 209.730 70.765 ;
          RECT 210.350 66.015 210.520 70.765 ;
          RECT 211.140 66.015 211.310 70.765 ;
          RECT 211.930 66.015 212.100 70.765 ;
          RECT 212.720 66.015 212.890 70.765 ;
          RECT 213.510 66.015 213.680 70.765 ;
          RECT 214.300 66.015 214.470 70.765 ;
          RECT 215.090 66.015 215.260 70.765 ;
          RECT 207.970 65.480 215.160 65.650 ;
          RECT 216.950 68.875 217.120 70.905 ;
          RECT 229.240 68.875 229.410 70.905 ;
          RECT 216.135 68.480 229.385 68.650 ;
          RECT 230.685 66.015 230.855 70.765 ;
          RECT 231.475 66.015 231.645 70.765 ;
          RECT 232.265 66.015 232.435 70.765 ;
          RECT 233.055 66.015 233.225 70.765 ;
          RECT 233.845 66.015 234.015 70.765 ;
          RECT 234.635 66.015 234.805 70.765 ;
          RECT 235.425 66.015 235.595 70.765 ;
          RECT 236.215 66.015 236.385 70.765 ;
          RECT 237.005 66.015 237.175 70.765 ;
          RECT 229.885 65.480 237.075 65.650 ;
          RECT 194.135 71.530 237.665 71.820 ;
      LAYER met1 ;
          RECT 1.840 85.560 2.070 105.635 ;
          RECT 82.940 85.905 83.170 106.570 ;
          RECT 1.840 85.270 2.070 85.570 ;
          RECT 82.940 106.560 83.170 106.860 ;
          RECT 1.010 105.945 1.300 106.245 ;
          RECT 83.160 106.560 83.820 106.860 ;
          RECT 83.500 85.560 83.820 106.860 ;
          RECT 1.010 85.560 1.300 106.245 ;
          RECT 85.090 85.560 85.320 105.635 ;
          RECT 166.190 85.905 166.420 106.570 ;
          RECT 85.090 85.270 85.320 85.570 ;
          RECT 166.190 106.560 166.420 106.860 ;
          RECT 84.260 105.945 84.550 106.245 ;
          RECT 166.145 106.560 166.465 108.320 ;
          RECT 84.260 105.945 84.580 107.680 ;
          RECT 168.340 85.560 168.570 105.635 ;
          RECT 249.440 85.905 249.670 106.570 ;
          RECT 168.340 85.270 168.570 85.570 ;
          RECT 249.440 106.560 249.670 106.860 ;
          RECT 167.510 105.945 167.800 106.245 ;
          RECT 249.395 106.560 249.715 108.960 ;
          RECT 167.510 105.945 167.830 107.680 ;
          RECT 251.590 85.560 251.820 105.635 ;
          RECT 332.690 85.905 332.920 106.570 ;
          RECT 251.590 85.270 251.820 85.570 ;
          RECT 332.690 106.560 332.920 106.860 ;
          RECT 250.760 105.945 251.050 106.245 ;
          RECT 332.645 106.560 332.965 108.960 ;
          RECT 250.760 105.945 251.080 107.680 ;
          RECT 334.840 85.560 335.070 105.635 ;
          RECT 415.940 85.905 416.170 106.570 ;
          RECT 334.840 85.270 335.070 85.570 ;
          RECT 415.940 106.560 416.170 106.860 ;
          RECT 334.010 105.945 334.300 106.245 ;
          RECT 415.895 106.560 416.215 108.320 ;
          RECT 334.010 105.945 334.330 107.680 ;
          RECT 418.090 85.560 418.320 105.635 ;
          RECT 499.190 85.905 499.420 106.570 ;
          RECT 418.090 85.270 418.320 85.570 ;
          RECT 499.190 106.560 499.420 106.860 ;
          RECT 417.260 105.945 417.550 106.245 ;
          RECT 499.410 106.560 500.070 106.860 ;
          RECT 499.750 85.560 500.070 106.860 ;
          RECT 417.260 85.560 417.550 106.245 ;
          RECT 0.770 85.270 500.270 85.570 ;
          RECT 245.440 108.000 245.760 109.600 ;
          RECT 251.650 108.640 251.970 109.600 ;
          RECT 0.180 84.680 500.860 84.970 ;
          RECT 0.180 109.900 500.860 110.190 ;
          RECT 0.180 84.970 0.470 109.900 ;
          RECT 500.570 84.970 500.860 109.900 ;
          RECT 0.180 85.270 500.860 85.570 ;
          RECT 245.485 112.170 245.715 120.305 ;
          RECT 249.775 112.455 250.005 121.180 ;
          RECT 245.485 111.880 245.715 112.180 ;
          RECT 249.775 121.170 250.005 121.470 ;
          RECT 244.655 120.555 244.945 120.855 ;
          RECT 245.440 111.860 245.760 112.180 ;
          RECT 245.455 111.820 250.035 112.110 ;
          RECT 249.730 121.170 250.050 122.930 ;
          RECT 244.655 120.555 244.975 122.290 ;
          RECT 251.695 112.170 251.925 120.305 ;
          RECT 255.985 112.455 256.215 121.180 ;
          RECT 251.695 111.880 251.925 112.180 ;
          RECT 255.985 121.170 256.215 121.470 ;
          RECT 250.865 120.555 251.155 120.855 ;
          RECT 251.650 111.860 251.970 112.180 ;
          RECT 251.665 111.820 256.245 112.110 ;
          RECT 255.940 121.170 256.260 123.570 ;
          RECT 250.865 120.555 251.185 122.290 ;
          RECT 80.215 22.975 80.565 25.055 ;
          RECT 112.585 22.975 112.935 25.055 ;
          RECT 79.225 21.985 113.925 22.275 ;
          RECT 79.225 71.585 113.925 71.875 ;
          RECT 79.225 22.275 79.515 71.585 ;
          RECT 113.635 22.275 113.925 71.585 ;
          RECT 147.565 22.725 147.915 24.805 ;
          RECT 150.885 68.805 151.235 70.885 ;
          RECT 146.575 21.735 152.225 22.025 ;
          RECT 146.575 71.585 152.225 71.875 ;
          RECT 146.575 22.025 146.865 71.585 ;
          RECT 151.935 22.025 152.225 71.585 ;
          RECT 155.965 56.725 156.315 58.805 ;
          RECT 156.795 56.725 157.145 58.805 ;
          RECT 154.975 55.735 158.135 56.025 ;
          RECT 154.975 71.585 158.135 71.875 ;
          RECT 154.975 56.025 155.265 71.585 ;
          RECT 157.845 56.025 158.135 71.585 ;
          RECT 161.810 63.560 162.040 64.125 ;
          RECT 162.600 63.835 162.830 64.990 ;
          RECT 161.810 63.270 162.040 63.570 ;
          RECT 162.600 64.980 162.830 65.280 ;
          RECT 160.980 64.365 161.270 64.665 ;
          RECT 164.045 63.560 164.275 64.125 ;
          RECT 164.835 63.835 165.065 64.990 ;
          RECT 164.045 63.270 164.275 63.570 ;
          RECT 164.835 64.980 165.065 65.280 ;
          RECT 163.215 64.365 163.505 64.665 ;
          RECT 166.280 63.560 166.510 64.125 ;
          RECT 167.570 63.835 167.800 64.990 ;
          RECT 166.280 63.270 166.510 63.570 ;
          RECT 167.570 64.980 167.800 65.280 ;
          RECT 165.450 64.365 165.740 64.665 ;
          RECT 169.015 63.560 169.245 64.125 ;
          RECT 170.305 63.835 170.535 64.990 ;
          RECT 169.015 63.270 169.245 63.570 ;
          RECT 170.305 64.980 170.535 65.280 ;
          RECT 168.185 64.365 168.475 64.665 ;
          RECT 169.235 63.270 171.040 63.570 ;
          RECT 172.210 63.560 172.440 64.125 ;
          RECT 173.500 63.835 173.730 64.990 ;
          RECT 172.210 63.270 172.440 63.570 ;
          RECT 173.500 64.980 173.730 65.280 ;
          RECT 171.380 64.365 171.670 64.665 ;
          RECT 172.430 63.270 174.235 63.570 ;
          RECT 175.405 63.560 175.635 64.125 ;
          RECT 176.695 63.835 176.925 64.990 ;
          RECT 175.405 63.270 175.635 63.570 ;
          RECT 176.695 64.980 176.925 65.280 ;
          RECT 174.575 64.365 174.865 64.665 ;
          RECT 160.940 62.840 176.970 63.130 ;
          RECT 161.810 62.840 162.040 63.570 ;
          RECT 164.045 62.840 164.275 63.570 ;
          RECT 166.280 62.840 166.510 63.570 ;
          RECT 175.405 62.840 175.635 63.570 ;
          RECT 161.810 70.535 162.040 71.100 ;
          RECT 162.600 69.670 162.830 70.825 ;
          RECT 161.810 71.090 162.040 71.390 ;
          RECT 162.600 69.380 162.830 69.680 ;
          RECT 160.980 69.995 161.270 70.295 ;
          RECT 164.045 70.535 164.275 71.100 ;
          RECT 165.335 69.670 165.565 70.825 ;
          RECT 164.045 71.090 164.275 71.390 ;
          RECT 165.335 69.380 165.565 69.680 ;
          RECT 163.215 69.995 163.505 70.295 ;
          RECT 166.780 70.535 167.010 71.100 ;
          RECT 167.570 69.670 167.800 70.825 ;
          RECT 166.780 71.090 167.010 71.390 ;
          RECT 167.570 69.380 167.800 69.680 ;
          RECT 165.950 69.995 166.240 70.295 ;
          RECT 169.015 70.535 169.245 71.100 ;
          RECT 170.305 69.670 170.535 70.825 ;
          RECT 169.015 71.090 169.245 71.390 ;
          RECT 170.305 69.380 170.535 69.680 ;
          RECT 168.185 69.995 168.475 70.295 ;
          RECT 160.940 71.530 176.970 71.820 ;
          RECT 161.810 71.090 162.040 71.820 ;
          RECT 164.045 71.090 164.275 71.820 ;
          RECT 166.780 71.090 167.010 71.820 ;
          RECT 169.015 71.090 169.245 71.820 ;
          RECT 160.965 64.365 161.285 65.720 ;
          RECT 162.555 64.980 162.875 67.920 ;
          RECT 163.200 64.365 163.520 65.720 ;
          RECT 164.790 64.980 165.110 67.040 ;
          RECT 165.435 64.365 165.755 67.040 ;
          RECT 167.525 64.980 167.845 68.360 ;
          RECT 168.170 64.365 168.490 67.040 ;
          RECT 170.260 64.980 170.580 66.600 ;
          RECT 170.720 63.270 171.040 69.240 ;
          RECT 171.365 64.365 171.685 67.040 ;
          RECT 173.455 64.980 173.775 69.240 ;
          RECT 173.915 63.270 174.235 66.160 ;
          RECT 174.560 64.365 174.880 68.360 ;
          RECT 176.650 64.980 176.970 69.240 ;
          RECT 160.965 65.420 161.285 70.295 ;
          RECT 162.555 67.620 162.875 69.680 ;
          RECT 163.200 67.620 163.520 70.295 ;
          RECT 165.290 67.180 165.610 69.680 ;
          RECT 165.935 65.420 166.255 70.295 ;
          RECT 167.525 68.500 167.845 69.680 ;
          RECT 168.170 66.740 168.490 70.295 ;
          RECT 170.260 68.060 170.580 69.680 ;
          RECT 180.700 64.000 180.930 64.565 ;
          RECT 181.490 64.275 181.720 65.430 ;
          RECT 180.700 63.710 180.930 64.010 ;
          RECT 181.490 65.420 181.720 65.720 ;
          RECT 179.870 64.805 180.160 65.105 ;
          RECT 182.935 64.000 183.165 64.565 ;
          RECT 183.725 64.275 183.955 65.430 ;
          RECT 182.935 63.710 183.165 64.010 ;
          RECT 183.725 65.420 183.955 65.720 ;
          RECT 182.105 64.805 182.395 65.105 ;
          RECT 185.170 64.000 185.400 64.565 ;
          RECT 185.960 64.275 186.190 65.430 ;
          RECT 185.170 63.710 185.400 64.010 ;
          RECT 185.960 65.420 186.190 65.720 ;
          RECT 184.340 64.805 184.630 65.105 ;
          RECT 187.405 64.000 187.635 64.565 ;
          RECT 188.195 64.275 188.425 65.430 ;
          RECT 187.405 63.710 187.635 64.010 ;
          RECT 188.195 65.420 188.425 65.720 ;
          RECT 186.575 64.805 186.865 65.105 ;
          RECT 189.640 64.000 189.870 64.565 ;
          RECT 190.080 64.275 190.310 65.430 ;
          RECT 189.640 63.710 189.870 64.010 ;
          RECT 190.080 65.420 190.310 65.720 ;
          RECT 188.810 64.805 189.100 65.105 ;
          RECT 189.860 63.710 190.815 64.010 ;
          RECT 179.830 63.280 191.275 63.570 ;
          RECT 180.700 63.280 180.930 64.010 ;
          RECT 182.935 63.280 183.165 64.010 ;
          RECT 185.170 63.280 185.400 64.010 ;
          RECT 187.405 63.280 187.635 64.010 ;
          RECT 180.700 70.535 180.930 71.100 ;
          RECT 181.490 69.670 181.720 70.825 ;
          RECT 180.700 71.090 180.930 71.390 ;
          RECT 181.490 69.380 181.720 69.680 ;
          RECT 179.870 69.995 180.160 70.295 ;
          RECT 182.935 70.535 183.165 71.100 ;
          RECT 183.725 69.670 183.955 70.825 ;
          RECT 182.935 71.090 183.165 71.390 ;
          RECT 183.725 69.380 183.955 69.680 ;
          RECT 182.105 69.995 182.395 70.295 ;
          RECT 185.170 70.535 185.400 71.100 ;
          RECT 185.960 69.670 186.190 70.825 ;
          RECT 185.170 71.090 185.400 71.390 ;
          RECT 185.960 69.380 186.190 69.680 ;
          RECT 184.340 69.995 184.630 70.295 ;
          RECT 185.390 71.090 186.695 71.390 ;
          RECT 187.865 70.535 188.095 71.100 ;
          RECT 188.655 69.670 188.885 70.825 ;
          RECT 187.865 71.090 188.095 71.390 ;
          RECT 188.655 69.380 188.885 69.680 ;
          RECT 187.035 69.995 187.325 70.295 ;
          RECT 190.100 70.535 190.330 71.100 ;
          RECT 190.540 69.670 190.770 70.825 ;
          RECT 190.100 71.090 190.330 71.390 ;
          RECT 190.540 69.380 190.770 69.680 ;
          RECT 189.270 69.995 189.560 70.295 ;
          RECT 190.320 71.090 191.275 71.390 ;
          RECT 179.830 71.530 191.275 71.820 ;
          RECT 180.700 71.090 180.930 71.820 ;
          RECT 182.935 71.090 183.165 71.820 ;
          RECT 187.865 71.090 188.095 71.820 ;
          RECT 179.855 64.805 180.175 66.160 ;
          RECT 181.445 65.420 181.765 67.920 ;
          RECT 182.090 64.805 182.410 67.920 ;
          RECT 183.680 65.420 184.000 68.360 ;
          RECT 184.325 64.805 184.645 66.600 ;
          RECT 185.915 65.420 186.235 68.360 ;
          RECT 186.560 64.805 186.880 68.360 ;
          RECT 188.150 65.420 188.470 68.800 ;
          RECT 188.795 64.805 189.115 68.360 ;
          RECT 190.035 65.420 190.355 67.480 ;
          RECT 190.495 63.710 190.815 67.040 ;
          RECT 179.855 65.860 180.175 70.295 ;
          RECT 181.445 67.620 181.765 69.680 ;
          RECT 182.090 67.620 182.410 70.295 ;
          RECT 183.680 68.940 184.000 69.680 ;
          RECT 184.325 66.300 184.645 70.295 ;
          RECT 185.915 68.060 186.235 69.680 ;
          RECT 186.375 68.940 186.695 71.390 ;
          RECT 187.020 68.060 187.340 70.295 ;
          RECT 188.610 68.500 188.930 69.680 ;
          RECT 189.255 68.500 189.575 70.295 ;
          RECT 190.495 67.180 190.815 69.680 ;
          RECT 190.955 66.740 191.275 71.390 ;
          RECT 195.005 68.845 195.235 71.100 ;
          RECT 207.295 68.090 207.525 70.935 ;
          RECT 195.005 71.090 195.235 71.390 ;
          RECT 207.295 67.800 207.525 68.100 ;
          RECT 194.175 68.415 194.465 68.715 ;
          RECT 208.740 66.085 208.970 71.100 ;
          RECT 209.530 65.090 209.760 70.695 ;
          RECT 210.320 66.085 210.550 71.100 ;
          RECT 211.110 65.090 211.340 70.695 ;
          RECT 211.900 66.085 212.130 71.100 ;
          RECT 212.690 65.090 212.920 70.695 ;
          RECT 213.480 66.085 213.710 71.100 ;
          RECT 214.270 65.090 214.500 70.695 ;
          RECT 215.060 66.085 215.290 71.100 ;
          RECT 208.740 71.090 215.290 71.390 ;
          RECT 209.530 64.800 214.500 65.100 ;
          RECT 207.910 65.415 208.200 65.715 ;
          RECT 215.280 71.090 215.750 71.390 ;
          RECT 216.920 68.845 217.150 71.100 ;
          RECT 229.210 68.090 229.440 70.935 ;
          RECT 216.920 71.090 217.150 71.390 ;
          RECT 229.210 67.800 229.440 68.100 ;
          RECT 216.090 68.415 216.380 68.715 ;
          RECT 230.655 66.085 230.885 71.100 ;
          RECT 231.445 65.090 231.675 70.695 ;
          RECT 232.235 66.085 232.465 71.100 ;
          RECT 233.025 65.090 233.255 70.695 ;
          RECT 233.815 66.085 234.045 71.100 ;
          RECT 234.605 65.090 234.835 70.695 ;
          RECT 235.395 66.085 235.625 71.100 ;
          RECT 236.185 65.090 236.415 70.695 ;
          RECT 236.975 66.085 237.205 71.100 ;
          RECT 230.655 71.090 237.205 71.390 ;
          RECT 231.445 64.800 236.415 65.100 ;
          RECT 229.825 65.415 230.115 65.715 ;
          RECT 237.195 71.090 237.665 71.390 ;
          RECT 194.135 71.530 237.665 71.820 ;
          RECT 195.005 71.090 195.235 71.820 ;
          RECT 216.920 71.090 217.150 71.820 ;
          RECT 194.160 62.160 194.480 68.715 ;
          RECT 207.250 63.920 207.570 68.100 ;
          RECT 207.895 62.600 208.215 65.715 ;
          RECT 211.855 63.040 212.175 65.100 ;
          RECT 215.430 63.920 215.750 71.390 ;
          RECT 216.075 62.160 216.395 68.715 ;
          RECT 229.165 64.360 229.485 68.100 ;
          RECT 229.810 62.600 230.130 65.715 ;
          RECT 233.770 63.480 234.090 65.100 ;
          RECT 237.345 64.360 237.665 71.390 ;
      LAYER met2 ;
          RECT 0.770 107.360 500.270 107.680 ;
          RECT 0.770 108.000 500.270 108.320 ;
          RECT 0.770 108.640 500.270 108.960 ;
          RECT 245.440 109.280 245.760 109.600 ;
          RECT 251.650 109.280 251.970 109.600 ;
          RECT 0.180 84.680 500.860 84.970 ;
          RECT 245.440 111.860 245.760 112.180 ;
          RECT 245.440 109.280 245.760 112.180 ;
          RECT 251.650 111.860 251.970 112.180 ;
          RECT 251.650 109.280 251.970 112.180 ;
          RECT 244.415 121.970 256.625 122.290 ;
          RECT 244.415 122.610 256.625 122.930 ;
          RECT 244.415 123.250 256.625 123.570 ;
          RECT 0.000 0.000 1.000 72.000 ;
          RECT 75.600 0.000 76.600 72.000 ;
          RECT 80.215 22.975 80.565 25.055 ;
          RECT 112.585 22.975 112.935 25.055 ;
          RECT 79.225 21.985 113.925 22.275 ;
          RECT 116.550 49.200 117.550 72.000 ;
          RECT 142.950 49.200 143.950 72.000 ;
          RECT 147.565 22.725 147.915 24.805 ;
          RECT 150.885 68.805 151.235 70.885 ;
          RECT 146.575 21.735 152.225 22.025 ;
          RECT 155.965 56.725 156.315 58.805 ;
          RECT 156.795 56.725 157.145 58.805 ;
          RECT 154.975 55.735 158.135 56.025 ;
          RECT 160.940 62.840 176.970 63.130 ;
          RECT 160.940 71.530 176.970 71.820 ;
          RECT 160.965 65.420 166.255 65.720 ;
          RECT 173.775 65.860 174.375 66.160 ;
          RECT 170.120 66.300 170.720 66.600 ;
          RECT 164.790 66.740 171.685 67.040 ;
          RECT 165.150 67.180 165.750 67.480 ;
          RECT 162.555 67.620 163.520 67.920 ;
          RECT 167.525 68.060 174.880 68.360 ;
          RECT 167.385 68.500 167.985 68.800 ;
          RECT 170.720 68.940 176.970 69.240 ;
          RECT 179.830 63.280 191.275 63.570 ;
          RECT 179.830 71.530 191.275 71.820 ;
          RECT 179.715 65.860 180.315 66.160 ;
          RECT 184.185 66.300 184.785 66.600 ;
          RECT 190.495 66.740 191.275 67.040 ;
          RECT 190.035 67.180 190.815 67.480 ;
          RECT 181.445 67.620 182.410 67.920 ;
          RECT 183.680 68.060 189.115 68.360 ;
          RECT 188.150 68.500 189.575 68.800 ;
          RECT 183.680 68.940 186.695 69.240 ;
          RECT 194.135 71.530 237.665 71.820 ;
          RECT 194.160 62.160 216.395 62.460 ;
          RECT 207.895 62.600 230.130 62.900 ;
          RECT 211.715 63.040 212.315 63.340 ;
          RECT 233.630 63.480 234.230 63.780 ;
          RECT 207.250 63.920 215.750 64.220 ;
          RECT 229.165 64.360 237.665 64.660 ;
          RECT 80.250 24.685 80.530 25.055 ;
          RECT 80.205 79.110 80.575 79.390 ;
          RECT 112.620 24.685 112.900 25.055 ;
          RECT 112.575 78.610 112.945 78.890 ;
          RECT 147.600 24.435 147.880 24.805 ;
          RECT 147.555 77.110 147.925 77.390 ;
          RECT 150.920 70.515 151.200 70.885 ;
          RECT 150.875 77.610 151.245 77.890 ;
          RECT 156.000 58.435 156.280 58.805 ;
          RECT 155.955 79.610 156.325 79.890 ;
          RECT 156.830 58.435 157.110 58.805 ;
          RECT 156.785 80.110 157.155 80.390 ;
          RECT 165.265 67.200 165.635 67.480 ;
          RECT 165.265 80.110 165.635 80.390 ;
          RECT 167.500 68.520 167.870 68.800 ;
          RECT 167.500 77.110 167.870 77.390 ;
          RECT 170.235 66.320 170.605 66.600 ;
          RECT 170.235 79.610 170.605 79.890 ;
          RECT 173.890 65.880 174.260 66.160 ;
          RECT 173.890 79.110 174.260 79.390 ;
          RECT 179.830 65.880 180.200 66.160 ;
          RECT 179.830 75.110 180.200 75.390 ;
          RECT 184.300 66.320 184.670 66.600 ;
          RECT 184.300 75.610 184.670 75.890 ;
          RECT 211.830 63.060 212.200 63.340 ;
          RECT 211.830 76.110 212.200 76.390 ;
          RECT 233.745 63.500 234.115 63.780 ;
          RECT 233.745 76.610 234.115 76.890 ;
          RECT 190.240 67.200 190.610 67.480 ;
          RECT 190.240 79.110 190.610 79.390 ;
          RECT 190.880 66.760 191.250 67.040 ;
          RECT 190.880 78.610 191.250 78.890 ;
          RECT 75.415 78.610 75.785 78.890 ;
          RECT 142.765 77.610 143.135 77.890 ;
          RECT 155.310 55.745 155.680 56.025 ;
          RECT 155.310 78.110 155.680 78.390 ;
          RECT 163.425 65.440 163.795 65.720 ;
          RECT 163.425 75.610 163.795 75.890 ;
          RECT 149.215 21.745 149.585 22.025 ;
          RECT 149.215 78.110 149.585 78.390 ;
          RECT 168.150 66.760 168.520 67.040 ;
          RECT 168.150 77.610 168.520 77.890 ;
          RECT 185.365 71.540 185.735 71.820 ;
          RECT 185.365 80.610 185.735 80.890 ;
          RECT 186.005 63.290 186.375 63.570 ;
          RECT 186.005 78.110 186.375 78.390 ;
          RECT 250.335 121.970 250.705 122.250 ;
          RECT 250.335 80.110 250.705 80.390 ;
          RECT 249.695 122.610 250.065 122.890 ;
          RECT 249.695 79.610 250.065 79.890 ;
          RECT 250.975 123.250 251.345 123.530 ;
          RECT 250.975 81.110 251.345 81.390 ;
          RECT 168.790 71.540 169.160 71.820 ;
          RECT 168.790 80.610 169.160 80.890 ;
          RECT 169.430 62.850 169.800 63.130 ;
          RECT 169.430 78.110 169.800 78.390 ;
          RECT 205.090 62.180 205.460 62.460 ;
          RECT 205.090 78.610 205.460 78.890 ;
          RECT 218.825 62.620 219.195 62.900 ;
          RECT 218.825 75.610 219.195 75.890 ;
          RECT 128.415 78.110 128.785 78.390 ;
          RECT 96.390 21.995 96.760 22.275 ;
          RECT 96.390 78.110 96.760 78.390 ;
          RECT 215.715 71.540 216.085 71.820 ;
          RECT 215.715 80.610 216.085 80.890 ;
          RECT 36.465 80.610 36.835 80.890 ;
          RECT 249.055 107.360 249.425 107.640 ;
          RECT 249.055 79.110 249.425 79.390 ;
          RECT 251.615 84.680 251.985 84.960 ;
          RECT 251.615 80.610 251.985 80.890 ;
          RECT 147.555 77.100 167.870 77.400 ;
          RECT 142.765 77.600 168.520 77.900 ;
          RECT 80.205 79.100 249.425 79.400 ;
          RECT 155.955 79.600 250.065 79.900 ;
      LAYER met3 ;
          RECT 0.000 0.000 73.300 72.000 ;
          RECT 74.600 0.000 76.600 72.000 ;
          RECT 116.550 49.200 140.650 72.000 ;
          RECT 141.950 49.200 143.950 72.000 ;
          RECT 80.220 24.705 80.560 79.415 ;
          RECT 80.225 24.705 80.555 25.035 ;
          RECT 80.225 79.085 80.555 79.415 ;
          RECT 112.590 24.705 112.930 78.915 ;
          RECT 112.595 24.705 112.925 25.035 ;
          RECT 112.595 78.585 112.925 78.915 ;
          RECT 147.570 24.455 147.910 77.415 ;
          RECT 147.575 24.455 147.905 24.785 ;
          RECT 147.575 77.085 147.905 77.415 ;
          RECT 150.890 70.535 151.230 77.915 ;
          RECT 150.895 70.535 151.225 70.865 ;
          RECT 150.895 77.585 151.225 77.915 ;
          RECT 155.970 58.455 156.310 79.915 ;
          RECT 155.975 58.455 156.305 58.785 ;
          RECT 155.975 79.585 156.305 79.915 ;
          RECT 156.800 58.455 157.140 80.415 ;
          RECT 156.805 58.455 157.135 58.785 ;
          RECT 156.805 80.085 157.135 80.415 ;
          RECT 165.280 67.175 165.620 80.415 ;
          RECT 165.285 67.175 165.615 67.505 ;
          RECT 165.285 80.085 165.615 80.415 ;
          RECT 167.515 68.495 167.855 77.415 ;
          RECT 167.520 68.495 167.850 68.825 ;
          RECT 167.520 77.085 167.850 77.415 ;
          RECT 170.250 66.295 170.590 79.915 ;
          RECT 170.255 66.295 170.585 66.625 ;
          RECT 170.255 79.585 170.585 79.915 ;
          RECT 173.905 65.855 174.245 79.415 ;
          RECT 173.910 65.855 174.240 66.185 ;
          RECT 173.910 79.085 174.240 79.415 ;
          RECT 179.845 65.855 180.185 75.415 ;
          RECT 179.850 65.855 180.180 66.185 ;
          RECT 179.850 75.085 180.180 75.415 ;
          RECT 184.315 66.295 184.655 75.915 ;
          RECT 184.320 66.295 184.650 66.625 ;
          RECT 184.320 75.585 184.650 75.915 ;
          RECT 211.845 63.035 212.185 76.415 ;
          RECT 211.850 63.035 212.180 63.365 ;
          RECT 211.850 76.085 212.180 76.415 ;
          RECT 233.760 63.475 234.100 76.915 ;
          RECT 233.765 63.475 234.095 63.805 ;
          RECT 233.765 76.585 234.095 76.915 ;
          RECT 190.255 67.175 190.595 79.415 ;
          RECT 190.260 67.175 190.590 67.505 ;
          RECT 190.260 79.085 190.590 79.415 ;
          RECT 190.895 66.735 191.235 78.915 ;
          RECT 190.900 66.735 191.230 67.065 ;
          RECT 190.900 78.585 191.230 78.915 ;
          RECT 75.430 71.335 75.770 78.915 ;
          RECT 75.435 78.585 75.765 78.915 ;
          RECT 142.780 71.335 143.120 77.915 ;
          RECT 142.785 77.585 143.115 77.915 ;
          RECT 155.325 55.720 155.665 78.415 ;
          RECT 155.330 55.720 155.660 56.050 ;
          RECT 155.330 78.085 155.660 78.415 ;
          RECT 163.440 65.415 163.780 75.915 ;
          RECT 163.445 65.415 163.775 65.745 ;
          RECT 163.445 75.585 163.775 75.915 ;
          RECT 149.230 21.720 149.570 78.415 ;
          RECT 149.235 21.720 149.565 22.050 ;
          RECT 149.235 78.085 149.565 78.415 ;
          RECT 168.165 66.735 168.505 77.915 ;
          RECT 168.170 66.735 168.500 67.065 ;
          RECT 168.170 77.585 168.500 77.915 ;
          RECT 185.380 71.515 185.720 80.915 ;
          RECT 185.385 71.515 185.715 71.845 ;
          RECT 185.385 80.585 185.715 80.915 ;
          RECT 186.020 63.265 186.360 78.415 ;
          RECT 186.025 63.265 186.355 63.595 ;
          RECT 186.025 78.085 186.355 78.415 ;
          RECT 250.350 80.085 250.690 122.275 ;
          RECT 250.355 121.945 250.685 122.275 ;
          RECT 250.355 80.085 250.685 80.415 ;
          RECT 249.710 79.585 250.050 122.915 ;
          RECT 249.715 122.585 250.045 122.915 ;
          RECT 249.715 79.585 250.045 79.915 ;
          RECT 250.990 81.085 251.330 123.555 ;
          RECT 250.995 123.225 251.325 123.555 ;
          RECT 250.995 81.085 251.325 81.415 ;
          RECT 168.805 71.515 169.145 80.915 ;
          RECT 168.810 71.515 169.140 71.845 ;
          RECT 168.810 80.585 169.140 80.915 ;
          RECT 169.445 62.825 169.785 78.415 ;
          RECT 169.450 62.825 169.780 63.155 ;
          RECT 169.450 78.085 169.780 78.415 ;
          RECT 205.105 62.155 205.445 78.915 ;
          RECT 205.110 62.155 205.440 62.485 ;
          RECT 205.110 78.585 205.440 78.915 ;
          RECT 218.840 62.595 219.180 75.915 ;
          RECT 218.845 62.595 219.175 62.925 ;
          RECT 218.845 75.585 219.175 75.915 ;
          RECT 128.430 71.335 128.770 78.415 ;
          RECT 128.435 78.085 128.765 78.415 ;
          RECT 96.405 21.970 96.745 78.415 ;
          RECT 96.410 21.970 96.740 22.300 ;
          RECT 96.410 78.085 96.740 78.415 ;
          RECT 215.730 71.515 216.070 80.915 ;
          RECT 215.735 71.515 216.065 71.845 ;
          RECT 215.735 80.585 216.065 80.915 ;
          RECT 36.480 71.335 36.820 80.915 ;
          RECT 36.485 80.585 36.815 80.915 ;
          RECT 249.070 79.085 249.410 107.665 ;
          RECT 249.075 107.335 249.405 107.665 ;
          RECT 249.075 79.085 249.405 79.415 ;
          RECT 251.630 80.585 251.970 84.985 ;
          RECT 251.635 84.655 251.965 84.985 ;
          RECT 251.635 80.585 251.965 80.915 ;
      LAYER met4 ;
          RECT 1.500 0.200 75.600 71.800 ;
          RECT 118.050 49.400 142.950 71.800 ;
  END
END bias_rc

END LIBRARY
