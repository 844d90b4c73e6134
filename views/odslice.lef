VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE odslice_hvSite
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.500 BY 5.880 ;
END odslice_hvSite

MACRO NAND2_X1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN NAND2_X1 0.000 0.000 ;
  SIZE 3.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.810 1.700 2.190 2.080 ;
        RECT 1.900 1.490 2.100 1.700 ;
        RECT 1.900 2.080 2.100 2.290 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.810 1.700 1.190 2.080 ;
        RECT 0.900 1.490 1.100 1.700 ;
        RECT 0.900 2.080 1.100 2.290 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 3.380 0.690 3.760 ;
        RECT 0.400 3.170 0.600 3.380 ;
        RECT 0.400 3.760 0.600 3.970 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 3.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 3.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 3.000 2.940 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.350 0.240 0.650 0.760 ;
      RECT 0.350 3.420 2.650 3.720 ;
      RECT 0.850 1.740 1.150 2.040 ;
      RECT 1.350 5.120 1.650 5.640 ;
      RECT 1.850 1.740 2.150 2.040 ;
      RECT 2.350 1.160 2.650 3.420 ;
  END
END NAND2_X1

MACRO NAND2_X2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN NAND2_X2 0.000 0.000 ;
  SIZE 5.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.810 1.700 1.190 2.080 ;
        RECT 0.900 1.490 1.100 1.700 ;
        RECT 0.900 2.080 1.100 2.290 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.810 2.960 2.190 3.340 ;
        RECT 1.900 2.750 2.100 2.960 ;
        RECT 1.900 3.340 2.100 3.550 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 3.380 0.690 3.760 ;
        RECT 0.400 3.170 0.600 3.380 ;
        RECT 0.400 3.760 0.600 3.970 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 5.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 5.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 5.000 2.940 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.350 1.160 0.650 3.840 ;
      RECT 0.350 3.840 4.650 4.140 ;
      RECT 0.850 1.740 4.150 2.040 ;
      RECT 1.350 5.120 3.650 5.420 ;
      RECT 1.850 3.000 3.150 3.300 ;
      RECT 2.350 0.240 2.650 0.760 ;
      RECT 3.350 5.420 3.650 5.640 ;
      RECT 3.850 2.040 4.150 3.300 ;
      RECT 4.350 1.160 4.650 3.840 ;
  END
END NAND2_X2

MACRO NAND3_X1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN NAND3_X1 0.000 0.000 ;
  SIZE 4.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.810 1.700 3.190 2.080 ;
        RECT 2.900 1.490 3.100 1.700 ;
        RECT 2.900 2.080 3.100 2.290 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.810 1.700 2.190 2.080 ;
        RECT 1.900 1.490 2.100 1.700 ;
        RECT 1.900 2.080 2.100 2.290 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.810 1.700 1.190 2.080 ;
        RECT 0.900 1.490 1.100 1.700 ;
        RECT 0.900 2.080 1.100 2.290 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.310 3.380 1.690 3.760 ;
        RECT 1.400 3.170 1.600 3.380 ;
        RECT 1.400 3.760 1.600 3.970 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 4.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 4.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 4.000 2.940 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.350 0.240 0.650 0.760 ;
      RECT 0.350 5.120 2.650 5.420 ;
      RECT 0.850 1.740 1.150 2.040 ;
      RECT 1.350 3.420 3.650 3.720 ;
      RECT 1.850 1.740 2.150 2.040 ;
      RECT 2.350 5.420 2.650 5.640 ;
      RECT 2.850 1.740 3.150 2.040 ;
      RECT 3.350 1.160 3.650 3.420 ;
  END
END NAND3_X1

MACRO NAND3_X2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN NAND3_X2 0.000 0.000 ;
  SIZE 7.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.810 1.700 1.190 2.080 ;
        RECT 0.900 1.490 1.100 1.700 ;
        RECT 0.900 2.080 1.100 2.290 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.810 2.960 4.690 3.340 ;
        RECT 1.900 2.750 2.100 2.960 ;
        RECT 1.900 3.340 2.100 3.550 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.810 3.800 3.190 4.180 ;
        RECT 2.900 3.590 3.100 3.800 ;
        RECT 2.900 4.180 3.100 4.390 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 3.380 0.690 3.760 ;
        RECT 0.400 3.170 0.600 3.380 ;
        RECT 0.400 3.760 0.600 3.970 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 7.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 7.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 7.000 2.940 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.350 1.160 0.650 3.840 ;
      RECT 0.350 3.840 2.650 4.140 ;
      RECT 0.850 1.740 6.150 2.040 ;
      RECT 1.350 4.680 2.150 4.980 ;
      RECT 1.850 3.000 2.150 3.300 ;
      RECT 1.850 4.980 2.150 5.640 ;
      RECT 2.350 4.140 2.650 4.680 ;
      RECT 2.350 4.680 6.650 4.980 ;
      RECT 2.850 3.000 4.150 3.300 ;
      RECT 2.850 3.300 3.150 4.140 ;
      RECT 3.350 0.240 3.650 0.760 ;
      RECT 3.350 3.840 5.650 4.140 ;
      RECT 4.350 3.000 5.150 3.300 ;
      RECT 5.850 2.040 6.150 3.300 ;
      RECT 6.350 1.160 6.650 4.680 ;
    LAYER Metal2 ;
      RECT 1.810 4.640 4.190 5.020 ;
      RECT 3.810 3.800 4.190 4.640 ;
  END
END NAND3_X2

MACRO NAND4_X1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN NAND4_X1 0.000 0.000 ;
  SIZE 5.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.810 1.700 4.190 2.080 ;
        RECT 3.900 1.490 4.100 1.700 ;
        RECT 3.900 2.080 4.100 2.290 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.810 1.700 3.190 2.080 ;
        RECT 2.900 1.490 3.100 1.700 ;
        RECT 2.900 2.080 3.100 2.290 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.810 1.700 2.190 2.080 ;
        RECT 1.900 1.490 2.100 1.700 ;
        RECT 1.900 2.080 2.100 2.290 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.810 1.700 1.190 2.080 ;
        RECT 0.900 1.490 1.100 1.700 ;
        RECT 0.900 2.080 1.100 2.290 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 3.380 0.690 3.760 ;
        RECT 0.400 3.170 0.600 3.380 ;
        RECT 0.400 3.760 0.600 3.970 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 5.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 5.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 5.000 2.940 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.350 0.240 0.650 0.760 ;
      RECT 0.350 3.420 4.650 3.720 ;
      RECT 0.850 1.740 1.150 2.040 ;
      RECT 1.350 5.120 3.650 5.420 ;
      RECT 1.850 1.740 2.150 2.040 ;
      RECT 2.850 1.740 3.150 2.040 ;
      RECT 3.350 5.420 3.650 5.640 ;
      RECT 3.850 1.740 4.150 2.040 ;
      RECT 4.350 1.160 4.650 3.420 ;
  END
END NAND4_X1

MACRO NAND4_X2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN NAND4_X2 0.000 0.000 ;
  SIZE 9.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.810 1.700 6.190 2.080 ;
        RECT 5.900 1.490 6.100 1.700 ;
        RECT 5.900 2.080 6.100 2.290 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.810 1.700 5.190 2.080 ;
        RECT 4.900 1.490 5.100 1.700 ;
        RECT 4.900 2.080 5.100 2.290 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.810 1.700 1.190 2.080 ;
        RECT 0.900 1.490 1.100 1.700 ;
        RECT 0.900 2.080 1.100 2.290 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.810 2.960 2.190 3.340 ;
        RECT 1.900 2.750 2.100 2.960 ;
        RECT 1.900 3.340 2.100 3.550 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 3.800 0.690 4.180 ;
        RECT 0.400 3.590 0.600 3.800 ;
        RECT 0.400 4.180 0.600 4.390 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 9.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 9.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 9.000 2.940 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.350 1.160 4.150 1.460 ;
      RECT 0.350 3.840 8.650 4.140 ;
      RECT 0.850 1.740 4.150 2.040 ;
      RECT 1.350 5.120 7.650 5.420 ;
      RECT 1.350 5.420 1.650 5.640 ;
      RECT 1.850 3.000 3.150 3.300 ;
      RECT 2.350 0.240 2.650 0.760 ;
      RECT 3.850 2.040 4.150 3.300 ;
      RECT 4.350 1.160 6.650 1.460 ;
      RECT 4.350 1.460 4.650 3.840 ;
      RECT 4.850 1.740 5.150 3.000 ;
      RECT 4.850 3.000 8.150 3.300 ;
      RECT 5.850 1.740 7.150 2.040 ;
      RECT 8.350 0.900 8.650 1.200 ;
    LAYER Metal2 ;
      RECT 3.810 0.860 8.690 1.240 ;
      RECT 3.810 1.240 4.190 1.500 ;
  END
END NAND4_X2

MACRO NOR2_X1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN NOR2_X1 0.000 0.000 ;
  SIZE 3.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.810 1.700 1.190 2.080 ;
        RECT 0.900 1.490 1.100 1.700 ;
        RECT 0.900 2.080 1.100 2.290 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.810 1.700 2.190 2.080 ;
        RECT 1.900 1.490 2.100 1.700 ;
        RECT 1.900 2.080 2.100 2.290 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 3.380 0.690 3.760 ;
        RECT 0.400 3.170 0.600 3.380 ;
        RECT 0.400 3.760 0.600 3.970 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 3.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 3.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 3.000 2.940 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.350 1.160 2.650 1.460 ;
      RECT 0.350 1.460 0.650 3.720 ;
      RECT 0.850 1.740 1.150 2.040 ;
      RECT 1.350 0.240 1.650 0.760 ;
      RECT 1.850 1.740 2.150 2.040 ;
      RECT 2.350 5.120 2.650 5.640 ;
  END
END NOR2_X1

MACRO NOR2_X2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN NOR2_X2 0.000 0.000 ;
  SIZE 5.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.810 1.700 1.190 2.080 ;
        RECT 0.900 1.490 1.100 1.700 ;
        RECT 0.900 2.080 1.100 2.290 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.810 2.960 2.190 3.340 ;
        RECT 1.900 2.750 2.100 2.960 ;
        RECT 1.900 3.340 2.100 3.550 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 3.380 0.690 3.760 ;
        RECT 0.400 3.170 0.600 3.380 ;
        RECT 0.400 3.760 0.600 3.970 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 5.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 5.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 5.000 2.940 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.350 1.160 4.650 1.460 ;
      RECT 0.350 1.460 0.650 3.720 ;
      RECT 0.850 1.740 4.150 2.040 ;
      RECT 1.350 0.240 1.650 0.460 ;
      RECT 1.350 0.460 3.650 0.760 ;
      RECT 1.850 3.000 3.150 3.300 ;
      RECT 2.350 5.120 2.650 5.640 ;
      RECT 3.850 2.040 4.150 3.300 ;
      RECT 4.350 1.460 4.650 3.720 ;
  END
END NOR2_X2

MACRO NOR3_X1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN NOR3_X1 0.000 0.000 ;
  SIZE 4.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.810 1.700 3.190 2.080 ;
        RECT 2.900 1.490 3.100 1.700 ;
        RECT 2.900 2.080 3.100 2.290 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.810 1.700 2.190 2.080 ;
        RECT 1.900 1.490 2.100 1.700 ;
        RECT 1.900 2.080 2.100 2.290 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.810 1.700 1.190 2.080 ;
        RECT 0.900 1.490 1.100 1.700 ;
        RECT 0.900 2.080 1.100 2.290 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.310 3.380 3.690 3.760 ;
        RECT 3.400 3.170 3.600 3.380 ;
        RECT 3.400 3.760 3.600 3.970 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 4.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 4.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 4.000 2.940 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.350 0.460 2.650 0.760 ;
      RECT 0.350 5.120 0.650 5.640 ;
      RECT 0.850 1.740 1.150 2.040 ;
      RECT 1.350 1.160 3.650 1.460 ;
      RECT 1.850 1.740 2.150 2.040 ;
      RECT 2.350 0.240 2.650 0.460 ;
      RECT 2.850 1.740 3.150 2.040 ;
      RECT 3.350 1.460 3.650 3.720 ;
  END
END NOR3_X1

MACRO NOR3_X2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN NOR3_X2 0.000 0.000 ;
  SIZE 7.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.810 2.960 1.190 3.340 ;
        RECT 0.900 2.750 1.100 2.960 ;
        RECT 0.900 3.340 1.100 3.550 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.810 2.540 2.190 2.920 ;
        RECT 1.900 2.330 2.100 2.540 ;
        RECT 1.900 2.920 2.100 3.130 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.810 1.700 3.190 2.080 ;
        RECT 2.900 1.490 3.100 1.700 ;
        RECT 2.900 2.080 3.100 2.290 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 1.120 0.690 1.500 ;
        RECT 0.400 0.910 0.600 1.120 ;
        RECT 0.400 1.500 0.600 1.710 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 7.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 7.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 7.000 2.940 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.350 1.160 6.650 1.460 ;
      RECT 0.350 1.460 0.650 3.720 ;
      RECT 0.850 3.000 1.150 3.420 ;
      RECT 0.850 3.420 6.150 3.720 ;
      RECT 1.350 0.240 1.650 0.460 ;
      RECT 1.350 0.460 5.650 0.760 ;
      RECT 1.850 2.580 5.150 2.880 ;
      RECT 2.850 1.740 4.150 2.040 ;
      RECT 3.350 5.120 3.650 5.640 ;
      RECT 4.850 1.740 5.150 2.580 ;
      RECT 5.850 1.740 6.150 3.420 ;
      RECT 6.350 1.460 6.650 3.720 ;
  END
END NOR3_X2

MACRO NOR4_X1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN NOR4_X1 0.000 0.000 ;
  SIZE 5.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.810 2.960 1.190 3.340 ;
        RECT 0.900 2.750 1.100 2.960 ;
        RECT 0.900 3.340 1.100 3.550 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.810 1.700 2.190 2.080 ;
        RECT 1.900 1.490 2.100 1.700 ;
        RECT 1.900 2.080 2.100 2.290 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.810 1.700 3.190 2.080 ;
        RECT 2.900 1.490 3.100 1.700 ;
        RECT 2.900 2.080 3.100 2.290 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.810 1.700 4.190 2.080 ;
        RECT 3.900 1.490 4.100 1.700 ;
        RECT 3.900 2.080 4.100 2.290 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 1.120 0.690 1.500 ;
        RECT 0.400 0.910 0.600 1.120 ;
        RECT 0.400 1.500 0.600 1.710 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 5.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 5.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 5.000 2.940 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.350 1.160 4.650 1.460 ;
      RECT 0.350 1.460 0.650 3.720 ;
      RECT 0.850 3.000 1.150 3.300 ;
      RECT 1.350 0.240 1.650 0.460 ;
      RECT 1.350 0.460 3.650 0.760 ;
      RECT 1.850 1.740 2.150 2.040 ;
      RECT 2.850 1.740 3.150 2.040 ;
      RECT 3.850 1.740 4.150 2.040 ;
      RECT 4.350 5.120 4.650 5.640 ;
  END
END NOR4_X1

MACRO NOR4_X2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN NOR4_X2 0.000 0.000 ;
  SIZE 9.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.810 2.960 6.190 3.340 ;
        RECT 5.900 2.750 6.100 2.960 ;
        RECT 5.900 3.340 6.100 3.550 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.810 1.700 5.190 2.080 ;
        RECT 4.900 1.490 5.100 1.700 ;
        RECT 4.900 2.080 5.100 2.290 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.810 1.700 1.190 2.080 ;
        RECT 0.900 1.490 1.100 1.700 ;
        RECT 0.900 2.080 1.100 2.290 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.810 2.960 2.190 3.340 ;
        RECT 1.900 2.750 2.100 2.960 ;
        RECT 1.900 3.340 2.100 3.550 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.310 1.120 2.690 1.500 ;
        RECT 2.400 0.910 2.600 1.120 ;
        RECT 2.400 1.500 2.600 1.710 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 9.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 9.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 9.000 2.940 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.350 1.160 8.650 1.460 ;
      RECT 0.350 4.260 3.150 4.560 ;
      RECT 0.850 1.740 4.150 2.040 ;
      RECT 1.350 0.240 1.650 0.460 ;
      RECT 1.350 0.460 7.650 0.760 ;
      RECT 1.850 3.000 3.150 3.300 ;
      RECT 2.350 5.120 2.650 5.640 ;
      RECT 2.850 4.560 3.150 4.680 ;
      RECT 2.850 4.680 8.650 4.980 ;
      RECT 3.850 2.040 4.150 3.300 ;
      RECT 4.350 1.460 4.650 3.840 ;
      RECT 4.350 3.840 6.650 4.140 ;
      RECT 4.850 1.740 8.150 2.040 ;
      RECT 5.850 3.000 7.150 3.300 ;
      RECT 7.850 2.040 8.150 3.300 ;
  END
END NOR4_X2

MACRO AOI21_X1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN AOI21_X1 0.000 0.000 ;
  SIZE 4.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.810 1.700 1.190 2.080 ;
        RECT 0.900 1.490 1.100 1.700 ;
        RECT 0.900 2.080 1.100 2.290 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.810 1.700 2.190 2.080 ;
        RECT 1.900 1.490 2.100 1.700 ;
        RECT 1.900 2.080 2.100 2.290 ;
    END
  END A2
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.810 1.700 3.190 2.080 ;
        RECT 2.900 1.490 3.100 1.700 ;
        RECT 2.900 2.080 3.100 2.290 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.310 3.380 1.690 3.760 ;
        RECT 1.400 3.170 1.600 3.380 ;
        RECT 1.400 3.760 1.600 3.970 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 4.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 4.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 4.000 2.940 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.350 1.160 3.650 1.460 ;
      RECT 0.350 4.260 2.650 4.560 ;
      RECT 0.850 1.740 1.150 2.040 ;
      RECT 1.350 1.460 1.650 3.720 ;
      RECT 1.850 1.740 2.150 2.040 ;
      RECT 2.350 0.240 2.650 0.760 ;
      RECT 2.850 1.740 3.150 2.040 ;
      RECT 3.350 5.120 3.650 5.640 ;
  END
END AOI21_X1

MACRO AOI22_X1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN AOI22_X1 0.000 0.000 ;
  SIZE 5.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.810 1.700 4.190 2.080 ;
        RECT 3.900 1.490 4.100 1.700 ;
        RECT 3.900 2.080 4.100 2.290 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.810 1.700 3.190 2.080 ;
        RECT 2.900 1.490 3.100 1.700 ;
        RECT 2.900 2.080 3.100 2.290 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.810 2.960 1.190 3.340 ;
        RECT 0.900 2.750 1.100 2.960 ;
        RECT 0.900 3.340 1.100 3.550 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.810 1.700 2.190 2.080 ;
        RECT 1.900 1.490 2.100 1.700 ;
        RECT 1.900 2.080 2.100 2.290 ;
    END
  END B2
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 1.120 0.690 1.500 ;
        RECT 0.400 0.910 0.600 1.120 ;
        RECT 0.400 1.500 0.600 1.710 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 5.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 5.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 5.000 2.940 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.350 1.160 4.650 1.460 ;
      RECT 0.350 4.260 4.650 4.560 ;
      RECT 0.850 3.000 1.150 3.300 ;
      RECT 1.350 5.120 1.650 5.640 ;
      RECT 1.850 1.740 2.150 2.040 ;
      RECT 2.350 0.240 2.650 0.760 ;
      RECT 2.850 1.740 3.150 2.040 ;
      RECT 3.350 1.460 3.650 3.720 ;
      RECT 3.850 1.740 4.150 2.040 ;
  END
END AOI22_X1

MACRO AOI211_X1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN AOI211_X1 0.000 0.000 ;
  SIZE 5.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.810 1.700 4.190 2.080 ;
        RECT 3.900 1.490 4.100 1.700 ;
        RECT 3.900 2.080 4.100 2.290 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.810 1.700 3.190 2.080 ;
        RECT 2.900 1.490 3.100 1.700 ;
        RECT 2.900 2.080 3.100 2.290 ;
    END
  END A2
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.810 1.700 2.190 2.080 ;
        RECT 1.900 1.490 2.100 1.700 ;
        RECT 1.900 2.080 2.100 2.290 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.810 1.700 1.190 2.080 ;
        RECT 0.900 1.490 1.100 1.700 ;
        RECT 0.900 2.080 1.100 2.290 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.310 3.380 3.690 3.760 ;
        RECT 3.400 3.170 3.600 3.380 ;
        RECT 3.400 3.760 3.600 3.970 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 5.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 5.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 5.000 2.940 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.350 0.460 2.650 0.760 ;
      RECT 0.350 5.120 0.650 5.640 ;
      RECT 0.850 1.740 1.150 2.040 ;
      RECT 1.350 1.160 4.650 1.460 ;
      RECT 1.850 1.740 2.150 2.040 ;
      RECT 2.350 0.240 2.650 0.460 ;
      RECT 2.350 4.260 4.650 4.560 ;
      RECT 2.850 1.740 3.150 2.040 ;
      RECT 3.350 1.460 3.650 3.720 ;
      RECT 3.850 1.740 4.150 2.040 ;
  END
END AOI211_X1

MACRO OAI21_X1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN OAI21_X1 0.000 0.000 ;
  SIZE 4.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.810 1.700 3.190 2.080 ;
        RECT 2.900 1.490 3.100 1.700 ;
        RECT 2.900 2.080 3.100 2.290 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.810 1.700 2.190 2.080 ;
        RECT 1.900 1.490 2.100 1.700 ;
        RECT 1.900 2.080 2.100 2.290 ;
    END
  END A2
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.810 1.700 1.190 2.080 ;
        RECT 0.900 1.490 1.100 1.700 ;
        RECT 0.900 2.080 1.100 2.290 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 3.380 0.690 3.760 ;
        RECT 0.400 3.170 0.600 3.380 ;
        RECT 0.400 3.760 0.600 3.970 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 4.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 4.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 4.000 2.940 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.350 0.240 0.650 0.760 ;
      RECT 0.350 3.420 3.650 3.720 ;
      RECT 0.850 1.740 1.150 2.040 ;
      RECT 1.350 0.900 2.150 1.200 ;
      RECT 1.350 5.120 1.650 5.640 ;
      RECT 1.850 1.740 2.150 2.040 ;
      RECT 2.350 1.160 2.650 3.420 ;
      RECT 2.850 1.740 3.150 2.040 ;
      RECT 3.350 0.900 3.650 1.200 ;
    LAYER Metal2 ;
      RECT 1.810 0.860 3.690 1.240 ;
  END
END OAI21_X1

MACRO OAI22_X1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN OAI22_X1 0.000 0.000 ;
  SIZE 5.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.810 2.120 1.190 2.500 ;
        RECT 0.900 1.910 1.100 2.120 ;
        RECT 0.900 2.500 1.100 2.710 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.810 2.120 2.190 2.500 ;
        RECT 1.900 1.910 2.100 2.120 ;
        RECT 1.900 2.500 2.100 2.710 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.810 1.700 4.190 2.080 ;
        RECT 3.900 1.490 4.100 1.700 ;
        RECT 3.900 2.080 4.100 2.290 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.810 2.120 3.190 2.500 ;
        RECT 2.900 1.910 3.100 2.120 ;
        RECT 2.900 2.500 3.100 2.710 ;
    END
  END B2
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 3.380 0.690 3.760 ;
        RECT 0.400 3.170 0.600 3.380 ;
        RECT 0.400 3.760 0.600 3.970 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 5.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 5.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 5.000 2.940 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.350 1.160 1.150 1.460 ;
      RECT 0.350 3.420 4.650 3.720 ;
      RECT 0.850 2.160 1.150 2.460 ;
      RECT 1.350 1.160 1.650 3.420 ;
      RECT 1.850 2.160 2.150 2.460 ;
      RECT 2.350 1.160 4.650 1.460 ;
      RECT 2.350 5.120 2.650 5.640 ;
      RECT 2.850 2.160 3.150 2.460 ;
      RECT 3.350 0.240 3.650 0.760 ;
      RECT 3.850 1.740 4.150 2.040 ;
    LAYER Metal2 ;
      RECT 0.810 1.120 2.690 1.500 ;
  END
END OAI22_X1

MACRO OAI211_X1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN OAI211_X1 0.000 0.000 ;
  SIZE 5.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.810 1.700 1.190 2.080 ;
        RECT 0.900 1.490 1.100 1.700 ;
        RECT 0.900 2.080 1.100 2.290 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.810 1.700 2.190 2.080 ;
        RECT 1.900 1.490 2.100 1.700 ;
        RECT 1.900 2.080 2.100 2.290 ;
    END
  END A2
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.810 1.700 3.190 2.080 ;
        RECT 2.900 1.490 3.100 1.700 ;
        RECT 2.900 2.080 3.100 2.290 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.810 1.700 4.190 2.080 ;
        RECT 3.900 1.490 4.100 1.700 ;
        RECT 3.900 2.080 4.100 2.290 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 3.380 0.690 3.760 ;
        RECT 0.400 3.170 0.600 3.380 ;
        RECT 0.400 3.760 0.600 3.970 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 5.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 5.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 5.000 2.940 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.350 0.900 1.150 1.200 ;
      RECT 0.350 3.420 3.650 3.720 ;
      RECT 0.850 1.740 1.150 2.040 ;
      RECT 1.350 1.160 1.650 3.420 ;
      RECT 1.850 1.740 2.150 2.040 ;
      RECT 2.350 0.900 2.650 1.200 ;
      RECT 2.350 5.120 4.650 5.420 ;
      RECT 2.350 5.420 2.650 5.640 ;
      RECT 2.850 1.740 3.150 2.040 ;
      RECT 3.850 1.740 4.150 2.040 ;
      RECT 4.350 0.240 4.650 0.760 ;
    LAYER Metal2 ;
      RECT 0.810 0.860 2.690 1.240 ;
  END
END OAI211_X1

MACRO INV_X1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN INV_X1 0.000 0.000 ;
  SIZE 2.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.810 2.960 1.190 3.340 ;
        RECT 0.900 2.750 1.100 2.960 ;
        RECT 0.900 3.340 1.100 3.550 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.310 1.120 1.690 1.500 ;
        RECT 1.400 0.910 1.600 1.120 ;
        RECT 1.400 1.500 1.600 1.710 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 2.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 2.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 2.000 2.940 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.350 0.240 0.650 0.760 ;
      RECT 0.350 5.120 0.650 5.640 ;
      RECT 0.850 3.000 1.150 3.300 ;
      RECT 1.350 1.160 1.650 3.720 ;
  END
END INV_X1

MACRO BUF_X1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN BUF_X1 0.000 0.000 ;
  SIZE 3.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.810 1.700 1.190 2.080 ;
        RECT 0.900 1.490 1.100 1.700 ;
        RECT 0.900 2.080 1.100 2.290 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.310 1.120 2.690 1.500 ;
        RECT 2.400 0.910 2.600 1.120 ;
        RECT 2.400 1.500 2.600 1.710 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 3.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 3.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 3.000 2.940 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.350 1.160 0.650 3.000 ;
      RECT 0.350 3.000 2.150 3.300 ;
      RECT 0.350 3.300 0.650 3.720 ;
      RECT 0.850 1.740 1.150 2.040 ;
      RECT 1.350 0.240 1.650 0.760 ;
      RECT 1.350 5.120 1.650 5.640 ;
      RECT 1.850 1.740 2.150 3.000 ;
      RECT 2.350 1.160 2.650 3.720 ;
  END
END BUF_X1

MACRO INV_X2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN INV_X2 0.000 0.000 ;
  SIZE 3.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.810 1.700 1.190 2.080 ;
        RECT 0.900 1.490 1.100 1.700 ;
        RECT 0.900 2.080 1.100 2.290 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 3.380 0.690 3.760 ;
        RECT 0.400 3.170 0.600 3.380 ;
        RECT 0.400 3.760 0.600 3.970 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 3.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 3.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 3.000 2.940 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.350 1.160 2.650 1.460 ;
      RECT 0.350 1.460 0.650 3.420 ;
      RECT 0.350 3.420 2.650 3.720 ;
      RECT 0.850 1.740 2.150 2.040 ;
      RECT 1.350 0.240 1.650 0.760 ;
      RECT 1.350 5.120 1.650 5.640 ;
  END
END INV_X2

MACRO BUF_X2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN BUF_X2 0.000 0.000 ;
  SIZE 4.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.810 1.700 1.190 2.080 ;
        RECT 0.900 1.490 1.100 1.700 ;
        RECT 0.900 2.080 1.100 2.290 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.310 1.120 2.690 4.180 ;
        RECT 2.400 0.910 2.600 1.120 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 4.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 4.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 4.000 2.940 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.350 1.160 0.650 3.000 ;
      RECT 0.350 3.000 3.150 3.300 ;
      RECT 0.350 3.300 0.650 3.720 ;
      RECT 0.850 1.740 1.150 2.040 ;
      RECT 1.350 0.240 1.650 0.460 ;
      RECT 1.350 0.460 3.650 0.760 ;
      RECT 1.350 5.120 3.650 5.420 ;
      RECT 1.350 5.420 1.650 5.640 ;
      RECT 1.850 1.740 3.150 2.040 ;
      RECT 1.850 2.040 2.150 3.000 ;
      RECT 2.350 1.160 2.650 1.460 ;
      RECT 2.350 3.840 2.650 4.140 ;
  END
END BUF_X2

MACRO INV_X4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN INV_X4 0.000 0.000 ;
  SIZE 5.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.810 1.700 1.190 2.080 ;
        RECT 0.900 1.490 1.100 1.700 ;
        RECT 0.900 2.080 1.100 2.290 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 3.380 0.690 3.760 ;
        RECT 0.400 3.170 0.600 3.380 ;
        RECT 0.400 3.760 0.600 3.970 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 5.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 5.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 5.000 2.940 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.350 1.160 4.650 1.460 ;
      RECT 0.350 1.460 0.650 3.420 ;
      RECT 0.350 3.420 4.650 3.720 ;
      RECT 0.850 1.740 4.150 2.040 ;
      RECT 1.350 0.460 3.650 0.760 ;
      RECT 1.350 5.120 3.650 5.420 ;
      RECT 3.350 0.240 3.650 0.460 ;
      RECT 3.350 5.420 3.650 5.640 ;
  END
END INV_X4

MACRO BUF_X4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN BUF_X4 0.000 0.000 ;
  SIZE 7.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.810 1.700 1.190 2.080 ;
        RECT 0.900 1.490 1.100 1.700 ;
        RECT 0.900 2.080 1.100 2.290 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.310 1.120 5.690 3.760 ;
        RECT 5.400 0.910 5.600 1.120 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 7.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 7.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 7.000 2.940 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.350 0.460 6.650 0.760 ;
      RECT 0.350 1.160 1.650 1.460 ;
      RECT 0.350 1.460 0.650 3.420 ;
      RECT 0.350 3.420 3.150 3.720 ;
      RECT 0.350 5.120 6.650 5.420 ;
      RECT 0.350 5.420 0.650 5.640 ;
      RECT 0.850 1.740 2.150 2.040 ;
      RECT 2.350 0.240 2.650 0.460 ;
      RECT 2.850 1.740 6.150 2.040 ;
      RECT 2.850 2.040 3.150 3.420 ;
      RECT 3.350 1.160 5.650 1.460 ;
      RECT 3.350 3.420 5.650 3.720 ;
      RECT 5.850 2.040 6.150 3.300 ;
  END
END BUF_X4

MACRO TIEHI
  CLASS CORE TIEHIGH ;
  ORIGIN 0.000 0.000 ;
  FOREIGN TIEHI 0.000 0.000 ;
  SIZE 2.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 3.380 0.690 3.760 ;
        RECT 0.400 3.170 0.600 3.380 ;
        RECT 0.400 3.760 0.600 3.970 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 2.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 2.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 2.000 2.940 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.350 0.240 0.650 0.760 ;
      RECT 0.350 3.420 0.650 3.720 ;
      RECT 0.850 1.740 1.650 2.040 ;
      RECT 0.850 2.040 1.150 3.300 ;
      RECT 1.350 1.160 1.650 1.740 ;
      RECT 1.350 5.120 1.650 5.640 ;
  END
END TIEHI

MACRO TIELO
  CLASS CORE TIELOW ;
  ORIGIN 0.000 0.000 ;
  FOREIGN TIELO 0.000 0.000 ;
  SIZE 2.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 0.860 0.690 1.240 ;
        RECT 0.400 0.650 0.600 0.860 ;
        RECT 0.400 1.240 0.600 1.450 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 2.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 2.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 2.000 2.940 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.350 0.900 0.650 1.200 ;
      RECT 0.350 5.120 0.650 5.640 ;
      RECT 0.850 1.740 1.150 3.000 ;
      RECT 0.850 3.000 1.650 3.300 ;
      RECT 1.350 0.240 1.650 0.760 ;
      RECT 1.350 3.300 1.650 3.720 ;
  END
END TIELO

MACRO TAP
  CLASS CORE WELLTAP ;
  ORIGIN 0.000 0.000 ;
  FOREIGN TAP 0.000 0.000 ;
  SIZE 2.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 2.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 2.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 2.000 2.940 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.600 0.240 1.400 1.150 ;
      RECT 0.600 4.600 1.400 5.640 ;
  END
END TAP

MACRO FILL1
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN FILL1 0.000 0.000 ;
  SIZE 0.500 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 0.500 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 0.500 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 0.500 2.940 ;
    END
  END VDD
END FILL1

MACRO FILL2
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN FILL2 0.000 0.000 ;
  SIZE 1.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 1.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 1.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 1.000 2.940 ;
    END
  END VDD
END FILL2

MACRO FILL4
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN FILL4 0.000 0.000 ;
  SIZE 2.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 2.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 2.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 2.000 2.940 ;
    END
  END VDD
END FILL4

MACRO FILL8
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN FILL8 0.000 0.000 ;
  SIZE 4.000 BY 5.880 ;
  SYMMETRY X Y ;
  SITE odslice_hvSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 4.000 0.240 ;
    END
  END VSS
  PIN VDDIO
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.640 4.000 6.120 ;
    END
  END VDDIO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.520 4.000 2.940 ;
    END
  END VDD
END FILL8

END LIBRARY
