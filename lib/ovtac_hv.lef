VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;

SITE ovtac_hv_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 4.07 ;
END ovtac_hv_site

MACRO ovtac_hv__inv_1
  CLASS CORE ;
  FOREIGN ovtac_hv__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ovtac_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.190 0.805 1.520 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.630000 ;
    PORT
      LAYER li1 ;
        RECT 1.025 0.280 1.195 3.250 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.245 0.110 0.415 1.070 ;
        RECT 0.000 -0.110 1.440 0.110 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.960 1.440 4.180 ;
        RECT 0.245 1.710 0.415 3.960 ;
      LAYER met1 ;
        RECT 0.000 3.830 1.440 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 1.440 1.400 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.400 1.440 4.070 ;
    END
  END VPB
END ovtac_hv__inv_1
MACRO ovtac_hv__inv_2
  CLASS CORE ;
  FOREIGN ovtac_hv__inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ovtac_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.250000 ;
    PORT
      LAYER li1 ;
        RECT 0.725 1.190 0.895 1.520 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.630000 ;
    PORT
      LAYER li1 ;
        RECT 1.115 0.280 1.285 3.250 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.335 0.110 0.505 1.070 ;
        RECT 1.895 0.110 2.065 1.070 ;
        RECT 0.000 -0.110 2.400 0.110 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.960 2.400 4.180 ;
        RECT 0.335 1.710 0.505 3.960 ;
        RECT 1.895 1.710 2.065 3.960 ;
      LAYER met1 ;
        RECT 0.000 3.830 2.400 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 2.400 1.400 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.400 2.400 4.070 ;
    END
  END VPB
END ovtac_hv__inv_2
MACRO ovtac_hv__inv_4
  CLASS CORE ;
  FOREIGN ovtac_hv__inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ovtac_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 4.500000 ;
    PORT
      LAYER li1 ;
        RECT 0.665 1.190 0.835 1.520 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.260000 ;
    PORT
      LAYER li1 ;
        RECT 1.055 0.280 1.225 3.250 ;
        RECT 2.615 0.280 2.785 3.250 ;
      LAYER met1 ;
        RECT 0.995 0.440 2.845 0.670 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.275 0.110 0.445 1.070 ;
        RECT 1.835 0.110 2.005 1.070 ;
        RECT 3.395 0.110 3.565 1.070 ;
        RECT 0.000 -0.110 3.840 0.110 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.960 3.840 4.180 ;
        RECT 0.275 1.710 0.445 3.960 ;
        RECT 1.835 1.710 2.005 3.960 ;
        RECT 3.395 1.710 3.565 3.960 ;
      LAYER met1 ;
        RECT 0.000 3.830 3.840 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 3.840 1.400 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.400 3.840 4.070 ;
    END
  END VPB
END ovtac_hv__inv_4
MACRO ovtac_hv__buf_2
  CLASS CORE ;
  FOREIGN ovtac_hv__buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ovtac_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 0.815 1.190 0.985 1.520 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.630000 ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.280 2.155 3.250 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 1.205 0.110 1.375 1.070 ;
        RECT 2.765 0.110 2.935 1.070 ;
        RECT 0.000 -0.110 3.360 0.110 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.960 3.360 4.180 ;
        RECT 1.205 1.710 1.375 3.960 ;
        RECT 2.765 1.710 2.935 3.960 ;
      LAYER met1 ;
        RECT 0.000 3.830 3.360 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 3.360 1.400 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.400 3.360 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.425 0.280 0.595 3.250 ;
        RECT 1.595 1.190 1.765 2.860 ;
      LAYER met1 ;
        RECT 0.365 2.660 1.825 2.890 ;
  END
END ovtac_hv__buf_2
MACRO ovtac_hv__buf_4
  CLASS CORE ;
  FOREIGN ovtac_hv__buf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ovtac_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 0.755 1.190 0.925 1.520 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.260000 ;
    PORT
      LAYER li1 ;
        RECT 1.925 0.280 2.095 3.250 ;
        RECT 3.485 0.280 3.655 3.250 ;
      LAYER met1 ;
        RECT 1.865 0.440 3.715 0.670 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 1.145 0.110 1.315 1.070 ;
        RECT 2.705 0.110 2.875 1.070 ;
        RECT 4.265 0.110 4.435 1.070 ;
        RECT 0.000 -0.110 4.800 0.110 ;
      LAYER met1 ;
        RECT 0.000 -0.240 4.800 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.960 4.800 4.180 ;
        RECT 1.145 1.710 1.315 3.960 ;
        RECT 2.705 1.710 2.875 3.960 ;
        RECT 4.265 1.710 4.435 3.960 ;
      LAYER met1 ;
        RECT 0.000 3.830 4.800 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 4.800 1.400 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.400 4.800 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.365 0.280 0.535 3.250 ;
        RECT 1.535 1.190 1.705 2.860 ;
      LAYER met1 ;
        RECT 0.305 2.660 1.765 2.890 ;
  END
END ovtac_hv__buf_4
MACRO ovtac_hv__tiehi_1
  CLASS CORE TIEHIGH ;
  FOREIGN ovtac_hv__tiehi_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ovtac_hv_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.375000 ;
    ANTENNADIFFAREA 0.420000 ;
    PORT
      LAYER li1 ;
        RECT 0.815 1.190 0.985 2.860 ;
        RECT 1.985 1.710 2.155 3.250 ;
      LAYER met1 ;
        RECT 0.755 2.660 2.215 2.890 ;
    END
  END HI
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.425 0.110 0.595 1.070 ;
        RECT 0.000 -0.110 3.360 0.110 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.960 3.360 4.180 ;
        RECT 1.205 1.710 1.375 3.960 ;
        RECT 2.765 1.710 2.935 3.960 ;
      LAYER met1 ;
        RECT 0.000 3.830 3.360 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 3.360 1.400 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.400 3.360 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 1.205 0.280 1.375 1.070 ;
        RECT 1.595 0.470 1.765 1.520 ;
      LAYER met1 ;
        RECT 1.145 0.440 1.825 0.670 ;
  END
END ovtac_hv__tiehi_1
MACRO ovtac_hv__tielo_1
  CLASS CORE TIELOW ;
  FOREIGN ovtac_hv__tielo_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ovtac_hv_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.750000 ;
    ANTENNADIFFAREA 0.210000 ;
    PORT
      LAYER li1 ;
        RECT 0.815 0.470 0.985 1.520 ;
        RECT 1.985 0.280 2.155 1.070 ;
      LAYER met1 ;
        RECT 0.755 0.440 2.215 0.670 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 1.205 0.110 1.375 1.070 ;
        RECT 2.765 0.110 2.935 1.070 ;
        RECT 0.000 -0.110 3.360 0.110 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.960 3.360 4.180 ;
        RECT 0.425 1.710 0.595 3.960 ;
      LAYER met1 ;
        RECT 0.000 3.830 3.360 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 3.360 1.400 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.400 3.360 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 1.205 1.710 1.375 3.250 ;
        RECT 1.595 1.190 1.765 2.860 ;
      LAYER met1 ;
        RECT 1.145 2.660 1.825 2.890 ;
  END
END ovtac_hv__tielo_1
MACRO ovtac_hv__tap_1
  CLASS CORE WELLTAP ;
  FOREIGN ovtac_hv__tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ovtac_hv_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 0.960 1.400 ;
      LAYER li1 ;
        RECT 0.395 0.110 0.565 0.910 ;
        RECT 0.000 -0.110 0.960 0.110 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.400 0.960 4.070 ;
      LAYER li1 ;
        RECT 0.000 3.960 0.960 4.180 ;
        RECT 0.395 1.950 0.565 3.960 ;
      LAYER met1 ;
        RECT 0.000 3.830 0.960 4.310 ;
    END
  END VPWR
END ovtac_hv__tap_1
MACRO ovtac_hv__fill_1
  CLASS CORE SPACER ;
  FOREIGN ovtac_hv__fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ovtac_hv_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.110 0.480 0.110 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.960 0.480 4.180 ;
      LAYER met1 ;
        RECT 0.000 3.830 0.480 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 0.480 1.400 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.180 1.400 0.660 4.070 ;
    END
  END VPB
END ovtac_hv__fill_1
MACRO ovtac_hv__fill_2
  CLASS CORE SPACER ;
  FOREIGN ovtac_hv__fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ovtac_hv_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.110 0.960 0.110 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.960 0.960 4.180 ;
      LAYER met1 ;
        RECT 0.000 3.830 0.960 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 0.960 1.400 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.400 0.960 4.070 ;
    END
  END VPB
END ovtac_hv__fill_2
MACRO ovtac_hv__fill_4
  CLASS CORE SPACER ;
  FOREIGN ovtac_hv__fill_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ovtac_hv_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.110 1.920 0.110 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.960 1.920 4.180 ;
      LAYER met1 ;
        RECT 0.000 3.830 1.920 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 1.920 1.400 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.400 1.920 4.070 ;
    END
  END VPB
END ovtac_hv__fill_4
END LIBRARY
