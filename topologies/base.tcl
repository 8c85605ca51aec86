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
# ENC14: four C2 cores, E0 = C(A0, B0), E1 = C(A0, B1), E2 = C(A1, B0), E3 = C(A1, B1), each with its
# output inverter (core node n<i>, nets e<i>sn / e<i>sp / e<i>a1 / e<i>p1)
proc topo_enc14 {drive} {
    set d {}
    foreach i {0 1 2 3} a {A0 A0 A1 A1} b {B0 B1 B0 B1} {
        set d [concat $d [topo_c2x $a $b E$i n$i e$i] [topo_inverter O${i}_ n$i E$i $drive]]
    }
    return $d
}
# EOFA: the early-output full adder, equations (1)-(4) of the paper. OR1 = E0|E3 and OR2 = E1|E2 are
# NOR2s (n1, n2) with output inverters (int1, int2); OR3 is NAND(n1, n2) = int3. Each sum rail is the
# AO22 merged into its C-element: SUM1 = C(isum1, int3), isum1 = int2.CIN0 + int1.CIN1; since isum1
# implies int3, the core node s1 (= !SUM1) is pulled low by isum1 (set), pulled high by !int3
# (reset), held low by SUM1.int3 and held high by SUM1'.isum1' (the AO22's complement in p):
#   n: s1-int2-x1-CIN0-VGND, s1-int1-y1-CIN1-VGND, s1-SUM1-h1-int3-VGND
#   p: s1-int3-VPWR, s1-SUM1-sp1-(int1|CIN1)-m1s-(int2|CIN0)-VPWR
# SUM0 the same with CIN0 and CIN1 swapped. The carry rails are AO21s (AOI21 + inverter):
# COUT1 = int2.CIN1 + E3, COUT0 = int2.CIN0 + E0. Output inverters have <drive> fingers.
proc topo_eofa_sum {o ca cb s x y h sp m drive} {
    return [concat [list [N MN${o}A $s int2 $x] [N MN${o}B $x $ca VGND] [N MN${o}C $s int1 $y] [N MN${o}D $y $cb VGND] \
                         [N MN${o}Q $s $o $h] [N MN${o}H $h int3 VGND] \
                         [P MP${o}R $s int3 VPWR] [P MP${o}Q $s $o $sp] [P MP${o}C $sp int1 $m] [P MP${o}D $sp $cb $m] \
                         [P MP${o}A $m int2 VPWR] [P MP${o}B $m $ca VPWR]] \
                   [topo_inverter O${o}_ $s $o $drive]]
}
proc topo_eofa_cout {o c e k z w drive} {
    return [concat [list [N MN${o}A $k int2 $z] [N MN${o}B $z $c VGND] [N MN${o}E $k $e VGND] \
                         [P MP${o}A $w int2 VPWR] [P MP${o}B $w $c VPWR] [P MP${o}E $k $e $w]] \
                   [topo_inverter O${o}_ $k $o $drive]]
}
proc topo_eofa {drive} {
    set d [list [N MNE0 n1 E0 VGND] [N MNE3 n1 E3 VGND] [P MPE0 p1 E0 VPWR] [P MPE3 n1 E3 p1] \
                [N MNE1 n2 E1 VGND] [N MNE2 n2 E2 VGND] [P MPE1 p2 E1 VPWR] [P MPE2 n2 E2 p2] \
                [N MNK1 int3 n1 nk rst] [N MNK2 nk n2 VGND rst] [P MPK1 int3 n1 VPWR] [P MPK2 int3 n2 VPWR]]
    # int2 (OR2 of E1, E2) drives both carry cores and both sum cores across the row: it grows with
    # the drive (the carry's early reset runs int2 -> carry core -> COUT)
    return [concat $d [topo_inverter I1_ n1 int1 1] [topo_inverter I2_ n2 int2 $drive] \
                   [topo_eofa_sum SUM1 CIN0 CIN1 s1 x1 y1 h1 sp1 m1s $drive] \
                   [topo_eofa_sum SUM0 CIN1 CIN0 s0 x0 y0 h0 sp0 m0s $drive] \
                   [topo_eofa_cout COUT1 CIN1 E3 c1 z1 w1 $drive] [topo_eofa_cout COUT0 CIN0 E0 c0 z0 w0 $drive]]
}
# cell base name -> topology proc
set ::OV_TOPO {eofa topo_eofa enc14 topo_enc14 c3 topo_c3 cd2 topo_cd2 inv topo_inv buf topo_buf or2 topo_or2 ao21 topo_ao21 ao22 topo_ao22 c2 topo_c2 c2r topo_c2r tiehi topo_tiehi tielo topo_tielo tap topo_none fill topo_none}
