VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# racmp: written by racmp.lef from the cells' GDS (pins are the drawn li1 pin shapes)
MACRO racmp__inv_1
  CLASS CORE ;
  FOREIGN racmp__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.255 0.775 2.465 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.945 0.255 1.115 2.465 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 1.570 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.000 2.635 1.380 2.805 ;
        RECT 0.265 -0.085 0.435 0.755 ;
        RECT 0.265 1.635 0.435 2.805 ;
  END
END racmp__inv_1

MACRO racmp__buf_1
  CLASS CORE ;
  FOREIGN racmp__buf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.725 0.255 0.895 2.465 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.745 0.255 1.915 2.465 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.490 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 0.000 2.635 2.300 2.805 ;
        RECT 0.385 0.320 0.555 2.455 ;
        RECT 1.065 -0.085 1.235 0.665 ;
        RECT 1.065 1.785 1.235 2.805 ;
        RECT 1.405 0.985 1.575 1.345 ;
      LAYER met1 ;
        RECT 0.325 1.120 0.615 1.350 ;
        RECT 0.325 1.120 1.635 1.350 ;
        RECT 1.345 1.120 1.635 1.350 ;
  END
END racmp__buf_1

MACRO racmp__tiehi_1
  CLASS CORE TIEHIGH ;
  FOREIGN racmp__tiehi_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.745 0.255 1.915 2.465 ;
      LAYER met1 ;
        RECT 0.665 1.490 1.975 1.720 ;
        RECT 1.685 1.490 1.975 1.720 ;
    END
  END HI
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.490 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 0.000 2.635 2.300 2.805 ;
        RECT 0.385 -0.085 0.555 0.665 ;
        RECT 0.725 0.255 0.895 2.465 ;
        RECT 1.065 0.320 1.235 0.685 ;
        RECT 1.065 0.515 1.575 0.685 ;
        RECT 1.065 1.785 1.235 2.805 ;
        RECT 1.405 0.515 1.575 1.345 ;
      LAYER met1 ;
        RECT 0.665 1.490 0.955 1.720 ;
  END
END racmp__tiehi_1

MACRO racmp__tielo_1
  CLASS CORE TIELOW ;
  FOREIGN racmp__tielo_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.255 1.235 1.615 ;
        RECT 1.065 0.515 1.575 0.685 ;
        RECT 1.405 0.255 1.575 2.465 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.490 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 0.000 2.635 2.300 2.805 ;
        RECT 0.385 -0.085 0.555 0.665 ;
        RECT 0.725 0.985 0.895 1.690 ;
        RECT 1.065 1.785 1.235 2.805 ;
        RECT 1.745 1.520 1.915 2.455 ;
      LAYER met1 ;
        RECT 0.665 1.490 0.955 1.720 ;
        RECT 0.665 1.490 1.975 1.720 ;
        RECT 1.685 1.490 1.975 1.720 ;
  END
END racmp__tielo_1

MACRO racmp__inv_2
  CLASS CORE ;
  FOREIGN racmp__inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.725 0.255 0.895 2.465 ;
      LAYER met1 ;
        RECT 0.665 1.120 0.955 1.350 ;
        RECT 0.665 1.120 1.635 1.350 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.255 1.235 2.465 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.490 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 0.000 2.635 2.300 2.805 ;
        RECT 0.385 -0.085 0.555 0.755 ;
        RECT 0.385 1.635 0.555 2.805 ;
        RECT 1.405 0.255 1.575 2.465 ;
        RECT 1.745 -0.085 1.915 0.755 ;
        RECT 1.745 1.635 1.915 2.805 ;
      LAYER met1 ;
        RECT 1.345 1.120 1.635 1.350 ;
  END
END racmp__inv_2

MACRO racmp__buf_2
  CLASS CORE ;
  FOREIGN racmp__buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.615 0.255 0.785 2.465 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.635 0.255 1.805 2.465 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.950 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.760 0.085 ;
        RECT 0.000 2.635 2.760 2.805 ;
        RECT 0.275 0.410 0.445 2.305 ;
        RECT 0.955 -0.085 1.125 0.755 ;
        RECT 0.955 1.635 1.125 2.805 ;
        RECT 1.295 0.985 1.465 1.345 ;
        RECT 1.975 0.985 2.145 1.345 ;
        RECT 2.315 -0.085 2.485 0.755 ;
        RECT 2.315 1.635 2.485 2.805 ;
      LAYER met1 ;
        RECT 0.215 1.120 0.505 1.350 ;
        RECT 0.215 1.120 2.205 1.350 ;
        RECT 1.235 1.120 1.525 1.350 ;
        RECT 1.915 1.120 2.205 1.350 ;
  END
END racmp__buf_2

MACRO racmp__tiehi_2
  CLASS CORE TIEHIGH ;
  FOREIGN racmp__tiehi_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.635 1.325 1.805 2.465 ;
      LAYER met1 ;
        RECT 0.555 1.490 1.865 1.720 ;
        RECT 1.575 1.490 1.865 1.720 ;
    END
  END HI
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.950 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.760 0.085 ;
        RECT 0.000 2.635 2.760 2.805 ;
        RECT 0.275 -0.085 0.445 0.665 ;
        RECT 0.615 0.255 0.785 2.465 ;
        RECT 0.955 0.320 1.125 0.685 ;
        RECT 0.955 0.515 1.465 0.685 ;
        RECT 0.955 1.785 1.125 2.805 ;
        RECT 1.295 0.515 1.465 1.345 ;
        RECT 1.295 0.985 2.145 1.155 ;
        RECT 1.975 0.985 2.145 1.345 ;
        RECT 2.315 1.785 2.485 2.805 ;
      LAYER met1 ;
        RECT 0.555 1.490 0.845 1.720 ;
  END
END racmp__tiehi_2

MACRO racmp__tielo_2
  CLASS CORE TIELOW ;
  FOREIGN racmp__tielo_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.955 0.255 1.125 0.955 ;
      LAYER met1 ;
        RECT 0.895 0.750 1.185 0.980 ;
        RECT 0.895 0.750 2.205 0.980 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.950 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.760 0.085 ;
        RECT 0.000 2.635 2.760 2.805 ;
        RECT 0.275 -0.085 0.445 0.665 ;
        RECT 0.615 0.985 0.785 1.690 ;
        RECT 0.615 1.125 1.465 1.295 ;
        RECT 1.295 0.985 1.465 1.345 ;
        RECT 1.635 -0.085 1.805 0.665 ;
        RECT 1.635 1.785 1.805 2.805 ;
        RECT 1.975 0.255 2.145 2.465 ;
        RECT 2.315 1.520 2.485 2.455 ;
      LAYER met1 ;
        RECT 0.555 1.490 0.845 1.720 ;
        RECT 0.555 1.490 2.545 1.720 ;
        RECT 1.915 0.750 2.205 0.980 ;
        RECT 2.255 1.490 2.545 1.720 ;
  END
END racmp__tielo_2

MACRO racmp__tap_1
  CLASS CORE WELLTAP ;
  FOREIGN racmp__tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.460 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 0.460 0.085 ;
        RECT 0.000 2.635 0.460 2.805 ;
        RECT 0.145 0.000 0.315 0.760 ;
        RECT 0.145 1.630 0.315 2.720 ;
  END
END racmp__tap_1

MACRO racmp__tap_2
  CLASS CORE WELLTAP ;
  FOREIGN racmp__tap_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.920 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 0.920 0.085 ;
        RECT 0.000 2.635 0.920 2.805 ;
        RECT 0.145 0.000 0.315 0.760 ;
        RECT 0.145 1.630 0.315 2.720 ;
        RECT 0.605 0.000 0.775 0.760 ;
        RECT 0.605 1.630 0.775 2.720 ;
  END
END racmp__tap_2

MACRO racmp__fill_1
  CLASS CORE SPACER ;
  FOREIGN racmp__fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 0.650 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.460 2.960 ;
    END
  END VPWR
END racmp__fill_1

MACRO racmp__fill_2
  CLASS CORE SPACER ;
  FOREIGN racmp__fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 1.110 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.920 2.960 ;
    END
  END VPWR
END racmp__fill_2

MACRO racmp__xor2_1
  CLASS CORE ;
  FOREIGN racmp__xor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.425 0.255 1.595 2.465 ;
      LAYER met1 ;
        RECT 1.365 0.750 1.655 0.980 ;
        RECT 1.365 0.750 3.015 0.980 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.105 0.255 2.275 2.465 ;
      LAYER met1 ;
        RECT 2.045 1.120 2.335 1.350 ;
        RECT 2.045 1.120 4.375 1.350 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.085 0.255 1.255 1.465 ;
      LAYER met1 ;
        RECT 0.345 1.120 1.315 1.350 ;
        RECT 1.025 1.120 1.315 1.350 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 5.250 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.060 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 5.060 0.085 ;
        RECT 0.000 2.635 5.060 2.805 ;
        RECT 0.405 -0.085 0.575 0.665 ;
        RECT 0.405 0.835 0.575 2.465 ;
        RECT 0.745 0.985 0.915 1.690 ;
        RECT 1.085 1.635 1.255 2.305 ;
        RECT 1.765 1.785 1.935 2.805 ;
        RECT 2.445 -0.085 2.615 0.665 ;
        RECT 2.785 0.255 2.955 2.465 ;
        RECT 3.125 0.320 3.295 2.455 ;
        RECT 3.805 1.635 3.975 2.805 ;
        RECT 4.145 0.255 4.315 2.465 ;
        RECT 4.485 -0.085 4.655 0.665 ;
        RECT 4.485 1.635 4.655 2.305 ;
      LAYER met1 ;
        RECT 0.345 1.120 0.635 1.350 ;
        RECT 0.685 1.490 0.975 1.720 ;
        RECT 0.685 1.490 3.355 1.720 ;
        RECT 1.025 1.860 1.315 2.090 ;
        RECT 1.025 1.860 4.715 2.090 ;
        RECT 2.725 0.750 3.015 0.980 ;
        RECT 3.065 1.490 3.355 1.720 ;
        RECT 4.085 1.120 4.375 1.350 ;
        RECT 4.425 1.860 4.715 2.090 ;
  END
END racmp__xor2_1

MACRO racmp__or4_1
  CLASS CORE ;
  FOREIGN racmp__or4_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.345 0.255 3.515 1.345 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.665 0.255 2.835 1.345 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.255 2.155 1.345 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.305 0.255 1.475 2.465 ;
    END
  END D
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.285 0.255 0.455 2.465 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 4.330 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 4.140 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 4.140 0.085 ;
        RECT 0.000 2.635 4.140 2.805 ;
        RECT 0.625 0.985 0.795 1.345 ;
        RECT 0.965 -0.085 1.135 0.665 ;
        RECT 0.965 1.635 1.135 2.805 ;
        RECT 1.645 0.320 1.815 1.685 ;
        RECT 1.645 1.515 3.175 1.685 ;
        RECT 2.325 -0.085 2.495 0.665 ;
        RECT 3.005 0.320 3.175 1.685 ;
        RECT 3.005 1.515 3.855 1.685 ;
        RECT 3.685 -0.085 3.855 0.665 ;
        RECT 3.685 1.515 3.855 2.305 ;
      LAYER met1 ;
        RECT 0.565 1.120 0.855 1.350 ;
        RECT 0.565 1.120 1.875 1.350 ;
        RECT 1.585 1.120 1.875 1.350 ;
  END
END racmp__or4_1

MACRO racmp__dor4fb_1
  CLASS CORE ;
  FOREIGN racmp__dor4fb_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.280 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.110 0.255 2.280 1.345 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.790 0.255 2.960 1.345 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.470 0.255 3.640 1.345 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.150 0.255 4.320 1.345 ;
    END
  END D
  PIN DC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.430 0.255 1.600 2.465 ;
        RECT 1.430 1.855 5.000 2.025 ;
        RECT 4.830 0.255 5.000 2.465 ;
    END
  END DC
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.695 0.255 5.865 2.465 ;
    END
  END RESET_B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.410 0.255 0.580 2.465 ;
      LAYER met1 ;
        RECT 0.350 1.120 0.640 1.350 ;
        RECT 0.350 1.120 7.470 1.350 ;
    END
  END Z
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.280 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 8.470 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 8.280 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 8.280 0.085 ;
        RECT 0.000 2.635 8.280 2.805 ;
        RECT 0.750 0.780 0.920 1.345 ;
        RECT 1.090 -0.085 1.260 0.665 ;
        RECT 1.090 1.635 1.260 2.805 ;
        RECT 1.770 0.410 1.940 1.685 ;
        RECT 1.770 1.515 3.300 1.685 ;
        RECT 2.450 0.410 2.620 0.950 ;
        RECT 3.130 0.410 3.300 1.685 ;
        RECT 3.130 1.515 4.660 1.685 ;
        RECT 3.810 0.410 3.980 0.950 ;
        RECT 4.490 0.410 4.660 1.685 ;
        RECT 5.170 -0.085 5.340 0.755 ;
        RECT 6.220 0.780 6.390 2.305 ;
        RECT 6.220 1.545 7.750 1.715 ;
        RECT 6.900 1.885 7.070 2.805 ;
        RECT 7.240 0.255 7.410 1.375 ;
        RECT 7.580 1.545 7.750 2.230 ;
      LAYER met1 ;
        RECT 0.690 0.750 0.980 0.980 ;
        RECT 0.690 0.750 6.450 0.980 ;
        RECT 2.390 0.750 2.680 0.980 ;
        RECT 3.750 0.750 4.040 0.980 ;
        RECT 6.160 0.750 6.450 0.980 ;
        RECT 7.180 1.120 7.470 1.350 ;
  END
END racmp__dor4fb_1

MACRO racmp__dor4wk_1
  CLASS CORE ;
  FOREIGN racmp__dor4wk_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.580 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.095 0.255 7.265 1.345 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.775 0.255 7.945 1.345 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.455 0.255 8.625 1.345 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.135 0.255 9.305 1.345 ;
    END
  END D
  PIN DC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.415 0.255 6.585 2.465 ;
        RECT 6.415 1.855 9.985 2.025 ;
        RECT 9.815 0.255 9.985 2.465 ;
    END
  END DC
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.695 0.945 2.865 2.465 ;
    END
  END RESET_B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.255 0.255 0.425 2.465 ;
    END
  END Z
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.580 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 10.770 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 10.580 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 10.580 0.085 ;
        RECT 0.000 2.635 10.580 2.805 ;
        RECT 0.595 0.780 0.765 1.345 ;
        RECT 0.595 0.985 1.445 1.155 ;
        RECT 0.935 -0.085 1.105 0.665 ;
        RECT 0.935 1.635 1.105 2.805 ;
        RECT 1.275 0.985 1.445 1.345 ;
        RECT 1.615 0.320 1.785 2.305 ;
        RECT 2.295 0.410 2.465 0.775 ;
        RECT 2.295 0.605 3.265 0.775 ;
        RECT 2.295 1.635 2.465 2.805 ;
        RECT 3.095 0.605 3.265 2.305 ;
        RECT 3.095 1.545 6.245 1.715 ;
        RECT 3.775 1.885 3.945 2.805 ;
        RECT 4.925 0.985 5.095 1.345 ;
        RECT 6.075 -0.085 6.245 0.665 ;
        RECT 6.075 1.545 6.245 2.230 ;
        RECT 6.755 0.410 6.925 1.685 ;
        RECT 6.755 1.515 8.285 1.685 ;
        RECT 7.435 0.410 7.605 0.950 ;
        RECT 8.115 0.410 8.285 1.685 ;
        RECT 8.115 1.515 9.645 1.685 ;
        RECT 8.795 0.410 8.965 0.950 ;
        RECT 9.475 0.410 9.645 1.685 ;
        RECT 10.155 -0.085 10.325 0.755 ;
      LAYER met1 ;
        RECT 0.535 0.750 0.825 0.980 ;
        RECT 0.535 0.750 9.025 0.980 ;
        RECT 1.555 1.120 1.845 1.350 ;
        RECT 1.555 1.120 5.155 1.350 ;
        RECT 3.035 0.750 3.325 0.980 ;
        RECT 4.865 1.120 5.155 1.350 ;
        RECT 7.375 0.750 7.665 0.980 ;
        RECT 8.735 0.750 9.025 0.980 ;
  END
END racmp__dor4wk_1

MACRO racmp__pgen_1
  CLASS CORE ;
  FOREIGN racmp__pgen_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 17.480 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.500 0.255 1.670 2.465 ;
      LAYER met1 ;
        RECT 1.440 1.490 1.730 1.720 ;
        RECT 1.440 1.490 9.345 1.720 ;
    END
  END CLK
  PIN DC
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.450 0.255 3.620 2.465 ;
        RECT 3.450 1.515 4.300 1.685 ;
        RECT 4.130 0.835 4.300 2.465 ;
    END
  END DC
  PIN RESET_B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.590 0.255 8.760 2.465 ;
        RECT 8.590 0.605 9.810 0.775 ;
        RECT 9.640 0.255 9.810 1.895 ;
    END
  END RESET_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 17.480 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 17.670 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 17.480 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 17.480 0.085 ;
        RECT 0.000 2.635 17.480 2.805 ;
        RECT 0.350 0.320 0.520 2.410 ;
        RECT 2.650 -0.085 2.820 0.665 ;
        RECT 2.650 2.065 2.820 2.805 ;
        RECT 3.050 0.780 3.220 1.345 ;
        RECT 3.790 0.985 3.960 1.345 ;
        RECT 4.130 -0.085 4.300 0.665 ;
        RECT 4.470 0.780 4.640 1.345 ;
        RECT 4.810 0.320 4.980 2.060 ;
        RECT 5.490 0.320 5.660 2.410 ;
        RECT 6.640 0.985 6.810 1.345 ;
        RECT 7.790 -0.085 7.960 0.665 ;
        RECT 7.790 2.065 7.960 2.805 ;
        RECT 8.190 0.780 8.360 1.345 ;
        RECT 9.115 0.945 9.285 2.465 ;
        RECT 9.640 2.065 9.810 2.805 ;
        RECT 9.980 0.985 10.150 1.345 ;
        RECT 9.980 0.985 11.170 1.155 ;
        RECT 10.320 1.890 10.490 2.410 ;
        RECT 11.000 0.320 11.170 2.410 ;
        RECT 11.340 0.985 11.510 1.685 ;
        RECT 11.340 1.515 14.150 1.685 ;
        RECT 11.680 -0.085 11.850 0.665 ;
        RECT 11.680 2.065 11.850 2.805 ;
        RECT 12.830 0.410 13.000 1.345 ;
        RECT 13.980 0.320 14.150 2.410 ;
        RECT 14.660 -0.085 14.830 0.665 ;
        RECT 14.660 2.065 14.830 2.805 ;
        RECT 15.810 0.985 15.980 2.060 ;
        RECT 16.960 0.320 17.130 2.410 ;
      LAYER met1 ;
        RECT 0.290 0.380 0.580 0.610 ;
        RECT 0.290 0.380 13.060 0.610 ;
        RECT 2.990 0.750 3.280 0.980 ;
        RECT 2.990 0.750 11.230 0.980 ;
        RECT 3.730 1.120 4.020 1.350 ;
        RECT 3.730 1.120 5.720 1.350 ;
        RECT 4.410 0.750 4.700 0.980 ;
        RECT 4.750 1.860 5.040 2.090 ;
        RECT 4.750 1.860 16.040 2.090 ;
        RECT 5.430 1.120 5.720 1.350 ;
        RECT 6.580 1.120 6.870 1.350 ;
        RECT 6.580 1.120 17.190 1.350 ;
        RECT 8.130 0.750 8.420 0.980 ;
        RECT 9.055 1.490 9.345 1.720 ;
        RECT 10.260 1.860 10.550 2.090 ;
        RECT 10.940 0.750 11.230 0.980 ;
        RECT 12.770 0.380 13.060 0.610 ;
        RECT 15.750 1.860 16.040 2.090 ;
        RECT 16.900 1.120 17.190 1.350 ;
  END
END racmp__pgen_1

MACRO racmp__xor2_2
  CLASS CORE ;
  FOREIGN racmp__xor2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.755 0.255 0.925 2.465 ;
      LAYER met1 ;
        RECT 0.695 0.750 0.985 0.980 ;
        RECT 0.695 0.750 4.385 0.980 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.435 0.255 1.605 2.465 ;
      LAYER met1 ;
        RECT 1.375 1.490 1.665 1.720 ;
        RECT 1.375 1.490 5.065 1.720 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.455 0.255 2.625 1.465 ;
      LAYER met1 ;
        RECT 2.395 1.120 2.685 1.350 ;
        RECT 2.395 1.120 4.045 1.350 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 6.630 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 6.440 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 6.440 0.085 ;
        RECT 0.000 2.635 6.440 2.805 ;
        RECT 0.415 0.320 0.585 2.455 ;
        RECT 1.095 -0.085 1.265 0.665 ;
        RECT 1.775 1.785 1.945 2.805 ;
        RECT 2.115 0.255 2.285 2.465 ;
        RECT 2.455 1.635 2.625 2.305 ;
        RECT 2.795 0.410 2.965 1.345 ;
        RECT 3.135 -0.085 3.305 0.665 ;
        RECT 3.135 0.835 3.305 2.465 ;
        RECT 3.475 0.410 3.645 1.345 ;
        RECT 3.815 0.255 3.985 1.465 ;
        RECT 3.815 1.635 3.985 2.305 ;
        RECT 4.155 0.255 4.325 2.465 ;
        RECT 4.495 1.635 4.665 2.805 ;
        RECT 4.835 0.255 5.005 2.465 ;
        RECT 4.835 0.985 5.685 1.155 ;
        RECT 5.175 -0.085 5.345 0.665 ;
        RECT 5.175 1.635 5.345 2.305 ;
        RECT 5.515 0.255 5.685 2.465 ;
        RECT 5.855 0.320 6.025 0.680 ;
        RECT 5.855 1.635 6.025 2.805 ;
      LAYER met1 ;
        RECT 0.355 0.380 0.645 0.610 ;
        RECT 0.355 0.380 6.085 0.610 ;
        RECT 2.055 0.750 2.345 0.980 ;
        RECT 2.395 1.860 2.685 2.090 ;
        RECT 2.395 1.860 5.405 2.090 ;
        RECT 2.735 0.380 3.025 0.610 ;
        RECT 3.075 1.120 3.365 1.350 ;
        RECT 3.415 0.380 3.705 0.610 ;
        RECT 3.755 1.120 4.045 1.350 ;
        RECT 3.755 1.860 4.045 2.090 ;
        RECT 4.095 0.750 4.385 0.980 ;
        RECT 4.775 1.490 5.065 1.720 ;
        RECT 5.115 1.860 5.405 2.090 ;
        RECT 5.795 0.380 6.085 0.610 ;
  END
END racmp__xor2_2

MACRO racmp__or4_2
  CLASS CORE ;
  FOREIGN racmp__or4_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.145 0.255 4.315 1.345 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.465 0.255 3.635 1.345 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.785 0.255 2.955 1.345 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.105 0.255 2.275 2.465 ;
    END
  END D
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.085 0.255 1.255 2.465 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 5.250 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.060 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 5.060 0.085 ;
        RECT 0.000 2.635 5.060 2.805 ;
        RECT 0.405 -0.085 0.575 0.755 ;
        RECT 0.405 1.635 0.575 2.805 ;
        RECT 0.745 0.985 0.915 1.345 ;
        RECT 1.425 0.985 1.595 1.345 ;
        RECT 1.765 -0.085 1.935 0.665 ;
        RECT 1.765 1.635 1.935 2.805 ;
        RECT 2.445 0.320 2.615 1.685 ;
        RECT 2.445 1.515 3.975 1.685 ;
        RECT 3.125 -0.085 3.295 0.665 ;
        RECT 3.805 0.320 3.975 1.685 ;
        RECT 3.805 1.515 4.655 1.685 ;
        RECT 4.485 -0.085 4.655 0.665 ;
        RECT 4.485 1.515 4.655 2.305 ;
      LAYER met1 ;
        RECT 0.685 1.120 0.975 1.350 ;
        RECT 0.685 1.120 2.675 1.350 ;
        RECT 1.365 1.120 1.655 1.350 ;
        RECT 2.385 1.120 2.675 1.350 ;
  END
END racmp__or4_2

MACRO racmp__dor4fb_2
  CLASS CORE ;
  FOREIGN racmp__dor4fb_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.740 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.685 0.255 2.855 1.345 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 0.255 3.535 1.345 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.045 0.255 4.215 1.345 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.725 0.255 4.895 1.345 ;
    END
  END D
  PIN DC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.005 0.255 2.175 2.465 ;
        RECT 2.005 1.855 5.575 2.025 ;
        RECT 5.405 0.255 5.575 2.465 ;
    END
  END DC
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.270 0.255 6.440 2.465 ;
    END
  END RESET_B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.985 0.255 1.155 2.465 ;
      LAYER met1 ;
        RECT 0.925 1.120 1.215 1.350 ;
        RECT 0.925 1.120 8.045 1.350 ;
    END
  END Z
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.740 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 8.930 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 8.740 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 8.740 0.085 ;
        RECT 0.000 2.635 8.740 2.805 ;
        RECT 0.305 -0.085 0.475 0.665 ;
        RECT 0.305 1.635 0.475 2.805 ;
        RECT 0.645 0.780 0.815 1.345 ;
        RECT 1.325 0.780 1.495 1.345 ;
        RECT 1.665 -0.085 1.835 0.665 ;
        RECT 1.665 1.635 1.835 2.805 ;
        RECT 2.345 0.410 2.515 1.685 ;
        RECT 2.345 1.515 3.875 1.685 ;
        RECT 3.025 0.410 3.195 0.950 ;
        RECT 3.705 0.410 3.875 1.685 ;
        RECT 3.705 1.515 5.235 1.685 ;
        RECT 4.385 0.410 4.555 0.950 ;
        RECT 5.065 0.410 5.235 1.685 ;
        RECT 5.745 -0.085 5.915 0.755 ;
        RECT 6.795 0.780 6.965 2.305 ;
        RECT 6.795 1.545 8.325 1.715 ;
        RECT 7.475 1.885 7.645 2.805 ;
        RECT 7.815 0.255 7.985 1.375 ;
        RECT 8.155 1.545 8.325 2.230 ;
      LAYER met1 ;
        RECT 0.585 0.750 0.875 0.980 ;
        RECT 0.585 0.750 7.025 0.980 ;
        RECT 1.265 0.750 1.555 0.980 ;
        RECT 2.965 0.750 3.255 0.980 ;
        RECT 4.325 0.750 4.615 0.980 ;
        RECT 6.735 0.750 7.025 0.980 ;
        RECT 7.755 1.120 8.045 1.350 ;
  END
END racmp__dor4fb_2

MACRO racmp__dor4wk_2
  CLASS CORE ;
  FOREIGN racmp__dor4wk_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.500 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.895 0.255 8.065 1.345 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.575 0.255 8.745 1.345 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.255 0.255 9.425 1.345 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.935 0.255 10.105 1.345 ;
    END
  END D
  PIN DC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.215 0.255 7.385 2.465 ;
        RECT 7.215 1.855 10.785 2.025 ;
        RECT 10.615 0.255 10.785 2.465 ;
    END
  END DC
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.495 0.945 3.665 2.465 ;
    END
  END RESET_B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.055 0.255 1.225 2.465 ;
    END
  END Z
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.500 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 11.690 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 11.500 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 11.500 0.085 ;
        RECT 0.000 2.635 11.500 2.805 ;
        RECT 0.375 -0.085 0.545 0.665 ;
        RECT 0.375 1.635 0.545 2.805 ;
        RECT 0.715 0.780 0.885 1.345 ;
        RECT 1.395 0.780 1.565 1.345 ;
        RECT 1.395 0.985 2.245 1.155 ;
        RECT 1.735 -0.085 1.905 0.665 ;
        RECT 1.735 1.635 1.905 2.805 ;
        RECT 2.075 0.985 2.245 1.345 ;
        RECT 2.415 0.320 2.585 2.305 ;
        RECT 3.095 0.410 3.265 0.775 ;
        RECT 3.095 0.605 4.065 0.775 ;
        RECT 3.095 1.635 3.265 2.805 ;
        RECT 3.895 0.605 4.065 2.305 ;
        RECT 3.895 1.545 7.045 1.715 ;
        RECT 4.575 1.885 4.745 2.805 ;
        RECT 5.725 0.985 5.895 1.345 ;
        RECT 6.875 -0.085 7.045 0.665 ;
        RECT 6.875 1.545 7.045 2.230 ;
        RECT 7.555 0.410 7.725 1.685 ;
        RECT 7.555 1.515 9.085 1.685 ;
        RECT 8.235 0.410 8.405 0.950 ;
        RECT 8.915 0.410 9.085 1.685 ;
        RECT 8.915 1.515 10.445 1.685 ;
        RECT 9.595 0.410 9.765 0.950 ;
        RECT 10.275 0.410 10.445 1.685 ;
        RECT 10.955 -0.085 11.125 0.755 ;
      LAYER met1 ;
        RECT 0.655 0.750 0.945 0.980 ;
        RECT 0.655 0.750 9.825 0.980 ;
        RECT 1.335 0.750 1.625 0.980 ;
        RECT 2.355 1.120 2.645 1.350 ;
        RECT 2.355 1.120 5.955 1.350 ;
        RECT 3.835 0.750 4.125 0.980 ;
        RECT 5.665 1.120 5.955 1.350 ;
        RECT 8.175 0.750 8.465 0.980 ;
        RECT 9.535 0.750 9.825 0.980 ;
  END
END racmp__dor4wk_2

MACRO racmp__pgen_2
  CLASS CORE ;
  FOREIGN racmp__pgen_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.240 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.030 0.945 4.200 1.555 ;
        RECT 4.030 0.985 5.250 1.155 ;
        RECT 5.080 0.255 5.250 1.555 ;
      LAYER met1 ;
        RECT 5.020 0.750 5.310 0.980 ;
        RECT 5.020 0.750 7.785 0.980 ;
    END
  END CLK
  PIN DC
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.865 0.255 11.035 2.465 ;
        RECT 10.865 1.515 12.395 1.685 ;
        RECT 12.225 0.255 12.395 2.465 ;
    END
  END DC
  PIN RESET_B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.505 0.255 3.675 2.465 ;
        RECT 3.505 0.605 4.725 0.775 ;
        RECT 3.505 1.725 5.775 1.895 ;
        RECT 4.555 0.255 4.725 0.815 ;
        RECT 5.605 0.255 5.775 2.465 ;
    END
  END RESET_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 20.240 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 20.430 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 20.240 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 20.240 0.085 ;
        RECT 0.000 2.635 20.240 2.805 ;
        RECT 0.405 0.320 0.575 2.410 ;
        RECT 1.555 0.985 1.725 1.345 ;
        RECT 2.705 -0.085 2.875 0.665 ;
        RECT 2.705 2.065 2.875 2.805 ;
        RECT 3.105 0.410 3.275 1.345 ;
        RECT 4.555 2.065 4.725 2.805 ;
        RECT 6.005 0.410 6.175 1.345 ;
        RECT 6.405 -0.085 6.575 0.665 ;
        RECT 6.405 2.065 6.575 2.805 ;
        RECT 7.555 0.255 7.725 2.465 ;
        RECT 8.705 0.320 8.875 2.410 ;
        RECT 9.385 0.320 9.555 2.410 ;
        RECT 9.725 0.410 9.895 1.345 ;
        RECT 9.725 0.985 10.635 1.155 ;
        RECT 10.065 -0.085 10.235 0.665 ;
        RECT 10.065 2.065 10.235 2.805 ;
        RECT 10.465 0.985 10.635 1.345 ;
        RECT 11.205 0.410 11.375 1.345 ;
        RECT 11.545 -0.085 11.715 0.665 ;
        RECT 11.885 0.780 12.055 1.345 ;
        RECT 12.565 0.780 12.735 1.345 ;
        RECT 12.905 -0.085 13.075 0.755 ;
        RECT 13.305 0.645 13.475 1.345 ;
        RECT 13.305 0.645 14.555 0.815 ;
        RECT 13.705 2.065 13.875 2.805 ;
        RECT 14.045 0.985 14.215 1.690 ;
        RECT 14.385 0.320 14.555 2.410 ;
        RECT 15.065 0.320 15.235 2.410 ;
        RECT 15.065 1.515 18.685 1.685 ;
        RECT 16.215 0.985 16.385 1.345 ;
        RECT 17.365 -0.085 17.535 0.665 ;
        RECT 17.365 2.065 17.535 2.805 ;
        RECT 18.515 0.985 18.685 1.685 ;
        RECT 19.665 0.320 19.835 2.410 ;
      LAYER met1 ;
        RECT 0.345 1.490 0.635 1.720 ;
        RECT 0.345 1.490 14.275 1.720 ;
        RECT 1.495 1.120 1.785 1.350 ;
        RECT 1.495 1.120 8.935 1.350 ;
        RECT 3.045 0.380 3.335 0.610 ;
        RECT 3.045 0.380 14.615 0.610 ;
        RECT 5.945 0.380 6.235 0.610 ;
        RECT 7.495 0.750 7.785 0.980 ;
        RECT 8.645 1.120 8.935 1.350 ;
        RECT 9.325 1.120 9.615 1.350 ;
        RECT 9.325 1.120 16.445 1.350 ;
        RECT 9.665 0.380 9.955 0.610 ;
        RECT 11.145 0.380 11.435 0.610 ;
        RECT 11.825 0.750 12.115 0.980 ;
        RECT 11.825 0.750 19.895 0.980 ;
        RECT 12.505 0.750 12.795 0.980 ;
        RECT 13.985 1.490 14.275 1.720 ;
        RECT 14.325 0.380 14.615 0.610 ;
        RECT 16.155 1.120 16.445 1.350 ;
        RECT 19.605 0.750 19.895 0.980 ;
  END
END racmp__pgen_2

END LIBRARY
