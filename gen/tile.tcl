# OVTAC tiler: compose a cell from the hand-drawn leaves, wire it and label its pins.
# Runs inside magic -dnull -noconsole (sky130A tech). Reads tech/template.tcl.
# A cell is a row of columns, left to right:
#   g NET ?np|n|p?   a finger pair (nfet+pfet on one gate) driven by NET; n/p: one device only
#   c NNET PNET      a source/drain column: NET = contacted to that net, '-' plain diffusion,
#                    'x' no diffusion. VGND/VPWR go straight to the rails.
#   b                a diffusion break
# and a list of routes {NET channel}: poly (strap between fingers), mid (li1 in the middle
# channel), hi / lo (met1 on the upper / lower wiring track).
# A cell may hold several gates: the column list simply carries all of them.

set ::OV(contacts) {mvndc mvpdc mvpsc mvnsc mcon pc}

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
proc ov_width {cols} {
    set s 0.0
    foreach c $cols { set s [expr {$s + [ov_colw $c]}] }
    set sites [expr {int(ceil(($s + 2*[tpl margin_x]) / [tpl site_w] - 1e-6))}]
    return [list $s $sites]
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
        property MASKHINTS_PSDM 0um 0um [ov_um $w] [ov_um [tpl tap_psdm_y1]]
        property MASKHINTS_NSDM 0um [ov_um [tpl tap_nsdm_y0]] [ov_um $w] [ov_um $h]
    } elseif {$kind eq "logic"} {
        property MASKHINTS_HVNTM 0um 0um [ov_um $w] [ov_um [tpl hvntm_y1]]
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
    foreach ext {mag} { file delete -force [file join $::OV(out) mag $name.$ext] }
    load $name -silent
    select top cell; erase *
    snap internal
}

proc ov_outfirst {a b} {
    set ka [expr {[lindex $a 0] eq "g"}]; set kb [expr {[lindex $b 0] eq "g"}]
    return [expr {$ka - $kb}]
}

# the tiler proper
proc ov_cell {name cols routes pins} {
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
    # terminals: net -> list of {kind xcentre ...}
    array set term {}
    set gates {}
    set i 0
    foreach col $cols {
        set cwid [ov_colw $col]
        set xc [expr {$x + $cwid/2.0}]
        switch -- [lindex $col 0] {
            g {
                set net [lindex $col 1]; set v [lindex $col 2]; if {$v eq ""} { set v np }
                if {$v ni {np n p}} { ov_die "cell $name: gate variant '$v' (np, n or p)" }
                ov_place fp_$v $x
                lappend gates [list $i $net $xc]
                lappend term($net) [list g $i $xc]
            }
            c {
                lassign $col - nn pn
                foreach side {n p} net [list $nn $pn] {
                    if {$net eq "x"} continue
                    if {$net eq "-"} { ov_place sd_$side $x; continue }
                    ov_place sdc_$side $x
                    set lx0 [expr {$xc-0.085}]; set lx1 [expr {$xc+0.085}]
                    if {$side eq "n"} {
                        if {$net eq "VGND"} { ov_paint locali $lx0 0 $lx1 $li_n1 } \
                        elseif {$net eq "VPWR"} { ov_die "cell $name: nfet contact on VPWR" }
                    } else {
                        if {$net eq "VPWR"} { ov_paint locali $lx0 $li_p0 $lx1 $h } \
                        elseif {$net eq "VGND"} { ov_die "cell $name: pfet contact on VGND" }
                    }
                    if {$net ni {VGND VPWR}} { lappend term($net) [list $side $i $xc] }
                }
                if {$nn eq $pn && $nn ni {- x VGND VPWR}} {
                    ov_paint locali [expr {$xc-0.085}] $li_n0 [expr {$xc+0.085}] $li_p1
                }
            }
            b {}
        }
        set x [expr {$x + $cwid}]
        incr i
    }
    # gate contacts: one per poly-connected group
    set polynets {}
    foreach r $routes { if {[lindex $r 1] eq "poly"} { lappend polynets [lindex $r 0] } }
    set padded {}
    foreach g $gates {
        lassign $g gi net xc
        if {$net in $polynets && $net in $padded} continue
        lappend padded $net
        ov_paint poly [expr {$xc-0.25}] [tpl polybar_y0] [expr {$xc+0.25}] [tpl polybar_y1]
        set pcy0 [tpl pc_y0]
        ov_paint locali [expr {$xc-0.085}] $pad0 [expr {$xc+0.085}] $pad1
        ov_paint pc [expr {$xc-0.085}] $pcy0 [expr {$xc+0.085}] [expr {$pcy0+0.17}]
        set ::OV(pad,$name,$gi) 1
    }
    # routes
    foreach r $routes {
        lassign $r net ch
        if {![info exists term($net)]} { ov_die "cell $name: route of net '$net' that has no terminal" }
        set ts {}
        foreach t $term($net) {
            lassign $t k gi
            if {$k eq "g" && ($ch eq "poly" || ![info exists ::OV(pad,$name,$gi)])} {
                if {$ch eq "poly"} { lappend ts $t }
                continue
            }
            if {$ch ne "poly"} { lappend ts $t }
        }
        if {[llength $ts] < 1} { ov_die "cell $name: route $ch of net '$net' has no terminal" }
        set xs {}
        foreach t $ts { lappend xs [lindex $t 2] }
        set xa [tcl::mathfunc::min {*}$xs]; set xb [tcl::mathfunc::max {*}$xs]
        switch -- $ch {
            poly {
                ov_paint poly [expr {$xa-0.25}] [tpl polybar_y0] [expr {$xb+0.25}] [tpl polybar_y1]
            }
            mid {
                foreach t $ts {
                    lassign $t k gi xc
                    if {$k eq "n"} { ov_paint locali [expr {$xc-0.085}] $li_n0 [expr {$xc+0.085}] $pad1 }
                    if {$k eq "p"} { ov_paint locali [expr {$xc-0.085}] $pad0 [expr {$xc+0.085}] $li_p1 }
                }
                ov_paint locali [expr {$xa-0.085}] $pad0 [expr {$xb+0.085}] $pad1
            }
            hi - lo {
                set yc [tpl ${ch}_y]
                foreach t $ts {
                    lassign $t k gi xc
                    if {$k eq "g"} {
                        if {$ch eq "hi"} { ov_paint locali [expr {$xc-0.085}] $pad0 [expr {$xc+0.085}] [expr {$yc+0.085}] } \
                        else { ov_paint locali [expr {$xc-0.085}] [expr {$yc-0.085}] [expr {$xc+0.085}] $pad1 }
                    } elseif {$k eq "n" && $ch eq "hi"} {
                        ov_paint locali [expr {$xc-0.085}] $li_n0 [expr {$xc+0.085}] [expr {$yc+0.085}]
                    } elseif {$k eq "p" && $ch eq "lo"} {
                        ov_paint locali [expr {$xc-0.085}] [expr {$yc-0.085}] [expr {$xc+0.085}] $li_p1
                    }
                }
                ov_paint metal1 [expr {$xa-0.145}] [expr {$yc-0.115}] [expr {$xb+0.145}] [expr {$yc+0.115}]
                foreach t $ts {
                    set xc [lindex $t 2]
                    ov_paint mcon [expr {$xc-0.085}] [expr {$yc-0.085}] [expr {$xc+0.085}] [expr {$yc+0.085}]
                }
            }
            default { ov_die "cell $name: route channel '$ch' (poly, mid, hi or lo)" }
        }
    }
    # pins: on li1 at the first terminal (pad for inputs, strip for outputs)
    foreach p $pins {
        lassign $p pn dir
        if {![info exists term($pn)]} { ov_die "cell $name: pin $pn has no terminal" }
        set done 0
        set order $term($pn)
        if {$dir eq "output"} { set order [lsort -command ov_outfirst $order] }
        foreach t $order {
            lassign $t k gi xc
            if {$k eq "g" && [info exists ::OV(pad,$name,$gi)]} {
                ov_pin $pn locali [expr {$xc-0.085}] $pad0 [expr {$xc+0.085}] $pad1 $dir signal
                set done 1; break
            }
            if {$k eq "n" && [lsearch -exact $term($pn) [list p $gi $xc]] >= 0} {
                ov_pin $pn locali [expr {$xc-0.085}] $li_n0 [expr {$xc+0.085}] $li_p1 $dir signal
                set done 1; break
            }
            if {$k eq "n"} {
                ov_pin $pn locali [expr {$xc-0.085}] $li_n0 [expr {$xc+0.085}] $li_n1 $dir signal
                set done 1; break
            }
            if {$k eq "p"} {
                ov_pin $pn locali [expr {$xc-0.085}] $li_p0 [expr {$xc+0.085}] $li_p1 $dir signal
                set done 1; break
            }
        }
        if {!$done} { ov_die "cell $name: no li1 shape for pin $pn" }
    }
    ov_railpins $w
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
