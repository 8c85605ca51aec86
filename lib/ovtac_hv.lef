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
        RECT 1.025 0.280 1.195 3.330 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 1.440 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 1.440 1.480 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.480 1.440 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.000 3.960 1.440 4.180 ;
        RECT 0.245 1.790 0.415 3.960 ;
        RECT 0.245 0.110 0.415 1.070 ;
        RECT 0.000 -0.110 1.440 0.110 ;
  END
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
        RECT 1.115 0.280 1.285 3.330 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 2.400 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 2.400 1.480 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.480 2.400 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.000 3.960 2.400 4.180 ;
        RECT 0.335 1.790 0.505 3.960 ;
        RECT 1.895 1.790 2.065 3.960 ;
        RECT 0.335 0.110 0.505 1.070 ;
        RECT 1.895 0.110 2.065 1.070 ;
        RECT 0.000 -0.110 2.400 0.110 ;
  END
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
      LAYER met1 ;
        RECT 0.995 2.660 2.845 2.890 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 3.840 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 3.840 1.480 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.480 3.840 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.000 3.960 3.840 4.180 ;
        RECT 0.275 1.790 0.445 3.960 ;
        RECT 0.275 0.110 0.445 1.070 ;
        RECT 1.055 0.280 1.225 3.330 ;
        RECT 1.835 1.790 2.005 3.960 ;
        RECT 1.835 0.110 2.005 1.070 ;
        RECT 2.615 0.280 2.785 3.330 ;
        RECT 3.395 1.790 3.565 3.960 ;
        RECT 3.395 0.110 3.565 1.070 ;
        RECT 0.000 -0.110 3.840 0.110 ;
  END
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
    ANTENNAGATEAREA 0.720000 ;
    PORT
      LAYER li1 ;
        RECT 0.785 1.190 0.955 1.520 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.630000 ;
    PORT
      LAYER li1 ;
        RECT 2.015 0.280 2.185 3.330 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 3.360 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 3.360 1.480 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.480 3.360 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.000 3.960 3.360 4.180 ;
        RECT 0.395 0.280 0.565 3.330 ;
        RECT 1.235 1.790 1.405 3.960 ;
        RECT 1.625 1.190 1.795 2.860 ;
        RECT 2.795 1.790 2.965 3.960 ;
        RECT 1.235 0.110 1.405 1.070 ;
        RECT 2.795 0.110 2.965 1.070 ;
        RECT 0.000 -0.110 3.360 0.110 ;
      LAYER met1 ;
        RECT 0.335 2.660 1.855 2.890 ;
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
      LAYER met1 ;
        RECT 1.865 2.660 3.715 2.890 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.800 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 4.800 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 4.800 1.480 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.480 4.800 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.000 3.960 4.800 4.180 ;
        RECT 0.365 0.280 0.535 3.330 ;
        RECT 1.145 1.790 1.315 3.960 ;
        RECT 1.145 0.110 1.315 1.070 ;
        RECT 1.535 0.470 1.705 1.520 ;
        RECT 1.925 0.280 2.095 3.330 ;
        RECT 2.705 1.790 2.875 3.960 ;
        RECT 2.705 0.110 2.875 1.070 ;
        RECT 3.485 0.280 3.655 3.330 ;
        RECT 4.265 1.790 4.435 3.960 ;
        RECT 4.265 0.110 4.435 1.070 ;
        RECT 0.000 -0.110 4.800 0.110 ;
      LAYER met1 ;
        RECT 0.305 0.440 1.765 0.670 ;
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
      LAYER met1 ;
        RECT 0.755 2.660 2.215 2.890 ;
    END
  END HI
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 3.360 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 3.360 1.480 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.480 3.360 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.000 3.960 3.360 4.180 ;
        RECT 0.815 1.190 0.985 2.860 ;
        RECT 1.205 1.790 1.375 3.960 ;
        RECT 1.985 1.790 2.155 3.330 ;
        RECT 2.765 1.790 2.935 3.960 ;
        RECT 1.205 1.190 1.765 1.520 ;
        RECT 0.425 0.110 0.595 1.070 ;
        RECT 1.205 0.280 1.375 1.190 ;
        RECT 0.000 -0.110 3.360 0.110 ;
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
      LAYER met1 ;
        RECT 0.755 2.660 2.215 2.890 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 3.360 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 3.360 1.480 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.480 3.360 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.000 3.960 3.360 4.180 ;
        RECT 0.425 1.790 0.595 3.960 ;
        RECT 0.815 1.190 0.985 2.860 ;
        RECT 1.205 1.790 1.375 3.330 ;
        RECT 1.595 1.190 1.765 2.490 ;
        RECT 1.205 0.110 1.375 1.070 ;
        RECT 1.985 0.280 2.155 2.860 ;
        RECT 2.765 0.110 2.935 1.070 ;
        RECT 0.000 -0.110 3.360 0.110 ;
      LAYER met1 ;
        RECT 1.145 2.290 1.825 2.520 ;
  END
END ovtac_hv__tielo_1
MACRO ovtac_hv__or2_1
  CLASS CORE ;
  FOREIGN ovtac_hv__or2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ovtac_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.520000 ;
    PORT
      LAYER li1 ;
        RECT 0.785 1.190 0.955 1.520 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.520000 ;
    PORT
      LAYER li1 ;
        RECT 1.565 1.190 1.735 1.520 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.630000 ;
    PORT
      LAYER li1 ;
        RECT 2.795 0.280 2.965 3.330 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 3.360 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 3.360 1.480 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.480 3.360 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.000 3.960 3.360 4.180 ;
        RECT 0.395 1.790 0.565 3.330 ;
        RECT 0.395 0.110 0.565 1.070 ;
        RECT 1.175 0.280 1.345 2.860 ;
        RECT 2.015 1.790 2.185 3.960 ;
        RECT 2.405 1.190 2.575 2.860 ;
        RECT 2.015 0.110 2.185 1.070 ;
        RECT 0.000 -0.110 3.360 0.110 ;
      LAYER met1 ;
        RECT 0.335 2.660 2.635 2.890 ;
  END
END ovtac_hv__or2_1
MACRO ovtac_hv__or2_2
  CLASS CORE ;
  FOREIGN ovtac_hv__or2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ovtac_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 0.665 1.190 0.835 1.520 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 1.445 1.190 1.615 1.520 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.630000 ;
    PORT
      LAYER li1 ;
        RECT 2.615 0.280 2.785 3.330 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 3.840 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 3.840 1.480 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.480 3.840 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.000 3.960 3.840 4.180 ;
        RECT 0.275 1.790 0.445 3.330 ;
        RECT 0.275 0.110 0.445 1.070 ;
        RECT 1.055 0.280 1.225 2.860 ;
        RECT 1.835 1.790 2.005 3.960 ;
        RECT 2.225 1.190 2.395 2.860 ;
        RECT 3.395 1.790 3.565 3.960 ;
        RECT 1.835 0.110 2.005 1.070 ;
        RECT 3.395 0.110 3.565 1.070 ;
        RECT 0.000 -0.110 3.840 0.110 ;
      LAYER met1 ;
        RECT 0.215 2.660 2.455 2.890 ;
  END
END ovtac_hv__or2_2
MACRO ovtac_hv__ao21_1
  CLASS CORE ;
  FOREIGN ovtac_hv__ao21_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.320 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ovtac_hv_site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 0.615 1.190 0.785 1.520 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 1.395 1.190 1.565 1.520 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 2.175 1.190 2.345 1.520 ;
    END
  END B1
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.630000 ;
    PORT
      LAYER li1 ;
        RECT 3.925 0.280 4.095 3.330 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.320 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 4.320 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 4.320 1.480 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.480 4.320 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.000 3.960 4.320 4.180 ;
        RECT 0.225 1.790 0.395 3.330 ;
        RECT 1.005 1.790 1.175 3.960 ;
        RECT 1.785 1.790 1.955 3.330 ;
        RECT 0.225 0.280 0.395 1.070 ;
        RECT 1.785 0.110 1.955 1.070 ;
        RECT 2.565 0.280 2.735 3.330 ;
        RECT 3.145 1.790 3.315 3.960 ;
        RECT 3.145 0.110 3.315 1.070 ;
        RECT 3.535 0.470 3.705 1.520 ;
        RECT 0.000 -0.110 4.320 0.110 ;
      LAYER met1 ;
        RECT 0.165 2.660 2.015 2.890 ;
        RECT 0.165 0.440 3.765 0.670 ;
  END
END ovtac_hv__ao21_1
MACRO ovtac_hv__ao21_2
  CLASS CORE ;
  FOREIGN ovtac_hv__ao21_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.280 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ovtac_hv_site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 0.705 1.190 0.875 1.520 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 1.485 1.190 1.655 1.520 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 2.265 1.190 2.435 1.520 ;
    END
  END B1
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.630000 ;
    PORT
      LAYER li1 ;
        RECT 4.015 0.280 4.185 3.330 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.280 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 5.280 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 5.280 1.480 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.480 5.280 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.000 3.960 5.280 4.180 ;
        RECT 0.315 1.790 0.485 3.330 ;
        RECT 1.095 1.790 1.265 3.960 ;
        RECT 1.875 1.790 2.045 3.330 ;
        RECT 0.315 0.280 0.485 1.070 ;
        RECT 1.875 0.110 2.045 1.070 ;
        RECT 2.655 0.280 2.825 3.330 ;
        RECT 3.235 1.790 3.405 3.960 ;
        RECT 4.795 1.790 4.965 3.960 ;
        RECT 3.235 0.110 3.405 1.070 ;
        RECT 3.625 0.470 3.795 1.520 ;
        RECT 4.795 0.110 4.965 1.070 ;
        RECT 0.000 -0.110 5.280 0.110 ;
      LAYER met1 ;
        RECT 0.255 2.660 2.105 2.890 ;
        RECT 0.255 0.440 3.855 0.670 ;
  END
END ovtac_hv__ao21_2
MACRO ovtac_hv__ao21_4
  CLASS CORE ;
  FOREIGN ovtac_hv__ao21_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.720 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ovtac_hv_site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 0.645 1.190 0.815 1.520 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 1.425 1.190 1.595 1.520 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 2.205 1.190 2.375 1.520 ;
    END
  END B1
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.260000 ;
    PORT
      LAYER met1 ;
        RECT 3.895 2.660 5.745 2.890 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.720 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 6.720 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 6.720 1.480 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.480 6.720 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.000 3.960 6.720 4.180 ;
        RECT 0.255 1.790 0.425 3.330 ;
        RECT 1.035 1.790 1.205 3.960 ;
        RECT 1.815 1.790 1.985 3.330 ;
        RECT 0.255 0.280 0.425 1.070 ;
        RECT 1.815 0.110 1.985 1.070 ;
        RECT 2.595 0.280 2.765 3.330 ;
        RECT 3.175 1.790 3.345 3.960 ;
        RECT 3.175 0.110 3.345 1.070 ;
        RECT 3.565 0.470 3.735 1.520 ;
        RECT 3.955 0.280 4.125 3.330 ;
        RECT 4.735 1.790 4.905 3.960 ;
        RECT 4.735 0.110 4.905 1.070 ;
        RECT 5.515 0.280 5.685 3.330 ;
        RECT 6.295 1.790 6.465 3.960 ;
        RECT 6.295 0.110 6.465 1.070 ;
        RECT 0.000 -0.110 6.720 0.110 ;
      LAYER met1 ;
        RECT 0.195 2.660 2.045 2.890 ;
        RECT 0.195 0.440 3.795 0.670 ;
  END
END ovtac_hv__ao21_4
MACRO ovtac_hv__ao22_1
  CLASS CORE ;
  FOREIGN ovtac_hv__ao22_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.280 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ovtac_hv_site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 0.705 1.190 0.875 1.520 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 1.485 1.190 1.655 1.520 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 3.045 1.190 3.215 1.520 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 2.265 1.190 2.435 1.520 ;
    END
  END B2
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.630000 ;
    PORT
      LAYER li1 ;
        RECT 4.795 0.280 4.965 3.330 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.280 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 5.280 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 5.280 1.480 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.480 5.280 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.000 3.960 5.280 4.180 ;
        RECT 0.315 1.790 0.485 3.330 ;
        RECT 1.095 1.790 1.265 3.960 ;
        RECT 1.875 1.790 2.045 3.330 ;
        RECT 0.315 0.280 0.485 1.070 ;
        RECT 1.875 0.110 2.045 1.070 ;
        RECT 2.655 0.470 2.825 3.330 ;
        RECT 3.435 1.790 3.605 3.330 ;
        RECT 4.015 1.790 4.185 3.960 ;
        RECT 3.435 0.280 3.605 1.070 ;
        RECT 4.015 0.110 4.185 1.070 ;
        RECT 4.405 0.470 4.575 1.520 ;
        RECT 0.000 -0.110 5.280 0.110 ;
      LAYER met1 ;
        RECT 0.255 2.660 3.665 2.890 ;
        RECT 0.255 0.440 4.635 0.670 ;
  END
END ovtac_hv__ao22_1
MACRO ovtac_hv__ao22_2
  CLASS CORE ;
  FOREIGN ovtac_hv__ao22_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.240 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ovtac_hv_site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 0.795 1.190 0.965 1.520 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 1.575 1.190 1.745 1.520 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 3.135 1.190 3.305 1.520 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 2.355 1.190 2.525 1.520 ;
    END
  END B2
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.630000 ;
    PORT
      LAYER li1 ;
        RECT 4.885 0.280 5.055 3.330 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.240 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 6.240 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 6.240 1.480 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.480 6.240 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.000 3.960 6.240 4.180 ;
        RECT 0.405 1.790 0.575 3.330 ;
        RECT 1.185 1.790 1.355 3.960 ;
        RECT 1.965 1.790 2.135 3.330 ;
        RECT 0.405 0.280 0.575 1.070 ;
        RECT 1.965 0.110 2.135 1.070 ;
        RECT 2.745 0.470 2.915 3.330 ;
        RECT 3.525 1.790 3.695 3.330 ;
        RECT 4.105 1.790 4.275 3.960 ;
        RECT 5.665 1.790 5.835 3.960 ;
        RECT 3.525 0.280 3.695 1.070 ;
        RECT 4.105 0.110 4.275 1.070 ;
        RECT 4.495 0.470 4.665 1.520 ;
        RECT 5.665 0.110 5.835 1.070 ;
        RECT 0.000 -0.110 6.240 0.110 ;
      LAYER met1 ;
        RECT 0.345 2.660 3.755 2.890 ;
        RECT 0.345 0.440 4.725 0.670 ;
  END
END ovtac_hv__ao22_2
MACRO ovtac_hv__c2_1
  CLASS CORE ;
  FOREIGN ovtac_hv__c2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ovtac_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.250000 ;
    PORT
      LAYER met1 ;
        RECT 1.595 1.920 3.445 2.150 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.250000 ;
    PORT
      LAYER met1 ;
        RECT 2.375 3.030 4.225 3.260 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.420000 ;
    ANTENNADIFFAREA 0.630000 ;
    PORT
      LAYER met1 ;
        RECT 0.755 2.660 5.395 2.890 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.760 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 5.760 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 5.760 1.480 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.480 5.760 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.000 3.960 5.760 4.180 ;
        RECT 0.425 1.790 0.595 3.330 ;
        RECT 0.815 1.190 0.985 2.860 ;
        RECT 0.425 0.280 0.595 1.070 ;
        RECT 1.265 0.280 1.435 3.330 ;
        RECT 1.655 1.190 1.825 2.120 ;
        RECT 2.435 1.190 2.605 3.230 ;
        RECT 2.825 1.790 2.995 3.960 ;
        RECT 3.215 1.190 3.385 2.120 ;
        RECT 3.605 1.790 3.775 3.330 ;
        RECT 3.995 1.190 4.165 3.230 ;
        RECT 4.385 1.790 4.555 3.960 ;
        RECT 2.825 0.110 2.995 1.070 ;
        RECT 3.605 0.280 3.775 1.070 ;
        RECT 4.385 0.110 4.555 1.070 ;
        RECT 4.775 0.470 4.945 1.520 ;
        RECT 5.165 0.280 5.335 3.330 ;
        RECT 0.000 -0.110 5.760 0.110 ;
      LAYER met1 ;
        RECT 0.365 2.290 3.835 2.520 ;
        RECT 0.365 0.810 3.835 1.040 ;
        RECT 1.205 0.440 5.005 0.670 ;
  END
END ovtac_hv__c2_1
MACRO ovtac_hv__c2_2
  CLASS CORE ;
  FOREIGN ovtac_hv__c2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.240 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ovtac_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.250000 ;
    PORT
      LAYER met1 ;
        RECT 1.445 1.920 3.295 2.150 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.250000 ;
    PORT
      LAYER met1 ;
        RECT 2.225 3.030 4.075 3.260 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.420000 ;
    ANTENNADIFFAREA 0.630000 ;
    PORT
      LAYER met1 ;
        RECT 0.605 2.660 5.245 2.890 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.240 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 6.240 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 6.240 1.480 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.480 6.240 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.000 3.960 6.240 4.180 ;
        RECT 0.275 1.790 0.445 3.330 ;
        RECT 0.665 1.190 0.835 2.860 ;
        RECT 0.275 0.280 0.445 1.070 ;
        RECT 1.115 0.280 1.285 3.330 ;
        RECT 1.505 1.190 1.675 2.120 ;
        RECT 2.285 1.190 2.455 3.230 ;
        RECT 2.675 1.790 2.845 3.960 ;
        RECT 3.065 1.190 3.235 2.120 ;
        RECT 3.455 1.790 3.625 3.330 ;
        RECT 3.845 1.190 4.015 3.230 ;
        RECT 4.235 1.790 4.405 3.960 ;
        RECT 2.675 0.110 2.845 1.070 ;
        RECT 3.455 0.280 3.625 1.070 ;
        RECT 4.235 0.110 4.405 1.070 ;
        RECT 4.625 0.470 4.795 1.520 ;
        RECT 5.015 0.280 5.185 3.330 ;
        RECT 5.795 1.790 5.965 3.960 ;
        RECT 5.795 0.110 5.965 1.070 ;
        RECT 0.000 -0.110 6.240 0.110 ;
      LAYER met1 ;
        RECT 0.215 2.290 3.685 2.520 ;
        RECT 0.215 0.810 3.685 1.040 ;
        RECT 1.055 0.440 4.855 0.670 ;
  END
END ovtac_hv__c2_2
MACRO ovtac_hv__c2_4
  CLASS CORE ;
  FOREIGN ovtac_hv__c2_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.680 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ovtac_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.250000 ;
    PORT
      LAYER met1 ;
        RECT 1.385 1.920 3.235 2.150 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.250000 ;
    PORT
      LAYER met1 ;
        RECT 2.165 3.030 4.015 3.260 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.420000 ;
    ANTENNADIFFAREA 1.260000 ;
    PORT
      LAYER met1 ;
        RECT 0.545 2.660 6.745 2.890 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.680 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 7.680 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 7.680 1.480 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.480 7.680 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.000 3.960 7.680 4.180 ;
        RECT 0.215 1.790 0.385 3.330 ;
        RECT 0.605 1.190 0.775 2.860 ;
        RECT 0.215 0.280 0.385 1.070 ;
        RECT 1.055 0.280 1.225 3.330 ;
        RECT 1.445 1.190 1.615 2.120 ;
        RECT 2.225 1.190 2.395 3.230 ;
        RECT 2.615 1.790 2.785 3.960 ;
        RECT 3.005 1.190 3.175 2.120 ;
        RECT 3.395 1.790 3.565 3.330 ;
        RECT 3.785 1.190 3.955 3.230 ;
        RECT 4.175 1.790 4.345 3.960 ;
        RECT 2.615 0.110 2.785 1.070 ;
        RECT 3.395 0.280 3.565 1.070 ;
        RECT 4.175 0.110 4.345 1.070 ;
        RECT 4.565 0.470 4.735 1.520 ;
        RECT 4.955 0.280 5.125 3.330 ;
        RECT 5.735 1.790 5.905 3.960 ;
        RECT 5.735 0.110 5.905 1.070 ;
        RECT 6.515 0.280 6.685 3.330 ;
        RECT 7.295 1.790 7.465 3.960 ;
        RECT 7.295 0.110 7.465 1.070 ;
        RECT 0.000 -0.110 7.680 0.110 ;
      LAYER met1 ;
        RECT 0.155 2.290 3.625 2.520 ;
        RECT 0.155 0.810 3.625 1.040 ;
        RECT 0.995 0.440 4.795 0.670 ;
  END
END ovtac_hv__c2_4
MACRO ovtac_hv__c2r_1
  CLASS CORE ;
  FOREIGN ovtac_hv__c2r_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.720 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ovtac_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.250000 ;
    PORT
      LAYER met1 ;
        RECT 1.395 3.030 3.245 3.260 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.250000 ;
    PORT
      LAYER met1 ;
        RECT 2.175 3.400 4.025 3.630 ;
    END
  END B
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 4.575 1.190 4.745 1.520 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.420000 ;
    ANTENNADIFFAREA 0.630000 ;
    PORT
      LAYER met1 ;
        RECT 0.555 2.660 6.555 2.890 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.720 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 6.720 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 6.720 1.480 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.480 6.720 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.000 3.960 6.720 4.180 ;
        RECT 0.225 1.790 0.395 3.330 ;
        RECT 0.615 1.190 0.785 2.860 ;
        RECT 0.225 0.280 0.395 1.070 ;
        RECT 1.065 0.280 1.235 3.330 ;
        RECT 1.455 1.190 1.625 3.230 ;
        RECT 2.235 1.190 2.405 3.600 ;
        RECT 2.625 1.790 2.795 3.960 ;
        RECT 3.015 1.190 3.185 3.230 ;
        RECT 3.405 1.790 3.575 3.330 ;
        RECT 3.795 1.190 3.965 3.600 ;
        RECT 4.185 1.790 4.355 3.960 ;
        RECT 4.965 1.790 5.135 3.330 ;
        RECT 5.545 1.790 5.715 3.960 ;
        RECT 5.935 1.190 6.105 2.490 ;
        RECT 2.625 0.280 2.795 1.070 ;
        RECT 3.405 0.280 3.575 1.070 ;
        RECT 4.185 0.280 4.355 1.070 ;
        RECT 4.965 0.110 5.135 1.070 ;
        RECT 5.545 0.110 5.715 1.070 ;
        RECT 6.325 0.280 6.495 3.330 ;
        RECT 0.000 -0.110 6.720 0.110 ;
      LAYER met1 ;
        RECT 1.005 2.290 6.165 2.520 ;
        RECT 0.165 1.920 3.635 2.150 ;
        RECT 2.565 0.810 4.415 1.040 ;
        RECT 0.165 0.440 3.635 0.670 ;
  END
END ovtac_hv__c2r_1
MACRO ovtac_hv__c2r_2
  CLASS CORE ;
  FOREIGN ovtac_hv__c2r_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.680 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ovtac_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.250000 ;
    PORT
      LAYER met1 ;
        RECT 1.485 3.030 3.335 3.260 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.250000 ;
    PORT
      LAYER met1 ;
        RECT 2.265 3.400 4.115 3.630 ;
    END
  END B
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 4.665 1.190 4.835 1.520 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.420000 ;
    ANTENNADIFFAREA 0.630000 ;
    PORT
      LAYER met1 ;
        RECT 0.645 2.660 6.645 2.890 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.680 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 7.680 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 7.680 1.480 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.480 7.680 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.000 3.960 7.680 4.180 ;
        RECT 0.315 1.790 0.485 3.330 ;
        RECT 0.705 1.190 0.875 2.860 ;
        RECT 0.315 0.280 0.485 1.070 ;
        RECT 1.155 0.280 1.325 3.330 ;
        RECT 1.545 1.190 1.715 3.230 ;
        RECT 2.325 1.190 2.495 3.600 ;
        RECT 2.715 1.790 2.885 3.960 ;
        RECT 3.105 1.190 3.275 3.230 ;
        RECT 3.495 1.790 3.665 3.330 ;
        RECT 3.885 1.190 4.055 3.600 ;
        RECT 4.275 1.790 4.445 3.960 ;
        RECT 5.055 1.790 5.225 3.330 ;
        RECT 5.635 1.790 5.805 3.960 ;
        RECT 6.025 1.190 6.195 2.490 ;
        RECT 2.715 0.280 2.885 1.070 ;
        RECT 3.495 0.280 3.665 1.070 ;
        RECT 4.275 0.280 4.445 1.070 ;
        RECT 5.055 0.110 5.225 1.070 ;
        RECT 5.635 0.110 5.805 1.070 ;
        RECT 6.415 0.280 6.585 3.330 ;
        RECT 7.195 1.790 7.365 3.960 ;
        RECT 7.195 0.110 7.365 1.070 ;
        RECT 0.000 -0.110 7.680 0.110 ;
      LAYER met1 ;
        RECT 1.095 2.290 6.255 2.520 ;
        RECT 0.255 1.920 3.725 2.150 ;
        RECT 2.655 0.810 4.505 1.040 ;
        RECT 0.255 0.440 3.725 0.670 ;
  END
END ovtac_hv__c2r_2
MACRO ovtac_hv__c3_1
  CLASS CORE ;
  FOREIGN ovtac_hv__c3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.200 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ovtac_hv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.250000 ;
    PORT
      LAYER met1 ;
        RECT 2.225 3.400 4.195 3.630 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.250000 ;
    PORT
      LAYER met1 ;
        RECT 1.445 1.920 4.975 2.150 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.250000 ;
    PORT
      LAYER met1 ;
        RECT 0.665 2.660 5.755 2.890 ;
    END
  END C
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.420000 ;
    ANTENNADIFFAREA 0.630000 ;
    PORT
      LAYER met1 ;
        RECT 3.065 2.290 6.925 2.520 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.200 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 7.200 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 7.200 1.480 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.480 7.200 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.000 3.960 7.200 4.180 ;
        RECT 0.335 1.790 0.505 3.960 ;
        RECT 0.725 1.190 0.895 2.860 ;
        RECT 1.505 1.190 1.675 2.120 ;
        RECT 2.285 1.190 2.455 3.600 ;
        RECT 0.335 0.110 0.505 1.070 ;
        RECT 2.675 0.280 2.845 3.330 ;
        RECT 3.125 1.190 3.295 2.490 ;
        RECT 3.575 1.790 3.745 3.330 ;
        RECT 3.965 1.190 4.135 3.600 ;
        RECT 4.355 1.790 4.525 3.960 ;
        RECT 4.745 1.190 4.915 2.120 ;
        RECT 5.135 1.790 5.305 3.330 ;
        RECT 5.525 1.190 5.695 2.860 ;
        RECT 5.915 1.790 6.085 3.960 ;
        RECT 3.575 0.280 3.745 1.070 ;
        RECT 4.355 0.110 4.525 1.070 ;
        RECT 5.135 0.280 5.305 1.070 ;
        RECT 5.915 0.110 6.085 1.070 ;
        RECT 6.305 0.470 6.475 1.520 ;
        RECT 6.695 0.280 6.865 3.330 ;
        RECT 0.000 -0.110 7.200 0.110 ;
      LAYER met1 ;
        RECT 3.515 3.030 5.365 3.260 ;
        RECT 3.515 0.810 5.365 1.040 ;
        RECT 2.615 0.440 6.535 0.670 ;
  END
END ovtac_hv__c3_1
MACRO ovtac_hv__cd2_1
  CLASS CORE ;
  FOREIGN ovtac_hv__cd2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.560 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ovtac_hv_site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 1.435 1.190 1.605 1.520 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 2.215 1.190 2.385 1.520 ;
    END
  END A1
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 7.595 1.190 7.765 1.520 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.125000 ;
    PORT
      LAYER li1 ;
        RECT 8.375 1.190 8.545 1.520 ;
    END
  END B1
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.630000 ;
    PORT
      LAYER li1 ;
        RECT 10.125 0.280 10.295 3.330 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.560 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 10.560 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 10.560 1.480 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.480 10.560 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.000 3.960 10.560 4.180 ;
        RECT 0.265 0.280 0.435 3.330 ;
        RECT 1.045 1.790 1.215 3.960 ;
        RECT 0.655 0.470 0.825 1.520 ;
        RECT 1.045 0.110 1.215 1.070 ;
        RECT 1.825 0.280 1.995 2.120 ;
        RECT 2.605 1.790 2.775 3.330 ;
        RECT 3.185 1.790 3.355 3.330 ;
        RECT 3.575 1.190 3.745 2.490 ;
        RECT 3.965 1.790 4.135 3.960 ;
        RECT 4.355 1.190 4.525 2.120 ;
        RECT 4.745 1.790 4.915 3.330 ;
        RECT 5.195 1.190 5.365 2.860 ;
        RECT 2.605 0.110 2.775 1.070 ;
        RECT 3.185 0.280 3.355 1.070 ;
        RECT 3.965 0.110 4.135 1.070 ;
        RECT 4.745 0.280 4.915 1.070 ;
        RECT 5.645 0.280 5.815 3.330 ;
        RECT 6.035 1.190 6.205 2.120 ;
        RECT 6.815 1.190 6.985 2.490 ;
        RECT 7.205 1.790 7.375 3.960 ;
        RECT 7.205 0.110 7.375 1.070 ;
        RECT 7.985 0.280 8.155 2.490 ;
        RECT 8.765 1.790 8.935 3.330 ;
        RECT 9.345 1.790 9.515 3.960 ;
        RECT 9.735 1.190 9.905 2.860 ;
        RECT 8.765 0.110 8.935 1.070 ;
        RECT 9.345 0.110 9.515 1.070 ;
        RECT 0.000 -0.110 10.560 0.110 ;
      LAYER met1 ;
        RECT 3.125 3.030 4.975 3.260 ;
        RECT 0.205 2.660 9.965 2.890 ;
        RECT 3.515 2.290 8.995 2.520 ;
        RECT 1.765 1.920 6.265 2.150 ;
        RECT 3.125 0.810 4.975 1.040 ;
        RECT 0.595 0.440 5.875 0.670 ;
  END
END ovtac_hv__cd2_1
MACRO ovtac_hv__enc14_1
  CLASS CORE ;
  FOREIGN ovtac_hv__enc14_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 21.600 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ovtac_hv_site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 4.500000 ;
    PORT
      LAYER met1 ;
        RECT 1.535 2.290 9.425 2.520 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 4.500000 ;
    PORT
      LAYER met1 ;
        RECT 12.175 2.290 20.065 2.520 ;
    END
  END A1
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 4.500000 ;
    PORT
      LAYER met1 ;
        RECT 2.315 2.660 14.805 2.890 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 4.500000 ;
    PORT
      LAYER met1 ;
        RECT 6.795 0.440 19.285 0.670 ;
    END
  END B1
  PIN E0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.420000 ;
    ANTENNADIFFAREA 0.630000 ;
    PORT
      LAYER met1 ;
        RECT 0.695 0.440 5.335 0.670 ;
    END
  END E0
  PIN E1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.420000 ;
    ANTENNADIFFAREA 0.630000 ;
    PORT
      LAYER met1 ;
        RECT 5.625 1.920 10.265 2.150 ;
    END
  END E1
  PIN E2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.420000 ;
    ANTENNADIFFAREA 0.630000 ;
    PORT
      LAYER met1 ;
        RECT 11.335 1.920 15.975 2.150 ;
    END
  END E2
  PIN E3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.420000 ;
    ANTENNADIFFAREA 0.630000 ;
    PORT
      LAYER met1 ;
        RECT 16.265 2.660 20.905 2.890 ;
    END
  END E3
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 21.600 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 21.600 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 21.600 1.480 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.480 21.600 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.000 3.960 21.600 4.180 ;
        RECT 0.365 1.790 0.535 3.330 ;
        RECT 0.365 0.280 0.535 1.070 ;
        RECT 0.755 0.470 0.925 1.520 ;
        RECT 1.205 0.280 1.375 3.330 ;
        RECT 1.595 1.190 1.765 2.490 ;
        RECT 2.375 1.190 2.545 2.860 ;
        RECT 2.765 1.790 2.935 3.960 ;
        RECT 3.155 1.190 3.325 2.490 ;
        RECT 3.545 1.790 3.715 3.330 ;
        RECT 3.935 1.190 4.105 2.860 ;
        RECT 4.325 1.790 4.495 3.960 ;
        RECT 4.715 1.190 4.885 2.120 ;
        RECT 2.765 0.110 2.935 1.070 ;
        RECT 3.545 0.280 3.715 1.070 ;
        RECT 4.325 0.110 4.495 1.070 ;
        RECT 5.105 0.280 5.275 3.330 ;
        RECT 5.685 0.280 5.855 3.330 ;
        RECT 6.075 1.190 6.245 3.230 ;
        RECT 6.465 1.790 6.635 3.960 ;
        RECT 7.245 1.790 7.415 3.600 ;
        RECT 6.465 0.110 6.635 1.070 ;
        RECT 6.855 0.470 7.025 1.520 ;
        RECT 7.635 1.190 7.805 2.490 ;
        RECT 8.025 1.790 8.195 3.960 ;
        RECT 7.245 0.280 7.415 1.070 ;
        RECT 8.025 0.110 8.195 1.070 ;
        RECT 8.415 0.470 8.585 1.520 ;
        RECT 9.195 1.190 9.365 2.490 ;
        RECT 9.585 0.280 9.755 3.330 ;
        RECT 10.035 1.190 10.205 2.120 ;
        RECT 10.425 1.790 10.595 3.600 ;
        RECT 11.005 1.790 11.175 3.600 ;
        RECT 11.395 1.190 11.565 2.120 ;
        RECT 10.425 0.280 10.595 1.070 ;
        RECT 11.005 0.280 11.175 1.070 ;
        RECT 11.845 0.280 12.015 3.330 ;
        RECT 12.235 1.190 12.405 2.490 ;
        RECT 13.015 1.190 13.185 2.860 ;
        RECT 13.405 1.790 13.575 3.960 ;
        RECT 13.795 1.190 13.965 2.490 ;
        RECT 14.185 1.790 14.355 3.600 ;
        RECT 14.575 1.190 14.745 2.860 ;
        RECT 14.965 1.790 15.135 3.960 ;
        RECT 15.355 1.190 15.525 3.230 ;
        RECT 13.405 0.110 13.575 1.070 ;
        RECT 14.185 0.280 14.355 1.070 ;
        RECT 14.965 0.110 15.135 1.070 ;
        RECT 15.745 0.280 15.915 3.330 ;
        RECT 16.325 0.280 16.495 3.330 ;
        RECT 16.715 1.190 16.885 2.120 ;
        RECT 17.105 1.790 17.275 3.960 ;
        RECT 17.885 1.790 18.055 3.330 ;
        RECT 17.105 0.110 17.275 1.070 ;
        RECT 17.495 0.470 17.665 1.520 ;
        RECT 18.275 1.190 18.445 2.490 ;
        RECT 18.665 1.790 18.835 3.960 ;
        RECT 17.885 0.280 18.055 1.070 ;
        RECT 18.665 0.110 18.835 1.070 ;
        RECT 19.055 0.470 19.225 1.520 ;
        RECT 19.835 1.190 20.005 2.490 ;
        RECT 20.225 0.280 20.395 3.330 ;
        RECT 20.675 1.190 20.845 2.860 ;
        RECT 21.065 1.790 21.235 3.330 ;
        RECT 21.065 0.280 21.235 1.070 ;
        RECT 0.000 -0.110 21.600 0.110 ;
      LAYER met1 ;
        RECT 7.185 3.400 10.655 3.630 ;
        RECT 10.945 3.400 14.415 3.630 ;
        RECT 0.305 3.030 3.775 3.260 ;
        RECT 6.015 3.030 9.815 3.260 ;
        RECT 11.785 3.030 15.585 3.260 ;
        RECT 17.825 3.030 21.295 3.260 ;
        RECT 1.145 1.920 4.945 2.150 ;
        RECT 16.655 1.920 20.455 2.150 ;
        RECT 0.305 0.810 3.775 1.040 ;
        RECT 7.185 0.810 10.655 1.040 ;
        RECT 10.945 0.810 14.415 1.040 ;
        RECT 17.825 0.810 21.295 1.040 ;
  END
END ovtac_hv__enc14_1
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
        RECT 0.000 0.170 0.960 1.480 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.480 0.960 4.070 ;
      LAYER met1 ;
        RECT 0.000 3.830 0.960 4.310 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 3.960 0.960 4.180 ;
        RECT 0.395 2.025 0.565 3.960 ;
        RECT 0.395 0.110 0.565 0.935 ;
        RECT 0.000 -0.110 0.960 0.110 ;
  END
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
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 0.480 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 0.480 1.480 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.180 1.480 0.660 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.000 3.960 0.480 4.180 ;
        RECT 0.000 -0.110 0.480 0.110 ;
  END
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
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 0.960 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 0.960 1.480 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.480 0.960 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.000 3.960 0.960 4.180 ;
        RECT 0.000 -0.110 0.960 0.110 ;
  END
END ovtac_hv__fill_2
MACRO ovtac_hv__fill_3
  CLASS CORE SPACER ;
  FOREIGN ovtac_hv__fill_3 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ovtac_hv_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 1.440 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 1.440 1.480 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.480 1.440 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.000 3.960 1.440 4.180 ;
        RECT 0.000 -0.110 1.440 0.110 ;
  END
END ovtac_hv__fill_3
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
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 1.920 4.310 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.170 1.920 1.480 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.480 1.920 4.070 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.000 3.960 1.920 4.180 ;
        RECT 0.000 -0.110 1.920 0.110 ;
  END
END ovtac_hv__fill_4
END LIBRARY
