VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO INVDRV_X1
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN INVDRV_X1 0.000 0.000 ;
  SIZE 11.540 BY 19.860 ;
  SYMMETRY X Y ;
  PIN PG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.490 17.510 9.050 17.810 ;
    END
  END PG
  PIN NG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 1.930 7.325 2.230 ;
    END
  END NG
  PIN PAD
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.675 5.310 6.865 14.430 ;
    END
  END PAD
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.620 18.840 10.920 19.240 ;
    END
  END VDDIO
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 2.320 0.500 9.220 0.900 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.620 10.780 10.920 11.180 ;
      RECT 0.620 11.180 1.020 18.840 ;
      RECT 2.040 12.340 2.300 17.020 ;
      RECT 2.320 0.900 2.720 8.560 ;
      RECT 2.320 8.560 9.220 8.960 ;
      RECT 2.940 12.340 3.200 17.020 ;
      RECT 3.740 2.720 4.000 7.400 ;
      RECT 3.840 12.340 4.100 17.020 ;
      RECT 4.690 2.720 4.950 7.400 ;
      RECT 4.740 12.340 5.000 17.020 ;
      RECT 5.640 2.720 5.900 7.400 ;
      RECT 5.640 12.340 5.900 17.020 ;
      RECT 6.540 12.340 6.800 17.020 ;
      RECT 6.590 2.720 6.850 7.400 ;
      RECT 7.440 12.340 7.700 17.020 ;
      RECT 7.540 2.720 7.800 7.400 ;
      RECT 8.340 12.340 8.600 17.020 ;
      RECT 8.820 0.900 9.220 8.560 ;
      RECT 9.240 12.340 9.500 17.020 ;
      RECT 10.520 11.180 10.920 18.840 ;
    LAYER Metal2 ;
      RECT 0.620 14.930 10.920 17.080 ;
      RECT 2.320 2.660 9.220 4.810 ;
      RECT 2.925 12.280 4.675 14.430 ;
      RECT 6.865 12.280 8.615 14.430 ;
  END
END INVDRV_X1

MACRO INVDRV_X4
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN INVDRV_X4 0.000 0.000 ;
  SIZE 18.740 BY 29.860 ;
  SYMMETRY X Y ;
  PIN PG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.490 27.510 16.250 27.810 ;
    END
  END PG
  PIN NG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.915 1.930 12.825 2.230 ;
    END
  END NG
  PIN PAD
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.375 7.960 12.365 21.780 ;
    END
  END PAD
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.620 28.840 18.120 29.240 ;
    END
  END VDDIO
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 4.020 0.500 14.720 0.900 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.620 15.780 18.120 16.180 ;
      RECT 0.620 16.180 1.020 28.840 ;
      RECT 2.040 17.290 2.300 27.070 ;
      RECT 2.940 17.290 3.200 27.070 ;
      RECT 3.840 17.290 4.100 27.070 ;
      RECT 4.020 0.900 4.420 13.560 ;
      RECT 4.020 13.560 14.720 13.960 ;
      RECT 4.740 17.290 5.000 27.070 ;
      RECT 5.440 2.670 5.700 12.450 ;
      RECT 5.640 17.290 5.900 27.070 ;
      RECT 6.390 2.670 6.650 12.450 ;
      RECT 6.540 17.290 6.800 27.070 ;
      RECT 7.340 2.670 7.600 12.450 ;
      RECT 7.440 17.290 7.700 27.070 ;
      RECT 8.290 2.670 8.550 12.450 ;
      RECT 8.340 17.290 8.600 27.070 ;
      RECT 9.240 2.670 9.500 12.450 ;
      RECT 9.240 17.290 9.500 27.070 ;
      RECT 10.140 17.290 10.400 27.070 ;
      RECT 10.190 2.670 10.450 12.450 ;
      RECT 11.040 17.290 11.300 27.070 ;
      RECT 11.140 2.670 11.400 12.450 ;
      RECT 11.940 17.290 12.200 27.070 ;
      RECT 12.090 2.670 12.350 12.450 ;
      RECT 12.840 17.290 13.100 27.070 ;
      RECT 13.040 2.670 13.300 12.450 ;
      RECT 13.740 17.290 14.000 27.070 ;
      RECT 14.320 0.900 14.720 13.560 ;
      RECT 14.640 17.290 14.900 27.070 ;
      RECT 15.540 17.290 15.800 27.070 ;
      RECT 16.440 17.290 16.700 27.070 ;
      RECT 17.720 16.180 18.120 28.840 ;
    LAYER Metal2 ;
      RECT 0.620 22.580 18.120 27.080 ;
      RECT 2.925 17.280 6.375 21.780 ;
      RECT 4.020 2.660 14.720 7.160 ;
      RECT 12.365 17.280 15.815 21.780 ;
  END
END INVDRV_X4

MACRO INVDRV_X8
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN INVDRV_X8 0.000 0.000 ;
  SIZE 33.140 BY 29.860 ;
  SYMMETRY X Y ;
  PIN PG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.490 27.510 30.650 27.810 ;
    END
  END PG
  PIN NG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.315 1.930 23.825 2.230 ;
    END
  END NG
  PIN PAD
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.775 7.960 23.365 21.780 ;
    END
  END PAD
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.620 28.840 32.520 29.240 ;
    END
  END VDDIO
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 7.420 0.500 25.720 0.900 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.620 15.780 32.520 16.180 ;
      RECT 0.620 16.180 1.020 28.840 ;
      RECT 2.040 17.290 2.300 27.070 ;
      RECT 2.940 17.290 3.200 27.070 ;
      RECT 3.840 17.290 4.100 27.070 ;
      RECT 4.740 17.290 5.000 27.070 ;
      RECT 5.640 17.290 5.900 27.070 ;
      RECT 6.540 17.290 6.800 27.070 ;
      RECT 7.420 0.900 7.820 13.560 ;
      RECT 7.420 13.560 25.720 13.960 ;
      RECT 7.440 17.290 7.700 27.070 ;
      RECT 8.340 17.290 8.600 27.070 ;
      RECT 8.840 2.670 9.100 12.450 ;
      RECT 9.240 17.290 9.500 27.070 ;
      RECT 9.790 2.670 10.050 12.450 ;
      RECT 10.140 17.290 10.400 27.070 ;
      RECT 10.740 2.670 11.000 12.450 ;
      RECT 11.040 17.290 11.300 27.070 ;
      RECT 11.690 2.670 11.950 12.450 ;
      RECT 11.940 17.290 12.200 27.070 ;
      RECT 12.640 2.670 12.900 12.450 ;
      RECT 12.840 17.290 13.100 27.070 ;
      RECT 13.590 2.670 13.850 12.450 ;
      RECT 13.740 17.290 14.000 27.070 ;
      RECT 14.540 2.670 14.800 12.450 ;
      RECT 14.640 17.290 14.900 27.070 ;
      RECT 15.490 2.670 15.750 12.450 ;
      RECT 15.540 17.290 15.800 27.070 ;
      RECT 16.440 2.670 16.700 12.450 ;
      RECT 16.440 17.290 16.700 27.070 ;
      RECT 17.340 17.290 17.600 27.070 ;
      RECT 17.390 2.670 17.650 12.450 ;
      RECT 18.240 17.290 18.500 27.070 ;
      RECT 18.340 2.670 18.600 12.450 ;
      RECT 19.140 17.290 19.400 27.070 ;
      RECT 19.290 2.670 19.550 12.450 ;
      RECT 20.040 17.290 20.300 27.070 ;
      RECT 20.240 2.670 20.500 12.450 ;
      RECT 20.940 17.290 21.200 27.070 ;
      RECT 21.190 2.670 21.450 12.450 ;
      RECT 21.840 17.290 22.100 27.070 ;
      RECT 22.140 2.670 22.400 12.450 ;
      RECT 22.740 17.290 23.000 27.070 ;
      RECT 23.090 2.670 23.350 12.450 ;
      RECT 23.640 17.290 23.900 27.070 ;
      RECT 24.040 2.670 24.300 12.450 ;
      RECT 24.540 17.290 24.800 27.070 ;
      RECT 25.320 0.900 25.720 13.560 ;
      RECT 25.440 17.290 25.700 27.070 ;
      RECT 26.340 17.290 26.600 27.070 ;
      RECT 27.240 17.290 27.500 27.070 ;
      RECT 28.140 17.290 28.400 27.070 ;
      RECT 29.040 17.290 29.300 27.070 ;
      RECT 29.940 17.290 30.200 27.070 ;
      RECT 30.840 17.290 31.100 27.070 ;
      RECT 32.120 16.180 32.520 28.840 ;
    LAYER Metal2 ;
      RECT 0.620 22.580 32.520 27.080 ;
      RECT 2.925 17.280 9.775 21.780 ;
      RECT 7.420 2.660 25.720 7.160 ;
      RECT 23.365 17.280 30.215 21.780 ;
  END
END INVDRV_X8

MACRO ODDRV_X1
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ODDRV_X1 0.000 0.000 ;
  SIZE 7.900 BY 9.460 ;
  SYMMETRY X Y ;
  PIN NG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.395 1.930 5.505 2.230 ;
    END
  END NG
  PIN PAD
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.855 5.310 5.045 7.460 ;
    END
  END PAD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.500 0.500 7.400 0.900 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.500 0.900 0.900 8.560 ;
      RECT 0.500 8.560 7.400 8.960 ;
      RECT 1.920 2.720 2.180 7.400 ;
      RECT 2.870 2.720 3.130 7.400 ;
      RECT 3.820 2.720 4.080 7.400 ;
      RECT 4.770 2.720 5.030 7.400 ;
      RECT 5.720 2.720 5.980 7.400 ;
      RECT 7.000 0.900 7.400 8.560 ;
    LAYER Metal2 ;
      RECT 0.500 2.660 7.400 4.810 ;
  END
END ODDRV_X1

MACRO ODDRV_X4
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ODDRV_X4 0.000 0.000 ;
  SIZE 11.700 BY 14.460 ;
  SYMMETRY X Y ;
  PIN NG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.395 1.930 9.305 2.230 ;
    END
  END NG
  PIN PAD
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.855 7.960 8.845 12.460 ;
    END
  END PAD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.500 0.500 11.200 0.900 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.500 0.900 0.900 13.560 ;
      RECT 0.500 13.560 11.200 13.960 ;
      RECT 1.920 2.670 2.180 12.450 ;
      RECT 2.870 2.670 3.130 12.450 ;
      RECT 3.820 2.670 4.080 12.450 ;
      RECT 4.770 2.670 5.030 12.450 ;
      RECT 5.720 2.670 5.980 12.450 ;
      RECT 6.670 2.670 6.930 12.450 ;
      RECT 7.620 2.670 7.880 12.450 ;
      RECT 8.570 2.670 8.830 12.450 ;
      RECT 9.520 2.670 9.780 12.450 ;
      RECT 10.800 0.900 11.200 13.560 ;
    LAYER Metal2 ;
      RECT 0.500 2.660 11.200 7.160 ;
  END
END ODDRV_X4

MACRO CMLDRV
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN CMLDRV 0.000 0.000 ;
  SIZE 25.600 BY 32.760 ;
  SYMMETRY X Y ;
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.545 23.890 8.655 24.190 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.945 23.890 20.055 24.190 ;
    END
  END INN
  PIN OUTP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 17.405 23.460 19.595 25.400 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.005 23.460 8.195 25.400 ;
    END
  END OUTN
  PIN IREF
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 7.420 1.930 18.180 2.230 ;
    END
  END IREF
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 2.120 29.560 23.480 30.860 ;
    END
  END VDDIO
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.500 0.500 25.100 0.900 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.500 0.900 0.900 31.860 ;
      RECT 0.500 31.860 25.100 32.260 ;
      RECT 2.120 25.400 12.080 25.700 ;
      RECT 5.070 13.670 5.330 23.450 ;
      RECT 6.020 13.670 6.280 23.450 ;
      RECT 6.670 2.670 6.930 12.450 ;
      RECT 6.970 13.670 7.230 23.450 ;
      RECT 7.920 13.670 8.180 23.450 ;
      RECT 8.170 2.670 8.430 12.450 ;
      RECT 8.870 13.670 9.130 23.450 ;
      RECT 9.670 2.670 9.930 12.450 ;
      RECT 11.170 2.670 11.430 12.450 ;
      RECT 12.670 2.670 12.930 12.450 ;
      RECT 13.520 25.400 23.480 25.700 ;
      RECT 14.170 2.670 14.430 12.450 ;
      RECT 15.670 2.670 15.930 12.450 ;
      RECT 16.470 13.670 16.730 23.450 ;
      RECT 17.170 2.670 17.430 12.450 ;
      RECT 17.420 13.670 17.680 23.450 ;
      RECT 18.180 1.930 21.930 2.230 ;
      RECT 18.370 13.670 18.630 23.450 ;
      RECT 18.670 2.670 18.930 12.450 ;
      RECT 19.320 13.670 19.580 23.450 ;
      RECT 20.170 2.740 20.430 12.180 ;
      RECT 20.270 13.670 20.530 23.450 ;
      RECT 21.670 2.230 21.930 12.180 ;
      RECT 24.700 0.900 25.100 31.860 ;
    LAYER Metal2 ;
      RECT 0.500 2.660 25.100 7.160 ;
      RECT 2.120 25.400 12.080 25.700 ;
      RECT 5.050 7.960 20.550 18.160 ;
      RECT 6.005 18.960 8.195 23.460 ;
      RECT 13.520 25.400 23.480 25.700 ;
      RECT 17.405 18.960 19.595 23.460 ;
  END
END CMLDRV

END LIBRARY
