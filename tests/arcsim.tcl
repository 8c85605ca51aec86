# tclsh tests/arcsim.tcl <extdir> <outdir> <corner> <cell> <pin> <points> [R|F|RF]
#   <points>: "slew1 load1 slew2 load2 ..." (slew in ns, 20-80 % of a linear ramp; load in pF)
#   R, F, RF: the pin's edges to measure (default both); with R alone a cell that holds state is run
#   up to the end of R's window, one copy per v1, and a combinational cell gets no falling copies
#
# Every side-input state in which <pin> switches an output of <cell>, found by simulation, with
# the delay and output transition of each, from the cell's R+C extraction <extdir>/<cell>.rc.spice.
# Why: the Liberty's tables come from the characterization bench (char/cellchar.tcl), and a
# re-simulation on that same bench could only agree with them. This bench is written apart from it
# (none of its code or logic; char/corners.tcl is read for ::OV_CORNERS and spice_lib, the kit's
# fet models of the corner's section of combined/sky130.lib.spice, which load in 0.1 s where the
# whole section takes 4 to 6 s a process, with the same results; gen/cells.tcl for the rails): pins
# from the .subckt line and the LEF (lib/ovtac_hv.lef), legal codes from `rails`, and which outputs
# switch, in which state, from the simulation alone.
#
# Sequences of a cell that holds state (the committed Liberty gives an output a state_function):
# every input low from t = 0; the other inputs ("side") go to a vector v1 (legal with <pin> = 1: at
# most one input high in each group of the cell's `rails`); at least 4 ns later <pin> rises (event
# R); when every output has settled the side inputs go to v2, each subset of v1's ones (v1
# included); at least 4 ns later <pin> falls (event F), and the outputs settle again. One copy of
# the cell per (v1, v2). A cell whose outputs hold no state: every side vector v held from a DC
# operating point, <pin> rising in one copy (R) and falling in another (F), so both edges start from
# a settled cell (ao21_1 A1->X fall at ss, 0.037 ns, 1 fF: 0.3415 ns from a held input, 0.3338 ns
# 2.2 ns after its rise, a pull-up node still part-charged); 2 x 2^(n-1) copies, not 3^(n-1)
# histories (ao22_1: 16 copies and 6 s for two points, against 27 copies and 32 s). Each copy has its
# own supply and ground source; all copies in one deck, whose (slew, load) points are swept with
# alterparam + reset (one ngspice process per cell, corner and pin, on one thread, in its own
# folder). An output switched at an event when its level just before the event differs from its
# level at the end of the event's window; its delay is pin 50 % to the output's first 50 % crossing
# after the event, its transition 20-80 % of the supply.
#
# Writes <outdir>/<cell>.<corner>.<pin>.txt, one line per switching (sequence, event, output, point):
#   <cell> <corner> <pin> <rise|fall> <out> <rise|fall> <slew> <load> <side at the event> <v1> <v2> <delay_ns> <transition_ns> <energy_pJ> <n>
# and <outdir>/<cell>.<corner>.<pin>.cap.txt, one line per (sequence, event, point), whether or not an
# output switched: the pin's capacitance, the charge its own source gives it over the event's window
# over the supply (issue 52: the Liberty's pin capacitance is judged against it):
#   <cell> <corner> <pin> <rise|fall> <slew> <load> <side at the event> <v1> <v2> <C_fF>
# <energy_pJ>: the event's supply energy, drawn from VPWR and VPB (one source a copy) from 10 ps
# before the input's ramp to the checkpoint at the end of the event's window (below), less the
# static draw of the 200 ps before the event over the same time; the energy of every output the
# event switches, <n> of them (an arc's internal energy by the Liberty's definition is then
# (energy - n C V^2 / 2) / n). The side inputs' changes lie outside every event's window.
# (side states as A1=0,A2=1; "-" for a cell with no side input), with <cell> the full name
# (ovtac_hv__...; the short name is accepted on the command line). The deck and ngspice's log are in
# <outdir>/<cell>.<corner>.<pin>/ (this run's own folder; nothing is written elsewhere).
# Each of these is an ERROR on stderr and a non-zero exit, and no .txt is written: a missing
# netlist, pin, LEF direction or model file; an ngspice error or warning, or a deck not run to its
# end; a measurement missing or unparsed; at a checkpoint (before each side change and event, at
# the end of each window) an output more than 1 % of the supply from a rail, or a supply or ground
# current over 1 uA on average in the 200 ps before it (not settled); a delay or transition
# crossing after the fine part of its window, or a step there over the largest allowed (below);
# outputs that switch at some points and not at others; a pin that switches nothing.
source [file join [file dirname [file dirname [file normalize [info script]]]] gen env.tcl]
# ::OV_CORNERS (model section, temperature, supply) and spice_lib (the corner's fet models)
source $root/char/corners.tcl
# the measurement's thresholds (meas_delay_pct, meas_slew_lo_pct, meas_slew_hi_pct)
source $root/tech/spec.tcl

proc err {msg} { puts stderr "ERROR: arcsim: $msg"; incr ::NERR }
set NERR 0
if {[llength $argv] ni {6 7}} { ov_die "usage: tclsh tests/arcsim.tcl <extdir> <outdir> <corner> <cell> <pin> <points> \[R|F|RF\]" }
lassign $argv extdir outdir corner cell pin points edges
if {$edges eq ""} { set edges RF }
if {$edges ni {R F RF}} { ov_die "arcsim: edges '$edges': R, F or RF" }
set extdir [file normalize $extdir]; set outdir [file normalize $outdir]
if {![string match "[tpl lib]__*" $cell]} { set cell [ov_full $cell] }
set short [ov_short $cell]
if {![dict exists $::OV_CORNERS $corner]} { ov_die "arcsim: unknown corner '$corner' (one of [dict keys $::OV_CORNERS])" }
lassign [dict get $::OV_CORNERS $corner] section temp vdd
if {![info exists ::env(PDK_ROOT)]} { ov_die "arcsim: PDK_ROOT is not set" }
set modelfile $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
if {![file readable $modelfile]} { ov_die "arcsim: no model library $modelfile" }
if {[llength $points] == 0 || [llength $points] % 2} { ov_die "arcsim: <points> must be slew/load pairs: '$points'" }
foreach {s l} $points {
    if {![string is double -strict $s] || ![string is double -strict $l] || $s <= 0 || $l <= 0} { ov_die "arcsim: bad point '$s $l'" }
}

# ---- ports from the netlist, directions from the LEF
set net $extdir/$cell.rc.spice
if {![file readable $net]} { ov_die "arcsim: no netlist $net" }
set fh [open $net]; set txt [read $fh]; close $fh
regsub -all {\n\+} $txt " " txt
if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" $txt -> ports]} { ov_die "arcsim: $net has no .subckt $cell" }
set lef $root/lib/ovtac_hv.lef
set fh [open $lef]; set ltxt [read $fh]; close $fh
set a [string first "\nMACRO $cell\n" $ltxt]
set b [string first "\nEND $cell\n" $ltxt]
if {$a < 0 || $b < 0} { ov_die "arcsim: $lef has no MACRO $cell" }
set dir [dict create]
foreach {- p d} [regexp -all -inline {PIN (\S+)\s+DIRECTION (\S+) ;} [string range $ltxt $a $b]] { dict set dir $p $d }
set inputs {}; set outputs {}
foreach p $ports {
    if {![dict exists $dir $p]} { ov_die "arcsim: port $p of $net has no PIN in $lef" }
    switch -- [dict get $dir $p] {
        INPUT  { lappend inputs $p }
        OUTPUT { lappend outputs $p }
        INOUT  { if {$p ni {VPWR VPB VGND VNB}} { ov_die "arcsim: INOUT port $p of $cell is no supply" } }
        default { ov_die "arcsim: port $p of $cell: direction [dict get $dir $p]" }
    }
}
if {[lsort [dict keys $dir]] ne [lsort $ports]} { ov_die "arcsim: $cell: LEF pins [lsort [dict keys $dir]], netlist ports [lsort $ports]" }
foreach s {VPWR VPB VGND VNB} { if {$s ni $ports} { ov_die "arcsim: $cell has no port $s" } }
if {$pin ni $inputs} { ov_die "arcsim: $pin is no input of $cell (inputs: $inputs)" }
if {![llength $outputs]} { ov_die "arcsim: $cell has no output" }
set side [lmap p $inputs { expr {$p eq $pin ? [continue] : $p} }]

# ---- sequences: every v1 legal with pin = 1, every v2 whose ones are a subset of v1's
if {![dict exists $::OV_CELLS $short]} { ov_die "arcsim: $short is not in ::OV_CELLS (gen/cells.tcl)" }
set rails {}
if {[dict exists $::OV_CELLS $short rails]} { set rails [dict get $::OV_CELLS $short rails] }
foreach g $rails { foreach p $g { if {$p ni $inputs} { ov_die "arcsim: rails of $short name $p, no input" } } }
# vec: dict input -> 0/1; legal when each rails group has at most one input high
proc legal {vec} {
    foreach g $::rails {
        set n 0
        foreach p $g { incr n [dict get $vec $p] }
        if {$n > 1} { return 0 }
    }
    return 1
}
proc fmtvec {names bits} {
    if {![llength $names]} { return - }
    return [join [lmap n $names b $bits { string cat $n = $b }] ,]
}
set seqs {}
set ns [llength $side]
for {set m1 0} {$m1 < (1 << $ns)} {incr m1} {
    set v1 [lmap i [lsearch -all $side *] { expr {($m1 >> $i) & 1} }]
    set vec [dict create $pin 1]
    foreach p $side b $v1 { dict set vec $p $b }
    if {![legal $vec]} continue
    for {set m2 0} {$m2 < (1 << $ns)} {incr m2} {
        if {($m2 & $m1) != $m2} continue
        lappend seqs [list $v1 [lmap i [lsearch -all $side *] { expr {($m2 >> $i) & 1} }]]
    }
}
# A cell whose outputs hold no state (the committed Liberty of the corner gives each output a
# `function`, none a `state_function`): its outputs depend on the inputs' present values only, so each
# side vector v is held from a DC operating point and the pin switched once, rising in one copy
# (event R) and falling in another (event F); both edges thus start from a settled cell (an edge soon
# after the other one meets part-charged inner nodes). A cell that holds state reaches F through R.
set libf $root/lib/[tpl lib]__$corner.lib
if {![file readable $libf]} { ov_die "arcsim: no Liberty $libf (whether $cell holds state)" }
set fh [open $libf]; set ltx [read $fh]; close $fh
set a [string first "cell ($cell)" $ltx]
if {$a < 0} { ov_die "arcsim: no cell $cell in $libf" }
set b [string first "\n    cell (" $ltx [expr {$a + 1}]]
set ltx [string range $ltx $a [expr {$b < 0 ? "end" : $b}]]
set comb [expr {![string match *state_function* $ltx]}]
if {$comb && ![string match "*function :*" $ltx]} { ov_die "arcsim: $cell has neither function nor state_function in $libf" }
set held {}
foreach s $seqs { if {[lindex $s 0] eq [lindex $s 1]} { lappend held $s } }
if {$comb} {
    set seqs [concat [expr {[string match *R* $edges] ? [lmap s $held { list {*}$s R }] : {}}] \
                     [expr {[string match *F* $edges] ? [lmap s $held { list {*}$s F }] : {}}]]
} elseif {$edges eq "R"} {
    # R alone: the state at R is v1's, whatever v2 follows
    set seqs $held
}
# R alone, state-holding cell: the run ends after R's window
set ronly [expr {!$comb && $edges eq "R"}]
# drive strength: the name's last number (the windows and time step scale with the load per drive)
if {![regexp {_(\d+)$} $short -> drive]} { ov_die "arcsim: no drive strength in the name $short" }

# ---- time plan of one point (seconds). The side inputs ramp like the pin (slew / 0.6 from 0 to
# 100 %). Windows, from the end of an event's ramp, with L the load per drive in fF (measured at ss,
# the slowest corner, on one or two pins of every kind of cell, at 0.02 and 0.75 ns, 0.5 and 60 fF per
# drive: the last output 20/80 % crossing came at most 2.65 ns after the ramp (eofa_2 E0, 0.02 ns,
# 120 fF), 1.62 ns at the lightest load; every output and supply current had settled (checkpoints,
# below) at most 4.97 ns after it (eofa_2 E0, 120 fF), 2.46 ns at the lightest load):
#   fine: 2.0 ns + 0.02 ns/fF * L, where the delays and transitions are measured;
#   win:  3.0 ns + 0.045 ns/fF * L, to the next change, by when every output has settled;
#   gap:  from the end of a side ramp to the pin's event, at least 4 ns and at least win.
# A window too short fails (a crossing after the fine part, an unsettled checkpoint), never passes.
# Time step: at most h in the fine part (2 ps up to 1 fF per drive, growing as the square root of L
# to 10 ps from 25 fF: the outputs' edges slow down with the load; against a 1 ps step within
# 0.3 % on inv_1 at ff, the fastest; a cell that holds state, whose outputs are slower and whose
# sequences are long, at least 5 ps: eofa_1 E3 at ff, 0.02 ns, 0.5 and 2 fF, against 2 ps: delays
# within 0.01 %, transitions within 0.54 % (COUT1, 29 ps), in 25 s instead of 46 s; 10 ps: 3.2 %), at most HIDLE elsewhere (all low, side changes, gaps, the
# windows' ends: no measurement there but the checkpoints). ngspice has one largest step per run, so
# a pacer (two sines in quadrature, period PACE * h, each on an RC of its own, switched on in the fine
# parts only) makes its truncation-error control take steps of at most about 0.9 h there; the
# largest step in each fine part is measured and checked.
set T0 0.5e-9
set HIDLE 50e-12
set PACE 6.5
proc plan {slew load} {
    set tr [expr {$slew * 1e-9 / 0.6}]
    set lpd [expr {$load * 1e3 / $::drive}]
    set fine [expr {2.0e-9 + 0.02e-9 * $lpd}]
    set win [expr {3.0e-9 + 0.045e-9 * $lpd}]
    set gap [expr {max(4e-9, $win)}]
    set ts $::T0
    set tpr [expr {$ts + $tr + $gap}]
    set tv [expr {$tpr + $tr + $win}]
    set tpf [expr {$tv + $tr + $gap}]
    set tend [expr {$tpf + $tr + $win}]
    # a combinational cell's copies: one event from a DC operating point, at T0; nothing after its window
    if {$::comb} {
        set tpr $::T0; set tv [expr {$tpr + $tr + $win}]; set tend $tv; set tpf [expr {$tend + 1e-9}]
    } elseif {$::ronly} {
        set tend $tv; set tpf [expr {$tend + 1e-9}]
    }
    set h [expr {min(10e-12, max($::comb ? 2e-12 : 5e-12, 2e-12 * sqrt($lpd)))}]
    return [dict create tr $tr ts $ts tpr $tpr tv $tv tpf $tpf tend $tend h $h per [expr {$::PACE * $h}] \
                fnr [expr {$tpr + $tr + $fine}] fnf [expr {$tpf + $tr + $fine}]]
}
set VTOL [expr {0.01 * $vdd}]
set ITOL 1e-6
set IAVG 200e-12

# the events of copy k: {e c1 c2 time pin-edge pin-node} each (c1, c2: the checkpoints before and
# after it); a combinational cell's copy has one
proc events {k tpr tpf} {
    set kind [lindex $::seqs [expr {$k - 1}] 2]
    if {$kind eq "R"} { return [list r 1 2 $tpr rise pin$k] }
    if {$kind eq "F"} { return [list f 1 2 $tpr fall pin$k] }
    if {$::ronly} { return [list r 1 2 $tpr rise pin$k] }
    return [list r 1 2 $tpr rise pin$k f 3 4 $tpf fall pin$k]
}
# ---- the deck
set tag $cell.$corner.$pin
set run $outdir/$tag
file mkdir $run
file delete -force $outdir/$tag.txt $outdir/$tag.cap.txt $run/log $run/deck.sp
set d {}
lappend d "* arcsim $cell $corner $pin: [llength $seqs] sequences, [expr {[llength $points] / 2}] points"
lappend d [spice_lib $section] ".include $net" ".temp $temp" ".option noinit klu"
set p0 [plan [lindex $points 0] [lindex $points 1]]
set PARAMS {tr ts tpr tv tpf fnr fnf per}
lappend d ".param cl=[expr {[lindex $points 1] * 1e-12}] [join [lmap k $PARAMS { string cat $k = [dict get $p0 $k] }]]"
# the pin, a source of its own a copy (its charge is the pin's capacitance: the .cap.txt file); the
# side inputs high from v1 on (shi) or in v1 only (slo); a side input low in v1 is at 0.
# A combinational cell: the pin rising (R) or falling (F) once, the side inputs at DC (sdc)
set PWLPIN [dict create R "PWL(0 0 {tpr} 0 {tpr+tr} $vdd)" F "PWL(0 $vdd {tpr} $vdd {tpr+tr} 0)" \
    "" "PWL(0 0 {tpr} 0 {tpr+tr} $vdd {tpf} $vdd {tpf+tr} 0)"]
if {$comb} {
    lappend d "VSDC sdc 0 $vdd"
} else {
    lappend d "VSHI shi 0 PWL(0 0 {ts} 0 {ts+tr} $vdd)"
    lappend d "VSLO slo 0 PWL(0 0 {ts} 0 {ts+tr} $vdd {tv} $vdd {tv+tr} 0)"
}
# the pacer: on from 50 ps before each event to the end of its fine part
lappend d "VPG pg 0 PWL(0 0 {tpr-60e-12} 0 {tpr-50e-12} 1 {fnr} 1 {fnr+10e-12} 0 {tpf-60e-12} 0 {tpf-50e-12} 1 {fnf} 1 {fnf+10e-12} 0)" \
    "BPS ps 0 V = v(pg) * sin(6.283185307 * time / {per})" "RPS ps ps2 1" "CPS ps2 0 1p" \
    "BPC pc 0 V = v(pg) * cos(6.283185307 * time / {per})" "RPC pc pc2 1" "CPC pc2 0 1p"
set k 0
set save {}
foreach s $seqs {
    lassign $s v1 v2 kind
    incr k
    set conn {}
    foreach p $ports {
        if {$p eq $pin} { lappend conn pin$k
        } elseif {$p in $side} {
            set i [lsearch $side $p]
            lappend conn [expr {[lindex $v1 $i] == 0 ? 0 : $comb ? "sdc" : ([lindex $v2 $i] ? "shi" : "slo")}]
        } elseif {$p in $outputs} { lappend conn o${k}_[string tolower $p]
        } elseif {$p in {VPWR VPB}} { lappend conn vp$k
        } else { lappend conn vg$k }
    }
    lappend d "* sequence $k: v1 [fmtvec $side $v1], v2 [fmtvec $side $v2]"
    lappend d "VP$k vp$k 0 $vdd" "VG$k vg$k 0 0" "VPIN$k pin$k 0 [dict get $PWLPIN $kind]" "X$k $conn $cell"
    foreach o $outputs { lappend d "C${k}_$o o${k}_[string tolower $o] 0 {cl}"; lappend save o${k}_[string tolower $o] }
    lappend save vp$k#branch vg$k#branch pin$k vpin$k#branch
}
lappend d ".control" "set num_threads=1" "save $save"
set half [expr {$vdd * [spec meas_delay_pct] / 100.0}]; set lo [expr {$vdd * [spec meas_slew_lo_pct] / 100.0}]; set hi [expr {$vdd * [spec meas_slew_hi_pct] / 100.0}]
set ip 0
foreach {slew load} $points {
    set P [plan $slew $load]
    dict with P {}
    lappend d "echo ARCSIM_POINT $ip" "alterparam cl=[expr {$load * 1e-12}]"
    # the first point's values are the deck's own (no reset: it would load the models again)
    if {$ip > 0} {
        foreach k $PARAMS { lappend d "alterparam $k=[dict get $P $k]" }
        lappend d "reset"
    }
    lappend d "tran $h $tend 0 $HIDLE"
    # the largest step in each fine part (steps ending in it)
    lappend d "let nt = length(time)" "let dt = time\[1,nt-1\] - time\[0,nt-2\]" "let te = time\[1,nt-1\]" \
        "let hr = vecmax(dt * (te gt $tpr) * (te le $fnr))" "let hf = vecmax(dt * (te gt $tpf) * (te le $fnf))" "print hr hf"
    # checkpoints: before the side change to v1, before R, end of R's window (before v2), before F,
    # end of F's window; each two idle steps before the change (at the change a step may already
    # hold part of the ramp's capacitive current)
    set cps [lmap t [list $ts $tpr $tv $tpf $tend] { expr {$t - 2 * $HIDLE} }]
    for {set k 1} {$k <= [llength $seqs]} {incr k} {
        foreach c {0 1 2 3 4} t $cps {
            if {($comb && $c ni {1 2}) || ($ronly && $c > 2)} continue
            foreach o $outputs { lappend d "meas tran l${c}_${k}_[string tolower $o] find v(o${k}_[string tolower $o]) at=$t" }
            lappend d "meas tran ip${c}_$k avg i(vp$k) from=[expr {$t - $IAVG}] to=$t" "meas tran ig${c}_$k avg i(vg$k) from=[expr {$t - $IAVG}] to=$t"
        }
        # delay and transition of an output whose level changed over an event's window; the supply
        # energy of each event: VPWR and VPB's charge from 10 ps before the event to the checkpoint
        # at its window's end, less the static draw before the event over the same time
        foreach {e c1 c2 te pe pn} [events $k $tpr $tpf] {
            lappend d "meas tran q${e}_${k} integ i(vp$k) from=[expr {$te - 10e-12}] to=[lindex $cps $c2]" \
                "meas tran qi${e}_${k} integ i(vpin$k) from=[expr {$te - 10e-12}] to=[lindex $cps $c2]"
            foreach o $outputs {
                set o [string tolower $o]; set v v(o${k}_$o)
                foreach oe {rise fall} cond [list "l${c2}_${k}_$o - l${c1}_${k}_$o gt $half" "l${c1}_${k}_$o - l${c2}_${k}_$o gt $half"] \
                        t1 [list $lo $hi] t2 [list $hi $lo] {
                    lappend d "if $cond" \
                        "meas tran d${e}_${k}_$o trig v($pn) val=$half $pe=1 td=$te targ $v val=$half $oe=1 td=$te" \
                        "meas tran t${e}_${k}_$o trig $v val=$t1 $oe=1 td=$te targ $v val=$t2 $oe=1 td=$te" "end"
                }
            }
        }
    }
    incr ip
}
lappend d "echo ARCSIM_END" "quit" ".endc" ".end"
set fh [open $run/deck.sp w]; puts $fh [join $d \n]; close $fh

# ---- run (one ngspice process, in this run's folder)
set t0 [clock milliseconds]
cd $run
set rc [catch {exec ngspice -b deck.sp > log 2>@1} msg]
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
set fh [open $run/log]; set log [read $fh]; close $fh
if {$rc} { err "$tag: ngspice failed ($msg), see $run/log" }
foreach l [split $log \n] {
    if {[regexp -nocase {error|warning|timestep too small|singular|abort|fail} $l]} { err "$tag: ngspice: $l" }
}
# results per point: name -> value
set res {}; set cur -1
foreach l [split $log \n] {
    if {[regexp {^ARCSIM_POINT (\d+)} $l -> cur]} { dict set res $cur {}; continue }
    if {$cur >= 0 && [regexp {^(\w+)\s+=\s+(\S+)(?:\s+targ=\s*(\S+)\s+trig=\s*(\S+))?} $l -> n v tg tr]} {
        dict set res $cur $n $v
        # a delay's or transition's crossing times
        if {$tg ne ""} { dict set res $cur $n.targ $tg; dict set res $cur $n.trig $tr }
    }
}
if {![regexp {\nARCSIM_END} $log]} { err "$tag: ngspice did not reach the end of the deck, see $run/log" }

# ---- checks and the lines
proc val {ip n} {
    if {![dict exists $::res $ip $n] || ![string is double -strict [dict get $::res $ip $n]]} {
        err "$::tag: point $ip: no measurement $n"; return ""
    }
    return [dict get $::res $ip $n]
}
set lines {}
set caps {}
set swsets {}
set ip 0
foreach {slew load} $points {
    set sw {}
    set P [plan $slew $load]
    set cps [lmap t {ts tpr tv tpf tend} { expr {[dict get $P $t] - 2 * $HIDLE} }]
    foreach n {hr hf} e {R F} {
        set v [val $ip $n]
        if {$v ne "" && $v > [dict get $P h] * 1.001} { err "$tag: point ($slew ns, $load pF): largest step in $e's fine part [format %.3g $v] s, over [format %.3g [dict get $P h]] s" }
    }
    set k 0
    foreach s $seqs {
        incr k
        lassign $s v1 v2 kind
        set what "point ($slew ns, $load pF), v1 [fmtvec $side $v1] v2 [fmtvec $side $v2][expr {$kind eq "" ? "" : " ($kind from DC)"}]"
        foreach c {0 1 2 3 4} where {"before v1" "before R" "end of R's window" "before F" "end of F's window"} {
            if {($comb && $c ni {1 2}) || ($ronly && $c > 2)} continue
            foreach o $outputs {
                set v [val $ip l${c}_${k}_[string tolower $o]]
                if {$v eq ""} continue
                set lev($c,$o) [expr {$v < $VTOL ? 0 : ($v > $vdd - $VTOL ? 1 : "mid")}]
                if {$lev($c,$o) eq "mid"} { err "$tag: $what: $o at [format %.4f $v] V $where (not settled to a rail)" }
            }
            foreach n {ip ig} sup {supply ground} {
                set i [val $ip ${n}${c}_$k]
                if {$i ne "" && abs($i) > $ITOL} { err "$tag: $what: $sup current [format %.3g $i] A $where (not settled)" }
            }
        }
        foreach {e c1 c2 te pe pn} [events $k [dict get $P tpr] [dict get $P tpf]] {
            set sv [expr {$e eq "r" ? $v1 : $v2}]
            # the outputs the event switches
            set swo [lmap o $outputs {
                if {![info exists lev($c1,$o)] || ![info exists lev($c2,$o)]} continue
                if {"mid" in [list $lev($c1,$o) $lev($c2,$o)] || $lev($c1,$o) == $lev($c2,$o)} continue
                set o
            }]
            # the pin's capacitance at the event (fF): the charge its source gives over the event's
            # window (it rises: the source gives charge, i(vpin) < 0; it falls: takes it back), every
            # copy whether or not an output switches
            set qi [val $ip qi${e}_$k]
            if {$qi ne ""} {
                if {($pe eq "rise") != ($qi < 0)} { err "$tag: $what: the pin's charge at its $pe has the wrong sign ([format %.4g $qi] C)" }
                lappend caps [list [expr {2 * $k + ($e eq "f")}] "$cell $corner $pin $pe $slew $load [fmtvec $side $sv] [fmtvec $side $v1] [fmtvec $side $v2] [format %.4f [expr {abs($qi) / $vdd * 1e15}]]"]
            }
            # the event's supply energy (pJ): its charge less the static current before it (checkpoint
            # c1's average) over the same time, times the supply
            set q [val $ip q${e}_$k]; set i0 [val $ip ip${c1}_$k]
            set en ""
            if {$q ne "" && $i0 ne ""} {
                set dur [expr {[lindex $cps $c2] - ($te - 10e-12)}]
                set en [format %.6f [expr {-$vdd * ($q - $i0 * $dur) * 1e12}]]
            }
            foreach o $swo {
                lappend sw "$k $e $o"
                set oe [expr {$lev($c2,$o) ? "rise" : "fall"}]
                set dl [val $ip d${e}_${k}_[string tolower $o]]
                set tt [val $ip t${e}_${k}_[string tolower $o]]
                if {$dl eq "" || $tt eq "" || $en eq ""} continue
                # every crossing measured lies in the event's fine part
                set fend [dict get $P [expr {$e eq "r" || $comb ? "fnr" : "fnf"}]]
                foreach n [list d${e}_${k}_[string tolower $o] t${e}_${k}_[string tolower $o]] {
                    foreach x {targ trig} {
                        set t [val $ip $n.$x]
                        if {$t ne "" && $t > $fend} { err "$tag: $what: $pe -> $o $oe: a crossing at [format %.4g $t] s, after the fine part (to [format %.4g $fend] s)" }
                    }
                }
                if {$tt <= 0} { err "$tag: $what: $pe -> $o $oe: transition $tt" }
                set key [expr {(2 * $k + ($e eq "f")) * [llength $outputs] + [lsearch $outputs $o]}]
                lappend lines [list $key "$cell $corner $pin $pe $o $oe $slew $load [fmtvec $side $sv] [fmtvec $side $v1] [fmtvec $side $v2] [format %.6f [expr {$dl * 1e9}]] [format %.6f [expr {$tt * 1e9}]] $en [llength $swo]"]
            }
        }
        array unset lev
    }
    lappend swsets $sw
    incr ip
}
foreach sw [lrange $swsets 1 end] {
    if {$sw ne [lindex $swsets 0]} { err "$tag: the outputs switched differ between points: {[lindex $swsets 0]} and {$sw}" }
}
if {![llength $lines]} { err "$tag: $pin switched no output in any sequence" }
if {$NERR} { puts stderr "ERROR: arcsim: $tag: $NERR errors, no $outdir/$tag.txt written"; exit 1 }
set fh [open $outdir/$tag.txt w]
# by sequence, event, output (port order), then point (lsort is stable)
foreach l [lsort -integer -index 0 $lines] { puts $fh [lindex $l 1] }
close $fh
set fh [open $outdir/$tag.cap.txt w]
foreach l [lsort -integer -index 0 $caps] { puts $fh [lindex $l 1] }
close $fh
puts "arcsim $tag: [llength $seqs] sequences, [expr {[llength $points] / 2}] points, [llength $lines] lines, ngspice [format %.1f $secs] s"
