# Routing layers for the tech LEF (sky130 rule values; pitches of li1/met1 come from template.tcl)
# name  direction pitch-key-or-value width spacing (um)   rule names
set ::TPL_LAYERS {
    li1  VERTICAL   li_pitch  0.17 0.17   "li.1 li.3"
    met1 HORIZONTAL m1_pitch  0.14 0.14   "m1.1 m1.2"
    met2 VERTICAL   0.48      0.14 0.14   "m2.1 m2.2"
    met3 HORIZONTAL 0.74      0.30 0.30   "m3.1 m3.2"
    met4 VERTICAL   0.96      0.30 0.30   "m4.1 m4.2"
    met5 HORIZONTAL 3.33      1.60 1.60   "m5.1 m5.2"
}
# cut layers: name below above width spacing enclosure-below {a b} enclosure-above {a b}
set ::TPL_CUTS {
    mcon  li1  met1 0.17 0.19 {0 0}       {0.03 0.06}
    via   met1 met2 0.15 0.17 {0.055 0.085} {0.055 0.085}
    via2  met2 met3 0.20 0.20 {0.04 0.085}  {0.065 0.065}
    via3  met3 met4 0.20 0.20 {0.06 0.09}   {0.065 0.065}
    via4  met4 met5 0.80 0.80 {0.19 0.19}   {0.31 0.31}
}
