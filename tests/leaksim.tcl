# tests/leaksim.tcl: the Liberty's leakage against a simulation made apart from the characterization
# bench (char/leakage.tcl: none of its code), at a gmin the specification's leak_gmin_drop times
# below the bench's (tech/spec.tcl, char/corners.tcl OV_LEAK_GMIN: 1e-15 / 1000 = 1e-18 S).
#
#   sim <dump> <extdir> <outdir> <corner> <cell>
#       every leakage state of <cell> in <dump> (tests/libleak.py's reading of the corner's Liberty),
#       simulated on the cell's Magic R+C extraction: <outdir>/<cell>.<corner>/sim.txt, one line a
#       state, "SIM <when> <nW> gmin <g> steps <n>" or "SIM <when> FAIL <why>", then "DONE <n>"
#   check <dump> <simdir> <corner> [<cell> ...]
#       "LEAKAGE <cell> <corner> PASS|FAIL <why>" a cell (every cell of <dump> without cells): each state
#       within the larger of leak_rel % of the simulation and leak_abs nW, cell_leakage_power likewise
#       against the mean of the simulated states, and the states cover every valid input vector of the
#       cell's definition, a vector with a held output at least twice, no state twice
#   case <rows.csv> <dumpdir> [<simdir>]
#       the rows of an issue's case (cell,corner,when,sim_leakage_nW,...): the Liberty (<dumpdir>/
#       dump_<corner>.txt) and, with <simdir>, this simulation, each within the same limits of the row
#   docs <README.md> <rca4 rt> <rca8 rt> <rca4 datasheet> <rca8 datasheet>
#       "DOCLEAK <where> PASS|FAIL <why>": each datasheet's leakage figure and the README's table row
#       against the RTLEAK lines of a run (macro/rt_margin.tcl), to the digit
#   macro <rc.spice> <verilog> <corner> <outdir> [<figure>]
#       a macro's extraction with every input low (the spacer): "MACROLEAK <top> <corner> <nW>", with
#       <figure> (nW) "MACROLEAK <top> <corner> PASS|FAIL figure ..., simulation ..." (the same limits),
#       or "MACROLEAK <top> <corner> FAIL <why>"
#
# A state's simulation: a transient takes a copy of the cell alone through a history to the state
# (inputs low, then a vector u at 0.2 ns, then the state's inputs at 3.2 ns, to 5.2 ns: with 2 ns and
# 1 ns, eofa_1's outputs at ss had not settled when it ended); u is found on the cell's logic model
# (gen/logic.tcl) for a state whose `when` names an output a history cannot
# give straight from every input low, one from which the state's inputs only fall first. Decks without
# `.options klu` (ngspice's own linear solver, where the bench uses KLU), VGND as ground.
# The DC operating point of the copy alone then starts from the transient's last node voltages
# (ngspice wrnodev, a .nodeset on each node of the copy). It must be ngspice's own solution (not its
# pseudo-transient fallback), every output must stay within 1 % of the supply of where the transient
# left it, and an output the `when` names must be at that level; where the operating point at the
# target gmin misses, it is approached from the bench's gmin down by factors of 10, each step from the
# last one's node voltages. Leakage = the power drawn from VPWR and VPB.
source [file join [file dirname [file dirname [file normalize [info script]]]] gen env.tcl]
source $root/char/corners.tcl
source $root/tech/spec.tcl
set gtarget [expr {$::OV_LEAK_GMIN / [spec leak_gmin_drop]}]

proc die {msg} { puts stderr "leaksim: $msg"; exit 1 }
# the dump: states {cell {when value ...}}, pins {cell {pin dir ...}}, means {cell value}, unit
proc readdump {f} {
    global states pins means unit
    array unset states; array unset pins; array unset means; set unit ""
    if {![file readable $f]} { die "no Liberty reading $f" }
    set fh [open $f]; set lines [split [string trim [read $fh]] \n]; close $fh
    foreach l $lines {
        switch -regexp -matchvar m -- $l {
            {^UNIT (\S+)$} { set unit [lindex $m 1] }
            {^PIN (\S+) (\S+) (\S+)$} { lappend pins([lindex $m 1]) [lindex $m 2] [lindex $m 3] }
            {^STATE (\S+) (\S+) (\S+)$} {
                if {![string is double -strict [lindex $m 3]]} { die "$f: not a number: $l" }
                lappend states([lindex $m 1]) [lindex $m 2] [lindex $m 3]
            }
            {^MEAN (\S+) (\S+)$} { set means([lindex $m 1]) [lindex $m 2] }
            default { die "$f: unparsed line: $l" }
        }
    }
    if {$unit eq ""} { die "$f: no leakage_power_unit" }
    # a cell without inputs (a tie cell) has one state, written as cell_leakage_power alone: "-"
    foreach c [array names means] {
        set s [ov_short $c]
        if {![info exists states($c)] && [string is double -strict $means($c)] && $s ne "" && [dict exists $::OV_CELLS $s] && ![llength [ov_pins [dict get $::OV_CELLS $s] input]]} {
            set states($c) [list - $means($c)]
        }
    }
}
# a `when` as {inputs-dict held-outputs-dict}, or an error message
proc parsewhen {when ins outs} {
    set iv [dict create]; set ov [dict create]
    if {$when eq "-"} { set when "" }
    foreach lit [expr {$when eq "" ? {} : [split $when &]}] {
        if {![regexp {^(!?)([A-Za-z_]\w*)$} $lit -> neg p]} { return [list err "'$lit' is not a literal"] }
        set x [expr {$neg eq "" ? 1 : 0}]
        if {$p in $ins} {
            if {[dict exists $iv $p]} { return [list err "$p twice"] }
            dict set iv $p $x
        } elseif {$p in $outs} {
            if {[dict exists $ov $p]} { return [list err "$p twice"] }
            dict set ov $p $x
        } else { return [list err "$p is not a pin of the cell"] }
    }
    foreach p $ins { if {![dict exists $iv $p]} { return [list err "$p not named"] } }
    return [list ok $iv $ov]
}
proc vec {names k} {
    set d [dict create]; set n [llength $names]
    for {set b 0} {$b < $n} {incr b} { dict set d [lindex $names $b] [expr {($k >> ($n - 1 - $b)) & 1}] }
    return $d
}
proc within {a ref} {
    return [expr {abs($a - $ref) <= max([spec leak_rel] / 100.0 * abs($ref), [spec leak_abs])}]
}
# ngspice <deck> in <dir> (wrnodev writes into the working folder and takes a plain file name)
proc spice {dir deck} {
    set here [pwd]; cd $dir
    catch {exec ngspice -b $deck.sp > $deck.log 2>@1}
    cd $here
    set fh [open $dir/$deck.log]; set t [read $fh]; close $fh
    return $t
}
# the .ic lines of <file> whose node belongs to copy <k> (its instance xs<k>, its nets s<k>_*)
proc icnodes {file k} {
    set r [dict create]
    if {![file readable $file]} { return $r }
    set fh [open $file]
    foreach l [split [read $fh] \n] {
        if {[regexp "^\\.ic v\\(((xs$k\\.|s${k}_)\[^()\\s\]+)\\) = (\\S+)\$" $l -> nd - x]} { dict set r $nd $x }
    }
    close $fh
    return $r
}

proc cmd_sim {dump extdir outdir corner cell} {
    global states pins gtarget
    readdump $dump
    lassign [dict get $::OV_CORNERS $corner] model T V
    set s [ov_short $cell]
    if {$s eq "" || ![dict exists $::OV_CELLS $s]} { die "unknown cell $cell" }
    set def [dict get $::OV_CELLS $s]
    set ins [ov_pins $def input]; set outs [ov_pins $def output]
    set net [file normalize $extdir/$cell.rc.spice]
    if {![file readable $net]} { die "no extraction $net" }
    set ports [ov_subckt_ports $net $cell]
    set dir [file normalize $outdir/$cell.$corner]
    file delete -force $dir; file mkdir $dir
    set out [open $dir/sim.txt w]
    if {![info exists states($cell)]} { puts $out "DONE 0"; close $out; return }
    set head "* leakage of $cell at $corner, apart from the bench\n[spice_lib $model]\n.temp $T\n.include $net"
    set n [llength $ins]; set z [vec $ins 0]
    set z0 [ov_state $def [ov_eval $def $z]]
    set k 0
    foreach {when val} $states($cell) {
        set r [simstate $def $ins $outs $ports $head $V $dir $k $when $z $z0]
        puts $out "SIM $when $r"
        incr k
    }
    puts $out "DONE $k"
    close $out
}
# one state, copy <k>: "<nW> gmin <g> steps <n>" or "FAIL <why>"
proc simstate {def ins outs ports head V dir k when z z0} {
    global gtarget
    set p [parsewhen $when $ins $outs]
    if {[lindex $p 0] eq "err"} { return "FAIL the when: [lindex $p 1]" }
    lassign $p - iv ov
    # the route: none where the held outputs come from all inputs low straight to the state's
    # inputs; else a valid vector u that leaves them so (logic model), one from which the state's
    # inputs only fall first (a route that also rises may race in the cell)
    set u {}
    if {[dict size $ov]} {
        set hit 1
        set ev [ov_eval $def $iv $z0]
        dict for {q y} $ov { if {[dict get $ev $q] != $y} { set hit 0 } }
        if {!$hit} {
            set n [llength $ins]; set cands {}; set later {}
            for {set m 1} {$m < (1 << $n)} {incr m} {
                set cand [vec $ins $m]
                if {![ov_valid $def $cand]} continue
                set up 0
                foreach q $ins { if {[dict get $iv $q] && ![dict get $cand $q]} { set up 1 } }
                if {$up} { lappend later $cand } else { lappend cands $cand }
            }
            foreach cand [concat $cands $later] {
                set ev [ov_eval $def $iv [ov_state $def [ov_eval $def $cand $z0]]]
                set hit 1
                dict for {q y} $ov { if {[dict get $ev $q] != $y} { set hit 0 } }
                if {$hit} { set u $cand; break }
            }
            if {![dict size $u]} { return "FAIL no history on the logic model leaves this state" }
        }
    }
    # (VGND is ground; with VPWR as ground, as for a macro, held states of c3_1 and enc14_1 at ff flipped)
    set conn [lmap q $ports { switch -- $q { VPWR - VPB { string cat sup$k } VGND - VNB { string cat 0 } default { string tolower s${k}_$q } } }]
    set cp "Vsup$k sup$k 0 $V\nXs$k [join $conn] [headcell $head]"
    set tr [open $dir/tr$k.sp w]
    puts $tr "$head\n$cp"
    foreach q $ins {
        set a [expr {[dict exists $u $q] ? [dict get $u $q] * $V : 0}]
        puts $tr "Vs${k}_$q [string tolower s${k}_$q] 0 PWL(0 0 0.2n 0 0.3n $a 3.2n $a 3.3n [expr {[dict get $iv $q] * $V}])"
    }
    puts $tr ".control\nset num_threads=1\ntran 25p 5.2n\nwrnodev tr$k.ic"
    foreach o $outs { puts $tr "let tr_$o = v([string tolower s${k}_$o])\[length(time) - 1\]\necho \"tr_$o = \$&tr_$o\"" }
    puts $tr "quit\n.endc\n.end"
    close $tr
    spice $dir tr$k
    set start [icnodes $dir/tr$k.ic $k]
    set lvl [dict create]
    foreach o $outs {
        set nd [string tolower s${k}_$o]
        if {![dict exists $start $nd]} { return "FAIL the transient left no node voltages (see $dir/tr$k.log)" }
        dict set lvl $o [dict get $start $nd]
    }
    dict for {q y} $ov {
        if {abs([dict get $lvl $q] - $y * $V) > 0.01 * $V} { return "FAIL the transient left $q at [dict get $lvl $q] V, not [expr {$y * $V}] V (see $dir/tr$k.log)" }
    }
    set onodes [lmap o $outs { string tolower s${k}_$o }]
    # the operating point at the target gmin; where it misses, the ladder from the bench's gmin
    set res ""
    foreach try {direct ladder} {
        set ladder [list $gtarget]
        if {$try eq "ladder"} {
            set ladder {}
            for {set g $::OV_LEAK_GMIN} {$g > $gtarget * 1.001} {set g [expr {$g / 10.0}]} { lappend ladder $g }
            lappend ladder $gtarget
        }
        set ns $start; set steps 0
        foreach g $ladder {
            incr steps
            set d op${k}_$steps[string index $try 0]
            set sp [open $dir/$d.sp w]
            puts $sp "$head\n$cp"
            foreach q $ins { puts $sp "Vs${k}_$q [string tolower s${k}_$q] 0 [expr {[dict get $iv $q] * $V}]" }
            dict for {nd x} $ns { if {[string match "xs$k.*" $nd] || $nd in $onodes} { puts $sp ".nodeset v($nd)=$x" } }
            puts $sp ".control\nset num_threads=1\noption reltol=1e-3 abstol=1e-14 vntol=1e-6 itl1=1000 gmin=$g\nop\nwrnodev $d.ic"
            puts $sp "let lk_i = i(Vsup$k)\necho \"lk_i = \$&lk_i\""
            foreach o $outs nd $onodes { puts $sp "let lk_$o = v($nd)\necho \"lk_$o = \$&lk_$o\"" }
            puts $sp "quit\n.endc\n.end"
            close $sp
            set t [spice $dir $d]
            set res ""
            if {[string match "*Transient op started*" $t]} { set res "FAIL gmin $g: ngspice's pseudo-transient fallback (see $dir/$d.log)"; break }
            if {![regexp -line {^lk_i = (\S+)$} $t -> i] || ![string is double -strict $i]} { set res "FAIL gmin $g: no supply current (see $dir/$d.log)"; break }
            foreach o $outs {
                if {![regexp -line "^lk_$o = (\\S+)\$" $t -> y] || ![string is double -strict $y]} { set res "FAIL gmin $g: no voltage of $o (see $dir/$d.log)"; break }
                if {abs($y - [dict get $lvl $o]) > 0.01 * $V} { set res "FAIL gmin $g: $o at $y V, the transient left it at [dict get $lvl $o] V (see $dir/$d.log)"; break }
            }
            if {$res ne ""} break
            set ns [icnodes $dir/$d.ic $k]
            set res [format "%.6g gmin %g steps %d" [expr {abs($i) * $V * 1e9}] $g $steps]
        }
        if {![string match FAIL* $res]} break
    }
    return $res
}
# the cell a sim header names ("* leakage of <cell> at ...")
proc headcell {head} { return [lindex [split [lindex [split $head \n] 0]] 3] }

proc cmd_check {dump simdir corner cells} {
    global states pins means unit
    readdump $dump
    if {$unit ne "1nW"} { foreach c $cells { puts "LEAKAGE $c $corner FAIL leakage_power_unit $unit, not 1nW" }; return }
    if {![llength $cells]} { set cells [lsort [array names pins]] }
    foreach c $cells {
        set bad {}
        set s [ov_short $c]
        if {$s eq "" || ![dict exists $::OV_CELLS $s]} { puts "LEAKAGE $c $corner FAIL not a cell of the library"; continue }
        set def [dict get $::OV_CELLS $s]
        set ins [ov_pins $def input]; set outs [ov_pins $def output]
        if {![info exists states($c)]} { puts "LEAKAGE $c $corner FAIL no leakage_power in the Liberty"; continue }
        set lins [lsort [lmap {p d} [expr {[info exists pins($c)] ? $pins($c) : {}}] { expr {$d eq "input" ? $p : [continue]} }]]
        if {$lins ne [lsort $ins]} { lappend bad "the Liberty's inputs ($lins) are not the cell's ([lsort $ins])" }
        # the simulation
        set f $simdir/$c.$corner/sim.txt
        array unset sim
        set done 0
        if {[file readable $f]} {
            set fh [open $f]
            foreach l [split [read $fh] \n] {
                if {[regexp {^SIM (\S+) (.*)$} $l -> w r]} { set sim($w) $r } elseif {[regexp {^DONE (\d+)$} $l -> n]} { set done 1 } elseif {$l ne ""} { lappend bad "unparsed line in $f: $l" }
            }
            close $fh
        }
        if {!$done} { puts "LEAKAGE $c $corner FAIL no complete simulation ($f)"; continue }
        # coverage of the valid input vectors, held states, no state twice
        set seen {}; set nheld [dict create]; set cover [dict create]
        foreach {w val} $states($c) {
            if {$w in $seen} { lappend bad "state $w twice" }
            lappend seen $w
            set p [parsewhen $w $ins $outs]
            if {[lindex $p 0] eq "err"} { lappend bad "state $w: [lindex $p 1]"; continue }
            lassign $p - iv ov
            set key [lmap q $ins { dict get $iv $q }]
            if {![ov_valid $def $iv]} { lappend bad "state $w is not a valid input vector" }
            dict incr cover $key
            if {[dict size $ov]} { dict incr nheld $key }
        }
        set n [llength $ins]
        for {set m 0} {$m < (1 << $n)} {incr m} {
            set v [vec $ins $m]
            if {![ov_valid $def $v]} continue
            set key [lmap q $ins { dict get $v $q }]
            if {![dict exists $cover $key]} { lappend bad "no state for [join [lmap q $ins { expr {[dict get $v $q] ? $q : "!$q"} }] &]" }
        }
        dict for {key k} $nheld {
            if {$k < 2} { lappend bad "[join [lmap q $ins x $key { expr {$x ? $q : "!$q"} }] &] has one held state: a held output has two values" }
        }
        # every state against its simulation, and the mean
        set sum 0.0; set nok 0
        foreach {w val} $states($c) {
            if {![info exists sim($w)]} { lappend bad "$w: not simulated"; continue }
            if {![regexp {^(\S+) gmin (\S+) steps (\d+)$} $sim($w) -> p g st] || ![string is double -strict $p]} { lappend bad "$w: $sim($w)"; continue }
            set sum [expr {$sum + $p}]; incr nok
            if {![within $val $p]} { lappend bad [format "%s: Liberty %s nW, simulation %.6g nW (gmin %s)" $w $val $p $g] }
        }
        if {$nok == [llength $states($c)] / 2 && $nok > 0} {
            set mean [expr {$sum / $nok}]
            if {![info exists means($c)] || ![string is double -strict $means($c)]} { lappend bad "no cell_leakage_power" } elseif {![within $means($c) $mean]} {
                lappend bad [format "cell_leakage_power %s nW, mean of the simulated states %.6g nW" $means($c) $mean]
            }
        }
        if {[llength $bad]} { puts "LEAKAGE $c $corner FAIL [join $bad {; }]" } else {
            puts [format "LEAKAGE %s %s PASS %d states and cell_leakage_power within %s %% or %s nW of the simulation at gmin %g" \
                $c $corner $nok [spec leak_rel] [spec leak_abs] $::gtarget]
        }
    }
}

proc cmd_case {csv dumpdir simdir} {
    if {![file readable $csv]} { puts "CASE FAIL no rows $csv"; return }
    set fh [open $csv]; set lines [split [string trim [read $fh]] \n]; close $fh
    if {[lindex $lines 0] ne "cell,corner,when,sim_leakage_nW,liberty_leakage_nW_at_8aa1cbd"} { puts "CASE FAIL unexpected header in $csv: [lindex $lines 0]"; return }
    set nrow 0; set nbad 0
    foreach l [lrange $lines 1 end] {
        set f [split $l ,]
        if {[llength $f] != 5 || ![string is double -strict [lindex $f 3]]} { puts "CASEROW FAIL unparsed row: $l"; incr nbad; continue }
        lassign $f c k w ref
        set corner [lsearch -inline -glob [dict keys $::OV_CORNERS] ${k}_*]
        if {$corner eq ""} { puts "CASEROW FAIL unknown corner $k: $l"; incr nbad; continue }
        incr nrow
        readdump $dumpdir/dump_$corner.txt
        set lib ""
        if {[info exists ::states($c)]} { foreach {sw sv} $::states($c) { if {$sw eq $w} { set lib $sv } } }
        set msg {}
        if {$lib eq ""} { lappend msg "no Liberty state" } elseif {![within $lib $ref]} { lappend msg "Liberty $lib nW" }
        if {$simdir ne ""} {
            set p ""
            if {[file readable $simdir/$c.$corner/sim.txt]} {
                set fh [open $simdir/$c.$corner/sim.txt]
                foreach sl [split [read $fh] \n] { if {[regexp {^SIM (\S+) (\S+) gmin } $sl -> sw sp] && $sw eq $w} { set p $sp } }
                close $fh
            }
            if {$p eq ""} { lappend msg "not simulated" } elseif {![within $p $ref]} { lappend msg "simulation $p nW" }
        }
        if {[llength $msg]} { puts "CASEROW FAIL $c $k $w: row $ref nW; [join $msg {, }]"; incr nbad } else { puts "CASEROW PASS $c $k $w $ref nW" }
    }
    if {!$nrow} { puts "CASE FAIL no rows in $csv" } elseif {$nbad} { puts "CASE FAIL $nbad of [expr {[llength $lines] - 1}] rows" } else {
        puts "CASE PASS $nrow rows: the Liberty[expr {$simdir ne "" ? " and this simulation" : ""}] within [spec leak_rel] % or [spec leak_abs] nW of each"
    }
}

proc cmd_macro {net verilog corner outdir figure} {
    global gtarget
    lassign [dict get $::OV_CORNERS $corner] model T V
    set net [file normalize $net]
    if {![file readable $net]} { puts "MACROLEAK ? $corner FAIL no extraction $net"; return }
    set fh [open $net]; set txt [read $fh]; close $fh
    if {![regexp -line {^\.subckt\s+(\S+)} $txt -> top]} { puts "MACROLEAK ? $corner FAIL no .subckt in $net"; return }
    set ports [ov_subckt_ports $net $top]
    if {![file readable $verilog]} { puts "MACROLEAK $top $corner FAIL no netlist $verilog"; return }
    set fh [open $verilog]; set vt [read $fh]; close $fh
    set dirs [dict create]
    foreach {- d names} [regexp -all -inline {\m(input|output)\s+([^;]+);} $vt] {
        foreach p [split $names ,] { dict set dirs [string trim $p] $d }
    }
    set dir [file normalize $outdir]; file mkdir $dir
    set sp [open $dir/spacer.sp w]
    # VPWR is ground (through a 0 V source, the leakage's current) and VGND at -V: with VGND as ground,
    # the supply current carried the rounding of every rail node at 3.3 V (rca4 at tt, gmin 1e-18:
    # 0.73 nW by ngspice's own linear solver, 0.87 nW by KLU; 0.5512 nW by either with VPWR as ground,
    # the sum of its cells' own leakage 0.556 nW). A cell's few hundred nodes keep VGND as ground
    # (its held states at ff flipped the other way; see cmd_sim)
    puts $sp "* $top at $corner, every input low\n[spice_lib $model]\n.temp $T\n.include $net\nVsup 0 sup 0\nVneg neg 0 -$V"
    set conn {}; set nout 0
    foreach p $ports {
        switch -- $p {
            VPWR - VPB { lappend conn sup }
            VGND - VNB { lappend conn neg }
            default {
                lappend conn [string tolower m_$p]
                if {![dict exists $dirs $p]} { close $sp; puts "MACROLEAK $top $corner FAIL port $p is neither input nor output in $verilog"; return }
                if {[dict get $dirs $p] eq "input"} { puts $sp "Vin_$p [string tolower m_$p] 0 -$V" } else { incr nout }
            }
        }
    }
    puts $sp "Xm [join $conn] $top\n.control\nset num_threads=1\noption reltol=1e-3 abstol=1e-14 vntol=1e-6 itl1=1000 gmin=$gtarget\nop"
    puts $sp "let lk_i = i(Vsup)\necho \"lk_i = \$&lk_i\""
    foreach p $ports { if {[dict exists $dirs $p] && [dict get $dirs $p] eq "output"} { puts $sp "let lk_$p = v([string tolower m_$p])\necho \"lk_$p = \$&lk_$p\"" } }
    puts $sp "quit\n.endc\n.end"
    close $sp
    set t [spice $dir spacer]
    if {[string match "*Transient op started*" $t]} { puts "MACROLEAK $top $corner FAIL ngspice's pseudo-transient fallback (see $dir/spacer.log)"; return }
    if {![regexp -line {^lk_i = (\S+)$} $t -> i] || ![string is double -strict $i]} { puts "MACROLEAK $top $corner FAIL no supply current (see $dir/spacer.log)"; return }
    set high {}
    foreach p $ports {
        if {![dict exists $dirs $p] || [dict get $dirs $p] ne "output"} continue
        if {![regexp -line "^lk_$p = (\\S+)\$" $t -> y] || ![string is double -strict $y]} { puts "MACROLEAK $top $corner FAIL no voltage of $p (see $dir/spacer.log)"; return }
        if {abs($y + $V) > 0.01 * $V} { lappend high "$p $y V (low: -$V V)" }
    }
    if {[llength $high]} { puts "MACROLEAK $top $corner FAIL not at the spacer: [join $high {, }] (see $dir/spacer.log)"; return }
    set p [expr {abs($i) * $V * 1e9}]
    if {$figure eq ""} { puts [format "MACROLEAK %s %s %.6g" $top $corner $p]; return }
    if {![string is double -strict $figure]} { puts "MACROLEAK $top $corner FAIL the figure '$figure' is not a number"; return }
    puts [format "MACROLEAK %s %s %s figure %s nW, simulation %.6g nW at gmin %g (limit: %s %% or %s nW)" $top $corner \
        [expr {[within $figure $p] ? "PASS" : "FAIL"}] $figure $p $gtarget [spec leak_rel] [spec leak_abs]]
}

# the macros' leakage figures in the docs against a run's (macro/rt_margin.tcl's RTLEAK lines):
# docs/macro/<macro>.md's "**Leakage, <corner>:** <p> nW" and the README's table row, to the digit
proc rtleak {f corner} {
    if {![file readable $f]} { return "" }
    set fh [open $f]; set t [read $fh]; close $fh
    if {[regexp -line "^RTLEAK \\S+ $corner spacer_nW (\\S+)\$" $t -> p] && [string is double -strict $p]} { return $p }
    return ""
}
proc cmd_docs {readme rt4 rt8 doc4 doc8} {
    set row "| leakage at spacer, tt / ss |"
    foreach rt [list $rt4 $rt8] doc [list $doc4 $doc8] {
        set m [file rootname [file tail $doc]]
        set fh [open $doc]; set t [read $fh]; close $fh
        foreach k {tt_025C_3v30 ss_125C_3v00} {
            set p [rtleak $rt $k]
            set d ""; regexp -line "^\\*\\*Leakage, $k:\\*\\* (\\S+) nW " $t -> d
            if {$p ne "" && $d eq $p} { puts "DOCLEAK $m.$k PASS [file tail $doc]: $d nW, this run's figure" } else { puts "DOCLEAK $m.$k FAIL [file tail $doc] says '$d' nW, this run '$p'" }
        }
        append row " [rtleak $rt tt_025C_3v30] / [rtleak $rt ss_125C_3v00] nW |"
    }
    set fh [open $readme]; set t [read $fh]; close $fh
    if {[lsearch -exact [split $t \n] $row] >= 0} { puts "DOCLEAK README PASS the macros' table: $row" } else {
        puts "DOCLEAK README FAIL the macros' table has no row '$row' ([lsearch -inline -glob [split $t \n] {| leakage at spacer*}])"
    }
}

set cmd [lindex $argv 0]
switch -- $cmd {
    sim { lassign [lrange $argv 1 end] dump extdir outdir corner cell; cmd_sim $dump $extdir $outdir $corner $cell }
    check { lassign [lrange $argv 1 3] dump simdir corner; cmd_check $dump $simdir $corner [lrange $argv 4 end] }
    case { lassign [lrange $argv 1 end] csv dumpdir simdir; cmd_case $csv $dumpdir $simdir }
    macro { lassign [lrange $argv 1 end] net verilog corner outdir figure; cmd_macro $net $verilog $corner $outdir $figure }
    docs { lassign [lrange $argv 1 end] readme rt4 rt8 doc4 doc8; cmd_docs $readme $rt4 $rt8 $doc4 $doc8 }
    default { die "usage: tclsh tests/leaksim.tcl sim|check|case|macro|docs ..." }
}
