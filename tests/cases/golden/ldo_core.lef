VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ldo_core
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ldo_core 0.000 0.000 ;
  SIZE 321.370 BY 309.430 ;
  SYMMETRY X Y ;
  PIN VIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 300.430 308.430 305.430 309.430 ;
    END
  END VIN
  PIN VOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 305.930 308.430 310.930 309.430 ;
    END
  END VOUT
  PIN VSENSE
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 312.230 308.430 312.530 309.430 ;
    END
  END VSENSE
  PIN VREF
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 311.430 308.430 311.730 309.430 ;
    END
  END VREF
  PIN GND
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 296.130 308.430 299.130 309.430 ;
    END
  END GND
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 299.630 308.430 299.930 309.430 ;
    END
  END IBIAS
  OBS
    LAYER Metal1 ;
      RECT 0.030 183.810 293.700 298.510 ;
    LAYER Metal2 ;
      RECT 0.040 25.930 293.740 305.870 ;
    LAYER Metal3 ;
      RECT 0.040 25.930 321.370 307.180 ;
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
      RECT 318.590 274.540 318.970 274.920 ;
      RECT 318.630 230.050 318.930 274.540 ;
      RECT 318.590 229.670 318.970 230.050 ;
      RECT 317.790 275.340 318.170 275.720 ;
      RECT 317.830 236.350 318.130 275.340 ;
      RECT 317.790 235.970 318.170 236.350 ;
      RECT 319.390 276.140 319.770 276.520 ;
      RECT 319.430 237.150 319.730 276.140 ;
      RECT 319.390 236.770 319.770 237.150 ;
      RECT 313.790 276.940 314.170 277.320 ;
      RECT 313.830 239.550 314.130 276.940 ;
      RECT 313.790 239.170 314.170 239.550 ;
      RECT 314.590 277.740 314.970 278.120 ;
      RECT 314.630 241.150 314.930 277.740 ;
      RECT 314.590 240.770 314.970 241.150 ;
      RECT 315.390 278.540 315.770 278.920 ;
      RECT 315.430 244.350 315.730 278.540 ;
      RECT 315.390 243.970 315.770 244.350 ;
      RECT 315.430 199.160 315.730 243.970 ;
      RECT 315.390 198.780 315.770 199.160 ;
      RECT 315.430 181.270 315.730 198.780 ;
      RECT 315.390 180.890 315.770 181.270 ;
      RECT 316.990 279.340 317.370 279.720 ;
      RECT 317.030 241.950 317.330 279.340 ;
      RECT 316.990 241.570 317.370 241.950 ;
      RECT 316.190 280.940 316.570 281.320 ;
      RECT 316.230 89.530 316.530 280.940 ;
      RECT 316.190 89.150 316.570 89.530 ;
      RECT 320.190 281.740 320.570 282.120 ;
      RECT 320.230 245.150 320.530 281.740 ;
      RECT 320.190 244.770 320.570 245.150 ;
      RECT 320.990 283.340 321.370 283.720 ;
      RECT 321.030 247.550 321.330 283.340 ;
      RECT 320.990 247.170 321.370 247.550 ;
      RECT 312.990 300.940 313.370 301.320 ;
      RECT 313.030 294.120 313.330 300.940 ;
      RECT 312.990 293.740 313.370 294.120 ;
      RECT 313.030 240.350 313.330 293.740 ;
      RECT 312.990 239.970 313.370 240.350 ;
      RECT 296.130 80.190 299.130 307.930 ;
      RECT 299.630 270.620 299.930 307.930 ;
      RECT 299.590 270.240 299.970 270.620 ;
      RECT 300.430 199.620 305.430 307.930 ;
      RECT 305.930 83.690 310.930 307.930 ;
      RECT 311.430 238.750 311.730 307.930 ;
      RECT 311.390 238.370 311.770 238.750 ;
      RECT 312.230 290.920 312.530 307.930 ;
      RECT 312.190 290.540 312.570 290.920 ;
      RECT 312.230 280.520 312.530 290.540 ;
      RECT 312.190 280.140 312.570 280.520 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 259.800 169.360 ;
    LAYER TopMetal1 ;
      RECT 1.060 0.760 259.170 169.680 ;
  END
END ldo_core
END LIBRARY
