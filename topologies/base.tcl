# Transistor-level topology templates (schematic side; never read from the layout).
# Each proc returns device lines {name type D G S B W L}; W and L in um, one line per finger.
# type n = sky130_fd_pr__nfet_g5v0d10v5, p = sky130_fd_pr__pfet_g5v0d10v5.
# Finger widths come from the template (wn, wp); L from gate_l.

proc topo_inverter {pfx in out fingers {size ""}} {
    set d {}
    set sfx [expr {$size eq "" ? "" : "_$size"}]
    for {set i 0} {$i < $fingers} {incr i} {
        lappend d [list MN$pfx$i n $out $in VGND VNB [tpl wn$sfx] [tpl gate_l]]
        lappend d [list MP$pfx$i p $out $in VPWR VPB [tpl wp$sfx] [tpl gate_l]]
    }
    return $d
}
# INV Xk: k fingers
proc topo_inv {drive} { return [topo_inverter "" A Y $drive] }
# BUF Xk: a one-finger input inverter (buf_2: wn_in / wp_in) driving a k-finger output inverter
proc topo_buf {drive} {
    return [concat [topo_inverter 1_ A n1 1 [expr {$drive == 2 ? "in" : ""}]] [topo_inverter 2_ n1 X $drive]]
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

# (SPICE is case-blind: internal node names must not clash with pins, so no x or y)
# device helpers: n/p finger with X1 widths
# (size: the template's wn_<size> / wp_<size>, the same numbers the layout's sized gate columns use)
proc N {name d g s {size ""}} { return [list $name n $d $g $s VNB [tpl [expr {$size eq "" ? "wn" : "wn_$size"}]] [tpl gate_l]] }
proc P {name d g s {size ""}} { return [list $name p $d $g $s VPB [tpl [expr {$size eq "" ? "wp" : "wp_$size"}]] [tpl gate_l]] }

# OR2: NOR2 (nfets A, B in parallel; pfets VPWR-B-m-A-n0; or2_1: wn_nor / wp_nor) + output inverter
proc topo_or2 {drive} {
    set z [expr {$drive == 1 ? "nor" : ""}]
    return [concat [list [N MNA n0 A VGND $z] [N MNB n0 B VGND $z] [P MPB m B VPWR $z] [P MPA n0 A m $z]] \
                   [topo_inverter O_ n0 X $drive]]
}
# AO21: AOI21 (n: n0-A1-sa-A2-VGND, n0-B1-VGND; p: VPWR-(A1|A2)-m-B1-n0) + output inverter
proc topo_ao21 {drive} {
    return [concat [list [N MNA1 n0 A1 sa] [N MNA2 sa A2 VGND] [N MNB1 n0 B1 VGND] \
                         [P MPA1 m A1 VPWR] [P MPA2 m A2 VPWR] [P MPB1 n0 B1 m]] \
                   [topo_inverter O_ n0 X $drive]]
}
# AO22: AOI22 (n: n0-A1-sa-A2-VGND, n0-B1-sb-B2-VGND; p: VPWR-(A1|A2)-m-(B1|B2)-n0) + inverter
proc topo_ao22 {drive} {
    return [concat [list [N MNA1 n0 A1 sa] [N MNA2 sa A2 VGND] [N MNB1 n0 B1 sb] [N MNB2 sb B2 VGND] \
                         [P MPA1 m A1 VPWR] [P MPA2 m A2 VPWR] [P MPB1 n0 B1 m] [P MPB2 n0 B2 m]] \
                   [topo_inverter O_ n0 X $drive]]
}
# C2: AO222 with Q fed back, n0 = !(A.B + A.Q + B.Q) = !Q_next, the two Q terms sharing one Q
# device per network: n0 = !(A.B + Q.(A+B)), each network at most two devices high
#   n: n0-A-a1-B-VGND, n0-Q-sn, sn-A-VGND, sn-B-VGND
#   p: n0-A-p1-B-VPWR, n0-Q-sp, sp-A-VPWR, sp-B-VPWR   (the Q-gated devices only hold state:
#   narrow, wn_hold / wp_hold)
proc topo_c2_core {{gnd VGND}} { return [topo_c2x A B Q n0 "" $gnd] }
# the same core on inputs x, y with feedback q and internal node n; device and net names take pfx
proc topo_c2x {x y q n pfx {gnd VGND}} {
    return [list [N MN${pfx}A1 $n $x ${pfx}a1] [N MN${pfx}B1 ${pfx}a1 $y $gnd] [N MN${pfx}Q $n $q ${pfx}sn hold] \
                 [N MN${pfx}A2 ${pfx}sn $x $gnd] [N MN${pfx}B2 ${pfx}sn $y $gnd] \
                 [P MP${pfx}A1 $n $x ${pfx}p1] [P MP${pfx}B1 ${pfx}p1 $y VPWR] [P MP${pfx}Q $n $q ${pfx}sp hold] \
                 [P MP${pfx}A2 ${pfx}sp $x VPWR] [P MP${pfx}B2 ${pfx}sp $y VPWR]]
}
proc topo_c2 {drive} { return [concat [topo_c2_core] [topo_inverter O_ n0 Q $drive]] }
# C2R: the C2 core above a series reset nfet (r-RESET_B-VGND) and a reset pfet VPWR-n0
proc topo_c2r {drive} {
    return [concat [topo_c2_core r] [list [N MNR r RESET_B VGND] [P MPR n0 RESET_B VPWR]] \
                   [topo_inverter O_ n0 Q $drive]]
}

# C3: three-input C-element, the same form: n0 = !(A.B.C + Q.(A+B+C)), three in series for A.B.C
#   n: n0-A-a1-B-a2-C-VGND, n0-Q-sn, sn-(A|B|C)-VGND; p: the mirror to VPWR
proc topo_c3 {drive} {
    set d [list [N MNA1 n0 A a1] [N MNB1 a1 B a2] [N MNC1 a2 C VGND] [N MNQ n0 Q sn hold] \
                [N MNA2 sn A VGND] [N MNB2 sn B VGND] [N MNC2 sn C VGND] \
                [P MPA1 n0 A p1] [P MPB1 p1 B p2] [P MPC1 p2 C VPWR] [P MPQ n0 Q sp hold] \
                [P MPA2 sp A VPWR] [P MPB2 sp B VPWR] [P MPC2 sp C VPWR]]
    return [concat $d [topo_inverter O_ n0 Q $drive]]
}
# CD2: completion of two dual-rail pairs, Q = C(A0|A1, B0|B1): NOR2s give an, bn; the C2 core on
# (an, bn) holds qi = C(an, bn) = !Q in its feedback inverter (n0 -> qi); Q = !qi
proc topo_cd2 {drive} {
    set d [list [N MNA0 an A0 VGND] [N MNA1 an A1 VGND] [P MPA0 ma A0 VPWR] [P MPA1 an A1 ma] \
                [N MNB0 bn B0 VGND] [N MNB1 bn B1 VGND] [P MPB0 mb B0 VPWR] [P MPB1 bn B1 mb]]
    return [concat $d [topo_c2x an bn qi n0 k] [topo_inverter F_ n0 qi 1] [topo_inverter O_ qi Q $drive]]
}
# cell base name -> topology proc
set ::OV_TOPO {c3 topo_c3 cd2 topo_cd2 inv topo_inv buf topo_buf or2 topo_or2 ao21 topo_ao21 ao22 topo_ao22 c2 topo_c2 c2r topo_c2r tiehi topo_tiehi tielo topo_tielo tap topo_none fill topo_none}
