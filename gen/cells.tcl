# OVTAC cell definitions: one entry per cell, from which every view is written.
# name  {kind function pins columns}
#   kind: logic | tap | fill ; function: Verilog expression of the output(s) or {} ;
#   pins: {NAME dir} in port order (supplies are added: VGND VNB VPB VPWR).
#   columns: see gen/tile.tcl (nets are joined by the tiler's channel router).
#   optional keys: rails (groups of inputs of a dual-rail or 1-of-n code: at most one high;
#   characterization applies only such vectors), table separable (characterized at 17 points of
#   the grid, char/cellchar.tcl), hints (channels of nets), pending.
proc ov_inv_cols {n} {
    set c {{c VGND VPWR}}
    for {set i 0} {$i < $n} {incr i} {
        lappend c {g A}
        lappend c [expr {$i % 2 == 0 ? {c Y Y} : {c VGND VPWR}}]
    }
    return $c
}
proc ov_buf_cols {n1 n2 {size ""}} {
    # first stage n1 fingers on the left (of the template's size <size>, if given), output n2
    # fingers; n1 joins them on met1
    set c {{c n1 n1}}
    for {set i 0} {$i < $n1} {incr i} {
        lappend c [concat g A [expr {$size eq "" ? "" : [list np $size]}]]
        lappend c [expr {$i % 2 == 0 ? {c VGND VPWR} : {c n1 n1}}]
    }
    if {$n1 % 2 == 0} { ov_die "buf: first stage must have an odd number of fingers" }
    for {set i 0} {$i < $n2} {incr i} {
        lappend c {g n1}
        lappend c [expr {$i % 2 == 0 ? {c X X} : {c VGND VPWR}}]
    }
    return $c
}

# output inverter of a compound gate: starts right after a {c VGND VPWR} column and adds d fingers
proc ov_tail {in out d} {
    set c {}
    for {set i 0} {$i < $d} {incr i} {
        lappend c [list g $in]
        lappend c [expr {$i % 2 == 0 ? [list c $out $out] : {c VGND VPWR}}]
    }
    return $c
}
# the same, leftwards (mirror), for cells whose {c VGND VPWR} column is on the left
proc ov_tail_left {in out d} { return [concat [lreverse [ov_tail $in $out $d]] {{c VGND VPWR}}] }

set ::OV_CELLS [dict create]
proc ov_def {name kind func pins cols} {
    dict set ::OV_CELLS $name [dict create kind $kind func $func pins $pins cols $cols]
}
foreach d {1 2 4} {
    ov_def inv_$d logic {Y = !A} {{A input} {Y output}} [ov_inv_cols $d]
}
# buf_2's input stage is sized (wn_in / wp_in) for an input capacitance near the kit's; buf_4's
# stays a full finger (the kit's buf_4 has a large input stage; a small one made it 25 % slower)
ov_def buf_2 logic {X = A} {{A input} {X output}} [ov_buf_cols 1 2 in]
ov_def buf_4 logic {X = A} {{A input} {X output}} [ov_buf_cols 1 4]
ov_def tiehi_1 logic {HI = 1} {{HI output}} \
    {{c VGND x} {g HI n} {c n0 VPWR} {g n0 p} {c x HI} {g n0 p} {c x VPWR}}
ov_def tielo_1 logic {LO = 0} {{LO output}} \
    {{c x VPWR} {g LO p} {c VGND p0} {g p0 n} {c LO x} {g p0 n} {c VGND x}}
# OR2: NOR2 (A, B; wn_nor / wp_nor devices) then the output inverter sharing the rail column
# (or2_1 only: the NOR2 of or2_2 drives two output fingers and would be slower than today)
foreach d {1 2} {
    set z [expr {$d == 1 ? "np nor" : ""}]
    ov_def or2_$d logic {X = A | B} {{A input} {B input} {X output}} \
        [concat [list {c VGND n0} [concat g A $z] {c n0 -} [concat g B $z] {c VGND VPWR}] [ov_tail n0 X $d]]
}
# AO21: AOI21, a diffusion break, the output inverter
foreach d {1 2 4} {
    ov_def ao21_$d logic {X = (A1 & A2) | B1} {{A1 input} {A2 input} {B1 input} {X output}} \
        [concat {{c n0 m} {g A1} {c - VPWR} {g A2} {c VGND m} {g B1} {c n0 n0} {b} {c VGND VPWR}} [ov_tail n0 X $d]]
}
# AO22: AOI22 (gate order A1 A2 B2 B1), a diffusion break, the output inverter
foreach d {1 2} {
    ov_def ao22_$d logic {X = (A1 & A2) | (B1 & B2)} {{A1 input} {A2 input} {B1 input} {B2 input} {X output}} \
        [concat {{c n0 m} {g A1} {c - VPWR} {g A2} {c VGND m} {g B2} {c - n0} {g B1} {c n0 m} {b} {c VGND VPWR}} [ov_tail n0 X $d]]
}
# C2: Muller C-element, AO222 (A.B + A.Q + B.Q) with Q fed back, the two Q terms sharing one Q
# device per network (A.B + Q.(A+B): at most two devices in series, n and p alike); gate order
# Q A B A B, the last column shared with the output inverter. Static CMOS, no keeper. The Q-gated
# devices only hold state: narrow (wn_hold / wp_hold), the diffusion steps in the column beside them.
foreach d {1 2 4} {
    ov_def c2_$d logic {Q = C(A, B)} {{A input} {B input} {Q output}} \
        [concat {{c sn sp} {g Q np hold} {c n0 n0} {g A} {c - -} {g B} {c VGND VPWR} {g A} {c sn sp} {g B} {c VGND VPWR}} [ov_tail n0 Q $d]]
}
# C2R: C2 with active-low reset: RESET_B in series with the pull-down network (node r) and a pfet
# from VPWR to n0 (its p column n0 forces a break before the output inverter, on the right).
foreach d {1 2} {
    ov_def c2r_$d logic {Q = C(A, B), RESET_B} {{A input} {B input} {RESET_B input} {Q output}} \
        [concat {{c sn sp} {g Q np hold} {c n0 n0} {g A} {c - -} {g B} {c r VPWR} {g A} {c sn sp} {g B} {c r VPWR} {g RESET_B} {c VGND n0} {b} {c VGND VPWR}} [ov_tail n0 Q $d]]
}
# --- Release 2: the adder's cells (one row each, shared diffusion, the tiler's router)
# C3: A.B.C in series (gate order C B A), the Q-gated pair, A B C to VGND/VPWR, the output inverter
ov_def c3_1 logic {Q = C(A, B, C)} {{A input} {B input} {C input} {Q output}} \
    [concat {{c VGND VPWR} {g C} {c - -} {g B} {c - -} {g A} {c n0 n0} {g Q np hold} {c sn sp} {g A} {c VGND VPWR} {g B} {c sn sp} {g C} {c VGND VPWR}} [ov_tail n0 Q 1]]
# CD2: feedback inverter and NOR2 of A0/A1 | the C2 core on (an, bn) and the NOR2 of B0/B1 | output
ov_def cd2_1 logic {Q = C(A0 | A1, B0 | B1)} {{A0 input} {A1 input} {B0 input} {B1 input} {Q output}} \
    [concat {{c qi qi} {g n0} {c VGND VPWR} {g A0} {c an -} {g A1} {c VGND an} {b}
             {c ksn ksp} {g bn} {c VGND VPWR} {g an} {c ksn ksp} {g qi np hold} {c n0 n0} {g an} {c - -} {g bn} {c VGND VPWR} {g B0} {c bn -} {g B1} {c VGND bn} {b}
             {c VGND VPWR}} [ov_tail qi Q 1]]
dict set ::OV_CELLS cd2_1 rails {{A0 A1} {B0 B1}}

# ENC14: dual-rail A, B to 1-of-4, four C2 cores with their output inverters (E_i = C(A_a, B_b));
# every other one mirrored, a diffusion break between them (each core's diffusion runs from its
# sn/sp column to its output column: no shared column is possible)
proc ov_c2_unit {a b q n pfx} {
    return [list [list c ${pfx}sn ${pfx}sp] [list g $q np hold] [list c $n $n] [list g $a] {c - -} [list g $b] {c VGND VPWR} \
                 [list g $a] [list c ${pfx}sn ${pfx}sp] [list g $b] {c VGND VPWR} [list g $n] [list c $q $q]]
}
ov_def enc14_1 logic {E0 = C(A0, B0); E1 = C(A0, B1); E2 = C(A1, B0); E3 = C(A1, B1)} \
    {{A0 input} {A1 input} {B0 input} {B1 input} {E0 output} {E1 output} {E2 output} {E3 output}} \
    [concat [ov_c2_unit A0 B0 E0 n0 e0] {b} [lreverse [ov_c2_unit A0 B1 E1 n1 e1]] {b} \
            [ov_c2_unit A1 B0 E2 n2 e2] {b} [lreverse [ov_c2_unit A1 B1 E3 n3 e3]]]
dict set ::OV_CELLS enc14_1 rails {{A0 A1} {B0 B1}}

# EOFA: early-output full adder (topologies/base.tcl topo_eofa: NOR2s n1, n2 and inverters int1, int2,
# NAND int3, each sum rail an AO22 merged into its C-element, AO21 carry rails). Pieces: six
# inverters, NOR1, NOR2, NAND, each sum core in two parts (int3/SUM1/int1/CIN1 and int2/CIN0) and the
# two carry cores; every piece but the carry cores has one {c VGND VPWR} end, so a diffusion run holds
# at most two of them (sharing that column) and 9 runs (8 breaks) is the least: 60 sites. The order
# of the runs and their pairing was searched off-line against the router's own rules (the gate order of the first draft needed 8 met1
# tracks where only 7 reach, beside the CIN1 pin); the middle-channel tracks (m1_extra_tracks) are
# still needed (twice), clear of every input pin.
# runs: COUT1 inv | carry 1 | NOR1 + COUT0 inv | carry 0 | int2 inv + NOR2 | NAND + int1 inv |
#       SUM1 inv + sum core 1 | sum core 1 (int2, CIN0) + sum core 0 (CIN1, int2) | sum core 0 + SUM0 inv
# int3's NAND pulls down through narrow nfets (template size rst): int3 falls, and with it both
# sums, later in the early reset, while it rises (the forward path) as fast as before: the carry-out
# of a ripple-carry adder's bit resets before the next bit's sum (the relative-timing assumption of
# the macro, macro/rt_margin.tcl)
# Drive d: each of the four output inverters has d fingers (ov_tail), and so has the int2 inverter,
# which drives both carry cores and both sum cores across the row: the carry's early reset runs
# E1/E2 -> NOR2 -> int2 -> carry core -> COUT, and doubling only the output inverters made it
# slower (in rca4: they load the carry cores, while the doubled SUM inverters reset the next sum
# sooner). The rest is the same at every drive. eofa_1 is 60 sites and eofa_2 68: both wider than a
# segment of a block's first or last row (57), they sit in its inner rows (119; tapcell.tcl).
proc ov_eofa_core {c cin e k z w} {
    return [list [list c VGND $w] [list g $cin] [list c $z VPWR] {g int2} [list c $k $w] [list g $e] [list c VGND $k]]
}
proc ov_eofa_cols {d} {
    return [concat [ov_tail_left c1 COUT1 $d] {b} [ov_eofa_core c1 CIN1 E3 c1 z1 w1] {b} \
   {{c VGND n1} {g E3} {c n1 p1} {g E0} {c VGND VPWR}} [ov_tail c0 COUT0 $d] {b} \
   [lreverse [ov_eofa_core c0 CIN0 E0 c0 z0 w0]] {b} [ov_tail_left n2 int2 $d] \
   {{g E1} {c n2 p2} {g E2} {c VGND n2} {b} {c int3 VPWR} {g n1 np rst} {c nk int3} {g n2 np rst}
   {c VGND VPWR} {g n1} {c int1 int1} {b}} [ov_tail_left s1 SUM1 $d] {{g int3} {c h1 s1}
   {g SUM1} {c s1 sp1} {g int1} {c y1 m1s} {g CIN1} {c VGND sp1} {b} {c s1 VPWR} {g int2} {c x1 m1s}
   {g CIN0} {c VGND VPWR} {g CIN1} {c x0 m0s} {g int2} {c s0 VPWR} {b} {c VGND sp0} {g CIN0} {c y0 m0s}
   {g int1} {c s0 sp0} {g SUM0} {c h0 s0} {g int3} {c VGND VPWR}} [ov_tail s0 SUM0 $d]]
}
# the channel of each net, in routing order: {k} one met1 track (or mid), or {c1 c2 j} two channels,
# c1 holding every terminal that reaches it, c2 the rest, joined through the terminal in column j
# (the via; given here as {net n}: the column of the n-th gate of that net, of any size, at every
# drive). n1 names no via (the tiler picks one): the route eofa_1 is drawn with since its int3 NAND
# was sized; the off-line assignment had n1's second gate.
# An assignment found off-line for eofa_1 (every pair of nets checked for li1 and met1 spacing as
# ov_try does); the tiler tries it first and checks it like any route. The rest (E0, CIN0, SUM1, c0,
# w0, sp1) the tiler places itself: the first draft's E0 {8} CIN0 {8} left E0 a met1 pin between int2
# (track 9) and track-7 bars with no via1 a block's router could reach (ov_m1_pin_reach), and
# OpenROAD's detailed router then repaired it without end.
proc ov_eofa_hints {cols} {
    set h {}
    foreach {net hint} {w1 {8} c1 {2 7 {c1 1}} n1 {6 1} int2 {9} n2 {2 7 {n2 1}} int3 {3 7 {int3 1}} int1 {4}
                        s1 {1 6 {s1 1}} m1s {6} m0s {7} s0 {1 5 {s0 1}} sp0 {9} SUM0 {7} CIN1 {5}} {
        if {[llength $hint] == 3} {
            lassign [lindex $hint 2] g n
            # the gate columns of net g (any size), the n-th of them
            set js {}; set j 0
            foreach col $cols { if {[lindex $col 0] eq "g" && [lindex $col 1] eq $g} { lappend js $j }; incr j }
            if {[llength $js] < $n} { ov_die "eofa hints: $net's via is gate $n of $g, which has [llength $js]" }
            lset hint 2 [lindex $js [expr {$n - 1}]]
        }
        lappend h $net $hint
    }
    return $h
}
foreach d {1 2} {
    set cols [ov_eofa_cols $d]
    ov_def eofa_$d logic {int1 = E0 | E3; int2 = E1 | E2; int3 = int1 | int2; SUM1 = C(int2 & CIN0 | int1 & CIN1, int3); SUM0 = C(int2 & CIN1 | int1 & CIN0, int3); COUT1 = int2 & CIN1 | E3; COUT0 = int2 & CIN0 | E0} \
        {{E0 input} {E1 input} {E2 input} {E3 input} {CIN0 input} {CIN1 input} {SUM0 output} {SUM1 output} {COUT0 output} {COUT1 output}} \
        $cols
    dict set ::OV_CELLS eofa_$d hints [ov_eofa_hints $cols]
    dict set ::OV_CELLS eofa_$d rails {{E0 E1 E2 E3} {CIN0 CIN1}}
}

# tables from 17 of the 49 grid points (char/corners.tcl, sep_fill): the cells whose every arc runs
# through a C-element core (or a logic stage) before the output stage, and which the 17 points rebuild
# within 4.5 % (docs/separable.txt; the AND-OR cells would be 4.5 % off). eofa_1 keeps the whole grid:
# with its side inputs settled (char/cellchar.tcl t1) its E0->COUT0 rise transition at ff rebuilt
# 4.92 % off
foreach c {c2_1 c2_2 c2_4 c2r_1 c2r_2 c3_1 cd2_1 enc14_1 eofa_2} { dict set ::OV_CELLS $c table separable }

ov_def tap_1 tap {} {} {}
foreach s {1 2 3 4} { ov_def fill_$s fill {} {} $s }

# the kit's hvl counterpart of each cell that has one (README widths, datasheets, make compare)
set ::OV_KIT {inv_1 inv_1 inv_2 inv_2 inv_4 inv_4 buf_2 buf_2 buf_4 buf_4 or2_1 or2_1 ao21_1 a21o_1
              ao22_1 a22o_1 tiehi_1 conb_1 tielo_1 conb_1 fill_1 fill_1 fill_2 fill_2 fill_4 fill_4}
# the counterpart pairs of cells with inputs (those with timing arcs on both sides)
proc ov_kit_logic {} {
    set r {}
    foreach {o k} $::OV_KIT { if {[llength [ov_pins [dict get $::OV_CELLS $o] input]]} { lappend r $o $k } }
    return $r
}

# pin names of a definition in one direction (input or output), in definition order
proc ov_pins {def dir} {
    return [lmap p [dict get $def pins] { expr {[lindex $p 1] eq $dir ? [lindex $p 0] : [continue]} }]
}
# the library's port order of a cell, the one the CDL's .SUBCKT line and the layout's port indices
# (so its extraction's .subckt line and its LEF) keep: inputs, VGND VNB VPB VPWR, outputs, each in
# definition order (the kit's SPICE order); a tap VGND VPWR. The Verilog keeps the kit's Verilog
# order (outputs, inputs, VPWR VGND VPB VNB; gen/verilog.tcl) and is connected by name.
proc ov_ports {c} {
    set def [dict get $::OV_CELLS $c]
    if {[dict get $def kind] eq "tap"} { return {VGND VPWR} }
    return [concat [ov_pins $def input] VGND VNB VPB VPWR [ov_pins $def output]]
}
# the library's cells; ov_pending: cells drawn and checked but not yet in the library's views
proc ov_cellnames {} { return [dict keys [dict filter $::OV_CELLS script {c d} { expr {![dict exists $d pending]} }]] }
proc ov_pending {} { return [dict keys [dict filter $::OV_CELLS script {c d} { dict exists $d pending }]] }
proc ov_full {c} { return "[tpl lib]__$c" }
proc ov_short {full} {
    set pre "[tpl lib]__"
    if {[string first $pre $full] != 0} { return "" }
    return [string range $full [string length $pre] end]
}
