# tclsh tests/func.tcl <pexdir> <outdir> <tt|ss|tt,ss> <cells...>
# Function of each logic cell on its Magic extraction with parasitics, in ngspice at tt 27 C 3.3 V
# and ss 125 C 3.0 V (libs.tech/combined/sky130.lib.spice, its fet models: spice_lib in char/corners.tcl). The vectors: every input combination
# (combinational cells); for C-elements the hold vectors and every transition pair of (A, B); for
# C2R a reset from every state. The expected outputs come from simulating lib/ovtac_hv.v in Icarus
# Verilog on the same vectors. Pass: every sampled output within 10 % of its rail.
# Prints one line per cell: "FUNC <cell> PASS|FAIL <detail>". Files in <outdir>/<corners>/ (make test
# runs tt and ss at once into the same <outdir>); ngspice on one thread (set num_threads=1).
# Also <outdir>/<corners>/func_<corner>_samples.txt, for tests/libfunc.py: one line per cell and vector,
# "SAMPLE <cell> <corner> <k> <in>=<0|1>,... <out>=<0|1|x|?>,..." (ngspice's level: 0 at most 10 % of
# the supply, 1 at least 90 %, x between, ? not measured; inputs "-" for a cell without any).
source [file join [file dirname [file dirname [file normalize [info script]]]] gen env.tcl]
source $root/char/corners.tcl
lassign $argv pexdir outdir corners
set cells [lrange $argv 3 end]
file mkdir $outdir
set P 4.0        ;# ns per vector
set TR 0.1       ;# input transition, ns
set LOAD 10f     ;# output load
set vfile [expr {[info exists ::env(OV_VERILOG)] ? $::env(OV_VERILOG) : "$root/lib/ovtac_hv.v"}]

# Eulerian circuit over every single-input flip of every code of n inputs (n * 2^n steps, holds
# included), from all low. Two inputs changing at once is a race for a C-element (the result
# depends on which crosses its threshold first) and is not a valid handshake step.
proc cube_walk {n} {
    set N [expr {1 << $n}]
    for {set v 0} {$v < $N} {incr v} { set out($v) {}; for {set b [expr {$n-1}]} {$b >= 0} {incr b -1} { lappend out($v) [expr {$v ^ (1 << $b)}] } }
    set stack {0}; set walk {}
    while {[llength $stack]} {
        set v [lindex $stack end]
        if {[llength $out($v)]} {
            set nx [lindex $out($v) 0]; set out($v) [lrange $out($v) 1 end]
            lappend stack $nx
        } else { lappend walk $v; set stack [lrange $stack 0 end-1] }
    }
    return [lmap v [lreverse $walk] { set r {}; for {set b [expr {$n-1}]} {$b >= 0} {incr b -1} { lappend r [expr {($v >> $b) & 1}] }; set r }]
}
# the inputs' rail groups: the cell's rails (gen/cells.tcl: a dual-rail pair, a 1-of-4 code), any
# other pin a group of its own
proc rail_groups {def ins} {
    set g [ov_rails $def]
    foreach p $ins { if {$p ni [concat {*}$g]} { lappend g [list $p] } }
    return $g
}
proc perms {l} {
    if {[llength $l] <= 1} { return [list $l] }
    set r {}
    foreach x $l { foreach p [perms [lsearch -all -inline -not -exact $l $x]] { lappend r [concat [list $x] $p] } }
    return $r
}
# 4-phase protocol: for every valid code (one rail of each group high), every order in which its
# rails rise and every order in which they return to zero (paired up), one input at a time
proc protocol_vectors {def ins} {
    set codes {{}}
    foreach g [rail_groups $def $ins] { set codes [concat {*}[lmap c $codes { lmap r $g { concat $c [list $r] } }]] }
    set vs [list [lrepeat [llength $ins] 0]]
    foreach code $codes {
        # rise order k with fall order k: every order of each phase once
        set ps [perms $code]
        foreach up $ps dn [lreverse $ps] {
            set hi {}
            foreach r $up { lappend hi $r; lappend vs [lmap p $ins { expr {$p in $hi} }] }
            foreach r $dn { set hi [lsearch -all -inline -not -exact $hi $r]; lappend vs [lmap p $ins { expr {$p in $hi} }] }
        }
    }
    return $vs
}
proc vectors {c} {
    set def [dict get $::OV_CELLS $c]
    set ins [ov_pins $def input]
    set f [dict get $def func]
    set vs {}
    if {[string match "*C(A, B), RESET_B*" $f]} {
        # reset first, then every single-input (A,B) transition; from each state a reset pulse,
        # then the state before it is rebuilt by single-input steps (through 11 if Q was 1)
        lappend vs {0 0 0}
        set q 0
        foreach ab [cube_walk 2] {
            lassign $ab a b
            lappend vs [list $a $b 1]
            if {$a == $b} { set q $a }
            lappend vs [list $a $b 0] [list $a $b 1]
            if {$q && $a != $b} { lappend vs {1 1 1} [list $a $b 1] }
        }
    } elseif {[string match "*C(A, B)*" $f]} {
        set vs [cube_walk 2]
        # the hold vectors named in the requirements, explicitly
        lappend vs {1 1} {1 0} {0 0} {0 1}
    } elseif {[ov_stateful $def]} {
        # the protocol (every code, every order, holds on every partial code and spacer), then every
        # single-input step from every code (n 2^n steps; up to 3 inputs: one transient holds every
        # cell, and the longest list sets its length)
        set vs [protocol_vectors $def $ins]
        if {[llength $ins] <= 3} { set vs [concat $vs [cube_walk [llength $ins]]] }
    } else {
        set n [llength $ins]
        for {set i 0} {$i < (1 << $n)} {incr i} {
            set v {}
            for {set k [expr {$n-1}]} {$k >= 0} {incr k -1} { lappend v [expr {($i >> $k) & 1}] }
            lappend vs $v
        }
    }
    return [list $ins $vs]
}

# ---- expected values from the Verilog model (Icarus)
file mkdir $outdir/$corners; set outdir $outdir/$corners
set tb [open $outdir/func_tb.v w]
puts $tb "`timescale 1ns/1ps\nmodule tb;"
foreach c $cells {
    set def [dict get $::OV_CELLS [ov_short $c]]
    lassign [vectors [ov_short $c]] ins vs
    set outs [ov_pins $def output]
    set V($c) $vs; set IN($c) $ins; set OUT($c) $outs
    set id [string map {ovtac_hv__ ""} $c]
    foreach i $ins { puts $tb "    reg ${id}_$i;" }
    foreach o $outs { puts $tb "    wire ${id}_$o;" }
    puts $tb "    $c u_$id ([join [concat [lmap i $ins {string cat .$i "(${id}_$i)"}] [lmap o $outs {string cat .$o "(${id}_$o)"}]] {, }]);"
    puts $tb "    initial begin"
    set k 0
    foreach v $vs {
        puts $tb "        [join [lmap i $ins b $v {string cat "${id}_$i = 1'b$b;"}] { }]"
        puts $tb "        #[expr {$P-0.2}] \$display(\"EXP $c $k [join [lmap o $outs {string cat %b}] { }]\", [join [lmap o $outs {string cat ${id}_$o}] {, }]);"
        puts $tb "        #0.2 ;"
        incr k
    }
    puts $tb "    end"
}
puts $tb "endmodule"
close $tb
if {[catch {exec iverilog -g2012 -o $outdir/func_tb.vvp $vfile $outdir/func_tb.v 2>@1} msg]} { ov_die "iverilog: $msg" }
set exp [exec vvp -n $outdir/func_tb.vvp]
set fh [open $outdir/func_expected.txt w]; puts $fh $exp; close $fh
foreach l [split $exp \n] {
    if {[regexp {^EXP (\S+) (\d+) (.*)$} $l -> c k vals]} { set E($c,$k) $vals }
}

# ---- analog runs on the extracted netlists, one ngspice per corner
set res {}
set CORN {tt {27 3.3} ss {125 3.0}}
foreach corner [split $corners ,] {
    if {![dict exists $CORN $corner]} { ov_die "unknown corner '$corner' (tt or ss)" }
    lassign [dict get $CORN $corner] T VDD
    set sp [open $outdir/func_$corner.sp w]
    puts $sp "* function of every logic cell, corner $corner $T C $VDD V\n[spice_lib $corner]\n.temp $T\n.option noinit"
    foreach c $cells { puts $sp ".include $pexdir/$c.pex.spice" }
    puts $sp "VDD vdd 0 DC $VDD"
    foreach c $cells {
        set id [string map {ovtac_hv__ ""} $c]
        # port order of the extracted subckt
        set ports [ov_subckt_ports $pexdir/$c.pex.spice $c]
        set conn {}
        foreach p $ports {
            switch -- $p { VPWR - VPB { lappend conn vdd } VGND - VNB { lappend conn 0 } default { lappend conn ${id}_$p } }
        }
        puts $sp "X$id [join $conn] $c"
        foreach o $OUT($c) { puts $sp "C${id}_$o ${id}_$o 0 $LOAD" }
        foreach i $IN($c) {
            set pwl "0 [expr {[lindex [lindex $V($c) 0] [lsearch $IN($c) $i]]*$VDD}]"
            set prev [lindex [lindex $V($c) 0] [lsearch $IN($c) $i]]
            set k 0
            foreach v $V($c) {
                set b [lindex $v [lsearch $IN($c) $i]]
                if {$b != $prev} {
                    append pwl " [expr {$k*$P}]n [expr {$prev*$VDD}] [expr {$k*$P+$TR}]n [expr {$b*$VDD}]"
                    set prev $b
                }
                incr k
            }
            puts $sp "V${id}_$i ${id}_$i 0 PWL($pwl)"
        }
    }
    set tend 0
    foreach c $cells { set tend [expr {max($tend, [llength $V($c)]*$P)}] }
    puts $sp ".control\nset num_threads=1\ntran 0.02n ${tend}n"
    foreach c $cells {
        set id [string map {ovtac_hv__ ""} $c]
        set k 0
        foreach v $V($c) {
            set t [expr {($k+1)*$P - 0.2}]
            foreach o $OUT($c) { puts $sp "meas tran m_${id}_${o}_$k FIND v(${id}_$o) AT=${t}n" }
            incr k
        }
    }
    puts $sp "quit\n.endc\n.end"
    close $sp
    catch {exec ngspice -b $outdir/func_$corner.sp > $outdir/func_$corner.log 2>@1}
    set fh [open $outdir/func_$corner.log]; set log [read $fh]; close $fh
    foreach l [split $log \n] {
        if {[regexp {^m_(\S+)\s*=\s*(\S+)} $l -> key val]} { set M($corner,[string tolower $key]) $val }
    }
    set sf [open $outdir/func_${corner}_samples.txt w]
    foreach c $cells {
        set id [string map {ovtac_hv__ ""} $c]
        set k 0
        foreach v $V($c) {
            set lv {}
            foreach o $OUT($c) {
                set key [string tolower ${id}_${o}_$k]
                set y [expr {[info exists M($corner,$key)] ? $M($corner,$key) : "?"}]
                if {[string is double -strict $y]} { set y [expr {$y <= 0.1*$VDD ? 0 : ($y >= 0.9*$VDD ? 1 : "x")}] } else { set y ? }
                lappend lv $o=$y
            }
            set iv [join [lmap i $IN($c) b $v {string cat $i = $b}] ,]
            puts $sf "SAMPLE $c $corner $k [expr {$iv eq "" ? "-" : $iv}] [join $lv ,]"
            incr k
        }
    }
    close $sf
    foreach c $cells {
        set id [string map {ovtac_hv__ ""} $c]
        set bad {}; set n 0
        set k 0
        foreach v $V($c) {
            if {![info exists E($c,$k)]} { lappend bad "vector $k: no Verilog result"; incr k; continue }
            foreach o $OUT($c) e $E($c,$k) {
                set key [string tolower ${id}_${o}_$k]
                if {$e ni {0 1}} { lappend bad "vector $k ([join $v {}]): Verilog gives $o=$e"; continue }
                if {![info exists M($corner,$key)]} { lappend bad "vector $k: no ngspice result for $o"; continue }
                set y $M($corner,$key)
                set ok [expr {$e ? $y >= 0.9*$VDD : $y <= 0.1*$VDD}]
                incr n
                if {!$ok} { lappend bad "$corner vector $k ([join $IN($c) {}]=[join $v {}]): $o=[format %.3f $y] V, expected $e" }
            }
            incr k
        }
        dict lappend res $c [list $corner $n $bad]
    }
}
foreach c $cells {
    set allbad {}; set tot 0
    foreach r [dict get $res $c] { lassign $r corner n bad; incr tot $n; set allbad [concat $allbad $bad] }
    if {[llength $allbad]} {
        puts "FUNC $c FAIL [llength $allbad] of $tot samples wrong: [join [lrange $allbad 0 2] {; }]"
    } else {
        puts "FUNC $c PASS $tot samples ($corners) within 10 % of the rails, as the Verilog model"
    }
}
