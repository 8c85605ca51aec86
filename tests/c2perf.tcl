# tclsh tests/c2perf.tcl <extdir> <outdir> <cell> : C-element figures on the R+C extraction (<cell>.rc.spice)
# 10 fF load, inputs ramp full swing in 0.1 ns, the last-arriving input 2 ns after the first;
# tt 27 C 3.3 V and ss 125 C 3.0 V (libs.tech/combined/sky130.lib.spice, its fet models: spice_lib in char/corners.tcl).
# Delay: 50 % of the last input to 50 % of Q. Transition: Q 20-80 %. Energy: supply energy over
# one full Q cycle (up and down, both orders of arrival), load included, per cycle.
# Prints "C2PERF <cell> <corner> rise_ps fall_ps tran_rise_ps tran_fall_ps energy_fJ".
# Decks and logs in <outdir>/<cell>/ (make test runs one process per cell into the same <outdir>);
# ngspice on one thread (set num_threads=1 in the deck's .control).
source [file join [file dirname [file dirname [file normalize [info script]]]] gen env.tcl]
source $root/char/corners.tcl
lassign $argv pexdir outdir cell
set ports [ov_subckt_ports $pexdir/$cell.rc.spice $cell]
set outdir $outdir/$cell
file mkdir $outdir
foreach {corner T VDD} {tt 27 3.3 ss 125 3.0} {
    set conn [lmap p $ports { switch -- $p { VPWR - VPB {string cat vdd} VGND - VNB {string cat 0} RESET_B {string cat vdd} default {string tolower $p} } }]
    # A first then B last (cycle 1), B first then A last (cycle 2); period 8 ns each
    set r 0.1
    set pa "0 0 1n 0 [expr {1+$r}]n $VDD 5n $VDD [expr {5+$r}]n 0 11n 0 [expr {11+$r}]n $VDD 15n $VDD [expr {15+$r}]n 0"
    set pb "0 0 3n 0 [expr {3+$r}]n $VDD 7n $VDD [expr {7+$r}]n 0 9n 0 [expr {9+$r}]n $VDD 13n $VDD [expr {13+$r}]n 0"
    set sp $outdir/c2perf_${cell}_$corner.sp
    set o [open $sp w]
    puts $o "* $cell figures, $corner
[spice_lib $corner]
.temp $T
.include $pexdir/$cell.rc.spice
VDD vdd 0 DC $VDD
VA a 0 PWL($pa)
VB b 0 PWL($pb)
X1 [join $conn] $cell
CL q 0 10f
.control
set num_threads=1
tran 0.005n 17n
meas tran dr1 TRIG v(b) VAL=[expr {$VDD/2}] RISE=1 TARG v(q) VAL=[expr {$VDD/2}] RISE=1
meas tran df1 TRIG v(b) VAL=[expr {$VDD/2}] FALL=1 TARG v(q) VAL=[expr {$VDD/2}] FALL=1
meas tran dr2 TRIG v(a) VAL=[expr {$VDD/2}] RISE=2 TARG v(q) VAL=[expr {$VDD/2}] RISE=2
meas tran df2 TRIG v(a) VAL=[expr {$VDD/2}] FALL=2 TARG v(q) VAL=[expr {$VDD/2}] FALL=2
meas tran tr1 TRIG v(q) VAL=[expr {0.2*$VDD}] RISE=1 TARG v(q) VAL=[expr {0.8*$VDD}] RISE=1
meas tran tf1 TRIG v(q) VAL=[expr {0.8*$VDD}] FALL=1 TARG v(q) VAL=[expr {0.2*$VDD}] FALL=1
meas tran tr2 TRIG v(q) VAL=[expr {0.2*$VDD}] RISE=2 TARG v(q) VAL=[expr {0.8*$VDD}] RISE=2
meas tran tf2 TRIG v(q) VAL=[expr {0.8*$VDD}] FALL=2 TARG v(q) VAL=[expr {0.2*$VDD}] FALL=2
meas tran q1 INTEG i(VDD) FROM=0.5n TO=16.5n
let e = -q1*$VDD/2
echo \"ENERGY \$&e\"
quit
.endc
.end"
    close $o
    catch {exec ngspice -b $sp > $sp.log 2>@1}
    set fh [open $sp.log]; set log [read $fh]; close $fh
    foreach k {dr1 df1 dr2 df2 tr1 tf1 tr2 tf2} {
        if {![regexp -line "^$k\\s*=\\s*(\\S+)" $log -> M($k)]} { set M($k) nan }
    }
    regexp -line {^ENERGY (\S+)} $log -> e
    set f {x {expr {$x*1e12}}}
    puts [format "C2PERF %s %s %.0f %.0f %.0f %.0f %.0f" $cell $corner \
        [expr {max($M(dr1),$M(dr2))*1e12}] [expr {max($M(df1),$M(df2))*1e12}] \
        [expr {max($M(tr1),$M(tr2))*1e12}] [expr {max($M(tf1),$M(tf2))*1e12}] [expr {$e*1e15}]]
}
