# Leakage per state of one cell at one corner (nW). char/cellchar.tcl sources this file and calls
# leak_char; alone, `tclsh char/leakage.tcl <extdir> <outdir> <corner> <cell>` runs the same and
# prints "LEAK <when> <nW>" per state (decks and logs in <outdir>/<cell>.<corner>/).
#
# A state: an input vector (a dual-rail cell: valid codes only) and, in a cell that holds state,
# each held value its history can leave: reached from all inputs low directly or through one vector
# u (all inputs high; a dual-rail cell: every valid code) and then the vector; a state is named by
# the outputs that differ between those histories (Liberty `when`).
# Its leakage is the power drawn from VPWR and VPB in a DC operating point of the cell alone in that
# state, at gmin OV_LEAK_GMIN (char/corners.tcl). ngspice's default gmin (1e-12 S) sits across
# every junction and drew 10.9 pW a reverse-biased junction at 3.3 V: the Liberty's leakage was
# that conductance, not the cell's, until issue 48 (inv_1 tt, A high: 0.0109 nW, 0.00002 without).
# The operating point starts from the cell itself in that state: a transient of the copy alone
# drives it through the state's history (inputs low, u at 0.3 ns, the vector at 3.3 ns, end at
# 5.3 ns: eofa_1 at ss took 1.1 ns from CIN1 to SUM0 unloaded); ngspice's wrnodev writes its last
# node voltages, and the copy's operating point starts from them (a .nodeset on every node). Each
# output must end within 1 % of the supply of the logic model's level and the operating point must
# be ngspice's own, not its pseudo-transient fallback; the bench stops otherwise. What this replaced (measured on the build of commit 29dfc76): one
# operating point of up to 32 copies a deck, a .nodeset on the held outputs only, converged at gmin
# 1e-12; at 1e-15 c2r_1, c3_1, cd2_1, enc14_1, eofa_1 and eofa_2 at ff fell back to the
# pseudo-transient or balanced held C-elements mid-rail (up to 105 uA), and one copy a deck with the
# nodeset on the held outputs left cd2_1 (ff) mid-rail and eofa_1 (tt) in the other held state. At
# gmin 1e-12 that deck had also left two held states of eofa_2 at ff mid-rail (694 uW in the
# committed Liberty, which no check read). Forcing the held outputs by a source for the first
# operating point, then releasing them, lost cd2_1's held states at every corner.
source [file join [file dirname [file dirname [file normalize [info script]]]] gen env.tcl]
source $root/char/corners.tcl

# the bits of k over names (bit b is the b-th name)
proc leak_bits {names k} {
    set d {}
    for {set b 0} {$b < [llength $names]} {incr b} { dict set d [lindex $names $b] [expr {($k >> $b) & 1}] }
    return $d
}
# the states: a list of {when vector route outputs}: vector and route (u, {} for none) as dicts
# pin -> 0/1, outputs the logic model's level of every output
proc leak_states {def} {
    set ins [ov_pins $def input]; set outs [ov_pins $def output]
    set stateful [ov_stateful $def]
    set n [llength $ins]
    set r {}
    for {set m 0} {$m < (1 << $n)} {incr m} {
        set v [dict create]
        for {set b 0} {$b < $n} {incr b} { dict set v [lindex $ins $b] [expr {($m >> ($n-1-$b)) & 1}] }
        if {![ov_valid $def $v]} continue
        set when [lmap p $ins { expr {[dict get $v $p] ? $p : "!$p"} }]
        if {!$stateful} {
            set ev [ov_eval $def $v]
            lappend r [list [join $when &] $v {} [dict create {*}[concat {*}[lmap o $outs { list $o [dict get $ev $o] }]]]]
            continue
        }
        set us [list [expr {(1 << $n) - 1}]]
        if {[llength [ov_rails $def]]} {
            set us {}
            for {set u 1} {$u < (1 << $n)} {incr u} { if {[ov_valid $def [leak_bits $ins $u]]} { lappend us $u } }
        }
        set z [ov_state $def [ov_eval $def [leak_bits $ins 0]]]
        # each history's state, its route and evaluation; the first history that leaves a state keeps it
        # (a route from u falls only where u holds every high input of the vector: one that also
        # rises raced in the cell, eofa_1 at ss from E1&CIN0 to E3 left SUM1 low where the logic
        # model holds it high, so a state keeps the first route that falls only, if one has it)
        set hs {}; set sts {}
        foreach u [concat [list ""] $us] {
            set st $z; set route {}
            if {$u ne ""} { set route [leak_bits $ins $u]; set st [ov_state $def [ov_eval $def $route $z]] }
            set ev [ov_eval $def $v $st]
            set st [ov_state $def $ev]
            set falls [expr {$u ne "" && [llength [lmap p $ins { expr {[dict get $v $p] && ![dict get $route $p] ? 1 : [continue]} }]] == 0}]
            set i [lsearch -exact $sts $st]
            if {$i < 0} { lappend sts $st; lappend hs [list $st $route $ev $falls]; continue }
            if {$falls && ![lindex $hs $i 3] && [llength [lindex $hs $i 1]]} { lset hs $i [list $st $route $ev 1] }
        }
        set diff {}
        if {[llength $sts] > 1} {
            foreach q [dict keys [lindex $sts 0]] {
                if {[llength [lsort -unique [lmap st $sts { dict get $st $q }]]] > 1} { lappend diff $q }
            }
        }
        foreach h $hs {
            lassign $h st route ev
            set w $when
            foreach q $diff { lappend w [expr {[dict get $st $q] ? $q : "!$q"}] }
            lappend r [list [join $w &] $v $route [dict create {*}[concat {*}[lmap o $outs { list $o [dict get $ev $o] }]]]]
        }
    }
    return $r
}
# run ngspice on <deck> (a file name in <dir>) in <dir> (wrnodev writes there) into <log>
proc leak_ngspice {dir deck log} {
    set here [pwd]; cd $dir
    catch {exec ngspice -b $deck > $log 2>@1}
    cd $here
    set fh [open $dir/$log]; set txt [read $fh]; close $fh
    return $txt
}
# leakage of every state: {when nW when nW ...}; <head> the deck's models and netlist, <ports> the
# subcircuit's ports, <rundir> the run's folder
proc leak_char {def cell corner V head ports rundir} {
    set outs [ov_pins $def output]
    set ins [ov_pins $def input]
    set g $::OV_LEAK_GMIN
    set res {}
    set j 0
    foreach s [leak_states $def] {
        lassign $s when v route want
        set conn {}
        foreach p $ports {
            switch -- $p { VPWR - VPB { lappend conn vl$j } VGND - VNB { lappend conn 0 } default { lappend conn [string tolower ${p}_l$j] } }
        }
        # (VGND is ground. With VPWR as ground and VGND at -V, as the macro's leakage is simulated
        # (macro/rt_margin.tcl), held states of c3_1, enc14_1 and eofa_1 at ff flipped in the
        # operating point; with VGND as ground every state's figure agreed within 1 pW with an
        # operating point by ngspice's other linear solver at gmin 1e-18, tests/leaksim.tcl)
        set cp "VL$j vl$j 0 DC $V\nXL$j [join $conn] $cell"
        # the history: a transient of the copy alone (in one deck of 31 copies, ngspice's subcircuit
        # expansion alone took 34 s of eofa_1's 53 s; a copy a deck: 0.5 s each)
        set d $cell.$corner.leak_tr$j
        set sp [open $rundir/$d.sp w]
        puts $sp "$head\n$cp"
        foreach p $ins {
            set a [expr {[dict exists $route $p] ? [dict get $route $p]*$V : 0}]
            puts $sp "VLS${j}_$p [string tolower ${p}_l$j] 0 PWL(0 0 0.3n 0 0.35n $a 3.3n $a 3.35n [expr {[dict get $v $p]*$V}])"
        }
        # (wrnodev takes a plain file name: one with a '/' or a '-' writes nothing)
        puts $sp ".control\nset num_threads=1\ntran 20p 5.3n\nwrnodev leak_tr$j.ic"
        foreach o $outs { puts $sp "let tr_$o = v([string tolower ${o}_l$j])\[length(time) - 1\]\necho \"tr_$o = \$&tr_$o\"" }
        puts $sp "quit\n.endc\n.end"
        close $sp
        leak_ngspice $rundir $d.sp $d.log
        if {![file readable $rundir/leak_tr$j.ic]} { ov_die "$cell $corner: the leakage transient of $when wrote no node voltages (see $rundir/$d.log)" }
        set fh [open $rundir/leak_tr$j.ic]; set ic [split [read $fh] \n]; close $fh
        set ns {}
        foreach l $ic {
            if {[regexp "^\\.ic v\\((xl$j\\.\[^()\\s\]+)\\) = (\\S+)\$" $l -> nd x]} { lappend ns ".nodeset v($nd)=$x" }
        }
        foreach o $outs {
            set nd [string tolower ${o}_l$j]
            set x [lsearch -inline -regexp $ic "^\\.ic v\\($nd\\) = "]
            if {$x eq ""} { ov_die "$cell $corner: no voltage of $o after the leakage transient of $when (see $rundir/$d.log)" }
            lappend ns ".nodeset v($nd)=[lindex $x end]"
        }
        # the operating point, from there (at reltol 1e-4 and vntol 1e-7, c3_1's A&B&C at ff fell back
        # to the pseudo-transient; 1e-3 and 1e-6, ngspice's defaults, moved eofa_1's tt states by 0.02 %)
        set d $cell.$corner.leak$j
        set sp [open $rundir/$d.sp w]
        puts $sp "$head\n$cp"
        foreach p $ins { puts $sp "VLS${j}_$p [string tolower ${p}_l$j] 0 DC [expr {[dict get $v $p]*$V}]" }
        puts $sp [join $ns \n]
        puts $sp ".control\nset num_threads=1\noption reltol=1e-3 abstol=1e-14 vntol=1e-6 itl1=1000 gmin=$g\nop"
        puts $sp "echo \"il = \$&i(VL$j)\""
        foreach o $outs { puts $sp "echo \"out $o = \$&v([string tolower ${o}_l$j])\"" }
        puts $sp "quit\n.endc\n.end"
        close $sp
        set txt [leak_ngspice $rundir $d.sp $d.log]
        if {[string match "*Transient op started*" $txt]} { ov_die "$cell $corner: the leakage operating point of $when did not converge (ngspice fell back to its pseudo-transient; see $rundir/$d.log)" }
        if {![regexp -line {^il = ([-+0-9.eE]+)$} $txt -> il]} { ov_die "$cell $corner: no supply current for leakage state $when (see $rundir/$d.log)" }
        foreach o $outs {
            if {![regexp -line "^out $o = (\[-+0-9.eE\]+)\$" $txt -> y]} { ov_die "$cell $corner: no voltage of $o in leakage state $when (see $rundir/$d.log)" }
            if {abs($y - [dict get $want $o]*$V) > 0.01*$V} {
                ov_die "$cell $corner: leakage state $when ends with $o at $y V, not [expr {[dict get $want $o]*$V}] V (see $rundir/$d.log)"
            }
        }
        lappend res $when [expr {abs($il)*$V*1e9}]
        incr j
    }
    return $res
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lassign $argv pexdir outdir corner cell
    if {![dict exists $::OV_CORNERS $corner]} { ov_die "unknown corner '$corner': known are [dict keys $::OV_CORNERS]" }
    set s [ov_short $cell]
    if {$s eq "" || ![dict exists $::OV_CELLS $s]} { ov_die "unknown cell '$cell'" }
    lassign [dict get $::OV_CORNERS $corner] model T V
    set netf $pexdir/$cell.rc.spice
    if {![file exists $netf]} { ov_die "no extracted netlist $netf (gen/extract.sh rc)" }
    set rundir [file normalize $outdir/$cell.$corner]
    file mkdir $rundir
    foreach {w p} [leak_char [dict get $::OV_CELLS $s] $cell $corner $V [char_head $cell $corner [file normalize $netf]] \
                       [ov_subckt_ports $netf $cell] $rundir] {
        puts [format "LEAK %s %.6g" $w $p]
    }
}
