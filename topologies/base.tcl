# Transistor-level topology templates (schematic side; never read from the layout).
# Each proc returns device lines {name type D G S B W L}; W and L in um, one line per finger.
# type n = sky130_fd_pr__nfet_g5v0d10v5, p = sky130_fd_pr__pfet_g5v0d10v5.
# Finger widths come from the template (wn, wp); L from gate_l.

proc topo_inverter {pfx in out fingers} {
    set d {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend d [list MN$pfx$i n $out $in VGND VNB [tpl wn] [tpl gate_l]]
        lappend d [list MP$pfx$i p $out $in VPWR VPB [tpl wp] [tpl gate_l]]
    }
    return $d
}
# INV Xk: k fingers
proc topo_inv {drive} { return [topo_inverter "" A Y $drive] }
# BUF Xk: a one-finger input inverter driving a k-finger output inverter
proc topo_buf {drive} {
    return [concat [topo_inverter 1_ A n1 1] [topo_inverter 2_ n1 X $drive]]
}
# TIEHI: two pfet fingers VPWR->HI held on by n0; nfet keeps n0 at VGND with its gate on HI
# (two output fingers: one 1.5 um pfet gives 70 mV at ss 125 C and 10 uA, over the 50 mV mark)
proc topo_tiehi {drive} {
    return [list [list MP0 p HI n0 VPWR VPB [tpl wp] [tpl gate_l]] \
                 [list MP1 p HI n0 VPWR VPB [tpl wp] [tpl gate_l]] \
                 [list MN0 n n0 HI VGND VNB [tpl wn] [tpl gate_l]]]
}
# TIELO: two nfet fingers LO->VGND held on by p0; pfet keeps p0 at VPWR with its gate on LO
proc topo_tielo {drive} {
    return [list [list MN0 n LO p0 VGND VNB [tpl wn] [tpl gate_l]] \
                 [list MN1 n LO p0 VGND VNB [tpl wn] [tpl gate_l]] \
                 [list MP0 p p0 LO VPWR VPB [tpl wp] [tpl gate_l]]]
}
proc topo_none {drive} { return {} }

# cell base name -> topology proc
set ::OV_TOPO {inv topo_inv buf topo_buf tiehi topo_tiehi tielo topo_tielo tap topo_none fill topo_none}
