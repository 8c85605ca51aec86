# tclsh tests/eofa.tcl <pexdir> <outdir> <tt|ss> <cells...>
# The early-output full adder on its Magic extraction with parasitics (<pexdir>/<cell>.pex.spice), in
# ngspice at tt 27 C 3.3 V or ss 125 C 3.0 V. For every valid code (E0..E3 one-hot, CIN0/CIN1
# dual-rail), 10 fF on every output, 0.1 ns input edges, 5 ns per step:
#   A: E, then CIN, then E drops while CIN stays valid (early reset), then CIN drops (spacer);
#   B: CIN, then E, then CIN drops, then E drops (spacer).
# Every output is sampled at the end of every step against the cell's logic model (gen/logic.tcl):
# before CIN arrives SUM stays spacer and COUT is already valid for E0 / E3; after the early reset
# SUM and COUT are spacer. At every valid code the internal nodes int1 (OR1) and int2 (OR2) are
# probed by name in the extracted netlist and the product terms of equations (1)-(4) evaluated:
# exactly one of the sum terms (int2.CIN0, int1.CIN1 | int2.CIN1, int1.CIN0) and exactly one of the
# carry terms (int2.CIN1, E3 | int2.CIN0, E0) must be high.
# Prints "EOFA <cell> <corner> PASS|FAIL <detail>". Decks and logs in <outdir>/<corner>/ (make test
# runs tt and ss at once into the same <outdir>); ngspice on one thread (set num_threads=1).
source [file join [file dirname [file dirname [file normalize [info script]]]] gen env.tcl]
source $root/char/corners.tcl
lassign $argv pexdir outdir corner
set cells [lrange $argv 3 end]
set CORN {tt {27 3.3} ss {125 3.0}}
if {![dict exists $CORN $corner]} { ov_die "unknown corner '$corner' (tt or ss)" }
lassign [dict get $CORN $corner] T VDD
set P 5.0; set TR 0.1
set outdir $outdir/$corner
file mkdir $outdir
set ins {E0 E1 E2 E3 CIN0 CIN1}
# the steps: {label {inputs high}}
set steps {}
foreach e {E0 E1 E2 E3} {
    foreach c {CIN0 CIN1} {
        lappend steps [list "$e" [list $e]] [list "$e+$c valid" [list $e $c]] [list "$c (early reset)" [list $c]] [list spacer {}]
        lappend steps [list "$c" [list $c]] [list "$c+$e valid" [list $e $c]] [list "$e" [list $e]] [list spacer {}]
    }
}
foreach cell $cells {
    set def [dict get $::OV_CELLS [ov_short $cell]]
    set outs [ov_pins $def output]
    set f $pexdir/$cell.pex.spice
    if {![file exists $f]} { ov_die "no extracted netlist $f" }
    set ports [ov_subckt_ports $f $cell]
    set fh [open $f]; set txt [read $fh]; close $fh
    foreach n {int1 int2} {
        if {![regexp -nocase "\[ \n\]$n\[ \n\]" $txt]} { ov_die "$f: no internal node $n (the layout labels it)" }
    }
    set sp [open $outdir/$cell.$corner.sp w]
    puts $sp "* EOFA bench $cell $corner\n.options klu\n[spice_lib $corner]\n.temp $T\n.option noinit\n.include $f\nVDD vdd 0 DC $VDD"
    puts $sp "X1 [join [lmap p $ports { expr {$p in {VPWR VPB} ? "vdd" : ($p in {VGND VNB} ? "0" : [string tolower $p])} }]] $cell"
    foreach o $outs { puts $sp "C_$o [string tolower $o] 0 10f" }
    foreach i $ins {
        set pwl "0 0"; set prev 0; set k 0
        foreach s $steps {
            set b [expr {$i in [lindex $s 1]}]
            if {$b != $prev} { append pwl " [expr {$k*$P+0.5}]n [expr {$prev*$VDD}] [expr {$k*$P+0.5+$TR}]n [expr {$b*$VDD}]"; set prev $b }
            incr k
        }
        puts $sp "V_$i [string tolower $i] 0 PWL($pwl)"
    }
    puts $sp ".control\nset num_threads=1\ntran 0.02n [expr {[llength $steps]*$P}]n"
    set k 0
    foreach s $steps {
        set t [expr {($k+1)*$P - 0.2}]
        foreach o $outs { puts $sp "meas tran m_${o}_$k FIND v([string tolower $o]) AT=${t}n" }
        foreach n {int1 int2} { puts $sp "meas tran m_${n}_$k FIND v(x1.$n) AT=${t}n" }
        incr k
    }
    puts $sp "quit\n.endc\n.end"
    close $sp
    catch {exec ngspice -b $outdir/$cell.$corner.sp > $outdir/$cell.$corner.log 2>@1}
    set fh [open $outdir/$cell.$corner.log]; set log [read $fh]; close $fh
    array unset M
    foreach l [split $log \n] { if {[regexp {^m_(\S+)\s*=\s*(\S+)} $l -> key val]} { set M([string tolower $key]) $val } }
    set bad {}; set n 0; set nterm 0; set nearly 0
    set st [ov_state $def [ov_eval $def [dict create E0 0 E1 0 E2 0 E3 0 CIN0 0 CIN1 0]]]
    set k 0
    foreach s $steps {
        lassign $s label hi
        set vals [dict create]; foreach i $ins { dict set vals $i [expr {$i in $hi}] }
        set ev [ov_eval $def $vals $st]; set st [ov_state $def $ev]
        set lv {}
        foreach o [concat $outs int1 int2] {
            set key [string tolower ${o}_$k]
            if {![info exists M($key)]} { lappend bad "step $k ($label): no ngspice result for $o"; set lv {}; break }
            set y $M($key)
            set b [expr {$y >= 0.9*$VDD ? 1 : ($y <= 0.1*$VDD ? 0 : "x")}]
            dict set lv $o $b
            if {$o in $outs} {
                incr n
                if {$b ne [dict get $ev $o]} { lappend bad "step $k ($label): $o=[format %.2f $y] V, expected [dict get $ev $o]" }
            }
        }
        if {[string match "*early reset*" $label]} { incr nearly }
        if {[string match "*valid" $label] && [llength $lv]} {
            # the product terms from the probed internal nodes and the applied CIN / E
            set v [dict merge $vals $lv]
            if {"x" in [dict values $lv]} { lappend bad "step $k ($label): int1/int2 not at a rail"; incr k; continue }
            set sumt [list [expr {[dict get $v int2] && [dict get $v CIN0]}] [expr {[dict get $v int1] && [dict get $v CIN1]}] \
                           [expr {[dict get $v int2] && [dict get $v CIN1]}] [expr {[dict get $v int1] && [dict get $v CIN0]}]]
            set cout [list [expr {[dict get $v int2] && [dict get $v CIN1]}] [dict get $v E3] \
                           [expr {[dict get $v int2] && [dict get $v CIN0]}] [dict get $v E0]]
            foreach nm {sum carry} ts [list $sumt $cout] {
                set h [tcl::mathop::+ {*}$ts]
                incr nterm
                if {$h != 1} { lappend bad "step $k ($label): $h $nm product terms high ([join $ts {}])" }
            }
        }
        incr k
    }
    if {[llength $bad]} {
        puts "EOFA $cell $corner FAIL [llength $bad] wrong: [join [lrange $bad 0 2] {; }]"
    } else {
        puts "EOFA $cell $corner PASS 8 codes x 2 orders: $n output samples, $nterm product-term checks (one sum and one carry term per code), $nearly early resets to spacer"
    }
}
