VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO uwb_lna
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN uwb_lna 0 0 ;
  SIZE 734.600 BY 570.440 ;
  SYMMETRY X Y ;
  PIN RFOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 474.900 0.000 477.100 5.100 ;
    END
  END RFOUT
  PIN TRIM0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 170.810 0.000 171.190 1.190 ;
    END
  END TRIM0
  PIN TRIM1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 158.810 0.000 159.190 1.190 ;
    END
  END TRIM1
  PIN TRIM2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 146.810 0.000 147.190 1.190 ;
    END
  END TRIM2
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 134.810 0.000 135.190 1.190 ;
    END
  END PD
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 110.700 0.000 111.300 1.300 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 122.700 0.000 123.300 1.300 ;
    END
  END VSS
  PIN RFIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 55.490 209.720 75.490 216.720 ;
    END
  END RFIN
  OBS
    LAYER Metal1 ;
      RECT 0.180 0.200 37.720 21.440 ;
      RECT 0.180 343.420 165.660 509.900 ;
      RECT 25.490 139.720 105.490 226.720 ;
      RECT 44.080 0.200 81.620 4.740 ;
      RECT 111.735 0.265 135.195 121.830 ;
      RECT 134.925 229.215 601.035 271.085 ;
      RECT 141.610 0.200 163.030 22.635 ;
      RECT 141.610 78.780 155.870 94.075 ;
      RECT 141.610 112.840 144.850 117.615 ;
      RECT 141.670 29.420 154.670 43.195 ;
      RECT 141.670 49.670 145.170 55.465 ;
      RECT 141.670 100.500 145.170 106.295 ;
      RECT 143.105 237.395 162.155 261.965 ;
      RECT 151.590 49.620 154.830 54.395 ;
      RECT 151.590 100.430 154.830 105.205 ;
      RECT 161.090 29.360 164.330 36.920 ;
      RECT 161.185 49.620 164.535 58.395 ;
      RECT 161.250 100.490 164.890 106.425 ;
      RECT 162.290 78.840 165.790 84.635 ;
      RECT 168.520 237.400 172.460 258.640 ;
      RECT 169.390 0.200 177.290 13.475 ;
      RECT 170.690 29.360 177.430 37.135 ;
      RECT 170.895 49.615 173.700 55.420 ;
      RECT 171.370 100.500 174.870 106.295 ;
      RECT 172.205 78.785 175.010 84.590 ;
      RECT 178.820 237.400 182.060 242.175 ;
      RECT 180.060 49.620 188.640 72.420 ;
      RECT 181.290 100.430 184.530 105.205 ;
      RECT 181.370 78.780 184.610 84.955 ;
      RECT 183.650 0.200 190.830 23.000 ;
      RECT 183.790 29.360 187.030 34.135 ;
      RECT 190.950 100.490 194.590 106.425 ;
      RECT 190.970 78.780 193.950 90.280 ;
      RECT 193.390 29.360 196.630 34.135 ;
      RECT 197.185 0.200 200.535 8.975 ;
      RECT 200.370 78.840 204.010 84.775 ;
      RECT 201.070 100.500 204.570 106.295 ;
      RECT 203.050 29.420 206.550 35.215 ;
      RECT 213.400 0.180 435.240 223.020 ;
      RECT 252.260 343.420 478.100 570.260 ;
      RECT 304.505 237.405 319.495 255.455 ;
      RECT 325.855 237.400 349.750 262.900 ;
      RECT 353.650 277.260 360.830 299.060 ;
      RECT 356.105 237.405 358.910 241.310 ;
      RECT 365.270 237.400 368.510 242.175 ;
      RECT 374.870 237.400 378.110 242.175 ;
      RECT 429.160 277.260 436.340 290.060 ;
      RECT 517.840 52.300 687.560 223.020 ;
      RECT 548.300 277.260 555.480 299.060 ;
      RECT 564.700 343.420 734.420 514.140 ;
      RECT 572.880 237.400 576.120 242.175 ;
      RECT 582.485 237.400 592.850 250.860 ;
      RECT 599.640 277.260 606.820 299.060 ;
    LAYER Metal2 ;
      RECT 2.785 1.130 3.165 1.510 ;
      RECT 36.385 20.130 36.765 20.510 ;
      RECT 37.375 0.205 37.755 0.585 ;
      RECT 46.685 1.130 47.065 1.510 ;
      RECT 80.285 3.430 80.665 3.810 ;
      RECT 81.275 0.205 81.655 0.585 ;
      RECT 105.145 144.415 105.525 144.795 ;
      RECT 112.715 1.245 135.280 120.730 ;
      RECT 119.030 7.260 119.750 7.460 ;
      RECT 127.180 7.260 127.900 7.460 ;
      RECT 142.590 0.405 163.065 21.655 ;
      RECT 142.590 78.985 155.905 93.095 ;
      RECT 142.590 113.045 144.885 116.635 ;
      RECT 142.770 29.625 154.705 42.215 ;
      RECT 142.770 49.875 145.205 54.485 ;
      RECT 142.770 100.415 145.205 105.315 ;
      RECT 144.630 238.875 161.715 260.485 ;
      RECT 152.555 100.635 154.865 104.225 ;
      RECT 152.570 49.825 154.865 53.415 ;
      RECT 161.810 237.320 162.190 237.700 ;
      RECT 162.070 29.565 164.365 35.940 ;
      RECT 162.165 49.825 164.595 57.415 ;
      RECT 162.375 100.405 164.925 105.445 ;
      RECT 163.390 79.045 165.825 83.655 ;
      RECT 165.315 343.335 165.695 343.715 ;
      RECT 170.355 9.245 170.735 9.625 ;
      RECT 170.370 0.405 177.325 12.495 ;
      RECT 171.125 237.315 172.495 238.710 ;
      RECT 171.125 257.330 171.505 257.710 ;
      RECT 171.655 29.565 177.465 36.155 ;
      RECT 171.765 100.415 174.905 105.315 ;
      RECT 171.875 49.820 173.735 55.605 ;
      RECT 173.185 78.990 175.045 84.275 ;
      RECT 179.800 237.315 182.095 241.195 ;
      RECT 180.985 50.555 181.365 50.935 ;
      RECT 181.255 100.635 184.565 104.225 ;
      RECT 182.350 78.985 184.645 83.975 ;
      RECT 184.575 1.135 184.955 1.515 ;
      RECT 184.770 29.565 187.065 33.155 ;
      RECT 187.295 71.155 187.675 71.535 ;
      RECT 188.295 49.625 188.675 50.005 ;
      RECT 189.055 0.205 189.865 1.555 ;
      RECT 191.035 100.405 194.625 105.445 ;
      RECT 192.605 78.785 193.985 80.135 ;
      RECT 192.605 89.015 192.985 89.395 ;
      RECT 193.665 29.565 196.665 33.155 ;
      RECT 197.125 0.405 200.570 7.995 ;
      RECT 200.295 79.005 202.885 83.795 ;
      RECT 200.995 100.455 203.450 105.315 ;
      RECT 202.975 29.585 205.430 34.235 ;
      RECT 253.785 229.140 254.165 229.520 ;
      RECT 256.965 343.335 257.345 343.715 ;
      RECT 260.460 222.635 260.840 223.015 ;
      RECT 304.430 237.360 304.810 237.740 ;
      RECT 305.530 238.385 319.555 254.475 ;
      RECT 325.780 237.355 326.160 237.735 ;
      RECT 326.880 238.380 348.770 261.920 ;
      RECT 353.575 277.215 354.955 278.565 ;
      RECT 356.030 237.360 357.930 240.330 ;
      RECT 358.775 278.185 359.155 278.565 ;
      RECT 365.195 237.355 367.530 241.195 ;
      RECT 374.795 237.355 377.130 241.195 ;
      RECT 430.085 277.175 430.930 278.565 ;
      RECT 434.285 278.195 434.665 278.575 ;
      RECT 517.765 222.675 518.145 223.055 ;
      RECT 548.225 277.215 548.605 277.595 ;
      RECT 549.935 278.145 550.315 278.525 ;
      RECT 553.425 278.185 553.805 278.565 ;
      RECT 564.625 343.375 565.005 343.755 ;
      RECT 572.805 237.355 575.140 241.195 ;
      RECT 582.410 237.355 582.790 237.735 ;
      RECT 583.510 238.380 591.870 249.880 ;
      RECT 599.565 277.215 600.945 278.565 ;
      RECT 604.765 278.185 605.145 278.565 ;
    LAYER Metal3 ;
      RECT 2.785 0.095 205.345 119.440 ;
      RECT 37.265 0.095 38.300 1.300 ;
      RECT 92.700 343.225 257.455 344.300 ;
      RECT 104.700 144.305 144.300 145.300 ;
      RECT 119.030 7.260 119.750 7.460 ;
      RECT 133.700 89.700 145.300 91.300 ;
      RECT 142.810 52.515 204.190 56.190 ;
      RECT 142.810 112.700 184.190 116.350 ;
      RECT 143.555 49.700 145.315 51.425 ;
      RECT 143.700 236.700 613.300 243.190 ;
      RECT 144.975 245.960 145.675 246.660 ;
      RECT 153.355 49.515 202.190 51.375 ;
      RECT 153.700 29.515 155.300 30.300 ;
      RECT 154.545 92.790 164.190 93.190 ;
      RECT 158.810 21.350 186.190 22.190 ;
      RECT 159.420 259.815 160.120 260.515 ;
      RECT 161.335 252.345 161.715 252.725 ;
      RECT 163.810 70.810 187.675 71.535 ;
      RECT 163.810 274.810 605.190 280.190 ;
      RECT 171.125 257.330 171.505 257.710 ;
      RECT 171.695 11.810 172.190 12.530 ;
      RECT 173.810 88.810 218.190 89.395 ;
      RECT 196.810 5.810 204.190 7.680 ;
      RECT 199.700 29.475 204.565 31.300 ;
      RECT 202.700 246.700 594.300 248.660 ;
      RECT 253.675 228.700 254.300 229.630 ;
      RECT 253.700 222.525 261.300 223.300 ;
      RECT 347.040 251.505 349.300 252.595 ;
      RECT 517.655 222.565 518.300 223.300 ;
      RECT 564.515 343.265 565.300 344.300 ;
      RECT 574.700 242.435 584.300 243.300 ;
      RECT 591.160 241.680 591.860 242.380 ;
      RECT 591.160 249.210 591.860 249.910 ;
    LAYER Metal4 ;
      RECT 37.700 0.700 38.300 4.300 ;
      RECT 46.810 0.810 47.190 5.190 ;
      RECT 80.700 0.700 81.300 4.300 ;
      RECT 92.525 343.700 93.300 349.650 ;
      RECT 110.700 0.000 111.300 1.300 ;
      RECT 118.810 19.810 129.190 78.190 ;
      RECT 119.245 7.260 127.685 7.460 ;
      RECT 119.965 116.735 126.965 119.395 ;
      RECT 122.700 0.000 123.300 4.300 ;
      RECT 123.630 83.810 128.190 103.190 ;
      RECT 124.810 18.810 128.190 48.190 ;
      RECT 134.810 0.000 135.190 32.190 ;
      RECT 142.810 102.700 144.300 238.300 ;
      RECT 144.700 0.700 145.300 101.300 ;
      RECT 144.975 245.960 145.675 246.660 ;
      RECT 146.810 0.000 147.190 107.190 ;
      RECT 151.810 31.810 152.190 83.190 ;
      RECT 153.700 4.810 155.300 104.190 ;
      RECT 158.810 0.000 159.190 3.190 ;
      RECT 158.810 9.810 159.190 22.190 ;
      RECT 159.420 259.815 160.120 260.515 ;
      RECT 160.700 0.700 167.190 344.300 ;
      RECT 161.335 252.345 161.715 252.725 ;
      RECT 170.810 0.000 173.190 103.190 ;
      RECT 170.810 104.810 173.190 105.190 ;
      RECT 171.125 238.330 171.505 238.710 ;
      RECT 171.125 257.330 171.505 257.710 ;
      RECT 173.810 78.700 175.300 102.300 ;
      RECT 175.700 29.700 176.300 50.300 ;
      RECT 180.745 80.810 182.190 243.190 ;
      RECT 183.700 0.700 186.300 1.300 ;
      RECT 183.810 104.810 184.190 116.190 ;
      RECT 184.810 21.810 187.190 34.190 ;
      RECT 191.810 47.810 193.190 242.190 ;
      RECT 197.810 0.810 199.190 7.190 ;
      RECT 199.700 29.700 200.300 101.300 ;
      RECT 200.810 50.810 203.300 248.300 ;
      RECT 203.810 5.810 204.190 53.190 ;
      RECT 217.810 88.810 218.190 275.190 ;
      RECT 253.700 222.700 254.300 237.300 ;
      RECT 317.805 238.355 318.505 239.055 ;
      RECT 345.700 276.700 346.755 279.300 ;
      RECT 347.040 251.700 349.300 279.300 ;
      RECT 353.700 237.700 354.300 277.300 ;
      RECT 356.045 239.585 356.425 239.965 ;
      RECT 357.545 239.885 357.925 240.265 ;
      RECT 358.810 242.810 359.190 278.190 ;
      RECT 384.700 276.700 385.595 277.535 ;
      RECT 427.700 276.700 430.300 277.300 ;
      RECT 434.285 278.195 434.665 278.575 ;
      RECT 517.700 222.700 518.300 277.300 ;
      RECT 541.665 276.700 542.300 279.300 ;
      RECT 561.475 247.700 562.300 279.300 ;
      RECT 564.700 275.700 565.300 344.300 ;
      RECT 573.700 238.700 575.300 277.300 ;
      RECT 591.160 241.680 591.860 242.380 ;
      RECT 591.160 249.210 591.860 249.910 ;
      RECT 593.580 216.785 594.300 247.300 ;
      RECT 612.700 228.700 613.445 238.300 ;
    LAYER Metal5 ;
      RECT 92.515 349.040 93.135 349.660 ;
      RECT 144.595 245.580 146.055 247.040 ;
      RECT 159.040 259.435 160.500 260.895 ;
      RECT 161.215 252.225 161.835 252.845 ;
      RECT 171.005 238.210 171.625 238.830 ;
      RECT 171.005 257.210 171.625 257.830 ;
      RECT 180.625 240.770 181.245 241.390 ;
      RECT 317.425 237.975 318.885 239.435 ;
      RECT 325.670 277.080 347.470 288.280 ;
      RECT 346.660 251.515 348.120 252.975 ;
      RECT 355.925 239.465 358.045 240.385 ;
      RECT 385.180 277.080 422.980 314.880 ;
      RECT 434.165 278.075 434.785 278.695 ;
      RECT 448.520 277.080 542.120 314.880 ;
      RECT 561.660 277.080 593.460 308.880 ;
      RECT 590.780 241.300 592.240 242.760 ;
      RECT 590.780 248.830 592.240 250.290 ;
      RECT 593.570 216.775 594.190 217.395 ;
      RECT 613.030 229.220 688.030 322.820 ;
    LAYER TopMetal1 ;
      RECT 70.900 342.900 77.100 395.620 ;
      RECT 74.900 245.210 146.425 249.100 ;
      RECT 76.885 384.220 88.965 391.120 ;
      RECT 76.885 458.620 88.955 465.540 ;
      RECT 76.885 467.660 88.955 474.580 ;
      RECT 91.055 348.720 93.455 395.620 ;
      RECT 158.670 258.900 165.100 261.265 ;
      RECT 158.900 250.900 341.100 253.635 ;
      RECT 162.900 237.420 173.100 241.100 ;
      RECT 162.900 270.900 541.130 313.890 ;
      RECT 170.215 254.900 333.100 258.620 ;
      RECT 178.900 238.900 369.100 245.100 ;
      RECT 317.055 237.605 321.100 241.100 ;
      RECT 317.260 35.500 331.380 43.620 ;
      RECT 318.900 178.620 323.270 221.100 ;
      RECT 325.370 178.620 477.100 221.100 ;
      RECT 330.900 338.900 642.110 402.220 ;
      RECT 338.900 342.900 364.130 391.820 ;
      RECT 346.290 250.900 357.100 253.345 ;
      RECT 354.705 522.820 375.655 534.940 ;
      RECT 354.900 238.675 358.835 241.175 ;
      RECT 365.950 342.900 371.230 391.820 ;
      RECT 366.900 277.285 437.100 313.890 ;
      RECT 562.410 277.550 593.100 308.130 ;
      RECT 590.410 230.210 687.040 321.830 ;
      RECT 590.410 246.900 593.100 250.660 ;
      RECT 590.900 164.220 613.100 225.100 ;
      RECT 593.250 164.220 595.250 217.720 ;
      RECT 597.350 87.620 608.050 93.740 ;
      RECT 597.350 95.860 608.050 101.980 ;
      RECT 597.350 104.100 608.050 110.220 ;
      RECT 597.350 168.320 608.060 174.420 ;
      RECT 597.350 176.520 608.060 182.620 ;
      RECT 642.900 342.900 659.010 402.220 ;
      RECT 644.210 383.820 654.920 389.920 ;
      RECT 644.210 392.020 654.920 398.120 ;
      RECT 644.210 456.220 654.910 462.340 ;
      RECT 644.210 464.460 654.910 470.580 ;
      RECT 644.210 472.700 654.910 478.820 ;
    LAYER TopMetal2 ;
      RECT 35.490 149.720 95.490 345.100 ;
      RECT 35.490 379.720 130.350 474.580 ;
      RECT 44.510 384.220 125.840 470.060 ;
      RECT 49.020 388.720 121.330 465.540 ;
      RECT 86.555 393.220 116.820 461.020 ;
      RECT 162.900 238.900 165.100 281.100 ;
      RECT 248.710 35.500 399.930 186.720 ;
      RECT 287.570 379.720 442.790 534.940 ;
      RECT 318.900 218.900 321.100 241.100 ;
      RECT 325.370 40.620 394.820 181.620 ;
      RECT 330.900 254.900 333.100 341.100 ;
      RECT 338.900 250.900 341.100 345.100 ;
      RECT 354.900 218.900 357.100 253.100 ;
      RECT 366.230 386.820 435.680 527.820 ;
      RECT 366.900 242.900 369.100 345.100 ;
      RECT 474.900 0.000 477.100 221.100 ;
      RECT 553.150 87.620 652.250 186.720 ;
      RECT 561.370 91.740 648.140 182.620 ;
      RECT 565.480 95.860 644.030 178.520 ;
      RECT 569.590 99.980 639.920 174.420 ;
      RECT 573.700 104.100 635.810 170.320 ;
      RECT 590.900 222.900 593.100 281.100 ;
      RECT 600.010 379.720 699.110 478.820 ;
      RECT 606.050 108.220 631.700 166.220 ;
      RECT 608.230 383.820 695.000 474.700 ;
      RECT 612.340 387.920 690.890 470.580 ;
      RECT 616.450 392.020 686.780 466.460 ;
      RECT 620.560 396.120 682.670 462.340 ;
      RECT 642.900 242.900 645.100 345.100 ;
      RECT 652.910 400.220 678.560 458.220 ;
  END
END uwb_lna

END LIBRARY
