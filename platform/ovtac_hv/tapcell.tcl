# Taps: tap_1 at both ends of every row and in columns at most tap_max apart (template), at the
# same x in every row, a full pitch apart from the row's start. (OpenROAD's tapcell offsets alternate rows; a tap diagonally next to a tap
# of the next row leaves the rows' HVNTM meeting corner to corner at the shared VGND edge,
# hvntm.1/hvntm.2, and a tap must keep its own band free of HVNTM, hvntm.4 against its p-tap.)
# Gaps between taps are 0 or at least 2 sites: there is no 1-site filler in the platform.
source [file join [file dirname [file normalize [info script]]] tech.tcl]
set block [ord::get_db_block]
set master [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
set dbu [$block getDbUnitsPerMicron]
set sw [expr {round([tpl site_w] * $dbu)}]
set tw [$master getWidth]
set pitch [expr {int(floor([tpl tap_max] * $dbu / $sw)) * $sw}]
set ntap 0
foreach row [$block getRows] {
    set bb [$row getBBox]
    set x0 [$bb xMin]; set x1 [$bb xMax]; set y [$bb yMin]
    # columns a full pitch apart from the row's start (so that a segment holds a cell of up to
    # pitch - tap width: the adder's wide cells), and one at the row's end, less than a pitch after
    # the last; that last column abuts the end one where they would overlap, and moves one site
    # left where it would leave a one-site gap
    set xe [expr {$x1 - $tw}]
    set xs {}
    for {set x $x0} {$x < $xe} {incr x $pitch} { lappend xs $x }
    set g [expr {$xe - ([lindex $xs end] + $tw)}]
    if {[llength $xs] > 1 && $g < 0} { lset xs end [expr {$xe - $tw}] }
    if {[llength $xs] > 1 && $g == $sw} { lset xs end [expr {[lindex $xs end] - $sw}] }
    lappend xs $xe
    foreach x $xs {
        set inst [odb::dbInst_create $block $master "TAP_[incr ntap]"]
        $inst setOrient [$row getOrient]
        $inst setLocation $x $y
        $inst setPlacementStatus FIRM
    }
}
puts "taps: $ntap tap_1 in columns [expr {$pitch / double($dbu)}] um apart, and at the row ends"
