# openroad -exit -no_init blocks/flow.tcl — place and route one gate-level netlist with ovtac_hv.
# env: OV_TOP, OV_VERILOG, OV_SDC, OV_OUT (output folder), and the platform's config.mk variables.
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tech/template.tcl
source $root/tech/layers.tcl
proc die {msg} { puts "ERROR: $msg"; exit 1 }
proc stage {name} {
    global t0 tl
    set now [clock milliseconds]
    if {[info exists tl]} { puts [format "stage %-12s %6.1f s" [lindex $tl 0] [expr {($now - [lindex $tl 1]) / 1000.0}]] }
    set tl [list $name $now]
    if {$name eq "end"} { puts [format "stage %-12s %6.1f s" total [expr {($now - $t0) / 1000.0}]] }
}
set t0 [clock milliseconds]
set top $::env(OV_TOP); set out $::env(OV_OUT); set pdir $::env(PLATFORM_DIR)
file mkdir $out
stage read
# the views and the netlist, linked and checked (blocks/netlist.tcl: stops with one ERROR line)
source $root/blocks/netlist.tcl
read_sdc $::env(OV_SDC)
source $pdir/setRC.tcl

stage floorplan
# a near-square core at the target utilisation (whole rows, width on the site grid), no smaller than one met4 strap pitch (pdn.tcl),
# on the site grid; a margin of one row height around it
set sw [tpl site_w]; set sh [tpl cell_h]
set area 0
foreach inst [[ord::get_db_block] getInsts] {
    set m [$inst getMaster]; set area [expr {$area + double([$m getWidth]) * [$m getHeight] / 1e6}]
}
set side [expr {max(sqrt($area / ($::env(CORE_UTILIZATION) / 100.0)), $::env(PDN_STRAP_PITCH))}]
set ch [expr {max(round($side / $sh), ceil($::env(PDN_STRAP_PITCH) / $sh)) * $sh}]
set cw [expr {ceil(max($area / ($::env(CORE_UTILIZATION) / 100.0) / $ch, $::env(PDN_STRAP_PITCH)) / $sw) * $sw}]
# and wide enough for the widest cell between two tap columns. A cell wider than a column pitch less
# a tap (the adder cells) fits only an inner row's segment of two pitches (tapcell.tcl): the core is
# then 2k pitches and a tap wide (k >= 1, its inner rows' segments whole) with as many rows as the
# area asks, at least three, and more until its segments hold as many of the widest cell as the
# netlist has such cells; of every k up to 8, the smallest core (rca4: the smallest die, 70.56 x
# 48.84 um, gave a worst relative-timing margin of 23.9 ps at tt, the smallest core 122.9 ps)
source $pdir/tech.tcl
set mx [expr {ceil($::env(CORE_MARGIN) / $sw) * $sw}]; set my [expr {ceil($::env(CORE_MARGIN) / $sh) * $sh}]
set maxw 0; set nwide 0
set tapw [expr {[[[ord::get_db] findMaster $::env(TAP_CELL_NAME)] getWidth] / 1000.0}]
set pitch [expr {floor([tpl tap_max] / $sw + 1e-9) * $sw}]
foreach inst [[ord::get_db_block] getInsts] {
    set w [expr {[[$inst getMaster] getWidth] / 1000.0}]
    set maxw [expr {max($maxw, $w)}]
    if {$w + $tapw > $pitch + 1e-6} { incr nwide }
}
set cw [expr {max($cw, ceil(($maxw + 2*$tapw) / $sw) * $sw)}]
if {$nwide} {
    set ps [expr {round($pitch / $sw)}]; set ms [expr {round($maxw / $sw)}]; set ts [expr {round($tapw / $sw)}]
    set best {}
    for {set k 1} {$k <= 8} {incr k} {
        set ns [expr {2*$k*$ps + $ts}]
        set nrow [expr {max(3, int(ceil($::env(PDN_STRAP_PITCH) / $sh - 1e-9)), int(ceil($area / ($::env(CORE_UTILIZATION) / 100.0) / ($ns * $sw) / $sh - 1e-9)))}]
        while 1 {
            set slots 0
            for {set r 0} {$r < $nrow} {incr r} {
                set xs [ovtac_tap_columns $ns $ts $r $nrow]
                foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] { incr slots [expr {($b - $a - $ts) / $ms}] }
            }
            if {$slots >= $nwide} break
            incr nrow
        }
        if {![llength $best] || $ns * $nrow < [lindex $best 0] * [lindex $best 1]} { set best [list $ns $nrow $slots] }
    }
    lassign $best ns nrow slots
    set cw [expr {$ns * $sw}]; set ch [expr {$nrow * $sh}]
    puts [format "core %.2f x %.2f um: %d rows whose tap segments hold %d of the widest cell (%d such cells)" $cw $ch $nrow $slots $nwide]
}
initialize_floorplan -site $::env(PLACE_SITE) -die_area [list 0 0 [expr {$cw + 2*$mx}] [expr {$ch + 2*$my}]] \
    -core_area [list $mx $my [expr {$mx + $cw}] [expr {$my + $ch}]]
source $pdir/make_tracks.tcl
source $pdir/tapcell.tcl
source $pdir/pdn.tcl
pdngen
place_pins -hor_layers met3 -ver_layers met2

stage place
set_dont_use $::env(DONT_USE_CELLS)
# the platform's density, raised where the block's own cells need more (a small core holds more
# taps per cell than a large one: OpenROAD would warn GPL-0302 and raise it itself)
set lb [gpl::get_global_placement_uniform_density -pad_left 0 -pad_right 0]
set density [expr {min(1.0, max($::env(PLACE_DENSITY), $lb + 0.05))}]
puts [format "placement density %.3f (platform %s, uniform lower bound %.3f)" $density $::env(PLACE_DENSITY) $lb]
global_placement -density $density -skip_io

detailed_placement
check_placement -verbose
filler_placement $::env(FILL_CELLS)
global_connect
check_placement -verbose

stage route
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
global_route -allow_congestion
detailed_route -output_drc $out/drt.rpt -droute_end_iter 64 -verbose 0
set nviol [detailed_route_num_drvs]

stage extract
# SPEF from the detailed routes: OpenRCX with the kit's rules (libs.tech/openlane, as OpenLane calls
# it), the nominal rules for tt (<top>.spef) and the maximum ones for ss (<top>.max.spef)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES) -lef_res
write_spef $out/$top.spef
extract_parasitics -ext_model_file $::env(RCX_RULES_MAX) -lef_res
write_spef $out/$top.max.spef

stage write
write_def $out/$top.def
# the LVS netlist: with supplies, without the device-less physical cells (taps, fillers)
write_verilog -include_pwr_gnd -remove_cells [list $::env(TAP_CELL_NAME) {*}$::env(FILL_CELLS)] $out/$top.pwr.v
write_db $out/$top.odb

# report: utilisation, wirelength, routing violations
set block [ord::get_db_block]
set core [$block getCoreArea]
set carea [expr {double([$core dx]) * [$core dy] / 1e6}]
set sarea 0; set ncell 0; set larea 0
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    if {[$m getType] eq "CORE_SPACER"} { continue }
    set a [expr {double([$m getWidth]) * [$m getHeight] / 1e6}]
    set sarea [expr {$sarea + $a}]; incr ncell
    if {[$m getName] ne $::env(TAP_CELL_NAME)} { set larea [expr {$larea + $a}] }
}
report_wire_length -net * -detailed_route -file $out/wirelength.csv
set wl 0
foreach line [lrange [split [string trim [exec cat $out/wirelength.csv]] \n] 1 end] {
    set wl [expr {$wl + [lindex $line 2]}]
}
set fh [open $out/pnr.rpt w]
puts $fh "block $top: $ncell cells (with taps), core [format %.2f $carea] um^2"
puts $fh "utilisation [format %.1f [expr {100.0 * $sarea / $carea}]] % (cells and taps over core area; netlist cells alone [format %.1f [expr {100.0 * $larea / $carea}]] %)"
puts $fh "placement density [format %.3f $density] (platform $::env(PLACE_DENSITY), uniform lower bound [format %.3f $lb])"
puts $fh "wirelength [format %.1f $wl] um (signal, detailed route)"
puts $fh "route_violations $nviol (detailed routing)"
close $fh
puts [string trim [exec cat $out/pnr.rpt]]
stage end
