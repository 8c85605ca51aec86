# Sourced by the platform's Tcl (make_tracks, tapcell, pdn, setRC): the template (tpl) and layer
# tables (TPL_LAYERS, TPL_CUTS) of the repository's tech/, found from this file's own location,
# so that OpenROAD-flow-scripts can source the platform's Tcl with nothing loaded before.
set ovtac_tech [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tech]
if {[info procs tpl] eq ""} { source [file join $ovtac_tech template.tcl] }
if {![info exists ::TPL_LAYERS]} { source [file join $ovtac_tech layers.tcl] }
unset ovtac_tech
# The tap columns of row r (0 = the bottom row) of nrow rows, a row nsites sites long, for a tap tw
# sites wide: the x (in sites from the row's start) of each tap_1 (tapcell.tcl). Columns a pitch
# (tap_max on the site grid) apart from the row's start, the last moved to abut the row's end tap
# where they would overlap and one site left where it would leave a one-site gap (no 1-site filler);
# an inner row keeps the start and the columns j = r mod 2; every row has its end tap.
proc ovtac_tap_columns {nsites tw r nrow} {
    set p [expr {int(floor([tpl tap_max] / [tpl site_w] + 1e-9))}]
    set xe [expr {$nsites - $tw}]
    set xs {}
    for {set x 0} {$x < $xe} {incr x $p} { lappend xs $x }
    set g [expr {$xe - ([lindex $xs end] + $tw)}]
    if {[llength $xs] > 1 && $g < 0} { lset xs end [expr {$xe - $tw}] }
    if {[llength $xs] > 1 && $g == 1} { lset xs end [expr {[lindex $xs end] - 1}] }
    if {$r > 0 && $r < $nrow - 1} {
        set j -1
        set xs [lmap x $xs { expr {[incr j] == 0 || $j % 2 == $r % 2 ? $x : [continue]} }]
    }
    lappend xs $xe
    return $xs
}
