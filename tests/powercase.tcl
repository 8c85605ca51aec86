# An arc's internal power against rows simulated apart from the project (the form of
# tests/fixtures/c-03: cell, related_pin, output, output_edge, corner, slew_ns, load_pf, side_state,
# supply_energy_pJ, internal_energy_pJ, ...). side_state is "-" (no other input), a code of the other
# inputs' values ("A21B10": A2 = 1, B1 = 0) or, for a cell that holds state, "other inputs rose first
# (Q held 0)" (every other input high before the input's rise) or "other inputs fell first (Q held 1)"
# (from every input high, the other inputs that leave the output held fall before the input's fall).
#
# tclsh tests/powercase.tcl check <rows.csv> <libdir> <workdir>
#   Per row: the Liberty's rise_power / fall_power (<libdir>/<lib>__<corner>.lib, read by
#   tests/libpower.tcl) in the row's state at the row's point within power_rel % of the row's
#   internal_energy_pJ, or power_supply_rel % of its supply_energy_pJ where larger (tech/spec.tcl). Prints
#     POWROW <n> PASS|FAIL <cell> <pin>-><out> <edge> <corner> slew <s> load <l> <state>: row .. lib .. pJ
#     POWROWS PASS|FAIL <n> rows, <k> outside the limit
# tclsh tests/powercase.tcl sim <rows.csv> <extdir> <workdir>
#   Simulates every row with this project's own bench (tests/arcsim.tcl, one run per cell, corner and
#   input at the rows' points) on the R+C extraction in <extdir>; per row, the event the row
#   describes (for "other inputs rose first", the input's rise after every other input rose; for
#   "fell first", the input's fall after every other input rose and those that hold the output fell):
#   its supply energy and internal energy within 2 % of the row's (TOL_SIM, below). Prints
#     POWSIM <n> PASS|FAIL <cell> <pin>-><out> <edge> <corner> <state>: supply row .. ours .., internal row .. ours ..
#     POWSIMS PASS|FAIL <n> rows, <k> over 2 %
# A missing or unreadable file, a row not of the form, or an event the bench or the Liberty does not
# have is a FAIL. Corners are named by the model section (tt, ss, ff) of char/corners.tcl.
source [file join [file dirname [file dirname [file normalize [info script]]]] gen env.tcl]
source $root/char/corners.tcl
source $root/tech/spec.tcl
source $root/tests/libpower.tcl
# the bench against the rows: 2 %. The rows' energy window runs 6 ns plus three ramps past the event,
# the bench's to the end of its event window (3 ns plus 0.045 ns per fF per drive past the ramp); on
# ci_rows.csv the bench's energies came out 0.0 to 1.0 % from the rows' (c3_1's rises lowest)
set TOL_SIM 0.02
lassign $argv mode csv dir work
proc readfile {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
if {$mode ni {check sim}} { ov_die "tests/powercase.tcl: mode check or sim, not '$mode'" }
set W [expr {$mode eq "sim" ? "POWSIMS" : "POWROWS"}]
if {![file readable $csv]} { puts "$W FAIL no rows file $csv"; exit 0 }
file mkdir $work
set lines [split [string trim [readfile $csv]] \n]
set head [split [lindex $lines 0] ,]
set need {cell related_pin output output_edge corner slew_ns load_pf side_state supply_energy_pJ internal_energy_pJ}
foreach h $need { if {$h ni $head} { puts "$W FAIL $csv has no column $h"; exit 0 } }
set rows {}
set n 0
foreach l [lrange $lines 1 end] {
    incr n
    set f [split $l ,]
    if {[llength $f] != [llength $head]} { puts "$W FAIL row $n of $csv: [llength $f] fields, not [llength $head]: '$l'"; exit 0 }
    set r [dict create n $n]
    foreach h $head v $f { dict set r $h [string trim $v] }
    foreach h {slew_ns load_pf supply_energy_pJ internal_energy_pJ} {
        if {![string is double -strict [dict get $r $h]]} { puts "$W FAIL row $n of $csv: $h '[dict get $r $h]' is not a number"; exit 0 }
    }
    foreach h {slew_ns load_pf} {
        if {[dict get $r $h] <= 0} { puts "$W FAIL row $n of $csv: $h '[dict get $r $h]' is not positive"; exit 0 }
    }
    if {[dict get $r output_edge] ni {rise fall}} { puts "$W FAIL row $n of $csv: output_edge '[dict get $r output_edge]'"; exit 0 }
    set k ""
    dict for {name v} $::OV_CORNERS { if {[lindex $v 0] eq [dict get $r corner]} { set k $name; set vdd [lindex $v 2] } }
    if {$k eq ""} { puts "$W FAIL row $n of $csv: no corner of model section '[dict get $r corner]'"; exit 0 }
    dict set r lk $k; dict set r vdd $vdd
    set c [dict get $r cell]
    if {![string match "[tpl lib]__*" $c] || ![dict exists $::OV_CELLS [ov_short $c]]} { puts "$W FAIL row $n of $csv: no cell '$c'"; exit 0 }
    set def [dict get $::OV_CELLS [ov_short $c]]
    set pin [dict get $r related_pin]
    if {$pin ni [ov_pins $def input] || [dict get $r output] ni [ov_pins $def output]} {
        puts "$W FAIL row $n of $csv: $pin -> [dict get $r output] is no input and output of $c"; exit 0
    }
    set others [lsearch -all -inline -not -exact [ov_pins $def input] $pin]
    # the state: kind "held" (a code or "-", the other inputs held) or "rose" / "fell" (a history)
    set st [dict get $r side_state]
    if {$st eq "-"} {
        if {[llength $others]} { puts "$W FAIL row $n of $csv: state '-' but $c has other inputs $others"; exit 0 }
        dict set r kind held; dict set r side -
    } elseif {[string match "other inputs rose first*" $st]} {
        dict set r kind rose
    } elseif {[string match "other inputs fell first*" $st]} {
        dict set r kind fell
    } else {
        # a code: each other input's name and its value, in any order, every other input once
        set sv {}; set rest $st
        while {$rest ne ""} {
            set hit ""
            foreach p [lsort -decreasing $others] { if {[regexp "^${p}(\[01\])(.*)$" $rest -> v r2]} { set hit $p; break } }
            if {$hit eq "" || [dict exists $sv $hit]} { puts "$W FAIL row $n of $csv: state '$st' not understood for $c"; exit 0 }
            dict set sv $hit $v; set rest $r2
        }
        if {[lsort [dict keys $sv]] ne [lsort $others]} { puts "$W FAIL row $n of $csv: state '$st' does not give every other input of $c ($others)"; exit 0 }
        dict set r kind held
        dict set r side [join [lmap p $others { string cat $p = [dict get $sv $p] }] ,]
    }
    dict set r others $others
    if {![dict exists $r side]} { dict set r side "" }
    lappend rows $r
}
if {![llength $rows]} { puts "$W FAIL no row in $csv"; exit 0 }

# the row's internal energy against a value (pJ): within the limit (check) or TOL_SIM (sim)
if {$mode eq "check"} {
    set bad 0
    foreach k [lsort -unique [lmap r $rows { dict get $r lk }]] {
        if {[catch {libpower_load $dir/[tpl lib]__$k.lib} PW($k)]} { puts "POWROWS FAIL $PW($k)"; exit 0 }
    }
    foreach r $rows {
        dict with r {}
        # the state at the event: every other input high at a rise after "rose"; at a fall after
        # "fell", the other inputs at the values the row's history leaves them, as the bench's sim
        # mode finds them: the Liberty's group is looked up with every other input given
        set sd $side
        if {$kind eq "rose"} { set sd [join [lmap p $others { string cat $p =1 }] ,] }
        if {$kind eq "fell"} {
            # which other inputs hold the output when they fall with it high: those the logic model
            # leaves at 1 (c2r's RESET_B), found from every input high
            set def [dict get $::OV_CELLS [ov_short $cell]]
            set all [dict create]; foreach p [ov_pins $def input] { dict set all $p 1 }
            set stt [ov_state $def [ov_eval $def $all]]
            set sd {}
            foreach p $others {
                set try [dict merge $all [list $p 0]]
                set y [dict get [ov_eval $def $try $stt] $output]
                lappend sd "$p=[expr {$y ? 0 : 1}]"
            }
            set sd [join $sd ,]
        }
        if {[catch {libpower_val $PW($lk) $cell $related_pin $output $output_edge $slew_ns $load_pf $sd} lv]} {
            puts "POWROW $n FAIL $cell $related_pin->$output $output_edge $corner slew $slew_ns load $load_pf $side_state: $lv"; incr bad; continue
        }
        set lim [libpower_limit $internal_energy_pJ $supply_energy_pJ]
        set ok [expr {abs($lv - $internal_energy_pJ) <= $lim}]
        if {!$ok} { incr bad }
        puts [format "POWROW %d %s %s %s->%s %s %s slew %s load %s %s (%s): row %.4f lib %.4f pJ (%+.1f %%, limit %.4f)" $n [expr {$ok ? "PASS" : "FAIL"}] \
            $cell $related_pin $output $output_edge $corner $slew_ns $load_pf $side_state $sd $internal_energy_pJ $lv \
            [expr {100*($lv-$internal_energy_pJ)/max(abs($internal_energy_pJ),1e-9)}] $lim]
    }
    puts "POWROWS [expr {$bad ? "FAIL" : "PASS"}] [llength $rows] rows, $bad outside the larger of [spec power_rel] % of the internal and [spec power_supply_rel] % of the supply energy"
    exit 0
}

# sim: one bench run per cell, corner and input, at every point of its rows
set bad 0
set runs {}
foreach r $rows { dict lappend runs "[dict get $r cell] [dict get $r lk] [dict get $r related_pin]" [list [dict get $r slew_ns] [dict get $r load_pf]] }
dict for {run pts} $runs {
    lassign $run c k pin
    set pts [lsort -unique $pts]
    set out $work/sim/$c.$k.$pin
    if {[catch {exec tclsh $root/tests/arcsim.tcl $dir $out $k $c $pin [concat {*}$pts] 2>@1} msg]} {
        puts "POWSIMS FAIL tests/arcsim.tcl ($c $k $pin): $msg"; exit 0
    }
    set f $out/$c.$k.$pin.txt
    if {![file readable $f]} { puts "POWSIMS FAIL tests/arcsim.tcl wrote no $f"; exit 0 }
    set EV($run) [split [string trim [readfile $f]] \n]
}
foreach r $rows {
    dict with r {}
    set run "$cell $lk $related_pin"
    set ones [join [lmap p $others { string cat $p =1 }] ,]
    if {$ones eq ""} { set ones - }
    # the bench's events of the row: <cell> <corner> <pin> <pin edge> <out> <out edge> <slew> <load>
    # <side> <v1> <v2> <delay> <transition> <energy> <n>
    set m {}
    foreach e $EV($run) {
        if {[llength $e] != 15} { puts "POWSIMS FAIL line of the bench not of 15 fields: '$e'"; exit 0 }
        lassign $e _ _ _ pe o oe sl cl st v1 v2 d tr en nsw
        if {$o ne $output || $oe ne $output_edge || $sl != $slew_ns || $cl != $load_pf} continue
        switch -- $kind {
            held { if {$st ne $side || $v1 ne $side || $v2 ne $side} continue }
            rose { if {$pe ne "rise" || $v1 ne $ones} continue }
            fell { if {$pe ne "fall" || $v1 ne $ones} continue }
        }
        # a rise reached through several v2 is one event (the same run up to the side change)
        set key [expr {$kind eq "rose" ? "$pe $v1" : "$pe $v1 $v2"}]
        if {![dict exists $m $key]} { dict set m $key [list $en $nsw $st] }
    }
    if {[dict size $m] != 1} {
        puts "POWSIM $n FAIL $cell $related_pin->$output $output_edge $corner $side_state: [dict size $m] events of the bench in this state (one expected)"
        incr bad; continue
    }
    lassign [lindex [dict values $m] 0] en nsw st
    set int [expr {($en - $nsw * 0.5 * $load_pf * $vdd * $vdd) / $nsw}]
    set es [expr {abs($en - $supply_energy_pJ) / max(abs($supply_energy_pJ), 1e-9)}]
    set ei [expr {abs($int - $internal_energy_pJ) / max(abs($internal_energy_pJ), 1e-9)}]
    set ok [expr {$es <= $::TOL_SIM && $ei <= $::TOL_SIM}]
    if {!$ok} { incr bad }
    puts [format "POWSIM %d %s %s %s->%s %s %s %s (%s): supply row %.4f ours %.4f (%.2f %%), internal row %.4f ours %.4f (%.2f %%)" $n \
        [expr {$ok ? "PASS" : "FAIL"}] $cell $related_pin $output $output_edge $corner $side_state $st $supply_energy_pJ $en [expr {$es*100}] \
        $internal_energy_pJ $int [expr {$ei*100}]]
}
puts "POWSIMS [expr {$bad ? "FAIL" : "PASS"}] [llength $rows] rows, $bad over [expr {$::TOL_SIM*100}] %"
