# tclsh char/cellchar.tcl <extdir> <outdir> <corner> <cell>
# Characterize one cell at one corner on its Magic extraction with parasitic R and C
# (<extdir>/<cell>.rc.spice, gen/extract.sh rc): one
# ngspice process loads the models once; every arc has its own copy of the cell, supply and load
# in the same deck, so each (slew, load) point is one transient (its sources and loads set by
# "alter" between points). Leakage per state is char/leakage.tcl's (a DC operating point of the cell
# alone in each state, its own decks), so the transients carry only the arcs' copies.
# OV_CHAR_POINTS="s1 l1 s2 l2 ..." simulates those (slew, load) pairs instead of the grid (tables of one column, row k = pair k); OV_CHAR_INPUTS="A B ..." with
# it: the arcs of those inputs only.
# Writes <outdir>/<cell>.<corner>.char: a Tcl dict of tables (ns, pF, pJ, nW). Its decks and
# ngspice logs go to the run's own folder <outdir>/<cell>.<corner>/ (make runs one process per cell
# and corner into the same <outdir>: each writes in its folder only, then renames its .char into
# <outdir>). Every deck runs ngspice on one thread (set num_threads=1 in its .control).
source [file join [file dirname [file dirname [file normalize [info script]]]] gen env.tcl]
source $root/char/corners.tcl
source $root/char/leakage.tcl
lassign $argv pexdir outdir corner cell
if {![dict exists $::OV_CORNERS $corner]} { ov_die "unknown corner '$corner': known are [dict keys $::OV_CORNERS]" }
set s [ov_short $cell]
# make compare runs a kit cell on this bench with the definition of our counterpart
if {[info exists ::env(OV_CHAR_AS)]} { set s $::env(OV_CHAR_AS) }
if {$s eq "" || ![dict exists $::OV_CELLS $s]} { ov_die "unknown cell '$cell'" }
lassign [dict get $::OV_CORNERS $corner] model T V
set def [dict get $::OV_CELLS $s]
set ins [ov_pins $def input]
set drive [regsub {^.*_} $s ""]
set slews [char_slews]
set loads [char_loads $drive]
# a check may ask for other points (tests/resim.tcl)
if {[info exists ::env(OV_CHAR_SLEWS)]} { set slews $::env(OV_CHAR_SLEWS) }
if {[info exists ::env(OV_CHAR_LOADS)]} { set loads $::env(OV_CHAR_LOADS) }
set pts {}
set pointsmode [info exists ::env(OV_CHAR_POINTS)]
if {$pointsmode} {
    set slews {}; set loads {}
    foreach {a b} $::env(OV_CHAR_POINTS) { lappend slews $a; lappend loads $b; lappend pts [list $a $b] }
} else {
    foreach sl $slews { foreach cl $loads { lappend pts [list $sl $cl] } }
}
# a cell of key "table separable" (gen/cells.tcl) is simulated at 17 points of the grid only
# (sep_fill, char/corners.tcl); OV_CHAR_FULL=1 simulates every point (char/sep_check.tcl)
set sep [expr {!$pointsmode && [dict exists $def table] && [dict get $def table] eq "separable"
               && ![info exists ::env(OV_CHAR_SLEWS)] && ![info exists ::env(OV_CHAR_LOADS)] && ![info exists ::env(OV_CHAR_FULL)]}]
if {$sep} {
    set pts [lmap p $pts {
        set i [lsearch -exact $slews [lindex $p 0]]; set j [lsearch -exact $loads [lindex $p 1]]
        expr {[sep_simulated $i $j [llength $slews] [llength $loads]] ? $p : [continue]}
    }]
}
set rundir $outdir/$cell.$corner
file mkdir $outdir $rundir

# ---- arcs: every side state of every arc. A side state is {pin v1 v2 ...}: the other inputs' values
# while the switching input rises (v1) and while it falls (v2). Combinational cells: every assignment
# of the other inputs for which the input changes the output; v1 = v2, applied as DC. Cells that hold
# state (C statements, gen/logic.tcl): from all inputs low, v1 ramps in at 0.3 ns, the input rises and
# switches the output, the others go to v2 (only falls) without a change, and the input's fall
# switches it back; every such (v1, v2), found on the cell's logic model. An arc's delay depends on
# its side state (an AND-OR gate's output node is pulled through one device of a parallel pair or
# two), so each state is simulated and written (Liberty `when`, char/liberty.tcl), and the arc a
# timer uses without a state holds the slowest at every point.
set outs [ov_pins $def output]
set stateful [ov_stateful $def]
proc bits {names k} { set d {}; set n [llength $names]; for {set b 0} {$b < $n} {incr b} { dict set d [lindex $names $b] [expr {($k >> $b) & 1}] }; return $d }
# every input sequence (in search order) that makes pin p switch output o: a list of
# {sense side edge}, edge "both" where the input's rise switches the output and its fall switches it
# back. A state-holding output that the input's fall never switches back (an early-output adder's SUM
# from CIN: SUM returns to spacer only when its operands leave) has one-edge arcs only: edge "rise"
# or "fall", the output's edge the input's rise causes (Liberty combinational_rise / _fall).
proc arc_cands {def ins p o stateful} {
    set others [lsearch -all -inline -not $ins $p]
    set n [llength $others]
    set r {}; set one {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set s1 [bits $others $k]
        # a dual-rail cell's inputs form valid codes only (v2, s1 with ones cleared, is valid then)
        if {![ov_valid $def [dict merge $s1 [list $p 1]]]} continue
        if {!$stateful} {
            set y0 [dict get [ov_eval $def [dict merge $s1 [list $p 0]]] $o]
            set y1 [dict get [ov_eval $def [dict merge $s1 [list $p 1]]] $o]
            if {$y0 != $y1} {
                lappend r [list [expr {$y1 ? "positive_unate" : "negative_unate"}] [concat {*}[lmap q $others {list $q [dict get $s1 $q] [dict get $s1 $q]}]] both]
            }
            continue
        }
        set z [bits $ins 0]
        set st [ov_state $def [ov_eval $def $z]]
        set ev [ov_eval $def [dict merge $z $s1 [list $p 0]] $st]; set st [ov_state $def $ev]; set y0 [dict get $ev $o]
        set ev [ov_eval $def [dict merge $z $s1 [list $p 1]] $st]; set st1 [ov_state $def $ev]; set y1 [dict get $ev $o]
        if {$y0 == $y1} continue
        lappend one [list [expr {$y1 ? "positive_unate" : "negative_unate"}] [concat {*}[lmap q $others {list $q [dict get $s1 $q] [dict get $s1 $q]}]] [expr {$y1 ? "rise" : "fall"}]]
        # v2: s1 with some of its ones cleared, s1 itself first
        for {set m $k} {$m >= 0} {set m [expr {$m == 0 ? -1 : ($m - 1) & $k}]} {
            set s2 [bits $others $m]
            set ev [ov_eval $def [dict merge $z $s2 [list $p 1]] $st1]; set st2 [ov_state $def $ev]
            if {[dict get $ev $o] != $y1} continue
            set ev [ov_eval $def [dict merge $z $s2 [list $p 0]] $st2]
            if {[dict get $ev $o] == $y1} continue
            lappend r [list [expr {$y1 ? "positive_unate" : "negative_unate"}] [concat {*}[lmap q $others {list $q [dict get $s1 $q] [dict get $s2 $q]}]] both]
            if {$m == 0} break
        }
    }
    return [expr {[llength $r] ? $r : $one}]
}
# the number of outputs a copy's input rise (n1) and fall (n2) switch, on the logic model along the
# copy's sequence (side {q v1 v2 ...}): a combinational copy held at v1, the input rising in one
# instance and falling in the other; a cell that holds state from every input low, the side inputs to
# v1, the input's rise, the side inputs to v2, the input's fall
proc copy_nsw {def ins p side stateful} {
    set v1 {}; set v2 {}
    foreach {q a b} $side { dict set v1 $q $a; dict set v2 $q $b }
    set outs [ov_pins $def output]
    set z [bits $ins 0]
    if {!$stateful} {
        set e0 [ov_eval $def [dict merge $z $v1 [list $p 0]]]; set e1 [ov_eval $def [dict merge $z $v1 [list $p 1]]]
        set n [llength [lmap o $outs { expr {[dict get $e0 $o] != [dict get $e1 $o] ? $o : [continue]} }]]
        return [list $n $n]
    }
    set st [ov_state $def [ov_eval $def $z]]
    set ev {}
    foreach v [list $v1 $v1 $v2 $v2] b {0 1 1 0} {
        set e [ov_eval $def [dict merge $z $v [list $p $b]] $st]; set st [ov_state $def $e]
        lappend ev $e
    }
    set n {}
    foreach {a b} {0 1 2 3} {
        lappend n [llength [lmap o $outs { expr {[dict get [lindex $ev $a] $o] != [dict get [lindex $ev $b] $o] ? $o : [continue]} }]]
    }
    if {[lindex $n 0] < 1} { ov_die "copy_nsw: the input $p's rise switches no output in the copy {$side}" }
    return $n
}
# copies: one per (input, side state); a copy serves every output that state switches.
# arcs: {pin output sense edge states}, states: a list of {side copy}, in search order (the first
# is the state the arc was characterized in before every state was)
set arcs {}
set copies {}
foreach p $ins {
    # a check may ask for the arcs of some inputs only (OV_CHAR_INPUTS, with OV_CHAR_POINTS): the other
    # inputs' copies are left out of the deck
    if {[info exists ::env(OV_CHAR_INPUTS)] && $p ni $::env(OV_CHAR_INPUTS)} continue
    foreach o $outs {
        if {$p ni [ov_cone $def $o]} continue
        set c [arc_cands $def $ins $p $o $stateful]
        if {![llength $c]} { ov_die "$s: no input sequence makes $p switch $o (check the function in gen/cells.tcl)" }
        if {[llength [lsort -unique [lmap x $c { list [lindex $x 0] [lindex $x 2] }]]] > 1} {
            ov_die "$s: $p switches $o with more than one sense or edge ([lsort -unique [lmap x $c { list [lindex $x 0] [lindex $x 2] }]]): not written as one arc"
        }
        set sts {}
        foreach x $c {
            set side [lindex $x 1]
            set ci [lsearch -exact [lmap cp $copies { lrange $cp 0 1 }] [list $p $side]]
            if {$ci < 0} { set ci [llength $copies]; lappend copies [list $p $side {}] }
            lset copies $ci 2 [concat [lindex $copies $ci 2] [list $o]]
            lappend sts [list $side $ci]
        }
        lappend arcs [list $p $o [lindex $c 0 0] [lindex $c 0 2] $sts]
    }
}
# keep the arcs in output order (the order of the Liberty and the datasheets)
set arcs [concat {*}[lmap o $outs { lmap a $arcs { expr {[lindex $a 1] eq $o ? $a : [continue]} } }]]
# events: a combinational copy's input rises (one instance) or falls (the other) at t1 and the run
# ends span later. A cell that holds state: its input rises at t1 and falls at t2 = t1 + span, and
# the run ends span later; in a copy whose side inputs change (v2 clears some of v1's ones) those
# fall at tq = t1 + span, after the rise's energy window (t1 - 0.05 to t1 + span - 0.1 ns) has
# closed, and the input falls a span after them, t2 = t1 + 2 span: the side change is an event of
# its own (eofa_1 at ss, CIN1 falling with E2 high: its supply current 146 uA in the 0.2 ns after
# the ramp, 2.9 uA 0.9 ns after, 0.6 uA 1.2 ns after). Until issue 49 the side inputs fell at
# t1 + 0.75 span, inside the rise's window, and the input at t1 + span: a C-element's rise_power
# held the side change's energy too (c2_1 A->Q rise at tt, 0.12 ns, 5.5 fF: 0.1495 pJ written,
# 0.0917 pJ the event's own; c3_1 about 2x, one such change per side input), and at the slowest
# ramps the side ramp had not ended when the input fell.
# span grows with the input ramp and the load (2 to 5 ns). The largest time step is 10 ps,
# relaxed up to 50 ps where the output's transition is long (heavy loads): measured on c2_1, 10 ps
# agrees with 2 ps within 0.3 %, 50 ps at the lightest point is 7 % off.
# A combinational cell's copy starts from a DC operating point with its side inputs at v1 and its
# input moves at t1 = 0.3 ns. A cell that holds state starts with every input low, its side inputs
# ramp to v1 at 0.3 ns and its input moves at t1 = 3 ns: the state v1 leaves is reached through its
# history. With t1 = 1 ns (0.7 ns of settling), eofa_1's inner nodes had not settled at ss and its
# carry-in arcs came out up to 10 % fast (CIN1->SUM0 rise at 0.472 ns, 28 fF: 1006.3 ps; 913.4 ps at
# t1 = 2 ns, 919.3 at 3, 921.0 at 4; at tt 645.2, 638.1, 641.0, 641.6 ps); they settle further still
# (CIN0->COUT0 rise at ss with E1 high, 0.02 ns, 0.5 fF: 320.96 ps at 3 ns, 322.31 at 8 ns, 324.63
# from a DC operating point). A DC start is not used for them: with a .nodeset on every output,
# cd2_1 at ff balanced mid-rail (161 uA) and eofa_2 started with SUM0 and SUM1 both high; with a
# .nodeset on every node from one settling run a copy (to 3 ns), the operating point settled further
# than 2.7 ns do and moved c2r_1's RESET_B->Q rise at ss (A, B high) by +4.3 %. Every
# point checks each copy's outputs and supply current before the input moves, and a copy whose
# side inputs change again before its input falls (below). Until the
# commit after 3b4bf82 t1 was 3 ns for every cell, and a combinational copy's first 3 ns simulated a
# cell at rest.
set t1 [expr {$stateful ? 3 : 0.3}]
proc span {sl cl drive} { return [expr {min(5.0, 2.0 + 2.0*$sl/0.6 + 30.0*$cl/$drive)}] }
proc tmax {cl drive} { return [expr {max(0.01, min(0.05, (0.12 + 8.0*$cl/$drive)/12.0))}] }
set netf $pexdir/$cell.rc.spice
if {![file exists $netf]} { ov_die "no extracted netlist $netf (gen/extract.sh rc)" }
set ports [ov_subckt_ports $netf $cell]
set head [char_head $cell $corner $netf]
# one transient deck per copy (<cell>.<corner>.t<k>.sp): in one deck every copy took the smallest
# time step any of them needed (eofa_1 at tt: 200 s with its decks apart and one state a leakage
# deck, 550 s before, on one thread; delays within 0.2 %, internal energies within 1.2 % of the
# one-deck run)
# The point's values reach each deck by ngspice's alter (the input and side sources' PWL vectors, the
# loads), not alterparam + reset: reset loads the netlist and models again, 0.03 s a point for inv_1
# and 0.42 s for eofa_2 (a third of eofa_1's time), and the results are the same to the digit.
# wave: a source's PWL points (s, V) for a point of input ramp sl (ns), fall time t2 and side
# change time tq (ns): the input rising at t1 and falling at t2 (pulse), rising (rise) or falling
# (fall) at t1; a cell that holds state: a side input rising at 0.3 ns, falling at tq (spulse) or held
# (srise)
proc wave {shape sl t2 tq} {
    set V $::V; set rp [expr {$sl*1e-9/0.6}]; set ta [expr {$::t1*1e-9}]; set t2 [expr {$t2*1e-9}]; set tq [expr {$tq*1e-9}]
    switch -- $shape {
        pulse { return [list 0 0 $ta 0 [expr {$ta+$rp}] $V $t2 $V [expr {$t2+$rp}] 0] }
        rise { return [list 0 0 $ta 0 [expr {$ta+$rp}] $V] }
        fall { return [list 0 $V $ta $V [expr {$ta+$rp}] 0] }
        spulse { return [list 0 0 3e-10 0 [expr {3e-10+$rp}] $V $tq $V [expr {$tq+$rp}] 0] }
        srise { return [list 0 0 3e-10 0 [expr {3e-10+$rp}] $V] }
    }
}
# a point's times (ns) in a copy whose side inputs change (q 1) or not: its span, the input's fall
# t2, the side change tq, the run's end
proc times {sl cl q} {
    set sp_ [span $sl $cl $::drive]
    set tq [expr {$::t1 + $sp_}]
    if {!$::stateful} { return [list $sp_ $tq $tq $tq] }
    set t2 [expr {$q ? $tq + $sp_ : $tq}]
    return [list $sp_ $t2 $tq [expr {$t2 + $sp_}]]
}
proc inst {k e} { return [expr {$::stateful ? $k : "$k$e"}] }
set trandecks {}
set k 0
foreach cp $copies {
    set sp [open $rundir/$cell.$corner.t$k.sp w]
    lappend trandecks t$k.sp
    puts $sp $head
    lassign $cp pin side couts
    # whether its side inputs change (a one in v1 that v2 clears)
    set hasq($k) 0
    foreach {q v1 v2} $side { if {$v1 && !$v2} { set hasq($k) 1 } }
    # the sources and loads a point alters: {name shape} (a load's shape: cap)
    set alt($k) {}
    lassign [lindex $pts 0] sl0 cl0
    lassign [times $sl0 $cl0 $hasq($k)] - t20 tq0
    foreach e [expr {$stateful ? {a} : {a b}}] {
        set x [inst $k $e]
        set conn {}
        foreach p $ports {
            switch -- $p {
                VPWR - VPB { lappend conn vdd$x }
                VGND - VNB { lappend conn 0 }
                default { lappend conn [string tolower ${p}_$x] }
            }
        }
        puts $sp "VDD$x vdd$x 0 DC $V\nX$x [join $conn] $cell"
        foreach out $couts { lappend alt($k) [list CL$x[expr {[llength $couts] > 1 ? "_$out" : ""}] cap [string tolower ${out}_$x]] }
        lappend alt($k) [list VIN$x [expr {$stateful ? "pulse" : $e eq "a" ? "rise" : "fall"}] [string tolower ${pin}_$x]]
        set s1 [dict create]; set s2 [dict create]
        foreach {q v1 v2} $side {
            set nd [string tolower ${q}_$x]
            if {$v1 && !$v2} {
                lappend alt($k) [list VS${x}_$q spulse $nd]
            } elseif {$v1 && $stateful} {
                lappend alt($k) [list VS${x}_$q srise $nd]
            } else { puts $sp "VS${x}_$q $nd 0 DC [expr {$v1*$V}]" }
            dict set s1 $q $v1
            dict set s2 $q $v2
        }
        # the outputs before the input moves (the logic model; a cell that holds state: from all inputs low)
        dict set s1 $pin [expr {$e eq "b"}]
        if {$stateful} {
            set z [bits $ins 0]
            set ev [ov_eval $def [dict merge $z $s1] [ov_state $def [ov_eval $def $z]]]
        } else { set ev [ov_eval $def $s1] }
        set pre($x) {}
        foreach o $outs {
            set nd [string tolower ${o}_$x]
            lappend pre($x) $o [dict get $ev $o]
        }
        # a cell that holds state: the outputs before its input falls (the input risen, the side
        # inputs at v2)
        if {$stateful} {
            set ev [ov_eval $def [dict merge $z $s1 [list $pin 1]] [ov_state $def $ev]]
            set ev [ov_eval $def [dict merge $z $s2 [list $pin 1]] [ov_state $def $ev]]
            set mid($x) [concat {*}[lmap o $outs { list $o [dict get $ev $o] }]]
        }
    }
    foreach a $alt($k) {
        lassign $a name shape nd
        if {$shape eq "cap"} { puts $sp "$name $nd 0 [expr {$cl0*1e-12}]" } else { puts $sp "$name $nd 0 PWL([wave $shape $sl0 $t20 $tq0])" }
    }
    set tsp($k) $sp
    incr k
}
foreach c [array names tsp] {
    puts $tsp($c) ".control\nset num_threads=1"
    puts $tsp($c) "option reltol=1e-3 abstol=1e-12 vntol=1e-6"
}
if {![llength $arcs]} { set pts {} }
set np 0
foreach pt $pts {
    lassign $pt sl cl
    if {$pointsmode} { set i $np; set jj 0 } else { set i [lsearch -exact $slews $sl]; set jj [lsearch -exact $loads $cl] }
    incr np
    foreach c [array names tsp] {
        lassign [times $sl $cl $hasq($c)] sp_ t2 tq tend
        foreach a $alt($c) {
            lassign $a name shape
            if {$shape eq "cap"} { puts $tsp($c) "alter $name = [expr {$cl*1e-12}]" } else { puts $tsp($c) "alter @$name\[pwl\] = \[ [wave $shape $sl $t2 $tq] \]" }
        }
        puts $tsp($c) "tran 0.01n ${tend}n 0 [tmax $cl $drive]n"
        # where each instance starts from: its outputs before the input moves and its supply current
        # in the 200 ps before (checked below)
        foreach e [expr {$stateful ? {a} : {a b}}] {
            set x [inst $c $e]
            set n 0
            foreach {o y} $pre($x) { puts $tsp($c) "meas tran pv_${x}_${n}_${i}_$jj FIND v([string tolower ${o}_$x]) AT=[expr {$t1-0.05}]n"; incr n }
            puts $tsp($c) "meas tran pi_${x}_${i}_$jj AVG i(VDD$x) FROM=[expr {$t1-0.25}]n TO=[expr {$t1-0.05}]n"
            # a copy whose side inputs change: likewise before its input falls (the change settled)
            if {$hasq($c)} {
                set n 0
                foreach {o y} $mid($x) { puts $tsp($c) "meas tran pw_${x}_${n}_${i}_$jj FIND v([string tolower ${o}_$x]) AT=[expr {$t2-0.05}]n"; incr n }
                puts $tsp($c) "meas tran pj_${x}_${i}_$jj AVG i(VDD$x) FROM=[expr {$t2-0.25}]n TO=[expr {$t2-0.05}]n"
            }
        }
    }
    # each arc in each of its side states (tag <arc>_<state>_<i>_<j>); the input's charge once a copy
    set sp_ [span $sl $cl $drive]
    if {$i == 0 && $jj == 0} {
        foreach c [array names tsp] {
            puts $tsp($c) "meas tran qin_c$c INTEG i(VIN[inst $c a]) FROM=[expr {$t1-0.05}]n TO=[expr {$t1+0.75*$sp_}]n"
        }
    }
    set k 0
    foreach a $arcs {
        lassign $a pin out sense edge sts
        set h [expr {$V/2}]
        # the input edge that makes the output rise (er) and fall (ef), its time and instance
        if {$sense eq "positive_unate"} { set er RISE; set ef FALL; set xr a; set xf b } else { set er FALL; set ef RISE; set xr b; set xf a }
        set st 0
        foreach x $sts {
            set c [lindex $x 1]
            lassign [times $sl $cl $hasq($c)] - t2
            set tr [expr {$stateful && $xr eq "b" ? $t2 : $t1}]; set tf [expr {$stateful && $xf eq "b" ? $t2 : $t1}]
            set sp $tsp($c)
            set tag ${k}_${st}_${i}_$jj
            if {$edge ne "fall"} {
                set y [inst $c $xr]; set o [string tolower ${out}_$y]; set in [string tolower ${pin}_$y]
                puts $sp "meas tran cr_$tag TRIG v($in) VAL=$h $er=1 TARG v($o) VAL=$h RISE=1"
                puts $sp "meas tran tr_$tag TRIG v($o) VAL=[expr {0.2*$V}] RISE=1 TARG v($o) VAL=[expr {0.8*$V}] RISE=1"
                puts $sp "meas tran qr_$tag INTEG i(VDD$y) FROM=[expr {$tr-0.05}]n TO=[expr {$tr+$sp_-0.1}]n"
            }
            if {$edge ne "rise"} {
                set y [inst $c $xf]; set o [string tolower ${out}_$y]; set in [string tolower ${pin}_$y]
                puts $sp "meas tran cf_$tag TRIG v($in) VAL=$h $ef=1 TARG v($o) VAL=$h FALL=1"
                puts $sp "meas tran tf_$tag TRIG v($o) VAL=[expr {0.8*$V}] FALL=1 TARG v($o) VAL=[expr {0.2*$V}] FALL=1"
                puts $sp "meas tran qf_$tag INTEG i(VDD$y) FROM=[expr {$tf-0.05}]n TO=[expr {$tf+$sp_-0.1}]n"
            }
            incr st
        }
        incr k
    }
}
foreach c [array names tsp] { puts $tsp($c) "quit\n.endc\n.end"; close $tsp($c) }
set log ""
foreach d $trandecks {
    set f $rundir/$cell.$corner.[file rootname $d]
    catch {exec ngspice -b $rundir/$cell.$corner.$d > $f.log 2>@1}
    set fh [open $f.log]; set txt [read $fh]; close $fh
    append log $txt
}
# leakage per state (char/leakage.tcl; a re-simulation of given points needs none)
set lk [expr {$pointsmode ? {} : [leak_char $def $cell $corner $V $head $ports $rundir]}]
array set M {}
foreach l [split $log \n] { if {[regexp {^(\w+)\s*=\s*([-+0-9.eE]+)} $l -> key val]} { set M($key) $val } }
# every point of every copy starts where the logic model says, settled: each output within 1 % of
# its rail and the supply current under 1 uA (a C-element balanced mid-rail draws hundreds of uA)
# and a copy whose side inputs change is likewise settled before its input falls, at the level the
# logic model gives after the input's rise and the side inputs' change to v2
foreach {pf arr when} {pv pre "before its input moves" pw mid "before its input falls"} {
    foreach key [array names M ${pf}_*] {
        if {![regexp "^${pf}_(\\d+\[ab\]?)_(\\d+)_\\d+_\\d+\$" $key -> x n] || ![info exists ${arr}($x)]} { ov_die "$cell $corner: unparsed measurement $key" }
        lassign [lrange [set ${arr}($x)] [expr {2*$n}] [expr {2*$n+1}]] o y
        if {abs($M($key) - $y*$V) > 0.01*$V} { ov_die "$cell $corner: copy $x has $o at $M($key) V, not [expr {$y*$V}] V $when (see the logs in $rundir)" }
    }
}
foreach {pf when} {pi "starts with" pj "before its input falls draws"} {
    foreach key [array names M ${pf}_*] {
        if {abs($M($key)) > 1e-6} { ov_die "$cell $corner: [string range $key 3 end] $when $M($key) A from its supply (not settled; see the logs in $rundir)" }
    }
}
set nq 0
foreach c [array names hasq] { incr nq $hasq($c) }
set nv 0; set nw 0
foreach x [array names pre] { incr nv [expr {[llength $pre($x)] / 2}] }
foreach x [array names mid] { if {$hasq($x)} { incr nw [expr {[llength $mid($x)] / 2}] } }
foreach {pf nc} [list pi [llength [array names pre]] pj $nq pv $nv pw $nw] {
    if {[llength $pts] && [llength [array names M ${pf}_*]] != [llength $pts] * $nc} {
        ov_die "$cell $corner: [llength [array names M ${pf}_*]] $pf measurements, not [expr {[llength $pts] * $nc}] (see the logs in $rundir)"
    }
}
# assemble: times in ns, caps in pF, energies in pJ, leakage in nW
set res [dict create cell $cell corner $corner slews $slews loads $loads voltage $V temp $T model $model]
if {$sep} { dict set res table separable }
# the side state's values at the event that makes the output rise (and fall): v1 where the input's
# rise does it, v2 where its fall does; a Liberty condition "A1&!A2" ("" without side inputs)
proc cond {side v} {
    return [join [lmap {q v1 v2} $side { expr {[expr {$v == 1 ? $v1 : $v2}] ? $q : "!$q"} }] &]
}
set k 0
foreach a $arcs {
    lassign $a pin out sense edge sts
    set pos [expr {$sense eq "positive_unate"}]
    set qs [dict get {both {cr cf tr tf qr qf} rise {cr tr qr} fall {cf tf qf}} $edge]
    set sl {}
    set st 0
    foreach x $sts {
        lassign $x side c
        # a copy whose input event switches n outputs: each arc gets 1/n of the event's internal
        # energy; n counted on the logic model along the copy's own sequence (copy_nsw), every output
        # the event switches whether or not an arc of it was given this copy (until issue 52 the
        # arcs given the copy were counted: eofa_1's E1 rise with CIN1 high switches SUM0 and COUT1,
        # COUT1's arc has a copy of its own, and SUM0's rise_power held the whole event's energy,
        # 0.5724 pJ at tt, 0.12 ns, 5.5 fF, against 0.300 pJ of its half)
        lassign [copy_nsw $def $ins $pin [lindex $copies $c 1] $stateful] n1 n2
        set nr [expr {$pos ? $n1 : $n2}]; set nf [expr {$pos ? $n2 : $n1}]
        foreach q {cr cf tr tf qr qf} { set tab($q) {} }
        for {set i 0} {$i < [llength $slews]} {incr i} {
            foreach q {cr cf tr tf qr qf} { set row($q) {} }
            for {set jj 0} {$jj < ($pointsmode ? 1 : [llength $loads])} {incr jj} {
                set tag ${k}_${st}_${i}_$jj
                set cl [lindex $loads [expr {$pointsmode ? $i : $jj}]]
                # (a separable cell's point not simulated: filled below)
                if {$sep && ![sep_simulated $i $jj [llength $slews] [llength $loads]]} {
                    foreach q $qs { lappend row($q) "" }
                    continue
                }
                foreach q {cr cf tr tf} {
                    if {$q ni $qs} continue
                    if {![info exists M(${q}_$tag)]} { ov_die "$cell $corner: no measurement ${q}_$tag (see the logs in $rundir)" }
                    lappend row($q) [expr {$M(${q}_$tag)*1e9}]
                }
                # internal energy = supply energy of the event - half the load energy (C V^2 / 2) of each
                # output it switches, shared by those outputs' arcs
                if {"qr" in $qs} { lappend row(qr) [expr {(-$M(qr_$tag)*$V*1e12 - $nr*0.5*$cl*$V*$V)/$nr}] }
                if {"qf" in $qs} { lappend row(qf) [expr {(-$M(qf_$tag)*$V*1e12 - $nf*0.5*$cl*$V*$V)/$nf}] }
            }
            foreach q {cr cf tr tf qr qf} { lappend tab($q) $row($q) }
        }
        if {$sep} { foreach q $qs { set tab($q) [sep_fill $tab($q) $slews $loads] } }
        # the conditions: the output's rise follows the input's rise (v1) when the arc is positive
        set sd [dict create side $side when_rise [cond $side [expr {$pos ? 1 : 2}]] when_fall [cond $side [expr {$pos ? 2 : 1}]]]
        foreach q {cr cf tr tf qr qf} key {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            if {$q in $qs} { dict set sd $key $tab($q) }
        }
        lappend sl $sd
        incr st
    }
    set cin [expr {abs($M(qin_c[lindex $sts 0 1]))/$V*1e12}]
    # an arc is named by its input pin, and "<pin>><output>" in a cell of several outputs; a one-edge
    # arc has its edge's tables only, and says which (key edge). Its tables (no condition) hold the
    # greatest value over its side states at every point, energies too; "states" holds each state's
    # own, with its conditions (when_rise, when_fall)
    set ad [dict create out $out sense $sense side [dict get [lindex $sl 0] side]]
    if {$edge ne "both"} { dict set ad edge $edge }
    foreach key {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        if {[dict exists [lindex $sl 0] $key]} { dict set ad $key [tabmax [lmap sd $sl { dict get $sd $key }]] }
    }
    dict set ad cin $cin
    dict set ad states $sl
    dict set res arcs [expr {[llength $outs] > 1 ? "$pin>$out" : $pin}] $ad
    if {![dict exists $res cin $pin]} { dict set res cin $pin $cin }
    incr k
}
dict set res leakage $lk
set fh [open $rundir/$cell.$corner.char.tmp w]; puts $fh $res; close $fh
file rename -force $rundir/$cell.$corner.char.tmp $outdir/$cell.$corner.char
