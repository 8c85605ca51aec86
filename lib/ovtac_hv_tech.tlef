# ovtac_hv tech LEF, written by gen/tlef.tcl from tech/template.tcl and tech/layers.tcl
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MANUFACTURINGGRID 0.005 ;

SITE ovtac_hv_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 4.07 ;
END ovtac_hv_site

LAYER nwell
  TYPE MASTERSLICE ;
END nwell

LAYER pwell
  TYPE MASTERSLICE ;
END pwell

LAYER li1
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.48 ;
  OFFSET 0.24 ;
  WIDTH 0.17 ;
  MINWIDTH 0.17 ;
  SPACING 0.17 ;
  AREA 0.0561 ;
  RESISTANCE RPERSQ 12.2 ;
  CAPACITANCE CPERSQDIST 36.9866e-6 ;
  EDGECAPACITANCE 40.697e-6 ;
END li1

LAYER mcon
  TYPE CUT ;
  WIDTH 0.17 ;
  SPACING 0.19 ;
  RESISTANCE 9.249 ;
END mcon

LAYER met1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.37 ;
  OFFSET 0.185 ;
  WIDTH 0.14 ;
  MINWIDTH 0.14 ;
  SPACINGTABLE
    PARALLELRUNLENGTH 0
    WIDTH 0 0.14
    WIDTH 3.0 0.28 ;
  MINENCLOSEDAREA 0.14 ;
  AREA 0.083 ;
  RESISTANCE RPERSQ 0.125 ;
  CAPACITANCE CPERSQDIST 25.7784e-6 ;
  EDGECAPACITANCE 40.567e-6 ;
END met1

LAYER via
  TYPE CUT ;
  WIDTH 0.15 ;
  SPACING 0.17 ;
  RESISTANCE 4.5 ;
END via

LAYER met2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.48 ;
  OFFSET 0.24 ;
  WIDTH 0.14 ;
  MINWIDTH 0.14 ;
  SPACINGTABLE
    PARALLELRUNLENGTH 0
    WIDTH 0 0.14
    WIDTH 3.0 0.28 ;
  MINENCLOSEDAREA 0.14 ;
  AREA 0.0676 ;
  RESISTANCE RPERSQ 0.125 ;
  CAPACITANCE CPERSQDIST 16.9423e-6 ;
  EDGECAPACITANCE 37.759e-6 ;
END met2

LAYER via2
  TYPE CUT ;
  WIDTH 0.20 ;
  SPACING 0.20 ;
  RESISTANCE 3.369 ;
END via2

LAYER met3
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.74 ;
  OFFSET 0.37 ;
  WIDTH 0.30 ;
  MINWIDTH 0.30 ;
  SPACINGTABLE
    PARALLELRUNLENGTH 0
    WIDTH 0 0.30
    WIDTH 3.0 0.4 ;
  AREA 0.24 ;
  RESISTANCE RPERSQ 0.047 ;
  CAPACITANCE CPERSQDIST 12.3729e-6 ;
  EDGECAPACITANCE 40.989e-6 ;
END met3

LAYER via3
  TYPE CUT ;
  WIDTH 0.20 ;
  SPACING 0.20 ;
  RESISTANCE 0.377 ;
END via3

LAYER met4
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.96 ;
  OFFSET 0.48 ;
  WIDTH 0.30 ;
  MINWIDTH 0.30 ;
  SPACINGTABLE
    PARALLELRUNLENGTH 0
    WIDTH 0 0.30
    WIDTH 3.0 0.4 ;
  AREA 0.24 ;
  RESISTANCE RPERSQ 0.047 ;
  CAPACITANCE CPERSQDIST 8.41537e-6 ;
  EDGECAPACITANCE 36.676e-6 ;
END met4

LAYER via4
  TYPE CUT ;
  WIDTH 0.80 ;
  SPACING 0.80 ;
  RESISTANCE 0.006 ;
END via4

LAYER met5
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 3.33 ;
  OFFSET 1.665 ;
  WIDTH 1.60 ;
  MINWIDTH 1.60 ;
  SPACING 1.60 ;
  AREA 4.0 ;
  RESISTANCE RPERSQ 0.0285 ;
  CAPACITANCE CPERSQDIST 6.32063e-6 ;
  EDGECAPACITANCE 38.851e-6 ;
END met5

VIA LI1_MET1_VIA DEFAULT
  LAYER li1 ;
    RECT -0.085 -0.085 0.085 0.085 ;
  LAYER mcon ;
    RECT -0.085 -0.085 0.085 0.085 ;
  LAYER met1 ;
    RECT -0.145 -0.115 0.145 0.115 ;
END LI1_MET1_VIA

VIA MET1_MET2_VIA DEFAULT
  LAYER met1 ;
    RECT -0.160 -0.130 0.160 0.130 ;
  LAYER via ;
    RECT -0.075 -0.075 0.075 0.075 ;
  LAYER met2 ;
    RECT -0.130 -0.160 0.130 0.160 ;
END MET1_MET2_VIA

VIA MET2_MET3_VIA DEFAULT
  LAYER met2 ;
    RECT -0.140 -0.185 0.140 0.185 ;
  LAYER via2 ;
    RECT -0.100 -0.100 0.100 0.100 ;
  LAYER met3 ;
    RECT -0.365 -0.165 0.365 0.165 ;
END MET2_MET3_VIA

VIA MET3_MET4_VIA DEFAULT
  LAYER met3 ;
    RECT -0.375 -0.160 0.375 0.160 ;
  LAYER via3 ;
    RECT -0.100 -0.100 0.100 0.100 ;
  LAYER met4 ;
    RECT -0.165 -0.365 0.165 0.365 ;
END MET3_MET4_VIA

VIA MET4_MET5_VIA DEFAULT
  LAYER met4 ;
    RECT -0.590 -0.590 0.590 0.590 ;
  LAYER via4 ;
    RECT -0.400 -0.400 0.400 0.400 ;
  LAYER met5 ;
    RECT -0.710 -0.710 0.710 0.710 ;
END MET4_MET5_VIA

END LIBRARY
