# tclsh tests/damage/faults.tcl : the fixed list of faults make test runs (tests/damage/faults.txt is
# this script's output, committed; make test fails when the two differ). One line per fault:
#   <case> <item>      item = <design>[:<arg>...]; the design is a cell, a cell@corner, a block or a
#                      figure; the args fix what a case would otherwise choose (a pin, a net, a pair)
# Every fault kind runs on every design it applies to:
#   netlist kinds  contact (the poly contact under a cell's first input pin), input_swap (the first
#                  pair of inputs whose swap changes the function, ov_eval over every input and held
#                  state; ao21 A1/B1 and the adder's CIN0/CIN1 as the requirements name them),
#                  feedback_cut (a C-element's first state-holding gate: the gate its output or
#                  inner node feeds back to), lvs_tol (the cell's first CDL device: W and L
#                  each side, just past netgen's tolerance and just inside it), port_swap (every
#                  cell, each pair of neighbours in its .SUBCKT line; the CDL's .SUBCKT line removed,
#                  cut, given twice and continued on a "+" line, its port list not found (a planted
#                  bug in a copy of signoff/lvs.sh), and the layout's first two port
#                  indices exchanged, on the first cell of each kind and on the cell with the most
#                  ports; the views' port-order check with two ports exchanged in
#                  the CDL, the LEF and the Verilog, and the CDL removed)
#   layout kinds   spacing (every cell), ndiff_well, hv_rules (every cell with devices), lef_pin (the
#                  first signal pin), xor_rename (every cell: a kit cell renamed to it), tap_narrow
#   tapped_drc     every cell: kit (the kit deck on TAP|cell|TAP of a damaged copy), noreport and
#                  garbled (Magic's report removed and cut); a cell docs/unmet.md lists as not clean
#                  alone between two taps: norow, each orientation's count one up and one down, and
#                  the earlier plan (plan); any other: listed (a row added for it); case c-04: its
#                  table garbled and removed, eofa_1 one grid step off, eofa_1's listed count one up
#                  and one down in each orientation
#   Liberty kinds  liberty_delay, liberty_interp: every characterized cell at every corner;
#                  liberty_limit: every characterized cell at every corner, one state's table 10.1 %
#                  above and below its simulation and the table without a state 2.1 % below the
#                  slowest, and the check's slowest state against a planted swap (both orders)
#   liberty_power  every characterized cell at every corner: the internal-power entry of its arc's grid
#                  point 1.01 and 0.99 times the limit above its least simulated event and below its
#                  greatest; rise and fall swapped, the groups removed, an entry garbled, the
#                  simulation removed, the worst reported with the events in either order (c2_1 at
#                  tt; the swap on inv_1 at ss too); case c-03's rows
#                  each side and inside, garbled and removed; the bench's side change planted back
#                  inside the rise's window
#   liberty_entry  every characterized cell at one corner (the corners in turn, cell by cell): each kind
#                  tests/damage/entryset.py can plant in its committed Liberty (every timing and
#                  internal-power value each side of the limit and inside it, timing_sense,
#                  timing_type, an edge's tables exchanged, when, sdf_cond, the least state for the
#                  greatest, an arc's groups taken out, max_capacitance, function, a statetable row;
#                  the kinds read by build/venv's liberty-parser); on the first, default_max_transition
#                  and the header (time_unit, a slew threshold, the temperature, a voltage_map),
#                  dont_use added, an input pin's max_transition added, the area 0.2 % larger;
#                  the check's inputs removed and cut
#   leakage        every cell at every corner: the state of most and of least simulated leakage and
#                  cell_leakage_power just past the limit above (and below at tt and ss), the most
#                  one just inside it on each side; on c2_1 at tt every value doubled, two states
#                  swapped, a state removed, written twice, garbled, the unit changed, the simulation
#                  removed; a bench copy without its gmin (inv_1, c2_1); case c-02's rows garbled and
#                  removed and its Liberty one step off; the macro's figure each side at tt and ss,
#                  its datasheet's and the README's one digit off
#   case kinds     side_case: every row of tests/fixtures/c-01/ci_rows.csv 10.1 % above and below, the
#                  table without a state of each arc and point 2.1 % below its slowest row, a planted
#                  swap of slowest for fastest in the check (both orders) and in the Liberty writer,
#                  the rows and the Liberty removed and garbled
#   block kinds    block_drc, block_lvs, tap_sparse: every block make test builds (tap_sparse: those
#                  with a tap column); block_report: each line of a block's report that
#                  signoff/block_judge.sh reads, missing and garbled, and each corner's worst slack one
#                  step past met's limit and at it; block_net: the block's netlist with a second driver
#                  on a cell's and on an input port's net, an input and an output port left without
#                  a driver, an input tied to 1'b0, an output port joined to an input port, pins
#                  by position, a supply pin on a signal net, an inout port, the netlist cut and
#                  removed, and one more reader (inside the limit) (every block blocks/block.sh builds)
#   report kinds   extraction_env (the cells tests/run.sh re-extracts: the list's own entries),
#                  rt_report (every margin of docs/rt_sweep.txt), unmet_row (every C-element figure
#                  with a target), usage_snippet (every tool's README block), threads (every
#                  ngspice bench: a deck of it without its one-thread line)
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] gen env.tcl]
source $root/char/corners.tcl
source $root/tech/spec.tcl
# the blocks make test builds (tests/run.sh) and the ORFS run of the platform (tests/orfs.sh)
set BLOCKS {allcells allcells_x6 add4 rca4 rca8 rca4_x2 orfs_add4}
# the blocks whose rows hold only their row-end taps (add4: 7 rows 27.84 um wide, narrower than
# a tap pitch, tap_max in tech/template.tcl): no tap column to take out (tap_sparse)
set NO_TAP_COLUMN {add4}
# the cells whose R+C extraction make test repeats under another environment (tests/rep_check.sh)
set REP {enc14_1 c2_1}
# the pairs the requirements name (Release 1: AO21 A1 and B1; Release 2: EOFA CIN0 and CIN1)
set NAMED_SWAP {ao21 {A1 B1} eofa {CIN0 CIN1}}
set CORNERS {tt_025C_3v30 ss_125C_3v00 ff_n40C_3v60}

# every held state of a definition (its C outputs at 0 and 1)
proc states {def} {
    set cs [lmap s [ov_stmts $def] { expr {[lindex $s 1] eq "comb" ? [continue] : [lindex $s 0]} }]
    set r {{}}
    foreach c $cs { set r [concat {*}[lmap x $r { list [concat $x [list $c 0]] [concat $x [list $c 1]] }]] }
    return $r
}
# does swapping inputs a and b change any output, for any input vector and held state?
proc asymmetric {def a b} {
    set ins [ov_pins $def input]; set outs [ov_pins $def output]; set n [llength $ins]
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set vals {}; set k 0
        foreach p $ins { dict set vals $p [expr {($v >> $k) & 1}]; incr k }
        set sw $vals; dict set sw $a [dict get $vals $b]; dict set sw $b [dict get $vals $a]
        foreach st [states $def] {
            set e1 [ov_eval $def $vals $st]; set e2 [ov_eval $def $sw $st]
            foreach o $outs { if {[dict get $e1 $o] != [dict get $e2 $o]} { return 1 } }
        }
    }
    return 0
}
proc family {c} { return [regsub {_\d+$} $c ""] }

set L {}
foreach b $BLOCKS {
    foreach k {block_drc block_lvs} { lappend L "$k $b" }
    if {$b ni $NO_TAP_COLUMN} { lappend L "tap_sparse $b" }
    # the judge of blocks/block.sh's report and the netlist check before its placement (ORFS's block
    # has neither)
    if {$b ne "orfs_add4"} {
        lappend L "block_report $b"
        foreach x {short_cell short_port undriven_pin undriven_port constant port_join positional supply_pin inout garbled removed reader} { lappend L "block_net $b@$x" }
    }
}
set fh [open $root/docs/unmet.md]; set unmet [read $fh]; close $fh
# the kinds of liberty_entry each characterized cell's Liberty can hold at its corner (tests/damage/
# entryset.py --kinds, on the committed Liberty at the sweep point of tests/sweep.tcl)
set ELIST {}; set ei 0
foreach c [ov_cellnames] {
    set d [dict get $::OV_CELLS $c]
    if {[dict get $d kind] ne "logic" || ![llength [ov_pins $d input]]} continue
    set k [lindex $CORNERS [expr {$ei % 3}]]; incr ei
    lappend ELIST [lindex [split [exec tclsh $root/tests/sweep.tcl jobs $k [ov_full $c]] \n] 0]
}
set py $root/build/venv/bin/python
if {![file executable $py]} { ov_die "no $py (make build/venv/ok): the kinds of liberty_entry are read with liberty-parser" }
set EK {}
foreach l [split [exec $py $root/tests/damage/entryset.py --kinds [spec entry_rel] << [join $ELIST \n]] \n] {
    dict set EK [lindex $l 0] [lrange $l 1 end]
}
foreach c [ov_cellnames] {
    set d [dict get $::OV_CELLS $c]; set f [ov_full $c]
    set kind [dict get $d kind]
    set ins [ov_pins $d input]; set outs [ov_pins $d output]
    lappend L "spacing $f"
    foreach x {kit noreport garbled} { lappend L "tapped_drc $f@$x" }
    if {[string first "| $c Magic drc(full) alone between two taps |" $unmet] >= 0} {
        foreach x {norow unflipped_up unflipped_down mirrored_up mirrored_down plan} { lappend L "tapped_drc $f@$x" }
    } else { lappend L "tapped_drc $f@listed" }
    lappend L "xor_rename $f"
    if {$kind eq "tap"} { lappend L "tap_narrow $f" }
    set np [llength [ov_ports $c]]
    for {set i 1} {$i < $np} {incr i} { lappend L "port_swap $f@$i" }
    if {$kind ne "logic"} continue
    foreach x {w@up w@down l@up l@down} { lappend L "lvs_tol $f@$x" }
    lappend L "ndiff_well $f"
    lappend L "hv_rules $f"
    lappend L "lef_pin $f:[lindex [concat $ins $outs] 0]"
    if {[llength $ins]} {
        lappend L "contact $f:[lindex $ins 0]"
        foreach k $CORNERS {
            lappend L "liberty_delay $f@$k" "liberty_interp $f@$k"
            foreach x {up down default} { lappend L "liberty_limit $f@$k@$x" }
            foreach x {up down inup indown} { lappend L "liberty_power $f@$k@$x" }
        }
        if {![dict exists $EK $f]} { ov_die "tests/damage/entryset.py --kinds gave no line for $f" }
        lassign [dict get $EK $f] k
        foreach x [lrange [dict get $EK $f] 1 end] { lappend L "liberty_entry $f@$k@$x" }
        if {$f eq [lindex $ELIST 0 1]} { foreach x {maxtran unit thresh opcond vmap dontuse extra area} { lappend L "liberty_entry $f@$k@$x" } }
    }
    # leakage: every cell at every corner, each side of the limit on the state of most and least
    # leakage and on cell_leakage_power, and just inside it; below only at tt and ss (at ff every
    # state is under leak_abs, 1 pW: no value lies a limit below it). A cell without inputs (a tie
    # cell: about 1e-24 nW, no path from VPWR to VGND) has one state, cell_leakage_power: above only
    foreach k $CORNERS {
        set xs [expr {[llength $ins] ? {max@up max@inup min@up mean@up} : {mean@up}}]
        if {$k ne "ff_n40C_3v60" && [llength $ins]} { lappend xs max@down max@indown mean@down }
        foreach x $xs { lappend L "leakage $f@$k@$x" }
    }
    # input swap: the named pair, else the first asymmetric pair in pin order
    set pair {}
    if {[dict exists $NAMED_SWAP [family $c]]} {
        set pair [dict get $NAMED_SWAP [family $c]]
        if {![asymmetric $d {*}$pair]} { ov_die "$c: the named swap $pair does not change the function" }
    } else {
        for {set i 0} {$i < [llength $ins] && $pair eq ""} {incr i} {
            for {set j [expr {$i+1}]} {$j < [llength $ins]} {incr j} {
                if {[asymmetric $d [lindex $ins $i] [lindex $ins $j]]} { set pair [list [lindex $ins $i] [lindex $ins $j]]; break }
            }
        }
    }
    if {$pair ne ""} { lappend L "input_swap $f:[join $pair :]" }
    # feedback cut: the first gate column marked as holding state (np hold), else the first gate of
    # a C output
    if {[ov_stateful $d]} {
        set cut ""
        foreach col [dict get $d cols] { if {[lindex $col 0] eq "g" && [lrange $col 2 end] eq {np hold}} { set cut [lindex $col 1]; break } }
        if {$cut eq ""} {
            set cs [lmap s [ov_stmts $d] { expr {[lindex $s 1] eq "comb" ? [continue] : [lindex $s 0]} }]
            foreach col [dict get $d cols] { if {[lindex $col 0] eq "g" && [lindex $col 1] in $cs} { set cut [lindex $col 1]; break } }
        }
        if {$cut eq ""} { ov_die "$c holds state but no gate of its output or inner node feeds back" }
        lappend L "feedback_cut $f:$cut"
    }
    if {$c in $REP} { lappend L "extraction_env $f" }
}
foreach o {fwd rev} { lappend L "liberty_limit minmax@$o" }
foreach x {nosim simgarbled nolimits libgarbled nosamples samplegarbled nocap capgarbled caprev capbug minrev minbug} { lappend L "liberty_entry input@$x" }
# the side-state case (tests/fixtures/c-01): each row up and down, the slowest row of each arc and point
# (its table without a state), the planted swaps, the inputs
set fh [open $root/tests/fixtures/c-01/ci_rows.csv]; set rows [lrange [split [string trim [read $fh]] \n] 1 end]; close $fh
set n 0
foreach r $rows {
    incr n
    lappend L "side_case ci_rows@$n@up" "side_case ci_rows@$n@down"
    set f [split $r ,]
    set g [lrange $f 0 6]
    if {![info exists slow($g)] || [lindex $f 8] > [lindex $slow($g) 1]} { set slow($g) [list $n [lindex $f 8]] }
}
foreach g [lsort [array names slow]] { lappend L "side_case ci_rows@[lindex $slow($g) 0]@default" }
foreach x {fwd@minmax rev@minmax -@writer -@nocsv -@garbled -@nolib -@badlib} { lappend L "side_case ci_rows@$x" }
foreach x {garbled noreadme shift unflipped_up unflipped_down mirrored_up mirrored_down} { lappend L "tapped_drc c04@$x" }
foreach m {rca4 rca8 rca4_x2} { foreach k {tt ss} { lappend L "rt_report $m@$k" } }
# the macro's timing checks (tests/damage/macro_timing.sh): each limit on each side, at tt and ss, on
# rca4 and rca8; a missing arc, an extra arc, a missing and a garbled input; the slowest code and the
# slowest sum in either order; the relative-timing STA's least stage first and last, its limit, its
# SPEF removed, garbled and cut short, and each rail of its carry and sum made the later one;
# the port-order check's input (port_swap): the first cell of each kind and the cell with the most ports
set pick {}; set most ""
foreach c [ov_cellnames] {
    set k [dict get $::OV_CELLS $c kind]
    if {![dict exists $pick $k]} { dict set pick $k $c }
    if {$most eq "" || [llength [ov_ports $c]] > [llength [ov_ports $most]]} { set most $c }
}
foreach c [lsort -unique [concat [dict values $pick] $most]] {
    foreach x {nosubckt short twice noports cont layout} { lappend L "port_swap [ov_full $c]@$x" }
}
foreach x {cdl lef verilog removed} { lappend L "port_swap views@$x" }
# the unmet list's rows for the timing lines
foreach x {rca4@tt@model_low rca4@ss@model_high rca8@ss@model_low rca8@tt@model_high rca4@ss@sta_low
           rca4@tt@sta_high rca8@tt@sta_low rca8@ss@sta_high rca4@tt@cin_low rca8@ss@cin_low
           rca4@tt@arc_missing rca8@ss@arc_extra rca4@ss@no_model rca8@tt@garbled rca4@tt@max_first
           rca4@tt@max_second rca4@ss@min_first rca4@ss@min_second rca4@tt@slowest_before
           rca8@ss@slowest_after rca4@tt@rt_first rca8@ss@rt_last rca4@ss@rt_limit rca8@tt@rt_limit
           rca4@tt@unlisted rca8@ss@listed rca4@ss@stale_row rca4@tt@rt_nospef rca8@ss@rt_garbled
           rca4@ss@rt_short rca4@tt@rt_cout0 rca4@ss@rt_cout1 rca8@tt@rt_sum0 rca8@ss@rt_sum1} {
    lappend L "macro_timing $x"
}
foreach k {"c2_1 delay tt" "c2_1 delay ss" "c2_1 Q transition tt" "c2_1 energy tt"} { lappend L "unmet_row [string map {" " +} $k]" }
foreach t {openroad opensta yosys icarus magic} { lappend L "usage_snippet $t" }
# every ngspice bench the thread test runs (tests/threads.sh)
foreach b {cellchar func eofa tie drive c2perf rt_margin resim leaksim} { lappend L "threads $b" }
# leakage (tests/damage/leakage.sh): the Liberty's kinds on one cell; the planted bench bug; case
# c-02; the macro's figure on each side at tt and ss, the datasheet's and the README's figure
foreach x {x2 swap removed twice garbled unit nosim gmin} { lappend L "leakage ovtac_hv__c2_1@tt_025C_3v30@$x" }
lappend L "leakage ovtac_hv__inv_1@tt_025C_3v30@gmin"
foreach x {garbled norows liberty} { lappend L "leakage c02@$x" }
foreach k {tt_025C_3v30 ss_125C_3v00} { foreach x {up down} { lappend L "leakage rca4@$k@$x" } }
foreach x {doc readme} { lappend L "leakage rca4@tt_025C_3v30@$x" }
# internal power (tests/damage/liberty_power.sh, issue 49): the Liberty's kinds on c2_1 and inv_1; every
# row of case c-03's ci_rows.csv each side of the limit and just inside it, its rows garbled and
# removed; the planted bench bug
foreach x {swap removed garbled nosim worstfwd worstrev} { lappend L "liberty_power ovtac_hv__c2_1@tt_025C_3v30@$x" }
lappend L "liberty_power ovtac_hv__inv_1@ss_125C_3v00@swap"
set fh [open $root/tests/fixtures/c-03/ci_rows.csv]; set nrows [expr {[llength [split [string trim [read $fh]] \n]] - 1}]; close $fh
for {set n 1} {$n <= $nrows} {incr n} { foreach x {up down inup indown} { lappend L "liberty_power c03@$n@$x" } }
foreach x {rows@garbled rows@removed bench@window} { lappend L "liberty_power c03@$x" }
puts [join [lsort -index 0 $L] \n]
