VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ldo_core
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ldo_core 0.000 0.000 ;
  SIZE 618.250 BY 211.290 ;
  SYMMETRY X Y ;
  PIN VIN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 597.310 210.290 602.310 211.290 ;
    END
  END VIN
  PIN VOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 602.810 210.290 607.810 211.290 ;
    END
  END VOUT
  PIN VSENSE
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 609.110 210.290 609.410 211.290 ;
    END
  END VSENSE
  PIN VREF
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 608.310 210.290 608.610 211.290 ;
    END
  END VREF
  PIN GND
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 593.010 210.290 596.010 211.290 ;
    END
  END GND
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 596.510 210.290 596.810 211.290 ;
    END
  END IBIAS
  OBS
    LAYER Metal1 ;
      RECT 0.030 92.870 590.580 197.170 ;
    LAYER Metal2 ;
      RECT 0.040 25.930 590.620 207.730 ;
    LAYER Metal3 ;
      RECT 0.040 25.930 618.250 209.040 ;
    LAYER Metal4 ;
      RECT 470.510 25.930 470.890 26.310 ;
      RECT 490.630 25.930 491.010 26.310 ;
      RECT 497.710 26.930 498.090 27.310 ;
      RECT 518.960 26.930 519.340 27.310 ;
      RECT 1.310 76.930 1.690 77.310 ;
      RECT 72.130 76.930 72.510 77.310 ;
      RECT 79.510 76.930 79.890 77.310 ;
      RECT 150.330 76.930 150.710 77.310 ;
      RECT 157.710 76.930 158.090 77.310 ;
      RECT 228.530 76.930 228.910 77.310 ;
      RECT 235.910 76.930 236.290 77.310 ;
      RECT 306.730 76.930 307.110 77.310 ;
      RECT 314.110 76.930 314.490 77.310 ;
      RECT 384.930 76.930 385.310 77.310 ;
      RECT 392.310 76.930 392.690 77.310 ;
      RECT 463.130 76.930 463.510 77.310 ;
      RECT 615.470 183.600 615.850 183.980 ;
      RECT 615.510 139.110 615.810 183.600 ;
      RECT 615.470 138.730 615.850 139.110 ;
      RECT 614.670 184.400 615.050 184.780 ;
      RECT 614.710 145.410 615.010 184.400 ;
      RECT 614.670 145.030 615.050 145.410 ;
      RECT 616.270 185.200 616.650 185.580 ;
      RECT 616.310 146.210 616.610 185.200 ;
      RECT 616.270 145.830 616.650 146.210 ;
      RECT 610.670 186.000 611.050 186.380 ;
      RECT 610.710 148.610 611.010 186.000 ;
      RECT 610.670 148.230 611.050 148.610 ;
      RECT 611.470 186.800 611.850 187.180 ;
      RECT 611.510 150.210 611.810 186.800 ;
      RECT 611.470 149.830 611.850 150.210 ;
      RECT 612.270 187.600 612.650 187.980 ;
      RECT 612.310 153.410 612.610 187.600 ;
      RECT 612.270 153.030 612.650 153.410 ;
      RECT 612.310 108.220 612.610 153.030 ;
      RECT 612.270 107.840 612.650 108.220 ;
      RECT 612.310 90.330 612.610 107.840 ;
      RECT 612.270 89.950 612.650 90.330 ;
      RECT 613.870 188.400 614.250 188.780 ;
      RECT 613.910 151.010 614.210 188.400 ;
      RECT 613.870 150.630 614.250 151.010 ;
      RECT 613.070 190.000 613.450 190.380 ;
      RECT 613.110 89.530 613.410 190.000 ;
      RECT 613.070 89.150 613.450 89.530 ;
      RECT 617.070 190.800 617.450 191.180 ;
      RECT 617.110 154.210 617.410 190.800 ;
      RECT 617.070 153.830 617.450 154.210 ;
      RECT 617.870 192.400 618.250 192.780 ;
      RECT 617.910 156.610 618.210 192.400 ;
      RECT 617.870 156.230 618.250 156.610 ;
      RECT 609.870 202.800 610.250 203.180 ;
      RECT 609.910 149.410 610.210 202.800 ;
      RECT 609.870 149.030 610.250 149.410 ;
      RECT 593.010 80.190 596.010 209.790 ;
      RECT 596.510 179.680 596.810 209.790 ;
      RECT 596.470 179.300 596.850 179.680 ;
      RECT 597.310 108.680 602.310 209.790 ;
      RECT 602.810 83.690 607.810 209.790 ;
      RECT 608.310 147.810 608.610 209.790 ;
      RECT 608.270 147.430 608.650 147.810 ;
      RECT 609.110 199.980 609.410 209.790 ;
      RECT 609.070 199.600 609.450 199.980 ;
      RECT 609.110 189.580 609.410 199.600 ;
      RECT 609.070 189.200 609.450 189.580 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 521.600 77.620 ;
    LAYER TopMetal1 ;
      RECT 1.060 0.630 520.970 77.940 ;
  END
END ldo_core
END LIBRARY
