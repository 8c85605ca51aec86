# An arc's delay in each side-input state, from a table of simulated rows (the form of
# tests/fixtures/c-01: cell, related_pin, output, output_edge, corner, slew_ns, load_pf, side_state,
# sim_delay_ns, sim_transition_ns, ...), against the Liberty as OpenSTA reads it (tests/libsta.tcl).
#
# tclsh tests/sidestates.tcl check <rows.csv> <libdir> <workdir>
#   Per row: the Liberty's delay in the row's side state (set_case_analysis: the `when` group that
#   holds) within 10 % of the row's simulated delay (the requirements' "one arc a cell re-simulates
#   within 10% of its table"). Per arc, corner and point: the Liberty's delay with no state known
#   (every group; what a timer's max-delay check uses) not below the slowest state's row by more than
#   2 % (never optimistic; c-01's second expectation). Prints
#     SIDEROW <n> PASS|FAIL <cell> <pin>-><out> <edge> <corner> slew <s> load <l> <state>: sim .. lib .. (e %)
#     SIDEDEF PASS|FAIL <cell> <pin>-><out> <edge> <corner> slew <s> load <l>: without a state .., slowest .. (<state>)
#     SIDES PASS|FAIL <n> rows, <k> over 10 %; <m> arcs at a point, <j> more than 2 % below the slowest state
# tclsh tests/sidestates.tcl sim <rows.csv> <extdir> <workdir>
#   Simulates every row with this project's own independent bench (tests/arcsim.tcl: the side inputs
#   held in the row's state long before the input switches) on the R+C extraction in <extdir>, and
#   compares delay and transition with the row's: the bench reproduces the rows within 1 %. Prints
#     SIDESIM <n> PASS|FAIL <cell> <pin>-><out> <edge> <corner> <state>: delay row .. ours .. (e %), transition row .. ours .. (e %)
#     SIDESIMS PASS|FAIL <n> rows, <k> over 1 %
# A missing or unreadable file, a row not of the form, or an arc OpenSTA or the bench does not find
# is a FAIL. Corners are named by the model section (tt, ss, ff) of char/corners.tcl.
source [file join [file dirname [file dirname [file normalize [info script]]]] gen env.tcl]
source $root/char/corners.tcl
set TOL_ROW 0.10
set TOL_DEF 0.02
set TOL_SIM 0.01
lassign $argv mode csv dir work
proc readfile {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
if {$mode ni {check sim}} { ov_die "tests/sidestates.tcl: mode check or sim, not '$mode'" }
if {![file readable $csv]} { puts "SIDES FAIL no rows file $csv"; exit 0 }
file mkdir $work
# the rows: a list of dicts
set lines [split [string trim [readfile $csv]] \n]
set head [split [lindex $lines 0] ,]
set need {cell related_pin output output_edge corner slew_ns load_pf side_state sim_delay_ns sim_transition_ns}
foreach h $need { if {$h ni $head} { puts "SIDES FAIL $csv has no column $h"; exit 0 } }
set rows {}
set n 0
foreach l [lrange $lines 1 end] {
    incr n
    set f [split $l ,]
    if {[llength $f] != [llength $head]} { puts "SIDES FAIL row $n of $csv: [llength $f] fields, not [llength $head]: '$l'"; exit 0 }
    set r [dict create n $n]
    foreach h $head v $f { dict set r $h [string trim $v] }
    foreach h {slew_ns load_pf sim_delay_ns sim_transition_ns} {
        if {![string is double -strict [dict get $r $h]] || [dict get $r $h] <= 0} { puts "SIDES FAIL row $n of $csv: $h '[dict get $r $h]' is not a positive number"; exit 0 }
    }
    if {[dict get $r output_edge] ni {rise fall}} { puts "SIDES FAIL row $n of $csv: output_edge '[dict get $r output_edge]'"; exit 0 }
    set k ""
    dict for {name v} $::OV_CORNERS { if {[lindex $v 0] eq [dict get $r corner]} { set k $name } }
    if {$k eq ""} { puts "SIDES FAIL row $n of $csv: no corner of model section '[dict get $r corner]'"; exit 0 }
    dict set r lk $k
    set side {}
    foreach a [dict get $r side_state] {
        if {![regexp {^(\w+)=([01])$} $a]} { puts "SIDES FAIL row $n of $csv: side state '[dict get $r side_state]' not understood"; exit 0 }
        lappend side $a
    }
    dict set r side [join $side ,]
    lappend rows $r
}
if {![llength $rows]} { puts "SIDES FAIL no row in $csv"; exit 0 }
set tag [file rootname [file tail $csv]]

if {$mode eq "sim"} {
    set bad 0
    # one bench run per cell, corner and input, at every point of its rows
    set runs {}
    foreach r $rows { dict lappend runs "[dict get $r cell] [dict get $r lk] [dict get $r related_pin]" [list [dict get $r slew_ns] [dict get $r load_pf]] }
    dict for {run pts} $runs {
        lassign $run c k pin
        set pts [lsort -unique $pts]
        set out $work/sim/$c.$k.$pin
        if {[catch {exec tclsh $root/tests/arcsim.tcl $dir $out $k $c $pin [concat {*}$pts] 2>@1} msg]} {
            puts "SIDESIMS FAIL tests/arcsim.tcl ($c $k $pin): $msg"; exit 0
        }
        set f $out/$c.$k.$pin.txt
        if {![file readable $f]} { puts "SIDESIMS FAIL tests/arcsim.tcl wrote no $f"; exit 0 }
        set EV($run) [split [string trim [readfile $f]] \n]
    }
    foreach r $rows {
        dict with r {}
        set run "$cell $lk $related_pin"
        # the event of the row's arc and point with the side inputs in the row's state from before
        # the input's first edge (v1) to after its second (v2)
        set m {}
        foreach e $EV($run) {
            lassign $e _ _ _ pe o oe sl cl st v1 v2 d tr
            if {$o eq $output && $oe eq $output_edge && $sl == $slew_ns && $cl == $load_pf && $st eq $side && $v1 eq $side && $v2 eq $side} { lappend m $e }
        }
        if {[llength $m] != 1} {
            puts "SIDESIM $n FAIL $cell $related_pin->$output $output_edge $corner $side_state: [llength $m] events of the bench in this state (one expected)"
            incr bad; continue
        }
        lassign [lindex $m 0] _ _ _ pe o oe sl cl st v1 v2 d tr
        set ed [expr {abs($d-$sim_delay_ns)/$sim_delay_ns}]; set et [expr {abs($tr-$sim_transition_ns)/$sim_transition_ns}]
        set ok [expr {$ed <= $::TOL_SIM && $et <= $::TOL_SIM}]
        if {!$ok} { incr bad }
        puts [format "SIDESIM %d %s %s %s->%s %s %s %s: delay row %.4f ours %.4f (%.2f %%), transition row %.4f ours %.4f (%.2f %%)" $n \
            [expr {$ok ? "PASS" : "FAIL"}] $cell $related_pin $output $output_edge $corner $side_state $sim_delay_ns $d [expr {$ed*100}] $sim_transition_ns $tr [expr {$et*100}]]
    }
    puts "SIDESIMS [expr {$bad ? "FAIL" : "PASS"}] [llength $rows] rows, $bad over [expr {$::TOL_SIM*100}] %"
    exit 0
}

# check: the input's edge of each arc from the arcs OpenSTA reads
set libs [lsort -unique [lmap r $rows { dict get $r lk }]]
foreach k $libs {
    set cs [lsort -unique [lmap r $rows { expr {[dict get $r lk] eq $k ? [dict get $r cell] : [continue]} }]]
    set lib $dir/[tpl lib]__$k.lib
    if {[catch {exec tclsh $root/tests/libsta.tcl --arcs $lib $work/arcs_$k {*}$cs 2>@1} out]} { puts "SIDES FAIL the arcs of $lib: [string map {\n { }} $out]"; exit 0 }
    foreach l [split $out \n] { lassign $l c p o pe oe; set PE($k,$c,$p,$o,$oe) $pe }
    set qs {}
    foreach r $rows {
        if {$k ne [dict get $r lk]} continue
        dict with r {}
        if {![info exists PE($k,$cell,$related_pin,$output,$output_edge)]} { continue }
        set pe $PE($k,$cell,$related_pin,$output,$output_edge)
        lappend qs "r$n $cell $related_pin $pe $output $output_edge $slew_ns $load_pf $side"
        lappend qs "d$n $cell $related_pin $pe $output $output_edge $slew_ns $load_pf -"
    }
    set fh [open $work/queries_$k.txt w]; puts $fh [join $qs \n]; close $fh
    if {[llength $qs]} {
        if {[catch {exec tclsh $root/tests/libsta.tcl $lib $work/queries_$k.txt $work/sta_$k 2>@1} out]} { puts "SIDES FAIL OpenSTA on $lib: [string map {\n { }} $out]"; exit 0 }
        foreach l [split $out \n] { set A([lindex $l 0]) [lindex $l 1] }
    }
}
set bad 0; set dbad 0
set groups {}
foreach r $rows {
    dict with r {}
    set lv [expr {[info exists A(r$n)] ? $A(r$n) : "none"}]
    if {![string is double -strict $lv]} {
        puts "SIDEROW $n FAIL $cell $related_pin->$output $output_edge $corner slew $slew_ns load $load_pf $side_state: no arc in OpenSTA"
        incr bad; continue
    }
    set e [expr {abs($sim_delay_ns-$lv)/$sim_delay_ns}]
    set ok [expr {$e <= $::TOL_ROW}]
    if {!$ok} { incr bad }
    puts [format "SIDEROW %d %s %s %s->%s %s %s slew %s load %s %s: sim %.4f lib %.4f (%.1f %%)" $n [expr {$ok ? "PASS" : "FAIL"}] \
        $cell $related_pin $output $output_edge $corner $slew_ns $load_pf $side_state $sim_delay_ns $lv [expr {$e*100}]]
    dict lappend groups [list $cell $related_pin $output $output_edge $corner $slew_ns $load_pf] $r
}
dict for {g rs} $groups {
    lassign $g cell pin out edge corner s l
    set slow 0
    foreach r $rs { if {[dict get $r sim_delay_ns] > $slow} { set slow [dict get $r sim_delay_ns]; set st [dict get $r side_state]; set n [dict get $r n] } }
    set dv [expr {[info exists A(d$n)] ? $A(d$n) : "none"}]
    if {![string is double -strict $dv]} { puts "SIDEDEF FAIL $cell $pin->$out $edge $corner slew $s load $l: no arc without a state in OpenSTA"; incr dbad; continue }
    set ok [expr {$dv >= $slow*(1-$::TOL_DEF)}]
    if {!$ok} { incr dbad }
    puts [format "SIDEDEF %s %s %s->%s %s %s slew %s load %s: without a state %.4f, slowest %.4f (%s), %+.1f %%" [expr {$ok ? "PASS" : "FAIL"}] \
        $cell $pin $out $edge $corner $s $l $dv $slow $st [expr {($dv/$slow-1)*100}]]
}
puts "SIDES [expr {$bad || $dbad ? "FAIL" : "PASS"}] [llength $rows] rows, $bad over [expr {$::TOL_ROW*100}] %; [dict size $groups] arcs at a point, $dbad more than [expr {$::TOL_DEF*100}] % below the slowest state"
