# OVTAC tiler: compose a cell from the hand-drawn leaves, wire it and label its pins.
# Runs inside magic -dnull -noconsole (sky130A tech). Reads tech/template.tcl.
# A cell is a row of columns, left to right:
#   g NET ?np|n|p?   a finger pair (nfet+pfet on one gate) driven by NET; n/p: one device only
#   c NNET PNET      a source/drain column: NET = contacted to that net, '-' plain diffusion,
#                    'x' no diffusion. VGND/VPWR go straight to the rails.
#   b                a diffusion break
# Nets are joined automatically (see ov_route below).
# A cell may hold several gates: the column list simply carries all of them.

set ::OV(contacts) {mvndc mvpdc mvpsc mvnsc mcon pc}
set ::OV(extra) {}
set ::OV(hints) {}

proc ov_die {msg} { puts stderr "ERROR: $msg"; exit 1 }

proc ov_um {v} { return [format %.3fum $v] }

proc ov_box {x0 y0 x1 y1} {
    box [ov_um $x0] [ov_um $y0] [ov_um $x1] [ov_um $y1]
}

proc ov_paint {layer x0 y0 x1 y1} { ov_box $x0 $y0 $x1 $y1; paint $layer }

# read a leaf .mag into a list {layer x0 y0 x1 y1 ...} in um
proc ov_leaf {name} {
    if {[info exists ::OV(leaf,$name)]} { return $::OV(leaf,$name) }
    set f [file join $::OV(root) leaves $name.mag]
    if {![file exists $f]} { ov_die "leaf $f missing (leaves/ holds the hand-drawn leaves)" }
    set fh [open $f]; set layer ""; set shapes {}
    while {[gets $fh line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> l]} { set layer $l; continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend shapes [list $layer [expr {$a*0.005}] [expr {$b*0.005}] [expr {$c*0.005}] [expr {$d*0.005}]]
        }
    }
    close $fh
    set ::OV(leaf,$name) $shapes
    return $shapes
}

# the hand-drawn leaves carry the template's diffusion and well edges: check them against
# tech/template.tcl (the one place for these numbers) before any cell is built
proc ov_leaf_span {name layers} {
    set y0 1e9; set y1 -1e9
    foreach s [ov_leaf $name] {
        lassign $s l a b c d
        if {$l in $layers} { set y0 [expr {min($y0,$b)}]; set y1 [expr {max($y1,$d)}] }
    }
    return [list $y0 $y1]
}
proc ov_check_leaves {} {
    set n0 [tpl ndiff_y0]; set n1 [expr {$n0+[tpl wn]}]
    set p1 [tpl pdiff_y1]; set p0 [expr {$p1-[tpl wp]}]
    foreach {leaf layers want} [list \
        fp_np mvnfet [list $n0 $n1]  fp_np mvpfet [list $p0 $p1] \
        fp_n mvnfet [list $n0 $n1]   fp_p mvpfet [list $p0 $p1] \
        sd_n mvndiff [list $n0 $n1]  sdc_n {mvndiff mvndc} [list $n0 $n1] \
        sd_p mvpdiff [list $p0 $p1]  sdc_p {mvpdiff mvpdc} [list $p0 $p1] \
        rail nwell [list [tpl nwell_y0] [tpl cell_h]]] {
        lassign [ov_leaf_span $leaf $layers] y0 y1
        lassign $want w0 w1
        if {abs($y0-$w0) > 1e-6 || abs($y1-$w1) > 1e-6} {
            ov_die "leaf leaves/$leaf.mag: $layers spans [format %.3f $y0]-[format %.3f $y1], the template says [format %.3f $w0]-[format %.3f $w1] (redraw the leaf or fix tech/template.tcl)"
        }
    }
    # tap: the template's implant edges enclose the taps by 0.125 (nsd/psd enclosure of tap)
    lassign [ov_leaf_span tap {mvpsd mvpsc}] y0 y1
    if {$y1 + 0.125 > [tpl tap_psdm_y1] + 1e-6 || $y0 - 0.125 < [tpl sdm_band] - 1e-6} {
        ov_die "leaf leaves/tap.mag: p-tap [format %.3f $y0]-[format %.3f $y1] not enclosed by 0.125 in PSDM [tpl sdm_band]-[tpl tap_psdm_y1] (redraw the leaf or fix tech/template.tcl)"
    }
    lassign [ov_leaf_span tap {mvnsd mvnsc}] y0 y1
    if {$y0 - 0.125 < [tpl tap_nsdm_y0] - 1e-6 || $y0 - 0.33 < [tpl nwell_y0] - 1e-6} {
        ov_die "leaf leaves/tap.mag: n-tap lower edge [format %.3f $y0] needs NSDM from [tpl tap_nsdm_y0] + 0.125 and n-well from [tpl nwell_y0] + 0.33 (redraw the leaf or fix tech/template.tcl)"
    }
}

# paint a leaf at x offset (contacts after plain layers, so no contact is painted over)
proc ov_place {name x} {
    set later {}
    foreach s [ov_leaf $name] {
        lassign $s l x0 y0 x1 y1
        if {$l in $::OV(contacts)} { lappend later $s; continue }
        ov_paint $l [expr {$x+$x0}] $y0 [expr {$x+$x1}] $y1
    }
    foreach s $later {
        lassign $s l x0 y0 x1 y1
        ov_paint $l [expr {$x+$x0}] $y0 [expr {$x+$x1}] $y1
    }
}

proc ov_snap {v} { return [expr {round($v/0.005)*0.005}] }

# width of the column list and the cell width in sites
proc ov_colw {col} {
    switch -- [lindex $col 0] {
        g { return [tpl gate_l] }
        c { return [tpl col_sd] }
        b { return [tpl brk_w] }
        default { ov_die "unknown column '$col' (use g, c or b)" }
    }
}
# device widths {wn wp} of a gate column {g NET ?np|n|p? ?size?}: the template's full finger, or
# the template's wn_<size> / wp_<size> (one number for the layout and the topology's CDL); 0 where
# the variant has no such device
proc ov_gw {col} {
    set v [lindex $col 2]; if {$v eq ""} { set v np }
    set s [lindex $col 3]
    if {$s eq ""} { set wn [tpl wn]; set wp [tpl wp] } else { set wn [tpl wn_$s]; set wp [tpl wp_$s] }
    return [list [expr {$v eq "p" ? 0 : $wn}] [expr {$v eq "n" ? 0 : $wp}]]
}
# widths of the gates left and right of column j ({} where there is none): {{wn wp} {wn wp}}
proc ov_nbr {cols j} {
    set r {}
    foreach k [list [expr {$j-1}] [expr {$j+1}]] {
        set c [lindex $cols $k]
        lappend r [expr {$k >= 0 && [lindex $c 0] eq "g" ? [ov_gw $c] : {}}]
    }
    return $r
}
# a source/drain column between two gates of different width on one side holds a diffusion step:
# the wider gate keeps 0.25 of wide diffusion (poly.7), the narrower gate's poly stays 0.075 from it
# (poly.4); the column is then col_jog wide
proc ov_jog {cols j} {
    lassign [ov_nbr $cols $j] l r
    if {$l eq "" || $r eq ""} { return 0 }
    foreach a $l b $r { if {$a > 0 && $b > 0 && abs($a-$b) > 1e-6} { return 1 } }
    return 0
}
# is a gate beside column j sized (a device narrower than the full finger)? (a diffusion step
# implies one, so this covers every col_jog column too)
proc ov_next_to_sized {cols j} {
    foreach nb [ov_nbr $cols $j] {
        foreach a $nb f [list [tpl wn] [tpl wp]] { if {$nb ne "" && $a > 0 && abs($a-$f) > 1e-6} { return 1 } }
    }
    return 0
}
proc ov_colws {cols} {
    set r {}
    for {set j 0} {$j < [llength $cols]} {incr j} {
        set col [lindex $cols $j]
        lappend r [expr {[lindex $col 0] eq "c" && [ov_jog $cols $j] ? [tpl col_jog] : [ov_colw $col]}]
    }
    return $r
}
proc ov_width {cols} {
    set s 0.0
    foreach w [ov_colws $cols] { set s [expr {$s + $w}] }
    set sites [expr {int(ceil(($s + 2*[tpl margin_x]) / [tpl site_w] - 1e-6))}]
    return [list $s $sites]
}
# a gate column with sized devices: the leaf's poly column, fets of the column's widths anchored at
# the rail side of each diffusion (ndiff_y0 / pdiff_y1)
proc ov_gate_sized {col x} {
    set v [lindex $col 2]; if {$v eq ""} { set v np }
    lassign [ov_leaf_span fp_$v poly] y0 y1
    lassign [ov_gw $col] wn wp
    set x1 [expr {$x + [tpl gate_l]}]
    ov_paint poly $x $y0 $x1 $y1
    if {$wn > 0} { ov_paint mvnfet $x [tpl ndiff_y0] $x1 [expr {[tpl ndiff_y0]+$wn}] }
    if {$wp > 0} { ov_paint mvpfet $x [expr {[tpl pdiff_y1]-$wp}] $x1 [tpl pdiff_y1] }
}
# a source/drain column next to sized gates; returns the x centre of its contact (li1 strip)
proc ov_sd_sized {cols j x cw nn pn} {
    lassign [ov_nbr $cols $j] l r
    set xc [expr {$x + $cw/2.0}]
    foreach side {n p} k {0 1} net [list $nn $pn] {
        if {$net eq "x"} continue
        set hl [expr {$l eq "" ? 0 : [lindex $l $k]}]; set hr [expr {$r eq "" ? 0 : [lindex $r $k]}]
        set hw [expr {max($hl,$hr)}]
        set hn [expr {($hl > 0 && $hr > 0) ? min($hl,$hr) : $hw}]
        if {$side eq "n"} { set dt mvndiff; set ct mvndc; set base [tpl ndiff_y0]; set sgn 1 } else {
            set dt mvpdiff; set ct mvpdc; set base [tpl pdiff_y1]; set sgn -1 }
        set yy {}; foreach h [list $hn $hw] { lappend yy [list [expr {min($base, $base+$sgn*$h)}] [expr {max($base, $base+$sgn*$h)}]] }
        lassign [lindex $yy 0] a0 a1; lassign [lindex $yy 1] b0 b1
        ov_paint $dt $x $a0 [expr {$x+$cw}] $a1
        set cx0 [expr {$x + 0.055}]
        if {$hw - $hn > 1e-6} {
            # the wide part, 0.25 past the wider gate, keeps the contact (0.055 from that gate)
            set wide [expr {0.055 + 0.17 + 0.04}]
            if {$hl >= $hr} { ov_paint $dt $x $b0 [expr {$x+$wide}] $b1 } else {
                ov_paint $dt [expr {$x+$cw-$wide}] $b0 [expr {$x+$cw}] $b1
                set cx0 [expr {$x + $cw - 0.055 - 0.17}] }
        } elseif {abs($cw - [tpl col_sd]) > 1e-6} { set cx0 [expr {$x + ($cw - 0.17)/2.0}] }
        set xc [expr {$cx0 + 0.085}]
        if {$net eq "-"} continue
        ov_paint $ct $cx0 [expr {$b0+0.06}] [expr {$cx0+0.17}] [expr {$b1-0.06}]
        ov_paint locali $cx0 [expr {$b0-0.02}] [expr {$cx0+0.17}] [expr {$b1+0.02}]
    }
    return $xc
}

proc ov_rails {w} {
    for {set x 0.0} {$x < $w - 1e-6} {set x [expr {$x + [tpl site_w]}]} { ov_place rail $x }
}

proc ov_props {w kind} {
    set h [tpl cell_h]
    property FIXED_BBOX "0 0 [expr {round($w*200)}] [expr {round($h*200)}]"
    # HVI covers the widened n-well of a 1-site filler (nwell.9; overlaps only HVI of neighbours)
    set e [expr {$w < 0.84 ? (0.84-$w)/2.0 : 0}]
    property MASKHINTS_HVI [ov_um [expr {-$e}]] 0um [ov_um [expr {$w+$e}]] [ov_um $h]
    if {$kind eq "tap"} {
        # p-tap implant below, n-tap implant above, and the edge bands of every cell (sdm_band)
        set b [tpl sdm_band]
        property MASKHINTS_PSDM 0um [ov_um $b] [ov_um $w] [ov_um [tpl tap_psdm_y1]] \
            0um [ov_um [expr {$h-$b}]] [ov_um $w] [ov_um $h]
        property MASKHINTS_NSDM 0um 0um [ov_um $w] [ov_um $b] \
            0um [ov_um [tpl tap_nsdm_y0]] [ov_um $w] [ov_um [expr {$h-$b}]]
    } else {
        # logic and fill: the implants of a row run unbroken through fillers (a gap in psdm
        # left by a filler would meet the next row's psdm corner to corner: psdm.1)
        # a 1-site filler's HVNTM is widened past its edges to hvntm.1 (0.7); its neighbours have
        # HVNTM over the same band, or (a tap) only p-tap and n-tap in HVI there (hvntm.4 asks
        # 0.185 from low-voltage n+ diffusion only)
        # a logic cell's n-diffusion may lie margin_x from its edge, and its HVNTM (0.185 past it,
        # hvntm_y1 - ndiff top) then past the edge: the hint covers that much past both edges down to
        # the rail, so the two rows' HVNTM meet at the shared VGND edge (hvntm.2 across rows)
        set ep [expr {max(0, [tpl hvntm_y1] - [tpl ndiff_y0] - [tpl wn] - [tpl margin_x])}]
        set eh [expr {$w < 0.7 ? (0.7-$w)/2.0 : ($kind eq "logic" ? $ep : 0)}]
        property MASKHINTS_HVNTM [ov_um [expr {-$eh}]] 0um [ov_um [expr {$w+$eh}]] [ov_um [tpl hvntm_y1]]
        property MASKHINTS_NSDM 0um 0um [ov_um $w] [ov_um [tpl sdm_y]]
        property MASKHINTS_PSDM 0um [ov_um [tpl sdm_y]] [ov_um $w] [ov_um $h]
    }
}

proc ov_pin {name layer x0 y0 x1 y1 dir use} {
    ov_box $x0 $y0 $x1 $y1
    label $name c $layer
    port make
    port $name class $dir
    port $name use $use
}

proc ov_railpins {w} {
    set h [tpl cell_h]; set r [expr {[tpl rail_w]/2}]
    ov_pin VGND metal1 0 [expr {-$r}] $w $r inout ground
    ov_pin VPWR metal1 0 [expr {$h-$r}] $w [expr {$h+$r}] inout power
    ov_pin VNB pwell 0 0.17 $w [expr {[tpl nwell_y0]-0.1}] inout ground
    ov_pin VPB nwell 0 [expr {[tpl nwell_y0]+0.1}] $w [expr {$h-0.1}] inout power
}

# start a fresh cell (never paint on top of an old one)
proc ov_new {name} {
    ov_check_leaves
    foreach ext {mag} { file delete -force [file join $::OV(out) mag $name.$ext] }
    load $name -silent
    select top cell; erase *
    snap internal
}

# ---------------------------------------------------------------------------------------------
# The tiler proper. Nets with more than one terminal (contact strips, input pads) are joined by
# a small channel router: each net gets one channel -- li1 across the middle channel ("mid") or
# one met1 track (index k, y = m1_offset + k*m1_pitch) -- chosen so that li1 (li.3 0.17) and met1
# (met1.2 0.14) spacings hold; terminals reach the channel with li1 extensions in their column.
# Fingers of one input next to each other share a poly strap and one poly contact.

proc ov_dapp {stVar k1 k2 val} {
    upvar 1 $stVar st
    set cur {}
    if {[dict exists $st $k1 $k2]} { set cur [dict get $st $k1 $k2] }
    lappend cur $val
    dict set st $k1 $k2 $cur
}

proc ov_gap_ok {a0 a1 b0 b1 s} {
    return [expr {$a1 + $s <= $b0 + 1e-6 || $b1 + $s <= $a0 + 1e-6}]
}

# li1 intervals in column j, other than net $net: {y0 y1}
proc ov_occ {st j net} {
    set out {}
    foreach f [dict get $st fixed $j] { lassign $f y0 y1 n; if {$n ne $net} { lappend out [list $y0 $y1] } }
    dict for {tid t} [dict get $st terms] {
        lassign $t col n y0 y1
        if {$col == $j && $n ne $net} { lappend out [list $y0 $y1] }
    }
    foreach m [dict get $st mids] {
        lassign $m ja jb n
        if {$j >= $ja && $j <= $jb && $n ne $net} { lappend out [list [tpl pad_y0] [tpl pad_y1]] }
    }
    return $out
}

# try to put $net on channel $ch; return the new state or "" if it does not fit
proc ov_chan_y {ch} {
    if {$ch eq "mid"} { return [list [tpl pad_y0] [tpl pad_y1]] }
    set y [expr {[tpl m1_offset] + $ch*[tpl m1_pitch]}]
    return [list [expr {$y-0.085}] [expr {$y+0.085}]]
}
# can terminal $tid of $net reach channel $ch with an li1 extension in its column?
proc ov_reach {st net tid ch} {
    lassign [ov_chan_y $ch] e0 e1
    lassign [dict get $st terms $tid] col n y0 y1 kind
    set y0 [expr {min($y0,$e0)}]; set y1 [expr {max($y1,$e1)}]
    foreach o [ov_occ $st $col $net] { if {![ov_gap_ok $y0 $y1 {*}$o 0.17]} { return 0 } }
    return 1
}
proc ov_try {st net ch {tids {}}} {
    if {$tids eq ""} { set tids [dict get $st nets $net] }
    set cols {}
    foreach tid $tids { lappend cols [lindex [dict get $st terms $tid] 0] }
    set ja [tcl::mathfunc::min {*}$cols]; set jb [tcl::mathfunc::max {*}$cols]
    if {$ch eq "mid"} { set e0 [tpl pad_y0]; set e1 [tpl pad_y1] } else {
        set y [expr {[tpl m1_offset] + $ch*[tpl m1_pitch]}]
        set e0 [expr {$y-0.085}]; set e1 [expr {$y+0.085}]
    }
    # terminals reach the channel
    foreach tid $tids {
        lassign [dict get $st terms $tid] col n y0 y1 kind
        set y0 [expr {min($y0,$e0)}]; set y1 [expr {max($y1,$e1)}]
        foreach o [ov_occ $st $col $net] {
            if {![ov_gap_ok $y0 $y1 {*}$o 0.17]} { return "" }
        }
        dict set st terms $tid [list $col $n $y0 $y1 $kind]
    }
    if {$ch eq "mid"} {
        for {set j $ja} {$j <= $jb} {incr j} {
            foreach o [ov_occ $st $j $net] { if {![ov_gap_ok $e0 $e1 {*}$o 0.17]} { return "" } }
        }
        dict lappend st mids [list $ja $jb $net]
    } else {
        set xa [expr {[dict get $st xc $ja] - 0.145}]; set xb [expr {[dict get $st xc $jb] + 0.145}]
        # the middle-channel tracks (wide cells only) stay clear of every pin's terminal
        if {$ch in $::OV(extra)} {
            foreach x [dict get $st pinx] { if {![ov_gap_ok $xa $xb [expr {$x-0.145}] [expr {$x+0.145}] 0.14]} { return "" } }
        }
        if {[dict exists $st tracks $ch]} {
            foreach bar [dict get $st tracks $ch] {
                lassign $bar x0 x1
                if {![ov_gap_ok $xa $xb $x0 $x1 0.14]} { return "" }
            }
        }
        ov_dapp st tracks $ch [list $xa $xb $net $tids]
    }
    ov_dapp st route $net $ch
    return $st
}

# the terminal that carries pin pn: inputs on their first pad, outputs on a contact strip (np,
# then n, then p)
proc ov_pin_term {st pn dir} {
    set best ""; set bestrank 9
    foreach t [dict get $st nets $pn] {
        set kind [lindex [dict get $st terms $t] 4]
        set rank [expr {$dir eq "input" ? [lsearch {g np n p} $kind] : [lsearch {np n p g} $kind]}]
        if {$rank < $bestrank} { set best $t; set bestrank $rank }
    }
    return $best
}
# A pin whose terminal the channel router joins on met1 becomes that met1 (lef write -toplayer), and
# a block's router reaches it only through a via1 on its grid: a met2 track x (met2 offset + k *
# pitch, the same in every placement since the site width is the met2 pitch) on a met1 track, met1
# wires of the layer's width running along tracks and across them between grid points. Its via1
# (met1 pad as the tech LEF's default via: the larger enclosure along the track) must keep the met1
# spacing from every met1 shape of another net (bars, rails) and lie inside the cell. Is there such a
# via, on the pin's met1 or reached from it inside the cell? (OpenROAD's pin access picks on-grid
# points; a met1 pin with none sends its detailed router into endless repair iterations.)
proc ov_m1_shapes_ok {r shapes s} {
    lassign $r a0 b0 a1 b1
    foreach o $shapes {
        lassign $o c0 d0 c1 d1
        set dx [expr {max($c0-$a1, $a0-$c1)}]; set dy [expr {max($d0-$b1, $b0-$d1)}]
        if {$dx < $s - 1e-6 && $dy < $s - 1e-6} {
            if {$dx <= 0 || $dy <= 0 || hypot($dx,$dy) < $s - 1e-6} { return 0 }
        }
    }
    return 1
}
proc ov_yk {k} { expr {[tpl m1_offset] + $k*[tpl m1_pitch]} }
proc ov_m1_pin_reach {st net w} {
    foreach {n dir p o wd s - - - - -} $::TPL_LAYERS { set L($n) [list [tpl_layer_val $p] [tpl_layer_val $o] $wd $s] }
    foreach {n lo hi cwid csp eb ea -} $::TPL_CUTS { if {$lo eq "met1" && $hi eq "met2"} { set cw $cwid; lassign $eb e0 e1 } }
    lassign $L(met1) - - m1w s
    lassign $L(met2) p2 o2
    set hw [expr {$m1w/2.0}]
    set px [expr {$cw/2.0 + max($e0,$e1)}]; set py [expr {$cw/2.0 + min($e0,$e1)}]
    set h [tpl cell_h]; set r [expr {[tpl rail_w]/2.0}]
    # other nets' met1: bars, rails; the pin's own bars
    set other [list [list 0 [expr {-$r}] $w $r] [list 0 [expr {$h-$r}] $w [expr {$h+$r}]]]
    set own {}
    dict for {k bars} [dict get $st tracks] {
        set y [expr {[tpl m1_offset] + $k*[tpl m1_pitch]}]
        foreach bar $bars {
            lassign $bar xa xb n
            if {$n eq $net} { lappend own [list $k $xa $xb] } else { lappend other [list $xa [expr {$y-0.115}] $xb [expr {$y+0.115}]] }
        }
    }
    set xs {}
    for {set x $o2} {$x < $w - 1e-6} {set x [expr {$x + $p2}]} { lappend xs $x }
    set nk [expr {int(round($h/[tpl m1_pitch]))}]
    set q {}; set seen [dict create]
    foreach b $own {
        lassign $b k xa xb
        set y [ov_yk $k]
        for {set i 0} {$i < [llength $xs]} {incr i} {
            set x [lindex $xs $i]
            set seg [list [expr {min($x-$hw,$xa)}] [expr {$y-$hw}] [expr {max($x+$hw,$xb)}] [expr {$y+$hw}]]
            if {![dict exists $seen $i,$k] && [ov_m1_shapes_ok $seg $other $s]} { dict set seen $i,$k 1; lappend q [list $i $k] }
        }
    }
    while {[llength $q]} {
        set q [lassign $q node]
        lassign $node i k
        set x [lindex $xs $i]; set y [ov_yk $k]
        if {$x - $px > -1e-6 && $x + $px < $w + 1e-6 && \
            [ov_m1_shapes_ok [list [expr {$x-$px}] [expr {$y-$py}] [expr {$x+$px}] [expr {$y+$py}]] $other $s]} { return 1 }
        foreach {ni nk2} [list [expr {$i-1}] $k [expr {$i+1}] $k $i [expr {$k-1}] $i [expr {$k+1}]] {
            if {$ni < 0 || $ni >= [llength $xs] || $nk2 < 1 || $nk2 >= $nk || [dict exists $seen $ni,$nk2]} continue
            set nx [lindex $xs $ni]; set ny [ov_yk $nk2]
            set seg [list [expr {min($x,$nx)-$hw}] [expr {min($y,$ny)-$hw}] [expr {max($x,$nx)+$hw}] [expr {max($y,$ny)+$hw}]]
            if {[ov_m1_shapes_ok $seg $other $s]} { dict set seen $ni,$nk2 1; lappend q [list $ni $nk2] }
        }
    }
    return 0
}
# every pin joined on met1 (a track channel) has its via: the nets that fail
proc ov_m1_pins_unreached {st} {
    set bad {}
    foreach p $::OV(pins) {
        set pn [lindex $p 0]
        if {![dict exists $st route $pn]} continue
        if {![llength [lsearch -all -inline -not -exact [dict get $st route $pn] mid]]} continue
        if {![ov_m1_pin_reach $st $pn $::OV(w)]} { lappend bad $pn }
    }
    return $bad
}
proc ov_route {st todo} {
    # a complete route stands only if a block's router can reach every met1 pin (ov_m1_pin_reach)
    if {![llength $todo]} {
        set bad [ov_m1_pins_unreached $st]
        if {[llength $bad]} { lappend ::OV(unreached) $bad; return "" }
        return $st
    }
    if {[info exists ::env(OV_ROUTE_DEBUG)] && [llength $todo] < $::OV(route_left)} { set ::OV(route_left) [llength $todo]; puts stderr "ROUTE stuck at [lindex $todo 0] ([llength $todo] left)" }
    # a bounded search: a row that needs more tries than this has more nets than channels
    if {[incr ::OV(route_tries)] > $::OV(route_max)} { return "" }
    set net [lindex $todo 0]
    set chans [concat mid [tpl m1_route_tracks] $::OV(extra)]
    # a cell may name each net's channels (::OV(hints): net -> {channel} or {c1 c2 ?j?}): tried first
    set hint {}
    if {[dict exists $::OV(hints) $net]} {
        set hint [dict get $::OV(hints) $net]
        if {[llength $hint] == 1} { set chans [concat $hint [lsearch -all -inline -not -exact $chans $hint]] }
    }
    # a two-channel hint {c1 c2 ?j?} is tried first, as the two-channel step below does it (j: the
    # column of the via terminal)
    if {[llength $hint] >= 2} {
        lassign $hint c1 c2 vj
        set all [dict get $st nets $net]
        set t1 [lmap t $all { expr {[ov_reach $st $net $t $c1] ? $t : [continue]} }]
        set rest [lmap t $all { expr {$t in $t1 ? [continue] : $t} }]
        set s1 [expr {[llength $t1] && [llength $rest] ? [ov_try $st $net $c1 $t1] : ""}]
        if {$s1 ne ""} {
            foreach via $t1 {
                if {$vj ne "" && [lindex [dict get $st terms $via] 0] != $vj} continue
                set s2 [ov_try $s1 $net $c2 [concat $rest $via]]
                if {$s2 eq ""} continue
                set r [ov_route $s2 [lrange $todo 1 end]]
                if {$r ne ""} { return $r }
            }
        }
    }
    foreach ch $chans {
        set s2 [ov_try $st $net $ch]
        if {$s2 eq ""} continue
        set r [ov_route $s2 [lrange $todo 1 end]]
        if {$r ne ""} { return $r }
    }
    # two channels: the terminals that reach c1 go there, the rest on c2, joined through one
    # terminal (the via) whose li1 reaches both
    set all [dict get $st nets $net]
    if {[llength $hint] >= 2} { set chans [concat [lindex $hint 0] [lsearch -all -inline -not -exact $chans [lindex $hint 0]]] }
    foreach c1 $chans {
        set t1 [lmap t $all { expr {[ov_reach $st $net $t $c1] ? $t : [continue]} }]
        set rest [lmap t $all { expr {$t in $t1 ? [continue] : $t} }]
        if {[llength $t1] < 1 || [llength $rest] < 1} continue
        set c2s $chans
        if {[llength $hint] >= 2 && $c1 eq [lindex $hint 0]} { set c2s [concat [lindex $hint 1] [lsearch -all -inline -not -exact $chans [lindex $hint 1]]] }
        foreach c2 $c2s {
            if {$c2 eq $c1} continue
            foreach via $t1 {
                set s1 [ov_try $st $net $c1 $t1]
                if {$s1 eq ""} break
                set s2 [ov_try $s1 $net $c2 [concat $rest $via]]
                if {$s2 eq ""} continue
                set r [ov_route $s2 [lrange $todo 1 end]]
                if {$r ne ""} { return $r }
            }
        }
    }
    return ""
}

proc ov_cell {name cols pins {labels {}} {hints {}}} {
    ov_new $name
    lassign [ov_width $cols] cw sites
    set w [expr {$sites*[tpl site_w]}]
    set x [ov_snap [expr {($w - $cw)/2.0}]]
    ov_rails $w
    set h [tpl cell_h]
    set nb [tpl ndiff_y0]; set nt [expr {$nb+[tpl wn]}]
    set pt [tpl pdiff_y1]; set pb [expr {$pt-[tpl wp]}]
    set li_n0 [expr {$nb-0.02}]; set li_n1 [expr {$nt+0.02}]
    set li_p0 [expr {$pb-0.02}]; set li_p1 [expr {$pt+0.02}]
    set pad0 [tpl pad_y0]; set pad1 [tpl pad_y1]
    set st [dict create terms {} nets {} mids {} tracks {} route {} xc {} fixed {}]
    set gates {}
    set tid 0
    set j 0
    set cws [ov_colws $cols]
    foreach col $cols cwid $cws {
        set xc [expr {$x + $cwid/2.0}]
        dict set st fixed $j {}
        # a column next to a sized gate is painted from the template's numbers, the rest from leaves
        set sized [expr {[lindex $col 0] eq "c" && [ov_next_to_sized $cols $j]}]
        if {$sized} { set xc [ov_sd_sized $cols $j $x $cwid [lindex $col 1] [lindex $col 2]] }
        dict set st xc $j $xc
        switch -- [lindex $col 0] {
            g {
                set net [lindex $col 1]; set v [lindex $col 2]; if {$v eq ""} { set v np }
                if {$v ni {np n p}} { ov_die "cell $name: gate variant '$v' (np, n or p)" }
                if {[lindex $col 3] eq ""} { ov_place fp_$v $x } else { ov_gate_sized $col $x }
                lappend gates [list $j $net]
            }
            c {
                lassign $col - nn pn
                foreach side {n p} net [list $nn $pn] {
                    if {$net eq "x"} continue
                    if {$net eq "-"} { if {!$sized} { ov_place sd_$side $x }; continue }
                    if {!$sized} { ov_place sdc_$side $x }
                    if {$side eq "n" && $net eq "VPWR"} { ov_die "cell $name: nfet contact on VPWR" }
                    if {$side eq "p" && $net eq "VGND"} { ov_die "cell $name: pfet contact on VGND" }
                    if {$net eq "VGND"} { ov_dapp st fixed $j [list 0 $li_n1 VGND] }
                    if {$net eq "VPWR"} { ov_dapp st fixed $j [list $li_p0 $h VPWR] }
                }
                set sig {}
                foreach side {n p} net [list $nn $pn] { if {$net ni {x - VGND VPWR}} { lappend sig $side $net } }
                if {[llength $sig] == 4 && [lindex $sig 1] eq [lindex $sig 3]} {
                    dict set st terms [incr tid] [list $j [lindex $sig 1] $li_n0 $li_p1 np]
                    ov_dapp st nets [lindex $sig 1] $tid
                } else {
                    foreach {side net} $sig {
                        if {$side eq "n"} { set y0 $li_n0; set y1 $li_n1 } else { set y0 $li_p0; set y1 $li_p1 }
                        dict set st terms [incr tid] [list $j $net $y0 $y1 $side]
                        ov_dapp st nets $net $tid
                    }
                }
            }
            b {}
        }
        set x [expr {$x + $cwid}]
        incr j
    }
    # poly straps: neighbouring fingers of one net (no other gate between) share one contact
    set groups {}
    set prev ""
    foreach g $gates {
        lassign $g gj net
        if {$prev ne "" && [lindex $prev 1] eq $net} {
            lset groups end 1 $gj
        } else {
            lappend groups [list $gj $gj $net]
        }
        set prev $g
    }
    foreach grp $groups {
        lassign $grp ja jb net
        set xa [dict get $st xc $ja]; set xb [dict get $st xc $jb]
        ov_paint poly [expr {$xa-0.25}] [tpl polybar_y0] [expr {$xb+0.25}] [tpl polybar_y1]
        set pcy0 [tpl pc_y0]
        ov_paint pc [expr {$xa-0.085}] $pcy0 [expr {$xa+0.085}] [expr {$pcy0+0.17}]
        dict set st terms [incr tid] [list $ja $net $pad0 $pad1 g]
        ov_dapp st nets $net $tid
    }
    # route every net with more than one terminal, longest first
    set todo {}
    dict for {net tids} [dict get $st nets] {
        if {[llength $tids] > 1} {
            set cs [lmap t $tids {lindex [dict get $st terms $t] 0}]
            lappend todo [list $net [expr {[tcl::mathfunc::max {*}$cs] - [tcl::mathfunc::min {*}$cs]}]]
        }
    }
    set todo [lmap t [lsort -integer -decreasing -index 1 $todo] {lindex $t 0}]
    # the input pins' columns (x), which the middle-channel tracks keep clear of
    dict set st pinx [lmap p $pins { if {[lindex $p 1] ne "input" || ![dict exists $st nets [lindex $p 0]]} continue; dict get $st xc [lindex [dict get $st terms [ov_pin_term $st [lindex $p 0] [lindex $p 1]]] 0] }]
    if {[llength $hints]} {
        # the cell's own net order and channels (checked as any other route), extra tracks allowed
        set todo [concat [lmap n [dict keys $hints] { expr {$n in $todo ? $n : [continue]} }] [lmap n $todo { expr {[dict exists $hints $n] ? [continue] : $n} }]]
        set ::OV(extra) [tpl m1_extra_tracks]
    }
    set ::OV(hints) $hints
    set ::OV(pins) $pins; set ::OV(w) $w; set ::OV(unreached) {}
    set ::OV(route_tries) 0; set ::OV(route_left) 1e9
    if {![info exists ::OV(route_max)]} { set ::OV(route_max) [expr {[info exists ::env(OV_ROUTE_MAX)] ? $::env(OV_ROUTE_MAX) : 20000}] }
    set r [ov_route $st $todo]
    if {$r eq ""} {
        # second try, most constrained first: nets with a terminal on the n side (li1 reaches only
        # the two met1 tracks over the n diffusion), then on the p side, then gate and shared
        # strips, each class longest first
        set cls {}
        foreach net $todo {
            set kinds [lmap t [dict get $st nets $net] {lindex [dict get $st terms $t] 4}]
            lappend cls [list $net [expr {"n" in $kinds ? 0 : ("p" in $kinds ? 1 : 2)}]]
        }
        set todo2 [lmap t [lsort -integer -index 1 $cls] {lindex $t 0}]
        set ::OV(route_tries) 0; set ::OV(route_left) 1e9
        set r [ov_route $st $todo2]
        if {$r eq ""} {
            # third try (cells too wide for the tracks above): the middle-channel tracks too
            # (m1_extra_tracks), clear of every pin's terminal so that a router still reaches it
            set ::OV(extra) [tpl m1_extra_tracks]
            set ::OV(route_tries) 0; set ::OV(route_left) 1e9
            set r [ov_route $st $todo2]
            set ::OV(extra) {}
        }
    }
    set ::OV(extra) {}; set ::OV(hints) {}
    if {$r eq ""} {
        set u [lsort -unique [concat {*}$::OV(unreached)]]
        ov_die "cell $name: the channel router found no way to join nets $todo[expr {[llength $u] ? " that leaves every met1 pin a via a router reaches (complete routes failed on $u)" : ""}] in three searches of at most $::OV(route_max) tries each[expr {$::OV(route_tries) > $::OV(route_max) ? " (the last stopped at that limit)" : ""}]"
    }
    set st $r
    set ::OV(route,$name) [dict get $st route]
    # paint: rail strips, terminals (with their extensions), mid bars, met1 bars and mcons
    dict for {j fl} [dict get $st fixed] {
        set xc [dict get $st xc $j]
        foreach f $fl { lassign $f y0 y1; ov_paint locali [expr {$xc-0.085}] $y0 [expr {$xc+0.085}] $y1 }
    }
    dict for {t v} [dict get $st terms] {
        lassign $v j net y0 y1
        set xc [dict get $st xc $j]
        ov_paint locali [expr {$xc-0.085}] $y0 [expr {$xc+0.085}] $y1
    }
    foreach m [dict get $st mids] {
        lassign $m ja jb net
        ov_paint locali [expr {[dict get $st xc $ja]-0.085}] $pad0 [expr {[dict get $st xc $jb]+0.085}] $pad1
    }
    dict for {k bars} [dict get $st tracks] {
        set y [expr {[tpl m1_offset] + $k*[tpl m1_pitch]}]
        foreach bar $bars {
            lassign $bar xa xb net tids
            ov_paint metal1 $xa [expr {$y-0.115}] $xb [expr {$y+0.115}]
            foreach t $tids {
                set xc [dict get $st xc [lindex [dict get $st terms $t] 0]]
                ov_paint mcon [expr {$xc-0.085}] [expr {$y-0.085}] [expr {$xc+0.085}] [expr {$y+0.085}]
            }
        }
    }
    # pins on li1: inputs on their first pad, outputs on a contact strip (np, then n, then p)
    foreach p $pins {
        lassign $p pn dir
        if {![dict exists $st nets $pn]} { ov_die "cell $name: pin $pn has no terminal" }
        set best [ov_pin_term $st $pn $dir]
        lassign [dict get $st terms $best] j net y0 y1 kind
        set xc [dict get $st xc $j]
        switch -- $kind {
            g  { set y0 $pad0; set y1 $pad1 }
            np { set y0 $li_n0; set y1 $li_p1 }
            n  { set y0 $li_n0; set y1 $li_n1 }
            p  { set y0 $li_p0; set y1 $li_p1 }
        }
        ov_pin $pn locali [expr {$xc-0.085}] $y0 [expr {$xc+0.085}] $y1 $dir signal
    }
    ov_railpins $w
    # internal nets the function names (gen/cells.tcl, e.g. EOFA's int1): a plain label on one
    # terminal, so that the extracted netlists carry the name (benches probe them). After the rail
    # pins: a label inside VNB's port box (the pwell band) made "port make" miss VNB
    foreach net $labels {
        if {![dict exists $st nets $net]} { ov_die "cell $name: internal net $net has no terminal" }
        lassign [dict get $st terms [lindex [dict get $st nets $net] 0]] j - y0 y1
        set xc [dict get $st xc $j]
        ov_box [expr {$xc-0.085}] $y0 [expr {$xc+0.085}] $y1
        label $net c locali
    }
    ov_props $w logic
    return $w
}

proc ov_tap {name} {
    ov_new $name
    set w [tpl tap_w]
    ov_rails $w
    ov_place tap [expr {($w - 0.96)/2.0}]
    set h [tpl cell_h]; set r [expr {[tpl rail_w]/2}]
    ov_pin VGND metal1 0 [expr {-$r}] $w $r inout ground
    ov_pin VPWR metal1 0 [expr {$h-$r}] $w [expr {$h+$r}] inout power
    ov_props $w tap
    return $w
}

proc ov_fill {name sites} {
    ov_new $name
    set w [expr {$sites*[tpl site_w]}]
    ov_rails $w
    # a 1-site filler's n-well alone would be narrower than nwell.1 (0.84): widen it past the
    # edges; every neighbour has n-well over the same band, so it only overlaps n-well
    if {$w < 0.84} {
        set e [expr {(0.84 - $w)/2.0}]
        ov_paint nwell [expr {-$e}] [tpl nwell_y0] [expr {$w+$e}] [tpl cell_h]
    }
    ov_railpins $w
    ov_props $w fill
    return $w
}
