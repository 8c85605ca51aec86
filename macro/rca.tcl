# tclsh gen/run.tcl macro/rca.tcl <bits> <out.v> <out.sdc> [<eofa drive>]
# The shuttle macro's gate-level netlist: a relative-timed ripple-carry adder of <bits> bits
# (module rca<bits>; built from eofa_<d>, d > 1: module rca<bits>_x<d>, a point of the carry-drive
# sweep, docs/rt_sweep.txt) after the reference paper, section III. Per bit i: an ENC14 turning the
# dual-rail operands (a0_i a1_i, b0_i b1_i) into the 1-of-4 code E, and an EOFA adding E to the
# carry of bit i-1 (bit 0: cin0 cin1). Completion: a CD2 per two dual-rail outputs (the SUM pairs,
# then the COUT pair; an odd one left over through an OR2 of its rails), joined by a tree of C3 and
# C2 into done (high when every output is valid, low when every output is spacer).
# The constraints bound every port-to-port path with set_max_delay (the specification's latency
# budget, tech/spec.tcl); the carry chain is timed end to end (one false path, a falling carry, which
# never delays an output's fall: the SDC gives the reason). The relative-timing
# assumption (the early reset of bit i+1's sum comes after bit i's carry has reset) is not a
# constraint here: macro/rt_sta.tcl checks it in OpenSTA from full paths, and macro/rt_margin.tcl
# measures it in ngspice on the routed macro's R+C extraction.
set bits [lindex $argv 0]
set outv [lindex $argv 1]
set outs [lindex $argv 2]
if {![string is integer -strict $bits] || $bits < 1 || $bits > 64} {
    puts stderr "ERROR: BITS='$bits': give a whole number of bits from 1 to 64 (make macro BITS=4)"; exit 1
}
source [file join [file dirname [file dirname [file normalize [info script]]]] gen env.tcl]
source $root/tech/spec.tcl
set drive [expr {$argc > 3 ? [lindex $argv 3] : 1}]
set adders [lmap c [ov_cellnames] { expr {[string match eofa_* $c] ? [string range $c 5 end] : [continue]} }]
if {$drive ni $adders} {
    ov_die "EOFA='$drive': the library's adder drives are [join $adders {, }] (make macro EOFA=1)"
}
set lib [tpl lib]
set m rca$bits[expr {$drive == 1 ? "" : "_x$drive"}]
set ports {}
for {set i 0} {$i < $bits} {incr i} { lappend ports a0_$i a1_$i b0_$i b1_$i }
lappend ports cin0 cin1
for {set i 0} {$i < $bits} {incr i} { lappend ports sum0_$i sum1_$i }
lappend ports cout0 cout1 done
set v {}
lappend v "// $m: relative-timed ripple-carry adder of $bits bits, ovtac_hv (written by macro/rca.tcl; do not edit)"
lappend v "// dual-rail: rail 1 high = logic 1, both rails low = spacer; done = completion of every output"
lappend v "module $m ([join $ports {, }]);"
set ins {}; for {set i 0} {$i < $bits} {incr i} { lappend ins a0_$i a1_$i b0_$i b1_$i }
lappend v "  input [join [concat $ins cin0 cin1] {, }];"
set os {}; for {set i 0} {$i < $bits} {incr i} { lappend os sum0_$i sum1_$i }
lappend v "  output [join [concat $os cout0 cout1 done] {, }];"
# carries: c0_i c1_i into bit i (bit 0: the ports), out of the last bit: the ports
proc cin {r i} { return [expr {$i == 0 ? "cin$r" : "c${r}_$i"}] }
proc cout {r i bits} { return [expr {$i == $bits - 1 ? "cout$r" : "c${r}_[expr {$i + 1}]"}] }
for {set i 0} {$i < $bits} {incr i} {
    lappend v "  wire e0_$i, e1_$i, e2_$i, e3_$i;"
}
for {set i 1} {$i < $bits} {incr i} { lappend v "  wire c0_$i, c1_$i;" }
for {set i 0} {$i < $bits} {incr i} {
    lappend v [string cat "  ${lib}__enc14_1 u_enc_$i (.A0(a0_$i), .A1(a1_$i), .B0(b0_$i), .B1(b1_$i)," \
        " .E0(e0_$i), .E1(e1_$i), .E2(e2_$i), .E3(e3_$i));"]
    lappend v [string cat "  ${lib}__eofa_$drive  u_fa_$i (.E0(e0_$i), .E1(e1_$i), .E2(e2_$i), .E3(e3_$i)," \
        " .CIN0([cin 0 $i]), .CIN1([cin 1 $i]),"]
    lappend v [string cat "                   .SUM0(sum0_$i), .SUM1(sum1_$i)," \
        " .COUT0([cout 0 $i $bits]), .COUT1([cout 1 $i $bits]));"]
}
# completion: the dual-rail outputs in pairs
set pairs {}
for {set i 0} {$i < $bits} {incr i} { lappend pairs [list sum0_$i sum1_$i] }
lappend pairs {cout0 cout1}
set sig {}; set k 0
set dw {}
for {set j 0} {$j + 1 < [llength $pairs]} {incr j 2} {
    lassign [lindex $pairs $j] p0 p1; lassign [lindex $pairs [expr {$j + 1}]] q0 q1
    lappend dw d$k
    lappend v "  ${lib}__cd2_1 u_cd_$k (.A0($p0), .A1($p1), .B0($q0), .B1($q1), .Q(d$k));"
    lappend sig d$k; incr k
}
if {[llength $pairs] % 2} {
    lassign [lindex $pairs end] p0 p1
    lappend dw d$k
    lappend v "  ${lib}__or2_1 u_cd_$k (.A($p0), .B($p1), .X(d$k));"
    lappend sig d$k; incr k
}
# the C-element tree: threes (C3), a last two (C2)
set t 0
while {[llength $sig] > 1} {
    set nx {}
    set n [llength $sig]
    set top [expr {$n <= 3}]
    for {set j 0} {$j < $n} {} {
        set left [expr {$n - $j}]
        set take [expr {$left >= 3 && $left != 4 ? 3 : ($left >= 2 ? 2 : 1)}]
        set grp [lrange $sig $j [expr {$j + $take - 1}]]
        incr j $take
        if {$take == 1} { lappend nx [lindex $grp 0]; continue }
        set o [expr {$top ? "done" : "t$t"}]
        if {!$top} { lappend dw t$t }
        if {$take == 3} {
            lassign $grp x y z
            lappend v "  ${lib}__c3_1 u_ct_$t (.A($x), .B($y), .C($z), .Q($o));"
        } else {
            lassign $grp x y
            lappend v "  ${lib}__c2_1 u_ct_$t (.A($x), .B($y), .Q($o));"
        }
        lappend nx $o; incr t
    }
    set sig $nx
}
if {[lindex $sig 0] ne "done"} { lappend v "  ${lib}__buf_2 u_done (.A([lindex $sig 0]), .X(done));" }
set i [lsearch -glob $v "  wire e0_0*"]
set v [linsert $v $i "  wire [join $dw {, }];"]
lappend v "endmodule"
# constraints
set budget [format %g [expr {[spec macro_budget] + $bits * [spec macro_budget_bit]}]]
set s {}
lappend s "# $m: written by macro/rca.tcl. A self-timed block has no clock: set_max_delay bounds every"
lappend s "# port-to-port path by the specification's latency budget, [spec macro_budget] ns + $bits bits x\
 [spec macro_budget_bit] ns (tech/spec.tcl)."
lappend s "# The relative-timing assumption is no constraint here: macro/rt_sta.tcl checks it in OpenSTA from"
lappend s "# full paths, macro/rt_margin.tcl in ngspice on the R+C extraction."
lappend s "set_max_delay $budget -from \[all_inputs\] -to \[all_outputs\]"
lappend s "# A falling carry never makes an output fall later: in every EOFA, COUT = int2 & CIN | E3 (E0) falls"
lappend s "# by its own E alone (a falling CIN can only make it fall sooner), and SUM, a C-element of int3 and"
lappend s "# (int2 & CIN0 | int1 & CIN1), falls once int3 and that term are low, both by its own E alone. So"
lappend s "# the output falls are timed on their own stage's reset, not on a carry falling through the chain"
lappend s "# (which STA would add as a false path: its delay from the last input to drop never occurs)."
lappend s "# Every rise, the carry chain's included, is timed."
lappend s "set_false_path -fall_through \[get_pins u_fa_*/CIN*\]"
# the benches' ramp and load (tech/spec.tcl), the ramp in the Liberty's slew thresholds
set lf $root/lib/${lib}__tt_025C_3v30.lib
set fh [open $lf]; set lt [read $fh]; close $fh
if {![regexp {slew_lower_threshold_pct_rise\s*:\s*([0-9.]+)} $lt -> lo]
    || ![regexp {slew_upper_threshold_pct_rise\s*:\s*([0-9.]+)} $lt -> hi]} {
    ov_die "no slew thresholds in $lf"
}
set slew [format %g [expr {[spec macro_ramp] * ($hi - $lo) / 100.0}]]
lappend s "# the benches' input ramp, [spec macro_ramp] ns from 0 to 100 %, in the Liberty's $lo-$hi % slew thresholds, and their"
lappend s "# [spec macro_load] fF on every output (tech/spec.tcl): the Liberty models are written at this input"
lappend s "set_load [format %g [expr {[spec macro_load] / 1000.0}]] \[all_outputs\]"
lappend s "set_input_transition $slew \[all_inputs\]"
foreach {f txt} [list $outv [join $v \n] $outs [join $s \n]] {
    file mkdir [file dirname $f]
    set fh [open $f.tmp w]; puts $fh $txt; close $fh
    file rename -force $f.tmp $f
}
