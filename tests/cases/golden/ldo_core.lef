VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ldo_core
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ldo_core 0.000 0.000 ;
  SIZE 321.370 BY 313.460 ;
  SYMMETRY X Y ;
  PIN VIN
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 312.460 29.990 313.460 ;
    END
  END VIN
  PIN VOUT
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 31.630 312.460 65.710 313.460 ;
    END
  END VOUT
  PIN VSENSE
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 312.230 312.460 312.530 313.460 ;
    END
  END VSENSE
  PIN VREF
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 311.430 312.460 311.730 313.460 ;
    END
  END VREF
  PIN GND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 296.130 312.460 299.130 313.460 ;
    END
  END GND
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 299.630 312.460 299.930 313.460 ;
    END
  END IBIAS
  OBS
    LAYER Metal1 ;
      RECT 0.030 183.810 293.700 295.480 ;
    LAYER Metal2 ;
      RECT 0.040 25.930 293.740 308.900 ;
    LAYER Metal3 ;
      RECT 0.040 25.930 321.370 311.210 ;
    LAYER Metal4 ;
      RECT 235.910 25.930 236.290 26.310 ;
      RECT 256.030 25.930 256.410 26.310 ;
      RECT 1.310 76.930 1.690 77.310 ;
      RECT 72.130 76.930 72.510 77.310 ;
      RECT 79.510 76.930 79.890 77.310 ;
      RECT 150.330 76.930 150.710 77.310 ;
      RECT 157.710 76.930 158.090 77.310 ;
      RECT 228.530 76.930 228.910 77.310 ;
      RECT 235.910 118.670 236.290 119.050 ;
      RECT 257.160 118.670 257.540 119.050 ;
      RECT 1.310 168.670 1.690 169.050 ;
      RECT 72.130 168.670 72.510 169.050 ;
      RECT 79.510 168.670 79.890 169.050 ;
      RECT 150.330 168.670 150.710 169.050 ;
      RECT 157.710 168.670 158.090 169.050 ;
      RECT 228.530 168.670 228.910 169.050 ;
      RECT 318.590 245.650 318.970 246.030 ;
      RECT 318.630 201.160 318.930 245.650 ;
      RECT 318.590 200.780 318.970 201.160 ;
      RECT 317.790 246.450 318.170 246.830 ;
      RECT 317.830 207.460 318.130 246.450 ;
      RECT 317.790 207.080 318.170 207.460 ;
      RECT 319.390 247.250 319.770 247.630 ;
      RECT 319.430 208.260 319.730 247.250 ;
      RECT 319.390 207.880 319.770 208.260 ;
      RECT 313.790 248.050 314.170 248.430 ;
      RECT 313.830 210.660 314.130 248.050 ;
      RECT 313.790 210.280 314.170 210.660 ;
      RECT 314.590 248.850 314.970 249.230 ;
      RECT 314.630 212.260 314.930 248.850 ;
      RECT 314.590 211.880 314.970 212.260 ;
      RECT 316.990 250.450 317.370 250.830 ;
      RECT 317.030 213.060 317.330 250.450 ;
      RECT 316.990 212.680 317.370 213.060 ;
      RECT 316.190 252.050 316.570 252.430 ;
      RECT 316.230 89.530 316.530 252.050 ;
      RECT 316.190 89.150 316.570 89.530 ;
      RECT 320.190 252.850 320.570 253.230 ;
      RECT 320.230 216.260 320.530 252.850 ;
      RECT 320.190 215.880 320.570 216.260 ;
      RECT 320.990 254.450 321.370 254.830 ;
      RECT 321.030 218.660 321.330 254.450 ;
      RECT 320.990 218.280 321.370 218.660 ;
      RECT 312.990 272.050 313.370 272.430 ;
      RECT 313.030 265.230 313.330 272.050 ;
      RECT 312.990 264.850 313.370 265.230 ;
      RECT 313.030 211.460 313.330 264.850 ;
      RECT 312.990 211.080 313.370 211.460 ;
      RECT 30.750 284.580 31.390 294.820 ;
      RECT 32.510 284.580 33.150 294.820 ;
      RECT 34.270 284.580 34.910 294.820 ;
      RECT 36.030 284.580 36.670 294.820 ;
      RECT 37.790 284.580 38.430 294.820 ;
      RECT 39.550 284.580 40.190 294.820 ;
      RECT 41.310 284.580 41.950 294.820 ;
      RECT 43.070 284.580 43.710 294.820 ;
      RECT 44.830 284.580 45.470 294.820 ;
      RECT 46.590 284.580 47.230 294.820 ;
      RECT 48.350 284.580 48.990 294.820 ;
      RECT 50.110 284.580 50.750 294.820 ;
      RECT 51.870 284.580 52.510 294.820 ;
      RECT 53.630 284.580 54.270 294.820 ;
      RECT 55.390 284.580 56.030 294.820 ;
      RECT 57.150 284.580 57.790 294.820 ;
      RECT 58.910 284.580 59.550 294.820 ;
      RECT 60.670 284.580 61.310 294.820 ;
      RECT 62.430 284.580 63.070 294.820 ;
      RECT 64.190 284.580 64.830 294.820 ;
      RECT 65.950 280.540 66.590 294.820 ;
      RECT 30.750 280.540 65.950 284.580 ;
      RECT 31.630 284.820 32.270 295.060 ;
      RECT 33.390 284.820 34.030 295.060 ;
      RECT 35.150 284.820 35.790 295.060 ;
      RECT 36.910 284.820 37.550 295.060 ;
      RECT 38.670 284.820 39.310 295.060 ;
      RECT 40.430 284.820 41.070 295.060 ;
      RECT 42.190 284.820 42.830 295.060 ;
      RECT 43.950 284.820 44.590 295.060 ;
      RECT 45.710 284.820 46.350 295.060 ;
      RECT 47.470 284.820 48.110 295.060 ;
      RECT 49.230 284.820 49.870 295.060 ;
      RECT 50.990 284.820 51.630 295.060 ;
      RECT 52.750 284.820 53.390 295.060 ;
      RECT 54.510 284.820 55.150 295.060 ;
      RECT 56.270 284.820 56.910 295.060 ;
      RECT 58.030 284.820 58.670 295.060 ;
      RECT 59.790 284.820 60.430 295.060 ;
      RECT 61.550 284.820 62.190 295.060 ;
      RECT 63.310 284.820 63.950 295.060 ;
      RECT 31.630 295.060 65.070 297.660 ;
      RECT 65.070 284.820 65.710 297.660 ;
      RECT 315.390 299.870 315.770 300.250 ;
      RECT 315.430 250.030 315.730 299.870 ;
      RECT 315.390 249.650 315.770 250.030 ;
      RECT 315.430 215.460 315.730 249.650 ;
      RECT 315.390 215.080 315.770 215.460 ;
      RECT 315.430 181.270 315.730 215.080 ;
      RECT 315.390 180.890 315.770 181.270 ;
      RECT 300.430 201.620 305.430 305.710 ;
      RECT 305.930 83.690 310.930 311.210 ;
      RECT 296.130 80.190 299.130 311.960 ;
      RECT 299.630 241.730 299.930 311.960 ;
      RECT 299.590 241.350 299.970 241.730 ;
      RECT 311.430 209.860 311.730 311.960 ;
      RECT 311.390 209.480 311.770 209.860 ;
      RECT 312.230 262.030 312.530 311.960 ;
      RECT 312.190 261.650 312.570 262.030 ;
      RECT 312.230 251.630 312.530 261.650 ;
      RECT 312.190 251.250 312.570 251.630 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 259.800 297.660 ;
    LAYER TopMetal1 ;
      RECT 255.400 23.440 257.040 26.940 ;
      RECT 235.360 0.760 258.040 23.440 ;
      RECT 71.500 74.140 73.140 77.940 ;
      RECT 1.060 1.060 74.140 74.140 ;
      RECT 149.700 74.140 151.340 77.940 ;
      RECT 79.260 1.060 152.340 74.140 ;
      RECT 227.900 74.140 229.540 77.940 ;
      RECT 157.460 1.060 230.540 74.140 ;
      RECT 256.530 116.310 258.170 119.680 ;
      RECT 235.230 92.370 259.170 116.310 ;
      RECT 71.500 165.880 73.140 169.680 ;
      RECT 1.060 92.800 74.140 165.880 ;
      RECT 149.700 165.880 151.340 169.680 ;
      RECT 79.260 92.800 152.340 165.880 ;
      RECT 227.900 165.880 229.540 169.680 ;
      RECT 157.460 92.800 230.540 165.880 ;
      RECT 0.000 280.540 66.590 284.580 ;
      RECT 0.000 284.580 29.990 311.960 ;
      RECT 31.630 295.060 65.710 311.960 ;
  END
END ldo_core
END LIBRARY
