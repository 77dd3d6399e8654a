VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO uwb_lna
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN uwb_lna 0 0 ;
  SIZE 697.610 BY 518.320 ;
  SYMMETRY X Y ;
  PIN RFOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 690.900 334.900 697.610 337.100 ;
    END
  END RFOUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 11.700 0.000 12.300 1.300 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 23.700 0.000 24.300 1.300 ;
    END
  END VSS
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 35.810 0.000 36.190 1.190 ;
    END
  END PD
  PIN TRIM2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 47.810 0.000 48.190 1.190 ;
    END
  END TRIM2
  PIN TRIM1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 59.810 0.000 60.190 1.190 ;
    END
  END TRIM1
  PIN TRIM0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 71.810 0.000 72.190 1.190 ;
    END
  END TRIM0
  PIN RFIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 30.000 353.720 50.000 360.720 ;
    END
  END RFIN
  OBS
    LAYER Metal1 ;
      RECT 0.000 343.720 80.000 430.720 ;
      RECT 0.245 0.265 23.705 121.830 ;
      RECT 32.120 0.200 53.540 22.635 ;
      RECT 32.120 53.620 35.360 58.395 ;
      RECT 32.125 31.360 35.475 40.135 ;
      RECT 32.125 67.890 35.475 76.665 ;
      RECT 32.180 99.110 35.680 104.905 ;
      RECT 32.180 118.970 35.680 124.765 ;
      RECT 32.180 133.380 35.820 139.315 ;
      RECT 43.720 53.620 46.960 58.395 ;
      RECT 43.835 67.885 46.640 73.690 ;
      RECT 43.890 31.420 56.890 45.195 ;
      RECT 44.100 118.910 47.340 123.685 ;
      RECT 44.105 99.055 46.910 104.860 ;
      RECT 44.300 133.390 47.800 139.185 ;
      RECT 55.000 67.890 63.580 90.690 ;
      RECT 55.270 99.050 58.510 105.225 ;
      RECT 55.380 53.670 58.880 59.465 ;
      RECT 55.760 118.970 59.400 124.905 ;
      RECT 56.220 133.320 59.460 138.095 ;
      RECT 61.900 0.200 69.800 13.475 ;
      RECT 65.310 31.360 68.550 38.920 ;
      RECT 66.870 99.050 69.850 110.550 ;
      RECT 67.360 53.670 70.860 59.465 ;
      RECT 67.880 118.970 71.380 124.765 ;
      RECT 71.940 67.890 86.200 83.185 ;
      RECT 76.910 31.360 83.650 39.135 ;
      RECT 78.160 0.200 85.340 23.000 ;
      RECT 78.270 99.110 81.910 105.045 ;
      RECT 79.280 53.620 82.520 58.395 ;
      RECT 79.800 118.910 83.040 123.685 ;
      RECT 101.370 0.180 327.210 227.020 ;
      RECT 131.550 347.420 297.030 513.900 ;
      RECT 196.295 233.215 586.715 275.085 ;
      RECT 204.475 241.395 223.525 265.965 ;
      RECT 229.890 241.400 233.830 262.640 ;
      RECT 240.190 241.400 243.430 246.175 ;
      RECT 248.270 281.260 255.450 294.060 ;
      RECT 327.510 347.420 497.230 518.140 ;
      RECT 361.410 281.260 368.590 303.060 ;
      RECT 402.750 281.260 409.930 303.060 ;
      RECT 413.810 4.180 635.650 227.020 ;
      RECT 454.090 281.260 461.270 303.060 ;
      RECT 472.650 241.400 475.890 246.175 ;
      RECT 482.255 241.400 492.620 254.860 ;
      RECT 504.915 241.405 519.905 259.455 ;
      RECT 526.265 241.400 550.160 266.900 ;
      RECT 527.710 347.420 697.430 518.140 ;
      RECT 556.525 241.405 559.330 245.310 ;
      RECT 565.690 241.400 568.930 246.175 ;
      RECT 575.290 241.400 578.530 246.175 ;
      RECT 648.010 0.200 685.550 21.440 ;
      RECT 648.010 27.800 685.550 32.340 ;
    LAYER Metal2 ;
      RECT 1.225 1.245 23.790 120.730 ;
      RECT 7.540 7.260 8.260 7.460 ;
      RECT 15.690 7.260 16.410 7.460 ;
      RECT 32.575 118.885 35.715 123.785 ;
      RECT 33.100 0.405 53.575 21.655 ;
      RECT 33.100 53.825 35.395 57.415 ;
      RECT 33.105 31.565 35.535 39.155 ;
      RECT 33.105 68.095 35.535 75.685 ;
      RECT 33.280 99.315 35.715 103.925 ;
      RECT 33.305 133.295 35.855 138.335 ;
      RECT 44.695 133.305 47.835 138.205 ;
      RECT 44.700 53.825 46.995 57.415 ;
      RECT 44.815 68.050 46.715 73.875 ;
      RECT 44.990 31.625 56.925 44.215 ;
      RECT 45.065 119.115 47.375 122.705 ;
      RECT 45.085 99.260 46.945 105.045 ;
      RECT 55.775 53.875 58.915 58.485 ;
      RECT 55.925 68.825 56.305 69.205 ;
      RECT 56.250 99.255 58.545 104.245 ;
      RECT 56.885 118.885 59.435 123.925 ;
      RECT 57.185 133.525 59.495 137.115 ;
      RECT 62.235 89.425 62.615 89.805 ;
      RECT 62.865 9.245 63.245 9.625 ;
      RECT 62.880 0.405 69.835 12.495 ;
      RECT 63.235 67.895 63.615 68.275 ;
      RECT 65.585 31.565 68.585 37.940 ;
      RECT 67.755 53.875 70.895 58.485 ;
      RECT 68.505 99.055 69.885 100.405 ;
      RECT 68.505 109.285 68.885 109.665 ;
      RECT 68.980 118.885 71.415 123.785 ;
      RECT 72.905 68.095 86.235 82.205 ;
      RECT 77.875 31.565 83.685 38.155 ;
      RECT 78.355 99.315 81.945 104.065 ;
      RECT 79.085 1.135 79.465 1.515 ;
      RECT 79.555 53.825 82.555 57.415 ;
      RECT 79.655 425.645 80.035 426.025 ;
      RECT 80.765 119.115 83.075 122.705 ;
      RECT 83.285 1.135 83.665 1.515 ;
      RECT 84.995 0.205 85.375 0.585 ;
      RECT 206.000 242.875 223.085 264.485 ;
      RECT 223.180 241.320 223.560 241.700 ;
      RECT 232.495 241.315 233.865 242.710 ;
      RECT 232.495 261.330 232.875 261.710 ;
      RECT 241.155 241.315 243.465 245.195 ;
      RECT 246.015 233.140 246.395 233.520 ;
      RECT 249.195 282.185 249.575 282.565 ;
      RECT 252.335 281.175 253.775 282.565 ;
      RECT 254.540 347.335 254.920 347.715 ;
      RECT 254.905 226.635 255.285 227.015 ;
      RECT 327.435 347.375 327.815 347.755 ;
      RECT 361.335 281.215 361.715 281.595 ;
      RECT 363.045 282.145 363.425 282.525 ;
      RECT 366.535 282.185 366.915 282.565 ;
      RECT 402.675 281.215 403.055 281.595 ;
      RECT 404.385 282.145 404.765 282.525 ;
      RECT 407.875 282.185 408.255 282.565 ;
      RECT 413.735 226.675 414.115 227.055 ;
      RECT 454.015 281.215 454.395 281.595 ;
      RECT 455.725 282.145 456.105 282.525 ;
      RECT 459.215 282.185 459.595 282.565 ;
      RECT 472.575 241.355 474.910 245.195 ;
      RECT 482.180 241.355 482.560 241.735 ;
      RECT 483.280 242.380 491.640 253.880 ;
      RECT 504.840 241.360 505.220 241.740 ;
      RECT 505.940 242.385 519.965 258.475 ;
      RECT 526.190 241.355 526.570 241.735 ;
      RECT 527.290 242.380 549.180 265.920 ;
      RECT 527.635 347.375 528.015 347.755 ;
      RECT 556.450 241.360 558.350 244.330 ;
      RECT 565.615 241.355 567.950 245.195 ;
      RECT 575.215 241.355 577.550 245.195 ;
      RECT 647.935 0.165 649.345 1.510 ;
      RECT 647.935 27.765 649.345 29.110 ;
      RECT 682.565 20.130 682.945 20.510 ;
      RECT 682.565 31.030 682.945 31.410 ;
    LAYER Metal3 ;
      RECT 6.810 5.835 67.190 120.190 ;
      RECT 7.540 7.260 8.260 7.460 ;
      RECT 11.700 0.055 683.190 6.190 ;
      RECT 15.690 7.260 16.410 7.460 ;
      RECT 16.810 71.810 56.190 74.190 ;
      RECT 16.810 97.810 82.300 106.190 ;
      RECT 16.810 116.700 83.300 124.190 ;
      RECT 17.810 134.325 33.610 135.190 ;
      RECT 22.315 110.700 36.300 113.345 ;
      RECT 32.810 53.700 85.300 60.190 ;
      RECT 32.810 240.700 599.300 247.300 ;
      RECT 33.615 35.475 83.190 40.190 ;
      RECT 33.615 74.685 35.535 75.330 ;
      RECT 33.700 31.455 35.620 33.300 ;
      RECT 33.700 99.205 36.300 101.300 ;
      RECT 33.810 66.810 106.190 70.190 ;
      RECT 33.810 132.700 80.300 139.190 ;
      RECT 34.810 89.425 85.190 90.190 ;
      RECT 37.810 21.350 38.555 22.190 ;
      RECT 43.810 278.700 577.190 284.190 ;
      RECT 54.810 108.810 106.190 109.665 ;
      RECT 56.435 31.515 58.300 32.300 ;
      RECT 63.810 11.810 67.190 12.530 ;
      RECT 65.810 75.765 73.285 76.190 ;
      RECT 66.700 31.455 85.300 33.300 ;
      RECT 67.810 221.810 568.190 222.190 ;
      RECT 79.545 425.535 80.300 426.300 ;
      RECT 79.700 347.225 328.300 348.300 ;
      RECT 80.700 251.700 604.300 256.595 ;
      RECT 81.700 34.265 85.300 35.300 ;
      RECT 82.810 0.810 83.665 1.515 ;
      RECT 84.700 0.095 85.485 1.300 ;
      RECT 84.700 74.555 85.325 75.300 ;
      RECT 84.810 81.810 85.255 82.280 ;
      RECT 206.345 249.960 207.045 250.660 ;
      RECT 220.790 263.815 221.490 264.515 ;
      RECT 222.700 240.700 243.575 242.795 ;
      RECT 222.705 256.345 223.085 256.725 ;
      RECT 232.495 261.330 232.875 261.710 ;
      RECT 242.700 226.525 255.395 227.300 ;
      RECT 242.700 232.700 246.505 233.630 ;
      RECT 413.625 226.565 454.300 227.300 ;
      RECT 490.930 245.680 491.630 246.380 ;
      RECT 527.525 347.265 528.300 348.300 ;
      RECT 576.810 244.570 577.465 245.190 ;
      RECT 598.700 221.700 648.300 222.300 ;
      RECT 630.810 27.655 649.345 29.190 ;
      RECT 647.700 30.700 683.300 31.520 ;
      RECT 682.565 19.810 683.190 20.510 ;
    LAYER Metal4 ;
      RECT 6.810 102.420 12.520 120.190 ;
      RECT 7.755 7.260 16.195 7.460 ;
      RECT 8.475 116.735 15.475 119.395 ;
      RECT 11.700 0.000 12.300 2.300 ;
      RECT 12.810 10.810 19.190 135.190 ;
      RECT 23.700 0.000 24.300 1.300 ;
      RECT 32.810 0.000 36.190 244.190 ;
      RECT 35.700 99.700 36.300 133.300 ;
      RECT 37.810 10.810 38.190 57.190 ;
      RECT 43.810 0.000 48.300 279.190 ;
      RECT 51.810 0.700 53.300 12.190 ;
      RECT 53.810 1.700 58.300 60.190 ;
      RECT 54.810 68.810 56.190 139.190 ;
      RECT 59.810 0.000 60.190 121.190 ;
      RECT 65.810 2.810 68.190 76.190 ;
      RECT 67.810 99.810 69.190 222.190 ;
      RECT 69.700 0.700 70.300 4.300 ;
      RECT 71.810 0.000 72.190 6.190 ;
      RECT 77.810 53.700 81.300 426.300 ;
      RECT 82.810 0.810 83.190 40.190 ;
      RECT 84.700 0.700 85.300 75.300 ;
      RECT 84.810 81.810 85.190 282.190 ;
      RECT 105.810 1.810 106.190 70.190 ;
      RECT 105.810 108.810 106.190 284.190 ;
      RECT 206.345 249.960 207.045 250.660 ;
      RECT 220.790 263.815 221.490 264.515 ;
      RECT 222.705 256.345 223.085 256.725 ;
      RECT 223.700 347.700 224.495 353.650 ;
      RECT 232.495 242.330 232.875 242.710 ;
      RECT 232.495 261.330 232.875 261.710 ;
      RECT 241.635 226.700 243.300 281.495 ;
      RECT 253.395 282.185 253.775 282.565 ;
      RECT 327.700 280.700 328.300 348.300 ;
      RECT 354.700 280.700 355.375 283.300 ;
      RECT 362.700 245.700 363.300 282.300 ;
      RECT 366.810 278.810 367.190 282.190 ;
      RECT 395.700 280.700 396.715 283.300 ;
      RECT 402.700 278.700 403.300 281.300 ;
      RECT 406.700 254.700 407.300 282.300 ;
      RECT 447.455 280.700 448.300 283.300 ;
      RECT 453.700 226.700 454.300 281.300 ;
      RECT 490.930 245.680 491.630 246.380 ;
      RECT 490.930 253.210 491.630 253.910 ;
      RECT 518.215 242.355 518.915 243.055 ;
      RECT 519.700 251.700 520.300 281.300 ;
      RECT 527.700 242.700 528.300 348.300 ;
      RECT 547.450 255.895 548.150 256.595 ;
      RECT 556.465 243.585 556.845 243.965 ;
      RECT 557.965 243.885 558.345 244.265 ;
      RECT 567.810 221.810 568.190 245.190 ;
      RECT 576.810 244.810 577.190 280.190 ;
      RECT 598.525 221.700 599.300 242.300 ;
      RECT 603.450 252.700 604.300 353.650 ;
      RECT 630.810 2.810 631.190 29.190 ;
      RECT 647.700 0.700 648.300 222.300 ;
      RECT 682.810 3.810 683.190 20.190 ;
    LAYER Metal5 ;
      RECT 204.290 281.080 242.090 318.880 ;
      RECT 205.965 249.580 207.425 251.040 ;
      RECT 220.410 263.435 221.870 264.895 ;
      RECT 222.585 256.225 223.205 256.845 ;
      RECT 223.885 353.040 224.505 353.660 ;
      RECT 232.375 242.210 232.995 242.830 ;
      RECT 232.375 261.210 232.995 261.830 ;
      RECT 241.865 244.730 242.485 245.350 ;
      RECT 253.275 282.065 253.895 282.685 ;
      RECT 261.630 281.080 355.230 318.880 ;
      RECT 374.770 281.080 396.570 292.280 ;
      RECT 416.110 281.080 447.910 312.880 ;
      RECT 490.550 245.300 492.010 246.760 ;
      RECT 490.550 252.830 492.010 254.290 ;
      RECT 517.835 241.975 519.295 243.435 ;
      RECT 547.070 255.515 548.530 256.975 ;
      RECT 556.345 243.465 558.465 244.385 ;
      RECT 598.710 233.220 673.710 326.820 ;
      RECT 603.440 353.040 604.060 353.660 ;
    LAYER TopMetal1 ;
      RECT 46.900 346.900 209.100 399.620 ;
      RECT 203.815 35.500 224.765 47.620 ;
      RECT 205.280 281.275 254.685 317.890 ;
      RECT 205.595 249.210 209.100 253.100 ;
      RECT 208.240 178.620 213.520 225.100 ;
      RECT 208.255 388.220 220.335 395.120 ;
      RECT 208.255 462.620 220.325 469.540 ;
      RECT 208.255 471.660 220.325 478.580 ;
      RECT 214.900 254.900 225.100 257.635 ;
      RECT 215.340 178.620 241.100 225.100 ;
      RECT 218.900 262.900 225.100 265.265 ;
      RECT 222.425 352.720 224.825 399.620 ;
      RECT 222.900 241.420 233.785 245.100 ;
      RECT 222.900 274.900 395.800 317.890 ;
      RECT 230.900 258.900 405.100 262.620 ;
      RECT 238.900 242.900 245.100 246.140 ;
      RECT 402.640 346.900 405.100 406.220 ;
      RECT 407.020 387.820 417.730 393.920 ;
      RECT 407.020 396.020 417.730 402.120 ;
      RECT 407.020 460.220 417.720 466.340 ;
      RECT 407.020 468.460 417.720 474.580 ;
      RECT 407.020 476.700 417.720 482.820 ;
      RECT 416.860 281.830 501.100 312.130 ;
      RECT 418.900 346.900 493.100 406.220 ;
      RECT 490.180 244.930 493.100 249.100 ;
      RECT 490.180 250.900 501.100 254.660 ;
      RECT 490.900 234.210 672.720 325.830 ;
      RECT 498.900 346.900 622.020 406.220 ;
      RECT 517.465 241.605 521.100 245.100 ;
      RECT 517.670 39.500 531.790 47.620 ;
      RECT 518.900 182.620 523.680 225.100 ;
      RECT 525.780 182.620 529.100 225.100 ;
      RECT 526.900 242.675 597.100 257.345 ;
      RECT 594.900 334.900 697.610 337.100 ;
      RECT 603.120 352.720 605.120 406.220 ;
      RECT 607.220 387.820 617.930 393.920 ;
      RECT 607.220 396.020 617.930 402.120 ;
      RECT 607.220 460.220 617.920 466.340 ;
      RECT 607.220 468.460 617.920 474.580 ;
      RECT 607.220 476.700 617.920 482.820 ;
    LAYER TopMetal2 ;
      RECT 10.000 346.900 70.000 420.720 ;
      RECT 136.680 35.500 291.900 190.720 ;
      RECT 166.860 383.720 261.720 478.580 ;
      RECT 175.880 388.220 257.210 474.060 ;
      RECT 180.390 392.720 252.700 469.540 ;
      RECT 206.900 250.900 209.100 349.100 ;
      RECT 210.900 222.900 217.100 257.100 ;
      RECT 215.340 42.620 284.790 183.620 ;
      RECT 217.925 397.220 248.190 465.020 ;
      RECT 222.900 242.900 225.100 277.100 ;
      RECT 238.900 222.900 241.100 285.100 ;
      RECT 362.820 383.720 461.920 482.820 ;
      RECT 371.040 387.820 457.810 478.700 ;
      RECT 375.150 391.920 453.700 474.580 ;
      RECT 379.260 396.020 449.590 470.460 ;
      RECT 383.370 400.120 445.480 466.340 ;
      RECT 402.900 258.900 405.100 349.100 ;
      RECT 415.720 404.220 441.370 462.220 ;
      RECT 449.120 39.500 600.340 190.720 ;
      RECT 490.900 246.900 493.100 349.100 ;
      RECT 498.900 250.900 501.100 349.100 ;
      RECT 518.900 222.900 521.100 245.100 ;
      RECT 525.780 44.620 595.230 185.620 ;
      RECT 526.900 222.900 529.100 245.100 ;
      RECT 563.020 383.720 662.120 482.820 ;
      RECT 571.240 387.820 658.010 478.700 ;
      RECT 575.350 391.920 653.900 474.580 ;
      RECT 579.460 396.020 649.790 470.460 ;
      RECT 583.570 400.120 645.680 466.340 ;
      RECT 594.900 254.900 597.100 337.100 ;
      RECT 615.920 404.220 641.570 462.220 ;
  END
END uwb_lna

END LIBRARY
