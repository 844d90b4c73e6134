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
        RECT 0.900 1.910 1.100 2.710 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.900 1.490 2.100 2.290 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.400 1.490 0.600 2.290 ;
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
      RECT 0.350 0.490 0.650 1.810 ;
      RECT 0.350 1.810 1.650 1.970 ;
      RECT 0.350 1.970 0.650 1.995 ;
      RECT 0.350 3.440 0.650 5.640 ;
      RECT 0.850 2.160 1.150 2.460 ;
      RECT 1.350 1.785 1.650 1.810 ;
      RECT 1.350 1.970 1.650 5.400 ;
      RECT 1.850 1.740 2.150 2.040 ;
      RECT 2.350 0.240 2.650 1.430 ;
      RECT 2.350 3.440 2.650 5.640 ;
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
        RECT 0.900 1.490 1.100 2.290 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.900 2.330 2.100 3.130 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.400 1.910 0.600 2.710 ;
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
      RECT 0.350 0.490 0.650 2.230 ;
      RECT 0.350 2.230 4.650 2.390 ;
      RECT 0.350 2.390 0.650 2.415 ;
      RECT 0.350 3.440 0.650 5.640 ;
      RECT 0.850 1.740 1.150 1.810 ;
      RECT 0.850 1.810 4.150 1.970 ;
      RECT 0.850 1.970 1.150 2.040 ;
      RECT 1.350 2.205 1.650 2.230 ;
      RECT 1.350 2.390 1.650 5.400 ;
      RECT 1.850 2.580 2.150 2.880 ;
      RECT 2.350 0.240 2.650 1.430 ;
      RECT 2.350 3.440 2.650 5.640 ;
      RECT 3.350 2.205 3.650 2.230 ;
      RECT 3.350 2.390 3.650 5.400 ;
      RECT 3.850 1.740 4.150 1.810 ;
      RECT 3.850 1.970 4.150 2.040 ;
      RECT 4.350 0.490 4.650 2.230 ;
      RECT 4.350 2.390 4.650 2.415 ;
      RECT 4.350 3.440 4.650 5.640 ;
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
        RECT 0.900 1.910 1.100 2.710 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.900 1.910 2.100 2.710 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.900 1.910 3.100 2.710 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.400 1.490 0.600 2.290 ;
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
      RECT 0.350 0.490 0.650 1.810 ;
      RECT 0.350 1.810 3.650 1.970 ;
      RECT 0.350 1.970 0.650 1.995 ;
      RECT 0.350 3.440 0.650 5.640 ;
      RECT 0.850 2.160 1.150 2.460 ;
      RECT 1.350 1.785 1.650 1.810 ;
      RECT 1.350 1.970 1.650 5.400 ;
      RECT 1.850 2.160 2.150 2.460 ;
      RECT 2.350 3.440 2.650 5.640 ;
      RECT 2.850 2.160 3.150 2.460 ;
      RECT 3.350 0.240 3.650 1.430 ;
      RECT 3.350 1.785 3.650 1.810 ;
      RECT 3.350 1.970 3.650 5.400 ;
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
        RECT 0.900 1.490 1.100 2.290 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.900 1.910 2.100 2.710 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.900 2.750 3.100 3.550 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.400 2.330 0.600 3.130 ;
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
      RECT 0.350 0.490 0.650 2.650 ;
      RECT 0.350 2.650 6.650 2.810 ;
      RECT 0.350 2.810 0.650 2.835 ;
      RECT 0.350 3.440 0.650 5.640 ;
      RECT 0.850 1.740 1.150 1.810 ;
      RECT 0.850 1.810 6.150 1.970 ;
      RECT 0.850 1.970 1.150 2.040 ;
      RECT 1.350 2.625 1.650 2.650 ;
      RECT 1.350 2.810 1.650 5.400 ;
      RECT 1.850 2.160 2.150 2.230 ;
      RECT 1.850 2.230 5.150 2.390 ;
      RECT 1.850 2.390 2.150 2.460 ;
      RECT 2.350 3.440 2.650 5.640 ;
      RECT 2.850 3.000 3.150 3.300 ;
      RECT 3.350 0.240 3.650 1.430 ;
      RECT 3.350 2.625 3.650 2.650 ;
      RECT 3.350 2.810 3.650 5.400 ;
      RECT 4.350 3.440 4.650 5.640 ;
      RECT 4.850 2.160 5.150 2.230 ;
      RECT 4.850 2.390 5.150 2.460 ;
      RECT 5.350 2.625 5.650 2.650 ;
      RECT 5.350 2.810 5.650 5.400 ;
      RECT 5.850 1.740 6.150 1.810 ;
      RECT 5.850 1.970 6.150 2.040 ;
      RECT 6.350 0.490 6.650 2.650 ;
      RECT 6.350 2.810 6.650 2.835 ;
      RECT 6.350 3.440 6.650 5.640 ;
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
        RECT 0.900 1.910 1.100 2.710 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.900 1.910 2.100 2.710 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.900 1.910 3.100 2.710 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.900 1.490 4.100 2.290 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.400 1.490 0.600 2.290 ;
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
      RECT 0.350 0.490 0.650 1.810 ;
      RECT 0.350 1.810 3.650 1.970 ;
      RECT 0.350 1.970 0.650 1.995 ;
      RECT 0.350 3.440 0.650 5.640 ;
      RECT 0.850 2.160 1.150 2.460 ;
      RECT 1.350 1.785 1.650 1.810 ;
      RECT 1.350 1.970 1.650 5.400 ;
      RECT 1.850 2.160 2.150 2.460 ;
      RECT 2.350 3.440 2.650 5.640 ;
      RECT 2.850 2.160 3.150 2.460 ;
      RECT 3.350 1.785 3.650 1.810 ;
      RECT 3.350 1.970 3.650 5.400 ;
      RECT 3.850 1.740 4.150 2.040 ;
      RECT 4.350 0.240 4.650 1.430 ;
      RECT 4.350 3.440 4.650 5.640 ;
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
        RECT 1.900 2.750 2.100 3.550 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.900 2.330 1.100 3.130 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.900 2.330 5.100 3.130 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.900 2.750 6.100 3.550 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.400 1.745 1.600 3.690 ;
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
      RECT 0.350 0.490 0.650 2.230 ;
      RECT 0.350 2.230 8.650 2.390 ;
      RECT 0.350 2.390 0.650 2.415 ;
      RECT 0.350 3.440 0.650 5.640 ;
      RECT 0.850 2.580 1.150 2.650 ;
      RECT 0.850 2.650 4.150 2.810 ;
      RECT 0.850 2.810 1.150 2.880 ;
      RECT 1.350 1.740 1.650 1.810 ;
      RECT 1.350 1.810 7.650 1.970 ;
      RECT 1.350 1.970 1.650 2.040 ;
      RECT 1.350 3.440 1.650 5.400 ;
      RECT 1.850 3.000 2.150 3.300 ;
      RECT 2.350 0.490 2.650 1.810 ;
      RECT 2.350 1.970 2.650 1.995 ;
      RECT 2.350 3.440 2.650 5.640 ;
      RECT 3.350 1.740 3.650 1.810 ;
      RECT 3.350 1.970 3.650 2.040 ;
      RECT 3.350 3.440 3.650 5.400 ;
      RECT 3.850 2.580 4.150 2.650 ;
      RECT 3.850 2.810 4.150 2.880 ;
      RECT 4.350 3.440 4.650 5.640 ;
      RECT 4.850 2.580 5.150 2.650 ;
      RECT 4.850 2.650 8.150 2.810 ;
      RECT 4.850 2.810 5.150 2.880 ;
      RECT 5.350 1.740 5.650 1.810 ;
      RECT 5.350 1.970 5.650 2.040 ;
      RECT 5.350 3.440 5.650 5.400 ;
      RECT 5.850 3.000 6.150 3.300 ;
      RECT 6.350 0.240 6.650 1.430 ;
      RECT 6.350 3.440 6.650 5.640 ;
      RECT 7.350 1.740 7.650 1.810 ;
      RECT 7.350 1.970 7.650 2.040 ;
      RECT 7.350 3.440 7.650 5.400 ;
      RECT 7.850 2.580 8.150 2.650 ;
      RECT 7.850 2.810 8.150 2.880 ;
      RECT 8.350 0.490 8.650 2.230 ;
      RECT 8.350 2.390 8.650 2.415 ;
      RECT 8.350 3.440 8.650 5.640 ;
    LAYER Metal2 ;
      RECT 3.400 1.745 3.600 3.690 ;
      RECT 5.400 1.745 5.600 3.690 ;
      RECT 7.400 1.745 7.600 3.690 ;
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
        RECT 0.900 1.910 1.100 2.710 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.900 1.490 2.100 2.290 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.400 1.490 0.600 2.290 ;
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
      RECT 0.350 0.240 0.650 1.430 ;
      RECT 0.350 1.785 0.650 1.810 ;
      RECT 0.350 1.810 1.650 1.970 ;
      RECT 0.350 1.970 0.650 5.400 ;
      RECT 0.850 2.160 1.150 2.460 ;
      RECT 1.350 0.490 1.650 1.810 ;
      RECT 1.350 1.970 1.650 1.995 ;
      RECT 1.850 1.740 2.150 2.040 ;
      RECT 2.350 0.240 2.650 1.430 ;
      RECT 2.350 3.440 2.650 5.640 ;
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
        RECT 0.900 1.910 1.100 2.710 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.900 2.330 2.100 3.130 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.400 1.490 0.600 2.290 ;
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
      RECT 0.350 0.240 0.650 1.430 ;
      RECT 0.350 1.785 0.650 1.810 ;
      RECT 0.350 1.810 4.650 1.970 ;
      RECT 0.350 1.970 0.650 5.400 ;
      RECT 0.850 2.160 1.150 2.230 ;
      RECT 0.850 2.230 4.150 2.390 ;
      RECT 0.850 2.390 1.150 2.460 ;
      RECT 1.350 0.490 1.650 1.810 ;
      RECT 1.350 1.970 1.650 1.995 ;
      RECT 1.850 2.580 2.150 2.880 ;
      RECT 2.350 0.240 2.650 1.430 ;
      RECT 2.350 3.440 2.650 5.640 ;
      RECT 3.350 0.490 3.650 1.810 ;
      RECT 3.350 1.970 3.650 1.995 ;
      RECT 3.850 2.160 4.150 2.230 ;
      RECT 3.850 2.390 4.150 2.460 ;
      RECT 4.350 0.240 4.650 1.430 ;
      RECT 4.350 1.785 4.650 1.810 ;
      RECT 4.350 1.970 4.650 5.400 ;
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
        RECT 0.900 1.910 1.100 2.710 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.900 1.910 2.100 2.710 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.900 1.910 3.100 2.710 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.400 1.490 0.600 2.290 ;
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
      RECT 0.350 0.240 0.650 1.430 ;
      RECT 0.350 1.785 0.650 1.810 ;
      RECT 0.350 1.810 3.650 1.970 ;
      RECT 0.350 1.970 0.650 5.400 ;
      RECT 0.850 2.160 1.150 2.460 ;
      RECT 1.350 0.490 1.650 1.810 ;
      RECT 1.350 1.970 1.650 1.995 ;
      RECT 1.850 2.160 2.150 2.460 ;
      RECT 2.350 0.240 2.650 1.430 ;
      RECT 2.850 2.160 3.150 2.460 ;
      RECT 3.350 0.490 3.650 1.810 ;
      RECT 3.350 1.970 3.650 1.995 ;
      RECT 3.350 3.440 3.650 5.640 ;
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
        RECT 0.900 1.910 1.100 2.710 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.900 2.330 2.100 3.130 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.900 2.750 3.100 3.550 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.400 1.490 0.600 2.290 ;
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
      RECT 0.350 0.240 0.650 1.430 ;
      RECT 0.350 1.785 0.650 1.810 ;
      RECT 0.350 1.810 6.650 1.970 ;
      RECT 0.350 1.970 0.650 5.400 ;
      RECT 0.850 2.160 1.150 2.230 ;
      RECT 0.850 2.230 6.150 2.390 ;
      RECT 0.850 2.390 1.150 2.460 ;
      RECT 1.350 0.490 1.650 1.810 ;
      RECT 1.350 1.970 1.650 1.995 ;
      RECT 1.850 2.580 2.150 2.650 ;
      RECT 1.850 2.650 5.150 2.810 ;
      RECT 1.850 2.810 2.150 2.880 ;
      RECT 2.350 0.240 2.650 1.430 ;
      RECT 2.850 3.000 3.150 3.300 ;
      RECT 3.350 0.490 3.650 1.810 ;
      RECT 3.350 1.970 3.650 1.995 ;
      RECT 3.350 3.440 3.650 5.640 ;
      RECT 4.350 0.240 4.650 1.430 ;
      RECT 4.850 2.580 5.150 2.650 ;
      RECT 4.850 2.810 5.150 2.880 ;
      RECT 5.350 0.490 5.650 1.810 ;
      RECT 5.350 1.970 5.650 1.995 ;
      RECT 5.850 2.160 6.150 2.230 ;
      RECT 5.850 2.390 6.150 2.460 ;
      RECT 6.350 0.240 6.650 1.430 ;
      RECT 6.350 1.785 6.650 1.810 ;
      RECT 6.350 1.970 6.650 5.400 ;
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
        RECT 0.900 1.910 1.100 2.710 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.900 1.910 2.100 2.710 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.900 1.910 3.100 2.710 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.900 1.490 4.100 2.290 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.400 1.490 0.600 2.290 ;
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
      RECT 0.350 0.240 0.650 1.430 ;
      RECT 0.350 1.785 0.650 1.810 ;
      RECT 0.350 1.810 3.650 1.970 ;
      RECT 0.350 1.970 0.650 5.400 ;
      RECT 0.850 2.160 1.150 2.460 ;
      RECT 1.350 0.490 1.650 1.810 ;
      RECT 1.350 1.970 1.650 1.995 ;
      RECT 1.850 2.160 2.150 2.460 ;
      RECT 2.350 0.240 2.650 1.430 ;
      RECT 2.850 2.160 3.150 2.460 ;
      RECT 3.350 0.490 3.650 1.810 ;
      RECT 3.350 1.970 3.650 1.995 ;
      RECT 3.850 1.740 4.150 2.040 ;
      RECT 4.350 0.240 4.650 1.430 ;
      RECT 4.350 3.440 4.650 5.640 ;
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
        RECT 1.900 2.750 2.100 3.550 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.900 2.330 1.100 3.130 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.900 2.330 5.100 3.130 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.900 2.750 6.100 3.550 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.400 1.745 2.600 3.690 ;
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
      RECT 0.350 0.240 0.650 1.430 ;
      RECT 0.350 2.205 0.650 2.230 ;
      RECT 0.350 2.230 8.650 2.390 ;
      RECT 0.350 2.390 0.650 5.400 ;
      RECT 0.850 2.580 1.150 2.650 ;
      RECT 0.850 2.650 4.150 2.810 ;
      RECT 0.850 2.810 1.150 2.880 ;
      RECT 1.350 0.490 1.650 1.810 ;
      RECT 1.350 1.810 7.650 1.970 ;
      RECT 1.350 1.970 1.650 1.995 ;
      RECT 1.850 3.000 2.150 3.300 ;
      RECT 2.350 0.240 2.650 1.430 ;
      RECT 2.350 1.740 2.650 1.810 ;
      RECT 2.350 1.970 2.650 2.040 ;
      RECT 2.350 3.440 2.650 5.400 ;
      RECT 3.350 0.490 3.650 1.810 ;
      RECT 3.350 1.970 3.650 1.995 ;
      RECT 3.850 2.580 4.150 2.650 ;
      RECT 3.850 2.810 4.150 2.880 ;
      RECT 4.350 0.240 4.650 1.430 ;
      RECT 4.850 2.580 5.150 2.650 ;
      RECT 4.850 2.650 8.150 2.810 ;
      RECT 4.850 2.810 5.150 2.880 ;
      RECT 5.350 0.490 5.650 1.810 ;
      RECT 5.350 1.970 5.650 1.995 ;
      RECT 5.850 3.000 6.150 3.300 ;
      RECT 6.350 0.240 6.650 1.430 ;
      RECT 6.350 3.440 6.650 5.640 ;
      RECT 7.350 0.490 7.650 1.810 ;
      RECT 7.350 1.970 7.650 1.995 ;
      RECT 7.850 2.580 8.150 2.650 ;
      RECT 7.850 2.810 8.150 2.880 ;
      RECT 8.350 0.240 8.650 1.430 ;
      RECT 8.350 2.205 8.650 2.230 ;
      RECT 8.350 2.390 8.650 5.400 ;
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
        RECT 0.900 1.910 1.100 2.710 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.900 1.910 2.100 2.710 ;
    END
  END A2
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.900 1.910 3.100 2.710 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.400 1.490 0.600 2.290 ;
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
      RECT 0.350 0.490 0.650 1.810 ;
      RECT 0.350 1.810 3.650 1.970 ;
      RECT 0.350 1.970 0.650 1.995 ;
      RECT 0.350 3.440 0.650 5.400 ;
      RECT 0.850 2.160 1.150 2.460 ;
      RECT 1.350 1.785 1.650 1.810 ;
      RECT 1.350 1.970 1.650 5.400 ;
      RECT 1.850 2.160 2.150 2.460 ;
      RECT 2.350 0.240 2.650 1.430 ;
      RECT 2.350 3.440 2.650 5.400 ;
      RECT 2.850 2.160 3.150 2.460 ;
      RECT 3.350 0.490 3.650 1.810 ;
      RECT 3.350 1.970 3.650 1.995 ;
      RECT 3.350 3.440 3.650 5.640 ;
    LAYER Metal2 ;
      RECT 0.355 3.900 2.645 4.100 ;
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
        RECT 0.900 1.910 1.100 2.710 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.900 1.910 2.100 2.710 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.900 1.910 4.100 2.710 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.900 1.910 3.100 2.710 ;
    END
  END B2
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.400 1.490 0.600 2.290 ;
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
      RECT 0.350 0.490 0.650 1.810 ;
      RECT 0.350 1.810 4.650 1.970 ;
      RECT 0.350 1.970 0.650 1.995 ;
      RECT 0.350 3.440 0.650 5.400 ;
      RECT 0.850 2.160 1.150 2.460 ;
      RECT 1.350 1.785 1.650 1.810 ;
      RECT 1.350 1.970 1.650 5.400 ;
      RECT 1.850 2.160 2.150 2.460 ;
      RECT 2.350 0.240 2.650 1.430 ;
      RECT 2.350 3.440 2.650 5.400 ;
      RECT 2.850 2.160 3.150 2.460 ;
      RECT 3.350 3.440 3.650 5.640 ;
      RECT 3.850 2.160 4.150 2.460 ;
      RECT 4.350 0.490 4.650 1.810 ;
      RECT 4.350 1.970 4.650 1.995 ;
      RECT 4.350 3.440 4.650 5.400 ;
    LAYER Metal2 ;
      RECT 0.355 3.900 4.645 4.100 ;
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
        RECT 0.900 1.910 1.100 2.710 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.900 1.910 2.100 2.710 ;
    END
  END A2
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.900 1.910 3.100 2.710 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.900 1.490 4.100 2.290 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.400 1.490 0.600 2.290 ;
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
      RECT 0.350 0.490 0.650 1.810 ;
      RECT 0.350 1.810 3.650 1.970 ;
      RECT 0.350 1.970 0.650 1.995 ;
      RECT 0.350 3.440 0.650 5.400 ;
      RECT 0.850 2.160 1.150 2.460 ;
      RECT 1.350 1.785 1.650 1.810 ;
      RECT 1.350 1.970 1.650 5.400 ;
      RECT 1.850 2.160 2.150 2.460 ;
      RECT 2.350 0.240 2.650 1.430 ;
      RECT 2.350 3.440 2.650 5.400 ;
      RECT 2.850 2.160 3.150 2.460 ;
      RECT 3.350 0.490 3.650 1.810 ;
      RECT 3.350 1.970 3.650 1.995 ;
      RECT 3.850 1.740 4.150 2.040 ;
      RECT 4.350 0.240 4.650 1.430 ;
      RECT 4.350 3.440 4.650 5.640 ;
    LAYER Metal2 ;
      RECT 0.355 3.900 2.645 4.100 ;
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
        RECT 0.900 1.910 1.100 2.710 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.900 1.910 2.100 2.710 ;
    END
  END A2
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.900 1.910 3.100 2.710 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.400 1.490 0.600 2.290 ;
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
      RECT 0.350 0.490 0.650 1.430 ;
      RECT 0.350 1.785 0.650 1.810 ;
      RECT 0.350 1.810 3.650 1.970 ;
      RECT 0.350 1.970 0.650 5.400 ;
      RECT 0.850 2.160 1.150 2.460 ;
      RECT 1.350 0.490 1.650 1.810 ;
      RECT 1.350 1.970 1.650 1.995 ;
      RECT 1.850 2.160 2.150 2.460 ;
      RECT 2.350 0.490 2.650 1.430 ;
      RECT 2.350 3.440 2.650 5.640 ;
      RECT 2.850 2.160 3.150 2.460 ;
      RECT 3.350 0.240 3.650 1.430 ;
      RECT 3.350 1.785 3.650 1.810 ;
      RECT 3.350 1.970 3.650 5.400 ;
    LAYER Metal2 ;
      RECT 0.355 0.860 2.645 1.060 ;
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
        RECT 0.900 1.910 1.100 2.710 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.900 1.910 2.100 2.710 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.900 1.910 4.100 2.710 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.900 1.910 3.100 2.710 ;
    END
  END B2
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.400 1.490 0.600 2.290 ;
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
      RECT 0.350 0.490 0.650 1.430 ;
      RECT 0.350 1.785 0.650 1.810 ;
      RECT 0.350 1.810 4.650 1.970 ;
      RECT 0.350 1.970 0.650 5.400 ;
      RECT 0.850 2.160 1.150 2.460 ;
      RECT 1.350 0.490 1.650 1.810 ;
      RECT 1.350 1.970 1.650 1.995 ;
      RECT 1.850 2.160 2.150 2.460 ;
      RECT 2.350 0.490 2.650 1.430 ;
      RECT 2.350 3.440 2.650 5.640 ;
      RECT 2.850 2.160 3.150 2.460 ;
      RECT 3.350 0.240 3.650 1.430 ;
      RECT 3.850 2.160 4.150 2.460 ;
      RECT 4.350 0.490 4.650 1.430 ;
      RECT 4.350 1.785 4.650 1.810 ;
      RECT 4.350 1.970 4.650 5.400 ;
    LAYER Metal2 ;
      RECT 0.355 0.860 4.645 1.060 ;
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
        RECT 0.900 1.910 1.100 2.710 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.900 1.910 2.100 2.710 ;
    END
  END A2
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.900 1.910 3.100 2.710 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.900 1.490 4.100 2.290 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.400 1.490 0.600 2.290 ;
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
      RECT 0.350 0.490 0.650 1.430 ;
      RECT 0.350 1.785 0.650 1.810 ;
      RECT 0.350 1.810 3.650 1.970 ;
      RECT 0.350 1.970 0.650 5.400 ;
      RECT 0.850 2.160 1.150 2.460 ;
      RECT 1.350 0.490 1.650 1.810 ;
      RECT 1.350 1.970 1.650 1.995 ;
      RECT 1.850 2.160 2.150 2.460 ;
      RECT 2.350 0.490 2.650 1.430 ;
      RECT 2.350 3.440 2.650 5.640 ;
      RECT 2.850 2.160 3.150 2.460 ;
      RECT 3.350 1.785 3.650 1.810 ;
      RECT 3.350 1.970 3.650 5.400 ;
      RECT 3.850 1.740 4.150 2.040 ;
      RECT 4.350 0.240 4.650 1.430 ;
      RECT 4.350 3.440 4.650 5.640 ;
    LAYER Metal2 ;
      RECT 0.355 0.860 2.645 1.060 ;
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
        RECT 0.900 1.490 1.100 2.290 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.400 1.490 1.600 2.290 ;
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
      RECT 0.350 0.240 0.650 1.430 ;
      RECT 0.350 3.440 0.650 5.640 ;
      RECT 0.850 1.740 1.150 2.040 ;
      RECT 1.350 0.490 1.650 5.400 ;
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
        RECT 0.900 1.910 1.100 2.710 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.400 1.490 2.600 2.290 ;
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
      RECT 0.350 0.490 0.650 1.810 ;
      RECT 0.350 1.810 2.150 1.970 ;
      RECT 0.350 1.970 0.650 5.400 ;
      RECT 0.850 2.160 1.150 2.460 ;
      RECT 1.350 0.240 1.650 1.430 ;
      RECT 1.350 3.440 1.650 5.640 ;
      RECT 1.850 1.740 2.150 1.810 ;
      RECT 1.850 1.970 2.150 2.040 ;
      RECT 2.350 0.490 2.650 5.400 ;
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
        RECT 0.900 1.490 1.100 2.290 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.400 1.490 1.600 2.290 ;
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
      RECT 0.350 0.240 0.650 1.430 ;
      RECT 0.350 3.440 0.650 5.640 ;
      RECT 0.850 1.740 1.150 2.040 ;
      RECT 1.350 0.490 1.650 5.400 ;
      RECT 2.350 0.240 2.650 1.430 ;
      RECT 2.350 3.440 2.650 5.640 ;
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
        RECT 0.900 1.910 1.100 2.710 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.400 1.490 2.600 2.290 ;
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
      RECT 0.350 0.490 0.650 1.810 ;
      RECT 0.350 1.810 2.150 1.970 ;
      RECT 0.350 1.970 0.650 5.400 ;
      RECT 0.850 2.160 1.150 2.460 ;
      RECT 1.350 0.240 1.650 1.430 ;
      RECT 1.350 3.440 1.650 5.640 ;
      RECT 1.850 1.740 2.150 1.810 ;
      RECT 1.850 1.970 2.150 2.040 ;
      RECT 2.350 0.490 2.650 5.400 ;
      RECT 3.350 0.240 3.650 1.430 ;
      RECT 3.350 3.440 3.650 5.640 ;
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
        RECT 0.900 1.490 1.100 2.290 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.400 1.490 1.600 2.290 ;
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
      RECT 0.350 0.240 0.650 1.430 ;
      RECT 0.350 3.440 0.650 5.640 ;
      RECT 0.850 1.740 1.150 2.040 ;
      RECT 1.350 0.490 1.650 1.810 ;
      RECT 1.350 1.810 3.650 1.970 ;
      RECT 1.350 1.970 1.650 5.400 ;
      RECT 2.350 0.240 2.650 1.430 ;
      RECT 2.350 3.440 2.650 5.640 ;
      RECT 3.350 0.490 3.650 1.810 ;
      RECT 3.350 1.970 3.650 5.400 ;
      RECT 4.350 0.240 4.650 1.430 ;
      RECT 4.350 3.440 4.650 5.640 ;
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
        RECT 0.900 1.490 1.100 2.290 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.400 1.490 3.600 2.290 ;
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
      RECT 0.350 0.240 0.650 1.430 ;
      RECT 0.350 3.440 0.650 5.640 ;
      RECT 0.850 1.740 1.150 2.040 ;
      RECT 1.350 0.490 1.650 1.810 ;
      RECT 1.350 1.810 3.150 1.970 ;
      RECT 1.350 1.970 1.650 5.400 ;
      RECT 2.350 0.240 2.650 1.430 ;
      RECT 2.350 3.440 2.650 5.640 ;
      RECT 2.850 1.740 3.150 1.810 ;
      RECT 2.850 1.970 3.150 2.040 ;
      RECT 3.350 0.490 3.650 1.810 ;
      RECT 3.350 1.810 5.650 1.970 ;
      RECT 3.350 1.970 3.650 5.400 ;
      RECT 4.350 0.240 4.650 1.430 ;
      RECT 4.350 3.440 4.650 5.640 ;
      RECT 5.350 0.490 5.650 1.810 ;
      RECT 5.350 1.970 5.650 5.400 ;
      RECT 6.350 0.240 6.650 1.430 ;
      RECT 6.350 3.440 6.650 5.640 ;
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
        RECT 0.400 1.490 0.600 2.290 ;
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
      RECT 0.350 0.240 0.650 1.430 ;
      RECT 0.350 1.785 0.650 5.400 ;
      RECT 0.850 1.740 1.150 1.810 ;
      RECT 0.850 1.810 1.650 1.970 ;
      RECT 0.850 1.970 1.150 2.040 ;
      RECT 1.350 0.490 1.650 1.810 ;
      RECT 1.350 1.970 1.650 1.995 ;
      RECT 1.350 3.440 1.650 5.640 ;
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
        RECT 1.400 1.490 1.600 2.290 ;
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
      RECT 0.350 0.240 0.650 1.430 ;
      RECT 0.350 1.785 0.650 1.810 ;
      RECT 0.350 1.810 1.150 1.970 ;
      RECT 0.350 1.970 0.650 5.400 ;
      RECT 0.850 1.740 1.150 1.810 ;
      RECT 0.850 1.970 1.150 2.040 ;
      RECT 1.350 0.490 1.650 1.995 ;
      RECT 1.350 3.440 1.650 5.640 ;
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
