# tclsh macro/rt_margin.tcl <rc.spice> <bits> <outdir> <corner> [<codes>]
# The relative-timing margin of the macro rca<bits> (the paper's Fig. 2b early reset) on its Magic
# R+C extraction (macro/rc_extract.tcl: merged layout flattened, net names from the routed DEF), in
# ngspice at one corner. Per code: the carry-in's rail rises, then every operand rail of the code
# at once; when every output is valid the operands drop at once (the early reset) while the
# carry-in stays valid, then the carry-in drops. For every stage i < bits-1 the margin is
# t(SUM(i+1) falls) - t(COUT(i) falls), 50 % crossings after the operands' drop, of the rails that
# were high; the assumption holds when every margin is positive. Codes (default): every operand bit
# propagating with either carry-in (the carry ripples through every stage), every bit generating,
# every bit killing, and alternating propagate/generate. 10 fF on every output port.
# Each code is then run a second time with the carry-in last: the operand rails rise, 2 ns later the
# carry-in's rail, then the operands drop and the carry-in after them.
# Prints "RTARC <top> <corner> <code> <from> <port> <rise|fall> <delay_ps>" for every output port that
# switches: from the 50 % point of the operand rails' rise (<from> operands, first run: every output
# rises), of their drop (operands, fall) and of the carry-in's rise when it comes last (cin, second
# run: the outputs that wait for it), to the port's 50 % crossing;
# "RTM <top> <corner> <code> <stage> <t_cout_ps> <t_sum_ps> <margin_ps>" per stage and code,
# "RTLAT <top> <corner> <code> done_rise_ps <t> done_fall_ps <t> energy_pJ <e>" per code (done rises after
# the operand rails rise, falls after they drop, the early reset; the supply energy of its first run, one operation),
# "RTLEAK <top> <corner> spacer_nW <p>" (every input low: a DC operating point of its own deck at
# char/corners.tcl's OV_LEAK_GMIN, VPWR the reference node, every output within 1 % of VGND; until
# issue 48 the transient's supply current at 0.5 ns, with ngspice's default gmin across every
# junction; "spacer_nW none (<why>)" where it has none) and
# "RTMIN <top> <corner> <worst margin ps> <code> <stage>" (<top>: the extracted subcircuit, rca<bits>_flat)
# and "RTBENCH <top> <corner> ramp_ns <0-100 % input ramp> load_pF <on every output>" (macro/arcs.tcl
# times the views at the same slew and load).
# Decks and logs in <outdir>/<corner>/ (make macro runs tt and ss at once into the same <outdir>, one
# <outdir> a macro);
# ngspice on one thread (set num_threads=1 in the deck's .control).
source [file join [file dirname [file dirname [file normalize [info script]]]] gen env.tcl]
source $root/char/corners.tcl
lassign $argv net bits outdir corner codes
if {![dict exists $::OV_CORNERS $corner]} {
    ov_die "unknown corner '$corner': known are [dict keys $::OV_CORNERS]"
}
lassign [dict get $::OV_CORNERS $corner] model T V
if {![file readable $net]} { ov_die "no extracted netlist $net (macro/rc_extract.tcl)" }
set fh [open $net]; set txt [read $fh]; close $fh
if {![regexp -line {^\.subckt\s+(\S+)} $txt -> top]} { ov_die "$net has no .subckt" }
set ports [ov_subckt_ports $net $top]
set outdir $outdir/$corner
file mkdir $outdir
set full [expr {(1 << $bits) - 1}]
# codes given flat ("a b cin a b cin ...", as make macro RT_CODES= passes them): in threes
if {$codes ne "" && [llength [lindex $codes 0]] == 1} {
    if {[llength $codes] % 3} { ov_die "codes '$codes': give a, b and cin for each code" }
    set codes [lmap {a b c} $codes { list $a $b $c }]
}
if {$codes eq ""} {
    # {a b cin}
    set alt 0; for {set i 0} {$i < $bits} {incr i 2} { set alt [expr {$alt | (1 << $i)}] }
    set codes [list [list $full 0 1] [list 0 $full 0] [list $full $full 0] [list 0 0 1] \
        [list $full [expr {$alt & $full}] 1]]
}
# the input ramp (0 to 100 %) and the load on every output: the specification's (tech/spec.tcl), as the
# macro's SDC states them to STA
source $root/tech/spec.tcl
set tr [spec macro_ramp]; set cload [spec macro_load]
# input rails, relative to the code's start: the carry-in rises at 1 ns, the operand rails at 2 ns;
# the operands drop 4 ns + 1 ns a bit later (the carry has rippled through), the carry-in 3 ns after
set t_up 2.0; set t_down [expr {$t_up + 4.0 + $bits}]; set c_up 1.0; set c_down [expr {$t_down + 3.0}]
# the second run, the carry-in last (relative to the code's start)
set b_up [expr {$c_down + 3.0}]; set b_cin [expr {$b_up + 2.0}]; set b_down [expr {$b_cin + 4.0 + $bits}]
set b_cdown [expr {$b_down + 3.0}]
set P [expr {$b_cdown + 3.0}]
foreach p $ports { set pw($p) {} }
set meas {}
set arcs {}
set k 0
foreach code $codes {
    lassign $code a b cin
    set t0 [expr {$k * $P}]
    set hi {}
    for {set i 0} {$i < $bits} {incr i} {
        lappend hi [expr {($a >> $i) & 1 ? "a1_$i" : "a0_$i"}] [expr {($b >> $i) & 1 ? "b1_$i" : "b0_$i"}]
    }
    foreach p $hi {
        lappend pw($p) [list [expr {$t0 + $t_up}] [expr {$t0 + $t_down}]] \
            [list [expr {$t0 + $b_up}] [expr {$t0 + $b_down}]]
    }
    lappend pw(cin$cin) [list [expr {$t0 + $c_up}] [expr {$t0 + $c_down}]] \
        [list [expr {$t0 + $b_cin}] [expr {$t0 + $b_cdown}]]
    # the rails that are high once the code is valid: carries into each stage
    set c $cin
    for {set i 0} {$i < $bits} {incr i} {
        set ai [expr {($a >> $i) & 1}]; set bi [expr {($b >> $i) & 1}]
        set s [expr {$ai ^ $bi ^ $c}]
        set co [expr {($ai & $bi) | ($c & ($ai ^ $bi))}]
        set S($k,$i) $s; set C($k,$i) $co
        set c $co
    }
    # the output ports that switch: every one after the operands (rise, then fall); after the late
    # carry-in, the sums whose carry it sets (every stage below propagates), the carry-out where
    # every stage propagates, and done
    set dep 1; set late {}
    for {set i 0} {$i < $bits} {incr i} {
        set o sum$S($k,$i)_$i
        foreach e {rise fall} t [list $t_up $t_down] {
            lappend arcs [list $k operands $o $e [expr {$t0 + $t + $tr / 2}]]
        }
        if {$dep} { lappend late $o }
        if {(($a >> $i) & 1) == (($b >> $i) & 1)} { set dep 0 }
    }
    set o cout$C($k,[expr {$bits - 1}])
    foreach e {rise fall} t [list $t_up $t_down] { lappend arcs [list $k operands $o $e [expr {$t0 + $t + $tr / 2}]] }
    if {$dep} { lappend late $o }
    foreach e {rise fall} t [list $t_up $t_down] { lappend arcs [list $k operands done $e [expr {$t0 + $t + $tr / 2}]] }
    lappend late done
    foreach o $late { lappend arcs [list $k cin $o rise [expr {$t0 + $b_cin + $tr / 2}]] }
    for {set i 0} {$i + 1 < $bits} {incr i} {
        # the carry net's node by the net's name, or (where the extraction named it after the cell's
        # pin: extresist keeps one of the net's labels) by the driving adder's COUT pin
        set cn "c$C($k,$i)_[expr {$i + 1}]"
        if {![regexp "\\s$cn\\s" $txt]} { set cn "u_fa_$i.COUT$C($k,$i)" }
        if {![regexp "\\s[string map {. \\.} $cn]\\s" $txt]} {
            ov_die "$net: no node c$C($k,$i)_[expr {$i + 1}] nor $cn"
        }
        set cn x1.$cn
        set sn "sum$S($k,[expr {$i + 1}])_[expr {$i + 1}]"
        set td [expr {$t0 + $t_down}]
        lappend meas "meas tran tc_${k}_$i WHEN v($cn)=[expr {$V/2}] FALL=1 TD=${td}n"
        lappend meas "meas tran ts_${k}_$i WHEN v($sn)=[expr {$V/2}] FALL=1 TD=${td}n"
    }
    # the code's latency (operands valid -> done rises; operands dropped -> done falls) and its
    # energy (the supply over its first run: one operation, carry-in first)
    lappend meas "meas tran dr_$k WHEN v(done)=[expr {$V/2}] RISE=1 TD=[expr {$t0 + $t_up}]n"
    lappend meas "meas tran df_$k WHEN v(done)=[expr {$V/2}] FALL=1 TD=[expr {$t0 + $t_down}]n"
    lappend meas "meas tran q_$k INTEG i(VDD) FROM=${t0}n TO=[expr {$t0 + $b_up}]n"
    incr k
}
set n 0
foreach x $arcs {
    lassign $x kk from o e t
    lappend meas "meas tran oa_$n WHEN v($o)=[expr {$V/2}] [string toupper $e]=1 TD=[expr {$t - $tr / 2}]n"
    incr n
}
set tend [expr {$k * $P}]
set sp [open $outdir/rt_$top.$corner.sp w]
puts $sp [string cat "* relative-timing margin of $top at $corner ($model, $T C, $V V)\n.options klu\n" \
    "[spice_lib $model]\n.temp $T\n.include $net"]
puts $sp "VDD vdd 0 DC $V"
set conn {}
foreach p $ports {
    switch -glob -- $p {
        VPWR - VPB { lappend conn vdd }
        VGND - VNB { lappend conn 0 }
        default { lappend conn [string tolower $p] }
    }
}
puts $sp "X1 [join $conn] $top"
foreach p $ports {
    if {[regexp {^(a[01]_|b[01]_|cin)} $p]} {
        set pts "0 0"
        foreach e $pw($p) {
            lassign $e u d
            append pts " ${u}n 0 [expr {$u + $tr}]n $V ${d}n $V [expr {$d + $tr}]n 0"
        }
        puts $sp "V_$p [string tolower $p] 0 PWL($pts)"
    } elseif {[regexp {^(sum|cout|done)} $p]} {
        puts $sp "C_$p [string tolower $p] 0 ${cload}f"
    }
}
puts $sp ".control\nset num_threads=1\noption reltol=1e-3\ntran 0.01n ${tend}n 0 0.02n"
foreach m $meas { puts $sp $m }
puts $sp "quit\n.endc\n.end"
close $sp
catch {exec ngspice -b $outdir/rt_$top.$corner.sp > $outdir/rt_$top.$corner.log 2>@1}
set fh [open $outdir/rt_$top.$corner.log]; set log [read $fh]; close $fh
array set M {}
foreach l [split $log \n] { if {[regexp {^(\w+)\s*=\s*([-+0-9.eE]+)} $l -> key val]} { set M($key) $val } }
set n 0
foreach x $arcs {
    lassign $x kk from o e t
    lassign [lindex $codes $kk] a b cin
    if {[info exists M(oa_$n)]} {
        puts [format "RTARC %s %s a=%d,b=%d,cin=%d %s %s %s %.1f" $top $corner $a $b $cin $from $o $e \
            [expr {($M(oa_$n) - $t * 1e-9) * 1e12}]]
    } else {
        puts "RTARC $top $corner a=$a,b=$b,cin=$cin $from $o $e none (see $outdir/rt_$top.$corner.log)"
    }
    incr n
}
set worst ""; set wk ""; set wi ""
set k 0
foreach code $codes {
    lassign $code a b cin
    for {set i 0} {$i + 1 < $bits} {incr i} {
        if {![info exists M(tc_${k}_$i)] || ![info exists M(ts_${k}_$i)]} {
            puts "RTM $top $corner a=$a,b=$b,cin=$cin $i no crossing (see $outdir/rt_$top.$corner.log)"
            set worst -1e9; set wk "a=$a,b=$b,cin=$cin"; set wi $i; continue
        }
        set td [expr {($k * $P + $t_down) * 1e-9}]
        set tc [expr {($M(tc_${k}_$i) - $td) * 1e12}]; set ts [expr {($M(ts_${k}_$i) - $td) * 1e12}]
        set mg [expr {$ts - $tc}]
        puts [format "RTM %s %s a=%d,b=%d,cin=%d %d %.1f %.1f %.1f" $top $corner $a $b $cin $i $tc $ts $mg]
        if {$worst eq "" || $mg < $worst} { set worst $mg; set wk "a=$a,b=$b,cin=$cin"; set wi $i }
    }
    incr k
}
set k 0
foreach code $codes {
    lassign $code a b cin
    set t0 [expr {$k * $P}]
    set dr [expr {[info exists M(dr_$k)] ? ($M(dr_$k) - ($t0 + $t_up) * 1e-9) * 1e12 : -1}]
    set df [expr {[info exists M(df_$k)] ? ($M(df_$k) - ($t0 + $t_down) * 1e-9) * 1e12 : -1}]
    set e [expr {[info exists M(q_$k)] ? -$M(q_$k) * $V * 1e12 : -1}]
    puts [format "RTLAT %s %s a=%d,b=%d,cin=%d done_rise_ps %.1f done_fall_ps %.1f energy_pJ %.3f" \
        $top $corner $a $b $cin $dr $df $e]
    incr k
}
# the leakage at spacer: a DC operating point, every input low
set lk $outdir/leak_$top.$corner
set sp [open $lk.sp w]
# (VPWR is the reference node, through VDD at 0 V, and VGND at -V: where VGND was ground, the supply
# current carried the rounding of every rail node at 3.3 V, 0.87 nW for rca4 at tt where 0.551 holds.
# ngspice's own linear solver, not KLU: on the rca4_x2 of one make test run (CI on commit 2154559)
# KLU gave 1.47 nW flowing into the supply where its own solver gave 0.5536 nW, the figure of every
# other run; on 23 other macro decks the two agreed to 5 digits)
puts $sp "* leakage at spacer of $top at $corner\n[spice_lib $model]\n.temp $T\n.include $net\nVDD vdd 0 DC 0\nVSS vss 0 DC -$V"
set conn {}; set louts {}
foreach p $ports {
    switch -glob -- $p {
        VPWR - VPB { lappend conn vdd }
        VGND - VNB { lappend conn vss }
        default {
            lappend conn [string tolower $p]
            if {[regexp {^(a[01]_|b[01]_|cin)} $p]} { puts $sp "V_$p [string tolower $p] 0 DC -$V" }
            if {[regexp {^(sum|cout|done)} $p]} { lappend louts [string tolower $p] }
        }
    }
}
puts $sp "X1 [join $conn] $top\n.control\nset num_threads=1"
puts $sp "option reltol=1e-3 abstol=1e-14 vntol=1e-6 itl1=1000 gmin=$::OV_LEAK_GMIN\nop\necho \"lk_i = \$&i(VDD)\""
foreach o $louts { puts $sp "echo \"lk_v_$o = \$&v($o)\"" }
puts $sp "quit\n.endc\n.end"
close $sp
catch {exec ngspice -b $lk.sp > $lk.log 2>@1}
set fh [open $lk.log]; set ltxt [read $fh]; close $fh
array set L {}
foreach l [split $ltxt \n] { if {[regexp {^(lk_\w+)\s*=\s*([-+0-9.eE]+)$} $l -> key val]} { set L($key) $val } }
set lbad {}
if {[string match "*Transient op started*" $ltxt]} { lappend lbad "ngspice fell back to its pseudo-transient" }
if {![info exists L(lk_i)]} { lappend lbad "no supply current" } elseif {$L(lk_i) >= 0} { lappend lbad "the supply current $L(lk_i) A flows into VPWR" }
foreach o $louts {
    if {![info exists L(lk_v_$o)]} { lappend lbad "no voltage of $o" } elseif {abs($L(lk_v_$o) + $V) > 0.01 * $V} { lappend lbad "$o at $L(lk_v_$o) V (low: -$V V)" }
}
if {[llength $lbad]} {
    puts "RTLEAK $top $corner spacer_nW none ([join $lbad {, }]; see $lk.log)"
} else {
    puts [format "RTLEAK %s %s spacer_nW %.2f" $top $corner [expr {abs($L(lk_i)) * $V * 1e9}]]
}
puts [format "RTMIN %s %s %.1f %s %s" $top $corner $worst $wk $wi]
puts "RTBENCH $top $corner ramp_ns $tr load_pF [expr {$cload * 1e-3}]"
