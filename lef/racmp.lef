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
        RECT 0.605 0.985 0.775 1.345 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.945 0.410 1.115 2.305 ;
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
        RECT 0.725 0.985 0.895 1.345 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.410 1.235 2.305 ;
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
        RECT 1.405 0.985 1.575 1.345 ;
        RECT 1.745 -0.085 1.915 0.755 ;
        RECT 1.745 1.635 1.915 2.805 ;
      LAYER met1 ;
        RECT 0.665 1.120 0.955 1.350 ;
        RECT 0.665 1.120 1.635 1.350 ;
        RECT 1.345 1.120 1.635 1.350 ;
  END
END racmp__inv_2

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
        RECT 0.725 0.985 0.895 1.345 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.745 0.410 1.915 2.305 ;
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
        RECT 0.615 0.985 0.785 1.345 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.635 0.410 1.805 2.305 ;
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
        RECT 1.745 1.520 1.915 2.455 ;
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
        RECT 0.725 0.985 0.895 1.690 ;
        RECT 1.065 0.320 1.235 0.685 ;
        RECT 1.065 0.515 1.575 0.685 ;
        RECT 1.065 1.785 1.235 2.805 ;
        RECT 1.405 0.515 1.575 1.345 ;
      LAYER met1 ;
        RECT 0.665 1.490 0.955 1.720 ;
        RECT 0.665 1.490 1.975 1.720 ;
        RECT 1.685 1.490 1.975 1.720 ;
  END
END racmp__tiehi_1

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
        RECT 1.635 1.520 1.805 2.455 ;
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
        RECT 0.615 0.985 0.785 1.690 ;
        RECT 0.955 0.320 1.125 0.685 ;
        RECT 0.955 0.515 1.465 0.685 ;
        RECT 0.955 1.785 1.125 2.805 ;
        RECT 1.295 0.515 1.465 1.345 ;
        RECT 1.295 0.985 2.145 1.155 ;
        RECT 1.975 0.985 2.145 1.345 ;
        RECT 2.315 1.785 2.485 2.805 ;
      LAYER met1 ;
        RECT 0.555 1.490 0.845 1.720 ;
        RECT 0.555 1.490 1.865 1.720 ;
        RECT 1.575 1.490 1.865 1.720 ;
  END
END racmp__tiehi_2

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
        RECT 1.065 0.320 1.235 0.685 ;
        RECT 1.065 0.515 1.575 0.685 ;
        RECT 1.405 0.515 1.575 1.345 ;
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
        RECT 0.955 0.320 1.125 0.950 ;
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
        RECT 1.975 0.780 2.145 1.345 ;
        RECT 2.315 1.520 2.485 2.455 ;
      LAYER met1 ;
        RECT 0.555 1.490 0.845 1.720 ;
        RECT 0.555 1.490 2.545 1.720 ;
        RECT 0.895 0.750 1.185 0.980 ;
        RECT 0.895 0.750 2.205 0.980 ;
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
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 0.460 0.085 ;
        RECT 0.000 2.635 0.460 2.805 ;
  END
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
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 0.920 0.085 ;
        RECT 0.000 2.635 0.920 2.805 ;
  END
END racmp__fill_2

END LIBRARY
