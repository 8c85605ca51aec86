# The Liberty against its own cells re-simulated, in three steps (make test: tests/stages/70-liberty.sh
# with the committed seeds of tests/seeds.sh; make score: tests/score.sh with a new seed). The
# simulation is a bench of its own (tests/arcsim.tcl, not the characterization bench), which tries
# every side-input state and finds by simulation those in which the input switches the output; the
# Liberty is read by OpenSTA (tests/libsta.tcl), with each state set by case analysis, so a table is
# judged as a timer uses it.
#
# tclsh tests/resim.tcl plan <libdir> <arc seed> <point seed> <points per corner> <corners> <workdir> <cells...>
#   For every cell at every corner, one arc (input, output, table) and a grid point (i, j) drawn
#   with <arc seed>: it is re-simulated at that point and midway to the next one (the 10 % check).
#   Then, per corner, <points per corner> points drawn with <point seed>, spread over every cell
#   (each cell the same number, the rest to drawn cells): an arc, a table and a (slew, load) drawn
#   uniformly inside a drawn interval of each index, so every part of the table is reached (the
#   5 % check). The arcs and tables to draw from are those OpenSTA reads in the Liberty of <libdir>
#   (a one-edge arc has only its edge's). Prints the plan, one line per point:
#     <cell> <corner> arc <arckey> <table> <slew> <load> <i> <j> grid|mid <edges>
#     <cell> <corner> pt  <arckey> <table> <slew> <load> <edges>
#   (<edges>: R, F or RF, the input's edges that OpenSTA reads as switching the output on the table's
#   edge: the bench simulates those; an input edge the Liberty names wrongly finds no such event)
# tclsh tests/resim.tcl sim <plan> <extdir> <outdir> <cell> <corner>
#   Simulates the plan's points of <cell> at <corner> with tests/arcsim.tcl (one run per switching
#   input, every sequence of side states) on the cell's R+C extraction, in <outdir>/<cell>.<corner>/
#   (its own folder), and writes there sim.txt: per plan line, one line "<plan line> | <event>" for
#   each event in which the input switched the arc's output on the table's edge (arcsim's fields), or
#   "<plan line> | none" where no sequence did.
# tclsh tests/resim.tcl check <lib> <simdir> <corner> <workdir> [<cells...>]
#   Compares the simulated events (<simdir>/<cell>.<corner>/sim.txt) of the cells (default: every
#   cell simulated at that corner) with the Liberty <lib> as OpenSTA reads it: each event with the
#   arc in the side state of its event (set_case_analysis), and the slowest event with the arc when
#   no state is known (every group; a timer's max-delay and relative-timing checks use it). Prints
#   per cell
#     RESIM <cell> <corner> PASS|FAIL <table> <arc>: the grid point and midway: every state within
#       10 % of its table (the requirements: "one arc a cell re-simulates within 10% of its table"),
#       and the table without a state not below the slowest state by more than 2 % (never optimistic;
#       the side-state case of tests/fixtures/c-01)
#   per point "POINT ok|FAIL ...": every state within 5 % of the Liberty's interpolation and the
#   table without a state not below the slowest by more than 5 %, then
#     RESIMR <corner> PASS|FAIL <n> points, <k> over 5 %, worst <e> % (<where>)
#   A cell or point with no simulated event, or a state OpenSTA has no arc in, is a FAIL.
# tclsh tests/resim.tcl power <lib> <simdir> <corner> <workdir> [<cells...>]
#   The internal power of the same simulated events (issue 49): each event's internal energy (its
#   supply energy less C V^2 / 2 of each output it switches, shared by them; tests/arcsim.tcl) against
#   the Liberty's rise_power or fall_power of the output's edge, in the group whose `when` holds in the
#   event's state (else the one without), bilinear at the event's point, as liberty-parser reads the
#   Liberty (tests/libpower.tcl): within power_rel % of it, or power_supply_rel % of the event's supply
#   energy per output where that is larger (tech/spec.tcl).
#   Prints per cell "RPOWER <cell> <corner> PASS|FAIL <n> events ..." and
#     RPOWERR <corner> PASS|FAIL <cells> cells, <n> events, <k> cells failed, worst <r> of the limit (<where>)
#   The events are those the sim step keeps: the output edge of each plan line's table. A cell or plan
#   line with no simulated event, an event without its energy, or one no group holds is a FAIL.
source [file join [file dirname [file dirname [file normalize [info script]]]] gen env.tcl]
source $root/char/corners.tcl
source $root/tech/spec.tcl
source $root/tests/libpower.tcl
set TABLES {cell_rise cell_fall rise_transition fall_transition}
# the limits: a state against its own table at the arc's points (the requirements) and at random
# points (the interpolation); the table without a state below the slowest state: at the arc's points
# (tests/fixtures/c-01) and at random points (the interpolation)
set TOL_ARC 0.10
set TOL_PT 0.05
set TOL_DEF_ARC 0.02
set TOL_DEF_PT 0.05

proc pick {l} { return [lindex $l [expr {int(rand()*[llength $l])}]] }
proc draw {idx} {
    set i [expr {int(rand()*([llength $idx]-1))}]
    set a [lindex $idx $i]; set b [lindex $idx [expr {$i+1}]]
    return [format %.5g [expr {$a + rand()*($b-$a)}]]
}
proc drive {c} { return [regsub {^.*_} [ov_short $c] ""] }
proc readfile {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# the output edge a table is of, and whether it holds delays or transitions
proc tedge {t} { return [expr {[string match *rise* $t] ? "rise" : "fall"}] }
proc tdelay {t} { return [string match cell_* $t] }

set mode [lindex $argv 0]
switch -- $mode {
plan {
    lassign [lrange $argv 1 6] libdir sa sp n corners work
    set cells [lrange $argv 7 end]
    file mkdir $work
    # the arcs OpenSTA reads: per corner and cell, the arc keys and each key's tables
    foreach k $corners {
        set AV($k) {}
        if {[catch {exec tclsh $root/tests/libsta.tcl --arcs $libdir/[tpl lib]__$k.lib $work/arcs_$k {*}$cells 2>@1} out]} {
            ov_die "the arcs of $libdir/[tpl lib]__$k.lib: $out"
        }
        foreach l [split $out \n] {
            lassign $l c pin o pe oe
            set key [ov_arckey [dict get $::OV_CELLS [ov_short $c]] $pin $o]
            set pk $k,$c,$key,$oe
            if {![info exists PE($pk)]} { set PE($pk) "" }
            set PE($pk) [string map {FR RF} [join [lsort -unique [concat [split $PE($pk) ""] [expr {$pe eq "rise" ? "R" : "F"}]]] ""]]
            foreach t [expr {$oe eq "rise" ? {cell_rise rise_transition} : {cell_fall fall_transition}}] {
                set have [expr {[dict exists $AV($k) $c $key] ? [dict get $AV($k) $c $key] : {}}]
                if {$t ni $have} { dict set AV($k) $c $key [concat $have $t] }
            }
        }
        foreach c $cells { if {![dict exists $AV($k) $c]} { ov_die "no timing arc of $c in $libdir/[tpl lib]__$k.lib" } }
    }
    # an arc key and a table of it, drawn in the order of the keys and tables (search order of the Liberty)
    proc drawarc {k c} {
        set keys [lsort [dict keys [dict get $::AV($k) $c]]]
        set key [pick $keys]
        set tabs [lmap t $::TABLES { expr {$t in [dict get $::AV($k) $c $key] ? $t : [continue]} }]
        set t [pick $tabs]
        return [list $key $t $::PE($k,$c,$key,[tedge $t])]
    }
    set S [char_slews]
    expr {srand($sa)}
    foreach k $corners {
        foreach c $cells {
            set L [char_loads [drive $c]]
            lassign [drawarc $k $c] key t ed
            set i [expr {int(rand()*([llength $S]-1))}]; set j [expr {int(rand()*([llength $L]-1))}]
            puts "$c $k arc $key $t [lindex $S $i] [lindex $L $j] $i $j grid $ed"
            set sm [expr {([lindex $S $i]+[lindex $S [expr {$i+1}]])/2.0}]
            set lm [expr {([lindex $L $j]+[lindex $L [expr {$j+1}]])/2.0}]
            puts "$c $k arc $key $t [format %.6g $sm] [format %.6g $lm] $i $j mid $ed"
        }
    }
    expr {srand($sp)}
    foreach k $corners {
        # every cell the same number of points, the rest to cells drawn without repeat
        set per [expr {$n / [llength $cells]}]; set extra [expr {$n % [llength $cells]}]
        set pool [lmap x [lsort -index 0 [lmap c $cells { list [expr {rand()}] $c }]] { lindex $x 1 }]
        foreach c $cells {
            set m [expr {$per + ([lsearch -exact [lrange $pool 0 [expr {$extra-1}]] $c] >= 0)}]
            for {set q 0} {$q < $m} {incr q} {
                lassign [drawarc $k $c] key t ed
                puts "$c $k pt $key $t [draw $S] [draw [char_loads [drive $c]]] $ed"
            }
        }
    }
}
sim {
    lassign [lrange $argv 1 5] plan extdir outdir cell corner
    set lines [lmap l [split [readfile $plan] \n] { expr {[lindex $l 0] eq $cell && [lindex $l 1] eq $corner ? $l : [continue]} }]
    set w $outdir/$cell.$corner
    file delete -force $w; file mkdir $w
    if {![llength $lines]} { ov_die "no point of $cell at $corner in $plan" }
    set out {}
    foreach pin [lsort -unique [lmap l $lines { lindex [split [lindex $l 3] >] 0 }]] {
        set mine [lmap l $lines { expr {[lindex [split [lindex $l 3] >] 0] eq $pin ? $l : [continue]} }]
        set pts {}
        foreach l $mine { set p [lrange $l 5 6]; if {$p ni $pts} { lappend pts $p } }
        # the input's edges the lines need (the last field)
        set ed [lsort -unique [split [join [lmap l $mine { lindex $l end }] ""] ""]]
        if {[llength $ed] == 0 || [lsearch -not -all $ed {[RF]}] ne ""} { ov_die "$plan: edges of $cell $pin not R or F: $ed" }
        if {[catch {exec tclsh $root/tests/arcsim.tcl $extdir $w/$pin $corner $cell $pin [concat {*}$pts] [string map {FR RF} [join $ed ""]] 2>@1} msg]} {
            ov_die "tests/arcsim.tcl ($cell $corner $pin): $msg"
        }
        set f $w/$pin/$cell.$corner.$pin.txt
        if {![file readable $f]} { ov_die "tests/arcsim.tcl wrote no $f" }
        set ev [split [string trim [readfile $f]] \n]
        foreach l $mine {
            lassign [split [lindex $l 3] >] _ o
            if {$o eq ""} { set o [lindex [ov_pins [dict get $::OV_CELLS [ov_short $cell]] output] 0] }
            set t [lindex $l 4]
            set n 0
            foreach e $ev {
                # <cell> <corner> <pin> <pin edge> <out> <out edge> <slew> <load> <side> <v1> <v2> <delay> <transition> <energy> <n>
                if {[llength $e] != 15} { ov_die "$f: line not of 15 fields: '$e'" }
                if {[lindex $e 4] ne $o || [lindex $e 5] ne [tedge $t]} continue
                if {[lindex $e 6] != [lindex $l 5] || [lindex $e 7] != [lindex $l 6]} continue
                lappend out "$l | $e"; incr n
            }
            if {!$n} { lappend out "$l | none" }
        }
    }
    set fh [open $w/sim.txt.tmp w]; puts $fh [join $out \n]; close $fh
    file rename -force $w/sim.txt.tmp $w/sim.txt
}
check {
    lassign [lrange $argv 1 4] lib simdir corner work
    set cells [lrange $argv 5 end]
    if {![llength $cells]} {
        set cells [lsort [lmap f [glob -nocomplain -directory $simdir *.$corner] { file rootname [file tail $f] }]]
    }
    file mkdir $work
    # every line read; the queries for OpenSTA: each event in its side state, each plan line without
    set R {}; set qs {}; set fail 0
    foreach c $cells {
        set f $simdir/$c.$corner/sim.txt
        if {![file exists $f]} { puts "RESIM $c $corner FAIL no simulation ($f)"; incr fail; continue }
        set ls {}
        foreach l [split [string trim [readfile $f]] \n] {
            if {![regexp {^(.*) \| (.*)$} $l -> pl ev] || [llength $pl] ni {8 11} || ($ev ne "none" && [llength $ev] != 15)} {
                puts "RESIM $c $corner FAIL line of $f not understood: '$l'"; incr fail; set ls {}; break
            }
            lappend ls [list $pl $ev]
        }
        dict set R $c $ls
        set k 0
        foreach x $ls {
            lassign $x pl ev
            lassign $pl _ _ kind key t s ld
            lassign [split $key >] pin o
            if {$o eq ""} { set o [lindex [ov_pins [dict get $::OV_CELLS [ov_short $c]] output] 0] }
            if {$ev ne "none"} {
                lassign $ev _ _ _ pe _ oe _ _ side
                lappend qs "q$c.$k $c $pin $pe $o $oe $s $ld $side"
                lappend qs "d$c.$k $c $pin $pe $o $oe $s $ld -"
            }
            incr k
        }
    }
    set fh [open $work/queries.txt w]; puts $fh [join $qs \n]; close $fh
    if {[llength $qs]} {
        if {[catch {exec tclsh $root/tests/libsta.tcl $lib $work/queries.txt $work 2>@1} out]} {
            puts "RESIMR $corner FAIL OpenSTA could not read $lib: [string map {\n { }} $out]"; exit 0
        }
        foreach l [split $out \n] { set A([lindex $l 0]) [lrange $l 1 2] }
    }
    # the Liberty's value (delay or transition) of a query; "" where OpenSTA has no arc
    proc libval {q t} {
        if {![info exists ::A($q)]} { return "" }
        set v [lindex $::A($q) [expr {[tdelay $t] ? 0 : 1}]]
        return [expr {[string is double -strict $v] ? $v : ""}]
    }
    set worst 0; set where ""; set cnt 0; set ptfail 0
    foreach c [dict keys $R] {
        # the plan lines of the cell in order, with their events
        set groups {}
        set k 0
        foreach x [dict get $R $c] {
            lassign $x pl ev
            dict lappend groups $pl [list $k $ev]
            incr k
        }
        set arc {}; set arcbad 0; set arcname ""
        dict for {pl evs} $groups {
            lassign $pl _ _ kind key t s ld
            set which [expr {$kind eq "arc" ? [lindex $pl 9] : ""}]
            set tol [expr {$kind eq "arc" ? $::TOL_ARC : $::TOL_PT}]
            set tdef [expr {$kind eq "arc" ? $::TOL_DEF_ARC : $::TOL_DEF_PT}]
            set bad {}; set msgs {}; set e_w 0; set slow 0; set slowst ""; set lvdef ""
            foreach x $evs {
                lassign $x k ev
                if {$ev eq "none"} { lappend bad "no side state switches $key on the $t edge in the simulation"; continue }
                set side [lindex $ev 8]
                set sim [lindex $ev [expr {[tdelay $t] ? 11 : 12}]]
                set lv [libval q$c.$k $t]; set lvdef [libval d$c.$k $t]
                if {![string is double -strict $sim] || $sim <= 0} { lappend bad "$side: no simulated value ($sim)"; continue }
                if {$lv eq ""} { lappend bad "$side: OpenSTA has no arc in this state"; continue }
                set e [expr {abs($sim-$lv)/$sim}]
                if {$e > $tol} { lappend bad [format "%s: sim %.4f lib %.4f (%.1f %%)" $side $sim $lv [expr {$e*100}]] }
                if {$e > $e_w} { set e_w $e; set ew_st [format "%s: sim %.4f lib %.4f" $side $sim $lv] }
                if {$sim > $slow} { set slow $sim; set slowst $side }
            }
            if {$slow > 0} {
                if {$lvdef eq ""} { lappend bad "no arc without a state in OpenSTA" } elseif {$lvdef < $slow*(1-$tdef)} {
                    lappend bad [format "without a state %.4f, %.1f %% below the slowest state %s (%.4f)" $lvdef [expr {(1-$lvdef/$slow)*100}] $slowst $slow]
                }
            }
            set evl [lsearch -all -inline -not [lmap x $evs { lindex $x 1 }] none]
            set nev [llength $evl]; set nst [llength [lsort -unique [lmap e $evl { lindex $e 8 }]]]
            set summary [format "%s slew %.4g load %.4g: %d events in %d states, worst %.1f %% (%s), without a state %s against the slowest %.4f (%s)" \
                $which $s $ld $nev $nst [expr {$e_w*100}] [expr {[info exists ew_st] ? $ew_st : "-"}] [expr {$lvdef eq "" ? "none" : [format %.4f $lvdef]}] $slow $slowst]
            unset -nocomplain ew_st
            if {$kind eq "arc"} {
                set arcname "$t $key"
                lappend arc [expr {[llength $bad] ? "$summary; FAIL: [join $bad {; }]" : $summary}]
                if {[llength $bad]} { set arcbad 1 }
            } else {
                incr cnt
                set line [format "%s %s %s %s slew %.4g ns load %.4g pF: %s" $c $key $t $corner $s $ld [string range $summary 1 end]]
                if {[llength $bad]} { incr ptfail; puts "POINT FAIL $line; [join $bad {; }]" } else { puts "POINT ok   $line" }
                if {$e_w*100 > $worst} { set worst [expr {$e_w*100}]; set where "$c $key $t slew $s load $ld" }
            }
        }
        if {![llength $arc]} { puts "RESIM $c $corner FAIL no arc point in $simdir/$c.$corner/sim.txt"; incr fail; continue }
        puts "RESIM $c $corner [expr {$arcbad ? "FAIL" : "PASS"}] $arcname: [join $arc {; }]"
    }
    puts [format "RESIMR %s %s %d points, %d failed, worst state %.2f %% (%s)" $corner \
        [expr {$fail == 0 && $ptfail == 0 && $cnt > 0 ? "PASS" : "FAIL"}] $cnt $ptfail $worst $where]
}
power {
    lassign [lrange $argv 1 4] lib simdir corner work
    set cells [lrange $argv 5 end]
    set named [llength $cells]
    if {!$named} {
        set cells [lsort [lmap f [glob -nocomplain -directory $simdir *.$corner] { file rootname [file tail $f] }]]
    }
    file mkdir $work
    if {![llength $cells]} { puts "RPOWERR $corner FAIL no simulation in $simdir"; exit 0 }
    # the internal-power tables as liberty-parser reads them (tests/libpower.tcl)
    if {[catch {libpower_load $lib [expr {$named ? $cells : {}}]} PW]} { puts "RPOWERR $corner FAIL $PW"; exit 0 }
    set VDD [lindex [dict get $::OV_CORNERS $corner] 2]
    set fail 0; set nall 0; set worst 0; set where ""
    foreach c $cells {
        set f $simdir/$c.$corner/sim.txt
        if {![file exists $f]} { puts "RPOWER $c $corner FAIL no simulation ($f)"; incr fail; continue }
        set bad {}; set n 0; set w 0; set wst "-"; set seen {}
        foreach l [split [string trim [readfile $f]] \n] {
            if {![regexp {^(.*) \| (.*)$} $l -> pl ev] || [llength $pl] ni {8 11} || ($ev ne "none" && [llength $ev] != 15)} {
                lappend bad "line of $f not understood: '$l'"; break
            }
            if {$ev eq "none"} { lappend bad "no simulated event of the plan line '$pl'"; continue }
            # every simulated event once (plan lines of the same point share them)
            if {$ev in $seen} continue
            lappend seen $ev
            lassign $ev _ _ pin pe o oe s ld side _ _ _ _ en nsw
            incr n
            set what "$pin $pe -> $o $oe slew $s load $ld $side"
            if {![string is double -strict $en] || ![string is integer -strict $nsw] || $nsw < 1} { lappend bad "$what: no simulated energy ($en, $nsw outputs)"; continue }
            # the event's internal energy by the Liberty's definition: its supply energy less C V^2 / 2
            # of each output it switches, shared by those outputs
            set sim [expr {($en - $nsw * 0.5 * $ld * $VDD * $VDD) / $nsw}]
            if {[catch {libpower_val $PW $c $pin $o $oe $s $ld $side} lv]} { lappend bad "$what: ${oe}_power: $lv"; continue }
            set lim [libpower_limit $sim [expr {$en / $nsw}]]
            set r [expr {abs($lv - $sim) / $lim}]
            if {$r > 1} { lappend bad [format "%s: ${oe}_power sim %.5f lib %.5f pJ (%+.1f %%, limit %.5f)" $what $sim $lv [expr {100*($lv-$sim)/max(abs($sim),1e-9)}] $lim] }
            if {$r > $w} { set w $r; set wst [format "%s: sim %.5f lib %.5f pJ" $what $sim $lv] }
        }
        if {!$n && ![llength $bad]} { lappend bad "no simulated event in $f" }
        incr nall $n
        if {$w > $worst} { set worst $w; set where "$c $wst" }
        if {[llength $bad]} {
            incr fail
            puts [format "RPOWER %s %s FAIL %d events, %d outside the limit: %s" $c $corner $n [llength $bad] [join $bad {; }]]
        } else { puts [format "RPOWER %s %s PASS %d events, worst %.2f of the limit (%s)" $c $corner $n $w $wst] }
    }
    puts [format "RPOWERR %s %s %d cells, %d events, %d cells failed, worst %.2f of the limit (%s)" $corner [expr {$fail ? "FAIL" : "PASS"}] \
        [llength $cells] $nall $fail $worst $where]
}
default { ov_die "tests/resim.tcl: mode plan, sim, check or power, not '$mode'" }
}
