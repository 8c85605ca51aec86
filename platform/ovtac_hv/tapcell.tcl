# Taps: tap_1 at both ends of every row and in columns at most tap_max apart (template), at the
# same x in every row. (OpenROAD's tapcell offsets alternate rows; a tap diagonally next to a tap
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
    # n equal steps from the first tap to the last, on the site grid: each at most pitch
    set span [expr {($x1 - $tw - $x0) / $sw}]
    set n [expr {max(1, ($span + $pitch / $sw - 1) / ($pitch / $sw))}]
    set xs [lmap i [lsearch -all [lrepeat [expr {$n + 1}] 0] 0] { expr {$x0 + ($i * $span / $n) * $sw} }]
    foreach x $xs {
        set inst [odb::dbInst_create $block $master "TAP_[incr ntap]"]
        $inst setOrient [$row getOrient]
        $inst setLocation $x $y
        $inst setPlacementStatus FIRM
    }
}
puts "taps: $ntap tap_1 in columns [expr {$pitch / double($dbu)}] um apart, and at the row ends"
