# Routing and cut layers for the tech LEF, the OpenROAD tracks and the RC settings.
# Rule values are the sky130 design rules (named in the last column); sheet resistance and
# capacitance are the process figures (ohm/sq, pF/um^2 area, pF/um fringe per edge).
# pitch/offset of li1 and met1 are keys of template.tcl (the cell grid); the upper layers are
# multiples of it.
# name  direction  pitch     offset     width spacing area   rpersq cpersq      edgecap    rules
set ::TPL_LAYERS {
    li1  VERTICAL   li_pitch  li_offset  0.17  0.17  0.0561  12.2   36.9866e-6  40.697e-6  "li.1 li.3 li.6"
    met1 HORIZONTAL m1_pitch  m1_offset  0.14  0.14  0.083   0.125  25.7784e-6  40.567e-6  "m1.1 m1.2 m1.6"
    met2 VERTICAL   0.48      0.24       0.14  0.14  0.0676  0.125  16.9423e-6  37.759e-6  "m2.1 m2.2 m2.6"
    met3 HORIZONTAL 0.74      0.37       0.30  0.30  0.24    0.047  12.3729e-6  40.989e-6  "m3.1 m3.2 m3.6"
    met4 VERTICAL   0.96      0.48       0.30  0.30  0.24    0.047  8.41537e-6  36.676e-6  "m4.1 m4.2 m4.4a"
    met5 HORIZONTAL 3.33      1.665      1.60  1.60  4.0     0.0285 6.32063e-6  38.851e-6  "m5.1 m5.2 m5.4"
}
# wide-metal spacing (rule m1.3b / m2.3b / m3.3c / m4.3b): width above which, spacing
set ::TPL_WIDESPACE {
    met1 {3.0 0.28}  met2 {3.0 0.28}  met3 {3.0 0.4}  met4 {3.0 0.4}
}
# minimum area of a hole enclosed by the layer (m1.7, m2.7)
set ::TPL_MINENCL { met1 0.14  met2 0.14 }
# cut layers: name below above width spacing enclosure-below {a b} enclosure-above {a b} ohm/cut
set ::TPL_CUTS {
    mcon  li1  met1 0.17 0.19 {0 0}         {0.03 0.06}   9.249
    via   met1 met2 0.15 0.17 {0.055 0.085} {0.055 0.085} 4.5
    via2  met2 met3 0.20 0.20 {0.04 0.085}  {0.065 0.065} 3.369
    via3  met3 met4 0.20 0.20 {0.06 0.09}   {0.065 0.065} 0.377
    via4  met4 met5 0.80 0.80 {0.19 0.19}   {0.31 0.31}   0.006
}
# layer value: pitch/offset given as a template key are read from template.tcl
proc tpl_layer_val {v} { if {[string is double $v]} { return $v }; return [tpl $v] }
