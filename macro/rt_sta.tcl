# sta -exit -no_init macro/rt_sta.tcl — the macro's relative-timing assumption in OpenSTA, from full
# paths (no constraint on an internal pin): for every stage i < bits-1, the latest fall of bit i's
# carry, COUT0 or COUT1 of u_fa_<i> (max analysis), and the earliest fall of bit i+1's sum, SUM0 or
# SUM1 of u_fa_<i+1> (min analysis), every input dropping at 0 ns; margin = sum - carry. Both rails
# of each, so a margin covers every code. The macro's SDC holds no exception but its falling-carry
# false path (macro/rca.tcl), which is why a carry's fall is timed from its own stage's E.
# env: OV_LIB, OV_TOP, OV_NETLIST, OV_SDC, OV_SPEF, OV_CORNER
# Prints "RTSTA <top> <corner> <stage> <cout fall max ns> <sum fall min ns> <margin ps>" per stage and
# "RTSTAMIN <top> <corner> <worst margin ps> <stage> PASS|FAIL least <ps>": PASS when the worst margin
# exceeds the specification's least (tech/spec.tcl rt_margin_min).
source [file join [file dirname [file dirname [file normalize [info script]]]] tech spec.tcl]
read_liberty $::env(OV_LIB)
read_verilog $::env(OV_NETLIST)
link_design $::env(OV_TOP)
read_sdc $::env(OV_SDC)
if {[catch {read_spef $::env(OV_SPEF)} e]} { puts "ERROR: read_spef $::env(OV_SPEF): $e"; exit 1 }
# every signal driver annotated: a SPEF cut short leaves nets at zero wire capacitance, and so margins
# too wide
source [file join [file dirname [file dirname [file normalize [info script]]]] blocks annotation.tcl]
if {[catch {unannotated_drivers} un]} { puts "ERROR: $un"; exit 1 }
if {[llength $un]} { puts "ERROR: [llength $un] signal drivers without parasitics in $::env(OV_SPEF): [lrange $un 0 4]"; exit 1 }
set top $::env(OV_TOP); set k $::env(OV_CORNER)
# report_arrival's " r <min>:<max> f <min>:<max>" of one pin, in ns
proc arr {pin mm} {
    sta::redirect_string_begin
    report_arrival -digits 5 [get_pins $pin]
    set s [sta::redirect_string_end]
    if {![regexp {r\s+(\S+):(\S+)\s+f\s+(\S+):(\S+)} $s -> rmin rmax fmin fmax]
        || ![string is double -strict [set f$mm]]} {
        puts "ERROR: no fall arrival at $pin: '[string trim $s]'"; exit 1
    }
    return [set f$mm]
}
set bits 0
while {[llength [get_cells -quiet u_fa_$bits]]} { incr bits }
if {$bits < 2} { puts "ERROR: $top has [expr {$bits}] adder stages u_fa_<i>: no carry between stages"; exit 1 }
set worst ""; set ws ""
for {set i 0} {$i + 1 < $bits} {incr i} {
    set tc [expr {max([arr u_fa_$i/COUT0 max], [arr u_fa_$i/COUT1 max])}]
    set j [expr {$i + 1}]
    set ts [expr {min([arr u_fa_$j/SUM0 min], [arr u_fa_$j/SUM1 min])}]
    set mg [expr {($ts - $tc) * 1000.0}]
    puts [format "RTSTA %s %s %d %.4f %.4f %.1f" $top $k $i $tc $ts $mg]
    if {$worst eq "" || $mg < $worst} { set worst $mg; set ws $i }
}
set least [spec rt_margin_min]
puts [format "RTSTAMIN %s %s %.1f %d %s least %s" $top $k $worst $ws \
    [expr {[format %.1f $worst] > $least ? "PASS" : "FAIL"}] $least]
