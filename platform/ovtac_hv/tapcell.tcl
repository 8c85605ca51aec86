# Taps: tap_1 at both ends of every row and in columns at most tap_max (template) apart, a full
# pitch apart from the row's start, at the same x in every row. The first and the last row keep every
# column; an inner row keeps every second one, alternating with its neighbours (row r the columns
# j = r mod 2), so each row's taps with those of the row sharing its substrate (VGND edge) or its
# n-well (VPWR edge) are at most tap_max apart (LU.2/LU.3), and an inner row's segment holds a cell
# of two pitches less a tap (the adder's wide cells). An inner row's tap then has logic cells across
# its VGND edge: tap_1 is drawn for that (tech/template.tcl tap_w, tests/cases/tap_hvntm_sweep.tcl).
# Gaps between taps are 0 or at least 2 sites: there is no 1-site filler in the platform. The columns
# of a row: ovtac_tap_columns (tech.tcl), which blocks/flow.tcl also asks when it sizes the core.
source [file join [file dirname [file normalize [info script]]] tech.tcl]
set block [ord::get_db_block]
set master [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
set dbu [$block getDbUnitsPerMicron]
set sw [expr {round([tpl site_w] * $dbu)}]
set tw [$master getWidth]
set ntap 0
# rows from the bottom up (r: the row's index)
set rows [lmap p [lsort -integer -index 0 [lmap row [$block getRows] { list [[$row getBBox] yMin] $row }]] { lindex $p 1 }]
set nrow [llength $rows]
set r -1
foreach row $rows {
    incr r
    set bb [$row getBBox]
    set x0 [$bb xMin]; set y [$bb yMin]
    foreach x [ovtac_tap_columns [expr {([$bb xMax] - $x0) / $sw}] [expr {$tw / $sw}] $r $nrow] {
        set inst [odb::dbInst_create $block $master "TAP_[incr ntap]"]
        $inst setOrient [$row getOrient]
        $inst setLocation [expr {$x0 + $x * $sw}] $y
        $inst setPlacementStatus FIRM
    }
}
puts "taps: $ntap tap_1 in columns [expr {int(floor([tpl tap_max] / [tpl site_w] + 1e-9)) * [tpl site_w]}] um apart (inner rows every second column, alternating), and at the row ends"
