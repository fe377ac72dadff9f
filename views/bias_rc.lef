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
        RECT 36.465 75.100 251.985 75.400 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 96.390 75.600 175.740 75.900 ;
    END
  END vss
  PIN iref
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 156.785 77.100 250.705 77.400 ;
    END
  END iref
  PIN ictrl
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 250.975 77.600 252.975 77.900 ;
    END
  END ictrl
  PIN pd
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 171.340 78.100 216.175 78.400 ;
    END
  END pd
  PIN fast
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 174.075 81.100 176.075 81.400 ;
    END
  END fast
  PIN pbias
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 75.415 78.600 202.440 78.900 ;
    END
  END pbias
  PIN ibn_re
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 208.810 79.100 210.810 79.400 ;
    END
  END ibn_re
  PIN ibn_we
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 230.725 79.600 232.725 79.900 ;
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
          RECT 161.840 61.175 162.010 61.505 ;
          RECT 162.630 61.175 162.800 61.505 ;
          RECT 161.040 61.790 162.745 61.960 ;
          RECT 164.075 61.175 164.245 61.505 ;
          RECT 164.865 61.175 165.035 61.505 ;
          RECT 163.275 61.790 164.980 61.960 ;
          RECT 166.310 61.175 166.480 61.505 ;
          RECT 167.600 61.175 167.770 61.505 ;
          RECT 165.435 61.790 167.805 61.960 ;
          RECT 169.045 61.175 169.215 61.505 ;
          RECT 170.335 61.175 170.505 61.505 ;
          RECT 168.170 61.790 170.540 61.960 ;
          RECT 172.240 61.175 172.410 61.505 ;
          RECT 173.530 61.175 173.700 61.505 ;
          RECT 171.365 61.790 173.735 61.960 ;
          RECT 175.435 61.175 175.605 61.505 ;
          RECT 176.725 61.175 176.895 61.505 ;
          RECT 174.560 61.790 176.930 61.960 ;
          RECT 178.170 61.175 178.340 61.505 ;
          RECT 178.960 61.175 179.130 61.505 ;
          RECT 177.370 61.790 179.075 61.960 ;
          RECT 180.405 61.175 180.575 61.505 ;
          RECT 181.195 61.175 181.365 61.505 ;
          RECT 179.605 61.790 181.310 61.960 ;
          RECT 182.640 61.175 182.810 61.505 ;
          RECT 183.430 61.175 183.600 61.505 ;
          RECT 181.840 61.790 183.545 61.960 ;
          RECT 184.875 61.175 185.045 61.505 ;
          RECT 185.665 61.175 185.835 61.505 ;
          RECT 184.075 61.790 185.780 61.960 ;
          RECT 187.110 61.175 187.280 61.505 ;
          RECT 187.550 61.175 187.720 61.505 ;
          RECT 186.310 61.790 187.670 61.960 ;
          RECT 160.940 60.200 188.255 60.490 ;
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
          RECT 171.780 70.515 171.950 70.845 ;
          RECT 172.570 70.515 172.740 70.845 ;
          RECT 170.980 70.060 172.685 70.230 ;
          RECT 174.015 70.515 174.185 70.845 ;
          RECT 174.805 70.515 174.975 70.845 ;
          RECT 173.215 70.060 174.920 70.230 ;
          RECT 176.250 70.515 176.420 70.845 ;
          RECT 177.040 70.515 177.210 70.845 ;
          RECT 175.450 70.060 177.155 70.230 ;
          RECT 178.945 70.515 179.115 70.845 ;
          RECT 179.735 70.515 179.905 70.845 ;
          RECT 178.145 70.060 179.850 70.230 ;
          RECT 181.180 70.515 181.350 70.845 ;
          RECT 181.620 70.515 181.790 70.845 ;
          RECT 180.380 70.060 181.740 70.230 ;
          RECT 160.940 71.530 188.255 71.820 ;
          RECT 192.015 68.875 192.185 70.905 ;
          RECT 204.305 68.875 204.475 70.905 ;
          RECT 191.200 68.480 204.450 68.650 ;
          RECT 205.750 66.015 205.920 70.765 ;
          RECT 206.540 66.015 206.710 70.765 ;
          RECT 207.330 66.015 207.500 70.765 ;
          RECT 208.120 66.015 208.290 70.765 ;
          RECT 208.910 66.015 209.080 70.765 ;
          RECT 209.700 66.015 209.870 70.765 ;
          RECT 210.490 66.015 210.660 70.765 ;
          RECT 211.280 66.015 211.450 70.765 ;
          RECT 212.070 66.015 212.240 70.765 ;
          RECT 204.950 65.480 212.140 65.650 ;
          RECT 213.930 68.875 214.100 70.905 ;
          RECT 226.220 68.875 226.390 70.905 ;
          RECT 213.115 68.480 226.365 68.650 ;
          RECT 227.665 66.015 227.835 70.765 ;
          RECT 228.455 66.015 228.625 70.765 ;
          RECT 229.245 66.015 229.415 70.765 ;
          RECT 230.035 66.015 230.205 70.765 ;
          RECT 230.825 66.015 230.995 70.765 ;
          RECT 231.615 66.015 231.785 70.765 ;
          RECT 232.405 66.015 232.575 70.765 ;
          RECT 233.195 66.015 233.365 70.765 ;
          RECT 233.985 66.015 234.155 70.765 ;
          RECT 226.865 65.480 234.055 65.650 ;
          RECT 191.115 71.530 234.645 71.820 ;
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
          RECT 161.810 60.920 162.040 61.485 ;
          RECT 162.600 61.195 162.830 62.350 ;
          RECT 161.810 60.630 162.040 60.930 ;
          RECT 162.600 62.340 162.830 62.640 ;
          RECT 160.980 61.725 161.270 62.025 ;
          RECT 164.045 60.920 164.275 61.485 ;
          RECT 164.835 61.195 165.065 62.350 ;
          RECT 164.045 60.630 164.275 60.930 ;
          RECT 164.835 62.340 165.065 62.640 ;
          RECT 163.215 61.725 163.505 62.025 ;
          RECT 166.280 60.920 166.510 61.485 ;
          RECT 167.570 61.195 167.800 62.350 ;
          RECT 166.280 60.630 166.510 60.930 ;
          RECT 167.570 62.340 167.800 62.640 ;
          RECT 165.450 61.725 165.740 62.025 ;
          RECT 169.015 60.920 169.245 61.485 ;
          RECT 170.305 61.195 170.535 62.350 ;
          RECT 169.015 60.630 169.245 60.930 ;
          RECT 170.305 62.340 170.535 62.640 ;
          RECT 168.185 61.725 168.475 62.025 ;
          RECT 169.235 60.630 171.040 60.930 ;
          RECT 172.210 60.920 172.440 61.485 ;
          RECT 173.500 61.195 173.730 62.350 ;
          RECT 172.210 60.630 172.440 60.930 ;
          RECT 173.500 62.340 173.730 62.640 ;
          RECT 171.380 61.725 171.670 62.025 ;
          RECT 172.430 60.630 174.235 60.930 ;
          RECT 175.405 60.920 175.635 61.485 ;
          RECT 176.695 61.195 176.925 62.350 ;
          RECT 175.405 60.630 175.635 60.930 ;
          RECT 176.695 62.340 176.925 62.640 ;
          RECT 174.575 61.725 174.865 62.025 ;
          RECT 178.140 60.920 178.370 61.485 ;
          RECT 178.930 61.195 179.160 62.350 ;
          RECT 178.140 60.630 178.370 60.930 ;
          RECT 178.930 62.340 179.160 62.640 ;
          RECT 177.310 61.725 177.600 62.025 ;
          RECT 180.375 60.920 180.605 61.485 ;
          RECT 181.165 61.195 181.395 62.350 ;
          RECT 180.375 60.630 180.605 60.930 ;
          RECT 181.165 62.340 181.395 62.640 ;
          RECT 179.545 61.725 179.835 62.025 ;
          RECT 182.610 60.920 182.840 61.485 ;
          RECT 183.400 61.195 183.630 62.350 ;
          RECT 182.610 60.630 182.840 60.930 ;
          RECT 183.400 62.340 183.630 62.640 ;
          RECT 181.780 61.725 182.070 62.025 ;
          RECT 184.845 60.920 185.075 61.485 ;
          RECT 185.635 61.195 185.865 62.350 ;
          RECT 184.845 60.630 185.075 60.930 ;
          RECT 185.635 62.340 185.865 62.640 ;
          RECT 184.015 61.725 184.305 62.025 ;
          RECT 187.080 60.920 187.310 61.485 ;
          RECT 187.520 61.195 187.750 62.350 ;
          RECT 187.080 60.630 187.310 60.930 ;
          RECT 187.520 62.340 187.750 62.640 ;
          RECT 186.250 61.725 186.540 62.025 ;
          RECT 187.300 60.630 188.255 60.930 ;
          RECT 160.940 60.200 188.255 60.490 ;
          RECT 161.810 60.200 162.040 60.930 ;
          RECT 164.045 60.200 164.275 60.930 ;
          RECT 166.280 60.200 166.510 60.930 ;
          RECT 175.405 60.200 175.635 60.930 ;
          RECT 178.140 60.200 178.370 60.930 ;
          RECT 180.375 60.200 180.605 60.930 ;
          RECT 182.610 60.200 182.840 60.930 ;
          RECT 184.845 60.200 185.075 60.930 ;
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
          RECT 171.750 70.535 171.980 71.100 ;
          RECT 172.540 69.670 172.770 70.825 ;
          RECT 171.750 71.090 171.980 71.390 ;
          RECT 172.540 69.380 172.770 69.680 ;
          RECT 170.920 69.995 171.210 70.295 ;
          RECT 173.985 70.535 174.215 71.100 ;
          RECT 174.775 69.670 175.005 70.825 ;
          RECT 173.985 71.090 174.215 71.390 ;
          RECT 174.775 69.380 175.005 69.680 ;
          RECT 173.155 69.995 173.445 70.295 ;
          RECT 176.220 70.535 176.450 71.100 ;
          RECT 177.010 69.670 177.240 70.825 ;
          RECT 176.220 71.090 176.450 71.390 ;
          RECT 177.010 69.380 177.240 69.680 ;
          RECT 175.390 69.995 175.680 70.295 ;
          RECT 176.440 71.090 177.745 71.390 ;
          RECT 178.915 70.535 179.145 71.100 ;
          RECT 179.705 69.670 179.935 70.825 ;
          RECT 178.915 71.090 179.145 71.390 ;
          RECT 179.705 69.380 179.935 69.680 ;
          RECT 178.085 69.995 178.375 70.295 ;
          RECT 181.150 70.535 181.380 71.100 ;
          RECT 181.590 69.670 181.820 70.825 ;
          RECT 181.150 71.090 181.380 71.390 ;
          RECT 181.590 69.380 181.820 69.680 ;
          RECT 180.320 69.995 180.610 70.295 ;
          RECT 181.370 71.090 182.325 71.390 ;
          RECT 160.940 71.530 188.255 71.820 ;
          RECT 161.810 71.090 162.040 71.820 ;
          RECT 164.045 71.090 164.275 71.820 ;
          RECT 166.780 71.090 167.010 71.820 ;
          RECT 169.015 71.090 169.245 71.820 ;
          RECT 171.750 71.090 171.980 71.820 ;
          RECT 173.985 71.090 174.215 71.820 ;
          RECT 178.915 71.090 179.145 71.820 ;
          RECT 160.965 61.725 161.285 63.080 ;
          RECT 162.555 62.340 162.875 65.280 ;
          RECT 163.200 61.725 163.520 63.080 ;
          RECT 164.790 62.340 165.110 63.960 ;
          RECT 165.435 61.725 165.755 63.960 ;
          RECT 167.525 62.340 167.845 65.720 ;
          RECT 168.170 61.725 168.490 63.960 ;
          RECT 170.260 62.340 170.580 63.520 ;
          RECT 170.720 60.630 171.040 66.600 ;
          RECT 171.365 61.725 171.685 63.960 ;
          RECT 173.455 62.340 173.775 66.600 ;
          RECT 173.915 60.630 174.235 68.360 ;
          RECT 174.560 61.725 174.880 65.720 ;
          RECT 176.650 62.340 176.970 66.600 ;
          RECT 177.295 61.725 177.615 67.040 ;
          RECT 178.885 62.340 179.205 67.480 ;
          RECT 179.530 61.725 179.850 67.480 ;
          RECT 181.120 62.340 181.440 67.920 ;
          RECT 181.765 61.725 182.085 63.080 ;
          RECT 183.355 62.340 183.675 67.920 ;
          RECT 184.000 61.725 184.320 67.920 ;
          RECT 185.590 62.340 185.910 68.800 ;
          RECT 186.235 61.725 186.555 67.920 ;
          RECT 187.475 62.340 187.795 68.360 ;
          RECT 187.935 60.630 188.255 64.840 ;
          RECT 160.965 62.780 161.285 70.295 ;
          RECT 162.555 64.980 162.875 69.680 ;
          RECT 163.200 64.980 163.520 70.295 ;
          RECT 165.290 64.100 165.610 69.680 ;
          RECT 165.935 62.780 166.255 70.295 ;
          RECT 167.525 65.860 167.845 69.680 ;
          RECT 168.170 63.660 168.490 70.295 ;
          RECT 170.260 65.420 170.580 69.680 ;
          RECT 170.905 66.740 171.225 70.295 ;
          RECT 172.495 67.180 172.815 69.680 ;
          RECT 173.140 67.180 173.460 70.295 ;
          RECT 174.730 68.940 175.050 69.680 ;
          RECT 175.375 62.780 175.695 70.295 ;
          RECT 176.965 67.620 177.285 69.680 ;
          RECT 177.425 68.940 177.745 71.390 ;
          RECT 178.070 67.620 178.390 70.295 ;
          RECT 179.660 68.500 179.980 69.680 ;
          RECT 180.305 68.500 180.625 70.295 ;
          RECT 181.545 68.060 181.865 69.680 ;
          RECT 182.005 64.540 182.325 71.390 ;
          RECT 191.985 68.845 192.215 71.100 ;
          RECT 204.275 68.090 204.505 70.935 ;
          RECT 191.985 71.090 192.215 71.390 ;
          RECT 204.275 67.800 204.505 68.100 ;
          RECT 191.155 68.415 191.445 68.715 ;
          RECT 205.720 66.085 205.950 71.100 ;
          RECT 206.510 65.090 206.740 70.695 ;
          RECT 207.300 66.085 207.530 71.100 ;
          RECT 208.090 65.090 208.320 70.695 ;
          RECT 208.880 66.085 209.110 71.100 ;
          RECT 209.670 65.090 209.900 70.695 ;
          RECT 210.460 66.085 210.690 71.100 ;
          RECT 211.250 65.090 211.480 70.695 ;
          RECT 212.040 66.085 212.270 71.100 ;
          RECT 205.720 71.090 212.270 71.390 ;
          RECT 206.510 64.800 211.480 65.100 ;
          RECT 204.890 65.415 205.180 65.715 ;
          RECT 212.260 71.090 212.730 71.390 ;
          RECT 213.900 68.845 214.130 71.100 ;
          RECT 226.190 68.090 226.420 70.935 ;
          RECT 213.900 71.090 214.130 71.390 ;
          RECT 226.190 67.800 226.420 68.100 ;
          RECT 213.070 68.415 213.360 68.715 ;
          RECT 227.635 66.085 227.865 71.100 ;
          RECT 228.425 65.090 228.655 70.695 ;
          RECT 229.215 66.085 229.445 71.100 ;
          RECT 230.005 65.090 230.235 70.695 ;
          RECT 230.795 66.085 231.025 71.100 ;
          RECT 231.585 65.090 231.815 70.695 ;
          RECT 232.375 66.085 232.605 71.100 ;
          RECT 233.165 65.090 233.395 70.695 ;
          RECT 233.955 66.085 234.185 71.100 ;
          RECT 227.635 71.090 234.185 71.390 ;
          RECT 228.425 64.800 233.395 65.100 ;
          RECT 226.805 65.415 227.095 65.715 ;
          RECT 234.175 71.090 234.645 71.390 ;
          RECT 191.115 71.530 234.645 71.820 ;
          RECT 191.985 71.090 192.215 71.820 ;
          RECT 213.900 71.090 214.130 71.820 ;
          RECT 191.140 62.160 191.460 68.715 ;
          RECT 204.230 63.920 204.550 68.100 ;
          RECT 204.875 62.600 205.195 65.715 ;
          RECT 208.835 63.040 209.155 65.100 ;
          RECT 212.410 63.920 212.730 71.390 ;
          RECT 213.055 62.160 213.375 68.715 ;
          RECT 226.145 64.360 226.465 68.100 ;
          RECT 226.790 62.600 227.110 65.715 ;
          RECT 230.750 63.480 231.070 65.100 ;
          RECT 234.325 64.360 234.645 71.390 ;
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
          RECT 160.940 60.200 188.255 60.490 ;
          RECT 160.940 71.530 188.255 71.820 ;
          RECT 160.965 62.780 182.085 63.080 ;
          RECT 170.120 63.220 170.720 63.520 ;
          RECT 164.790 63.660 171.685 63.960 ;
          RECT 165.150 64.100 165.750 64.400 ;
          RECT 182.005 64.540 188.255 64.840 ;
          RECT 162.555 64.980 163.520 65.280 ;
          RECT 167.525 65.420 174.880 65.720 ;
          RECT 167.385 65.860 167.985 66.160 ;
          RECT 170.720 66.300 176.970 66.600 ;
          RECT 170.905 66.740 177.615 67.040 ;
          RECT 172.495 67.180 179.850 67.480 ;
          RECT 176.965 67.620 186.555 67.920 ;
          RECT 173.915 68.060 187.795 68.360 ;
          RECT 179.660 68.500 185.910 68.800 ;
          RECT 174.730 68.940 177.745 69.240 ;
          RECT 191.115 71.530 234.645 71.820 ;
          RECT 191.140 62.160 213.375 62.460 ;
          RECT 204.875 62.600 227.110 62.900 ;
          RECT 208.695 63.040 209.295 63.340 ;
          RECT 230.610 63.480 231.210 63.780 ;
          RECT 204.230 63.920 212.730 64.220 ;
          RECT 226.145 64.360 234.645 64.660 ;
          RECT 80.250 24.685 80.530 25.055 ;
          RECT 80.205 76.110 80.575 76.390 ;
          RECT 112.620 24.685 112.900 25.055 ;
          RECT 112.575 78.610 112.945 78.890 ;
          RECT 147.600 24.435 147.880 24.805 ;
          RECT 147.555 80.110 147.925 80.390 ;
          RECT 150.920 70.515 151.200 70.885 ;
          RECT 150.875 80.610 151.245 80.890 ;
          RECT 156.000 58.435 156.280 58.805 ;
          RECT 155.955 76.610 156.325 76.890 ;
          RECT 156.830 58.435 157.110 58.805 ;
          RECT 156.785 77.110 157.155 77.390 ;
          RECT 165.265 64.120 165.635 64.400 ;
          RECT 165.265 77.110 165.635 77.390 ;
          RECT 167.500 65.880 167.870 66.160 ;
          RECT 167.500 80.110 167.870 80.390 ;
          RECT 170.235 63.240 170.605 63.520 ;
          RECT 170.235 76.610 170.605 76.890 ;
          RECT 208.810 63.060 209.180 63.340 ;
          RECT 208.810 79.110 209.180 79.390 ;
          RECT 230.725 63.500 231.095 63.780 ;
          RECT 230.725 79.610 231.095 79.890 ;
          RECT 75.415 78.610 75.785 78.890 ;
          RECT 142.765 80.610 143.135 80.890 ;
          RECT 155.310 55.745 155.680 56.025 ;
          RECT 155.310 75.610 155.680 75.890 ;
          RECT 149.215 21.745 149.585 22.025 ;
          RECT 149.215 75.610 149.585 75.890 ;
          RECT 184.945 64.560 185.315 64.840 ;
          RECT 184.945 78.610 185.315 78.890 ;
          RECT 174.075 66.760 174.445 67.040 ;
          RECT 174.075 81.110 174.445 81.390 ;
          RECT 168.150 63.680 168.520 63.960 ;
          RECT 168.150 80.610 168.520 80.890 ;
          RECT 250.335 121.970 250.705 122.250 ;
          RECT 250.335 77.110 250.705 77.390 ;
          RECT 249.695 122.610 250.065 122.890 ;
          RECT 249.695 76.610 250.065 76.890 ;
          RECT 250.975 123.250 251.345 123.530 ;
          RECT 250.975 77.610 251.345 77.890 ;
          RECT 180.670 68.080 181.040 68.360 ;
          RECT 180.670 76.110 181.040 76.390 ;
          RECT 171.340 62.800 171.710 63.080 ;
          RECT 171.340 78.110 171.710 78.390 ;
          RECT 202.070 62.180 202.440 62.460 ;
          RECT 202.070 78.610 202.440 78.890 ;
          RECT 215.805 62.620 216.175 62.900 ;
          RECT 215.805 78.110 216.175 78.390 ;
          RECT 128.415 75.610 128.785 75.890 ;
          RECT 174.730 71.540 175.100 71.820 ;
          RECT 174.730 75.110 175.100 75.390 ;
          RECT 175.370 60.210 175.740 60.490 ;
          RECT 175.370 75.610 175.740 75.890 ;
          RECT 96.390 21.995 96.760 22.275 ;
          RECT 96.390 75.610 96.760 75.890 ;
          RECT 212.695 71.540 213.065 71.820 ;
          RECT 212.695 75.110 213.065 75.390 ;
          RECT 36.465 75.110 36.835 75.390 ;
          RECT 249.055 107.360 249.425 107.640 ;
          RECT 249.055 76.110 249.425 76.390 ;
          RECT 251.615 84.680 251.985 84.960 ;
          RECT 251.615 75.110 251.985 75.390 ;
          RECT 80.205 76.100 249.425 76.400 ;
          RECT 155.955 76.600 250.065 76.900 ;
          RECT 147.555 80.100 167.870 80.400 ;
          RECT 142.765 80.600 168.520 80.900 ;
      LAYER met3 ;
          RECT 0.000 0.000 73.300 72.000 ;
          RECT 74.600 0.000 76.600 72.000 ;
          RECT 116.550 49.200 140.650 72.000 ;
          RECT 141.950 49.200 143.950 72.000 ;
          RECT 80.220 24.705 80.560 76.415 ;
          RECT 80.225 24.705 80.555 25.035 ;
          RECT 80.225 76.085 80.555 76.415 ;
          RECT 112.590 24.705 112.930 78.915 ;
          RECT 112.595 24.705 112.925 25.035 ;
          RECT 112.595 78.585 112.925 78.915 ;
          RECT 147.570 24.455 147.910 80.415 ;
          RECT 147.575 24.455 147.905 24.785 ;
          RECT 147.575 80.085 147.905 80.415 ;
          RECT 150.890 70.535 151.230 80.915 ;
          RECT 150.895 70.535 151.225 70.865 ;
          RECT 150.895 80.585 151.225 80.915 ;
          RECT 155.970 58.455 156.310 76.915 ;
          RECT 155.975 58.455 156.305 58.785 ;
          RECT 155.975 76.585 156.305 76.915 ;
          RECT 156.800 58.455 157.140 77.415 ;
          RECT 156.805 58.455 157.135 58.785 ;
          RECT 156.805 77.085 157.135 77.415 ;
          RECT 165.280 64.095 165.620 77.415 ;
          RECT 165.285 64.095 165.615 64.425 ;
          RECT 165.285 77.085 165.615 77.415 ;
          RECT 167.515 65.855 167.855 80.415 ;
          RECT 167.520 65.855 167.850 66.185 ;
          RECT 167.520 80.085 167.850 80.415 ;
          RECT 170.250 63.215 170.590 76.915 ;
          RECT 170.255 63.215 170.585 63.545 ;
          RECT 170.255 76.585 170.585 76.915 ;
          RECT 208.825 63.035 209.165 79.415 ;
          RECT 208.830 63.035 209.160 63.365 ;
          RECT 208.830 79.085 209.160 79.415 ;
          RECT 230.740 63.475 231.080 79.915 ;
          RECT 230.745 63.475 231.075 63.805 ;
          RECT 230.745 79.585 231.075 79.915 ;
          RECT 75.430 71.335 75.770 78.915 ;
          RECT 75.435 78.585 75.765 78.915 ;
          RECT 142.780 71.335 143.120 80.915 ;
          RECT 142.785 80.585 143.115 80.915 ;
          RECT 155.325 55.720 155.665 75.915 ;
          RECT 155.330 55.720 155.660 56.050 ;
          RECT 155.330 75.585 155.660 75.915 ;
          RECT 149.230 21.720 149.570 75.915 ;
          RECT 149.235 21.720 149.565 22.050 ;
          RECT 149.235 75.585 149.565 75.915 ;
          RECT 184.960 64.535 185.300 78.915 ;
          RECT 184.965 64.535 185.295 64.865 ;
          RECT 184.965 78.585 185.295 78.915 ;
          RECT 174.090 66.735 174.430 81.415 ;
          RECT 174.095 66.735 174.425 67.065 ;
          RECT 174.095 81.085 174.425 81.415 ;
          RECT 168.165 63.655 168.505 80.915 ;
          RECT 168.170 63.655 168.500 63.985 ;
          RECT 168.170 80.585 168.500 80.915 ;
          RECT 250.350 77.085 250.690 122.275 ;
          RECT 250.355 121.945 250.685 122.275 ;
          RECT 250.355 77.085 250.685 77.415 ;
          RECT 249.710 76.585 250.050 122.915 ;
          RECT 249.715 122.585 250.045 122.915 ;
          RECT 249.715 76.585 250.045 76.915 ;
          RECT 250.990 77.585 251.330 123.555 ;
          RECT 250.995 123.225 251.325 123.555 ;
          RECT 250.995 77.585 251.325 77.915 ;
          RECT 180.685 68.055 181.025 76.415 ;
          RECT 180.690 68.055 181.020 68.385 ;
          RECT 180.690 76.085 181.020 76.415 ;
          RECT 171.355 62.775 171.695 78.415 ;
          RECT 171.360 62.775 171.690 63.105 ;
          RECT 171.360 78.085 171.690 78.415 ;
          RECT 202.085 62.155 202.425 78.915 ;
          RECT 202.090 62.155 202.420 62.485 ;
          RECT 202.090 78.585 202.420 78.915 ;
          RECT 215.820 62.595 216.160 78.415 ;
          RECT 215.825 62.595 216.155 62.925 ;
          RECT 215.825 78.085 216.155 78.415 ;
          RECT 128.430 71.335 128.770 75.915 ;
          RECT 128.435 75.585 128.765 75.915 ;
          RECT 174.745 71.515 175.085 75.415 ;
          RECT 174.750 71.515 175.080 71.845 ;
          RECT 174.750 75.085 175.080 75.415 ;
          RECT 175.385 60.185 175.725 75.915 ;
          RECT 175.390 60.185 175.720 60.515 ;
          RECT 175.390 75.585 175.720 75.915 ;
          RECT 96.405 21.970 96.745 75.915 ;
          RECT 96.410 21.970 96.740 22.300 ;
          RECT 96.410 75.585 96.740 75.915 ;
          RECT 212.710 71.515 213.050 75.415 ;
          RECT 212.715 71.515 213.045 71.845 ;
          RECT 212.715 75.085 213.045 75.415 ;
          RECT 36.480 71.335 36.820 75.415 ;
          RECT 36.485 75.085 36.815 75.415 ;
          RECT 249.070 76.085 249.410 107.665 ;
          RECT 249.075 107.335 249.405 107.665 ;
          RECT 249.075 76.085 249.405 76.415 ;
          RECT 251.630 75.085 251.970 84.985 ;
          RECT 251.635 84.655 251.965 84.985 ;
          RECT 251.635 75.085 251.965 75.415 ;
      LAYER met4 ;
          RECT 1.500 0.200 75.600 71.800 ;
          RECT 118.050 49.400 142.950 71.800 ;
  END
END bias_rc

END LIBRARY
