# Where the DRC contexts put each cell (signoff/drc.tcl in Magic, signoff/array_gds.py in KLayout): rows of
# cells between tap_1 columns as platform/ovtac_hv/tapcell.tcl places them, a column every `pitch`
# sites at the same x in every row, the first and last row keeping every column and an inner row the
# row start and every second column. Widths in sites.
#   ov_array_plan tapped W tap fill cells -> one group per cell: TAP|cell|TAP in row 0 and the same
#       mirrored about the x axis in row 2 (row 1 empty; the taps at the same x in both), whatever
#       the cell's width: the arrangement the requirements name ("each cell placed between tap
#       cells"). A cell wider than a pitch less a tap (the adders) is not clean there in Magic (LU.2/
#       LU.3: its middle is over 15 um from either tap; docs/unmet.md); a block puts it in an inner
#       row, which the array mode gives
#   ov_array_plan array  W tap fill cells -> one group: three rows (the middle one flipped) of the
#       cells in order, the outer rows without the cells that fit only an inner row
# W: dict cell -> width; fill: dict width -> filler cell. Returns a list of groups, each a list of
# {row flip x cell}.
# As a script: tclsh signoff/array_plan.tcl <tapped|array> <tap> <fill widths: w=cell,...> <cell=w> ...
#   prints one line "group row flip x cell" per placement.
proc ov_plan_pitch {} {
    return [expr {int(floor([tpl tap_max] / [tpl site_w] + 1e-9))}]
}
# fillers from x to x1 (sites)
proc ov_plan_fill {row flip x x1 fill} {
    set out {}
    set ws [lsort -integer -decreasing [dict keys $fill]]
    while {$x < $x1} {
        foreach w $ws { if {$x + $w <= $x1} break }
        lappend out [list $row $flip $x [dict get $fill $w]]
        incr x $w
    }
    return $out
}
# one row: cells in order between its kept columns (an inner row: the start and the odd ones), its
# end tap at column jend (0: the first kept column after its last cell); returns {placements jend}
proc ov_plan_row {row flip cells W tap fill inner jend} {
    set P [ov_plan_pitch]; set tw [dict get $W $tap]
    set out [list [list $row $flip 0 $tap]]
    set x $tw; set j 1
    if {$inner} { set step 2 } else { set step 1 }
    foreach c $cells {
        set w [dict get $W $c]
        if {$w + $tw > $step * $P} { error "array plan: $c ($w sites) is wider than a segment between two tap columns" }
        if {$x + $w > $j*$P} {
            set out [concat $out [ov_plan_fill $row $flip $x [expr {$j*$P}] $fill]]
            lappend out [list $row $flip [expr {$j*$P}] $tap]
            set x [expr {$j*$P + $tw}]; incr j $step
        }
        lappend out [list $row $flip $x $c]
        incr x $w
    }
    if {$jend == 0} { set jend $j }
    while {$j < $jend} {
        set out [concat $out [ov_plan_fill $row $flip $x [expr {$j*$P}] $fill]]
        lappend out [list $row $flip [expr {$j*$P}] $tap]
        set x [expr {$j*$P + $tw}]; incr j $step
    }
    set out [concat $out [ov_plan_fill $row $flip $x [expr {$jend*$P}] $fill]]
    lappend out [list $row $flip [expr {$jend*$P}] $tap]
    return [list $out $jend]
}
proc ov_plan_wide {W tap c} {
    return [expr {[dict get $W $c] + [dict get $W $tap] > [ov_plan_pitch]}]
}
proc ov_array_plan {mode W tap fill cells} {
    set groups {}
    if {$mode eq "tapped"} {
        set tw [dict get $W $tap]
        foreach c $cells {
            set w [dict get $W $c]; set g {}
            foreach {row flip} {0 0 2 1} {
                lappend g [list $row $flip 0 $tap] [list $row $flip $tw $c] [list $row $flip [expr {$tw + $w}] $tap]
            }
            lappend groups $g
        }
        return $groups
    }
    set outer [lmap c $cells { expr {[ov_plan_wide $W $tap $c] ? [continue] : $c} }]
    set jend 0
    foreach r {0 1 2} {
        set cs [expr {$r == 1 ? $cells : $outer}]
        set jend [expr {max($jend, [lindex [ov_plan_row $r [expr {$r == 1}] $cs $W $tap $fill [expr {$r == 1}] 0] 1])}]
    }
    set g {}
    foreach r {0 1 2} {
        set cs [expr {$r == 1 ? $cells : $outer}]
        set g [concat $g [lindex [ov_plan_row $r [expr {$r == 1}] $cs $W $tap $fill [expr {$r == 1}] $jend] 0]]
    }
    return [list $g]
}
if {[info exists argv0] && [file tail $argv0] eq "array_plan.tcl"} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] tech template.tcl]
    lassign $argv mode tap fills
    set fill [dict create]
    foreach f [split $fills ,] { lassign [split $f =] w c; dict set fill $w $c }
    set W [dict create]; set cells {}
    foreach a [lrange $argv 3 end] { lassign [split $a =] c w; dict set W $c $w; lappend cells $c }
    set n 0
    # (the tap among the cells is every row's end; the tap alone, in tapped mode: TAP|TAP|TAP)
    set cs [lmap c $cells { expr {$c eq $tap ? [continue] : $c} }]
    if {$mode eq "tapped" && ![llength $cs] && [dict exists $W $tap]} { set cs [list $tap] }
    foreach g [ov_array_plan $mode $W $tap $fill $cs] {
        foreach p $g { puts "$n $p" }
        incr n
    }
}
