# tclsh tests/resim_random.tcl <lib> <extdir> <outdir> <corner> <seed> <n> <cells...>
# <n> random points inside the Liberty tables of <corner>: each a cell (of ten drawn from <cells>), an input pin, a table
# (cell_rise, cell_fall, rise_transition, fall_transition) and a (slew, load) drawn uniformly
# inside a randomly chosen interval of each index, so every part of the table is reached. Each
# is re-simulated from the cell's R+C extraction with the characterization bench
# (char/cellchar.tcl, OV_CHAR_POINTS) and compared with the Liberty's bilinear interpolation.
# Pass: every point within 5 %. Prints one "POINT ..." line per point, then
# "RESIMR <corner> PASS|FAIL <n> points, worst <err> % (<where>)".
source [file join [file dirname [file dirname [file normalize [info script]]]] gen env.tcl]
source $root/char/corners.tcl
lassign $argv lib extdir outdir corner seed n
set cells [lrange $argv 6 end]
expr {srand($seed)}
proc pick {l} { return [lindex $l [expr {int(rand()*[llength $l])}]] }
proc draw {idx} {
    set i [expr {int(rand()*([llength $idx]-1))}]
    set a [lindex $idx $i]; set b [lindex $idx [expr {$i+1}]]
    return [format %.5g [expr {$a + rand()*($b-$a)}]]
}
set fh [open $lib]; set LIB [read $fh]; close $fh
# the values of one table of one arc, as rows (slew) of columns (load)
proc libtable {cell key table} {
    lassign [split $key >] pin out
    set a [string first "cell ($cell)" $::LIB]
    if {$a < 0} { return "" }
    set b [string first "    cell (" $::LIB [expr {$a+10}]]; if {$b < 0} { set b end }
    set ct [string range $::LIB $a $b]
    set k [string first "related_pin : \"$pin\"" $ct [expr {$out eq "" ? 0 : [string first "pin ($out)" $ct]}]]
    if {$k < 0} { return "" }
    # this arc's timing group only (a one-edge arc has the tables of its edge only)
    set ct [string range $ct $k [string first "\n            \}" $ct $k]]
    set re [string map [list T $table O [format %c 123]] {T \(delay_x\d+\) \O\s*values \(([^)]*)\)}]
    if {![regexp $re $ct -> vals]} { return "" }
    return [lmap r [regexp -all -inline {"[^"]*"} $vals] { lmap v [split [string trim $r \"] ,] { string trim $v } }]
}
proc interp {tab S L s l} {
    for {set i 0} {$i < [llength $S]-2 && $s > [lindex $S [expr {$i+1}]]} {incr i} {}
    for {set j 0} {$j < [llength $L]-2 && $l > [lindex $L [expr {$j+1}]]} {incr j} {}
    set s0 [lindex $S $i]; set s1 [lindex $S [expr {$i+1}]]; set l0 [lindex $L $j]; set l1 [lindex $L [expr {$j+1}]]
    set u [expr {($s-$s0)/($s1-$s0)}]; set v [expr {($l-$l0)/($l1-$l0)}]
    set q00 [lindex $tab $i $j]; set q01 [lindex $tab $i [expr {$j+1}]]
    set q10 [lindex $tab [expr {$i+1}] $j]; set q11 [lindex $tab [expr {$i+1}] [expr {$j+1}]]
    return [expr {(1-$u)*(1-$v)*$q00 + (1-$u)*$v*$q01 + $u*(1-$v)*$q10 + $u*$v*$q11}]
}
# draw the points, grouped by cell: ten cells drawn per run (a bench run per cell, models loaded once)
set pool {}
foreach c $cells { lappend pool [list [expr {rand()}] $c] }
set pool [lmap x [lrange [lsort -index 0 $pool] 0 9] { lindex $x 1 }]
array set P {}
for {set k 0} {$k < $n} {incr k} {
    set c [pick $pool]
    set d [dict get $::OV_CELLS [ov_short $c]]
    set drive [regsub {^.*_} [ov_short $c] ""]
    set key [ov_arckey $d {*}[pick [ov_arcpairs $d]]]
    set avail [lmap t {cell_rise cell_fall rise_transition fall_transition} { expr {[libtable $c $key $t] ne "" ? $t : [continue]} }]
    if {![llength $avail]} { set avail cell_rise }
    lappend P($c) [list $key [pick $avail] [draw [char_slews]] [draw [char_loads $drive]]]
}
file mkdir $outdir
set worst 0; set where ""; set fail 0; set cnt 0
foreach c [lsort [array names P]] {
    set drive [regsub {^.*_} [ov_short $c] ""]
    set env(OV_CHAR_POINTS) [concat {*}[lmap p $P($c) { lrange $p 2 3 }]]
    if {[catch {exec tclsh $root/char/cellchar.tcl $extdir $outdir/$c $corner $c 2>@1} msg]} {
        puts "POINT $corner $c FAIL bench: $msg"; incr fail; continue
    }
    set fh [open $outdir/$c/$c.$corner.char]; set ch [read $fh]; close $fh
    set r 0
    foreach p $P($c) {
        lassign $p pin table s l
        set sim [lindex [dict get $ch arcs $pin $table] $r 0]
        incr r; incr cnt
        set tab [libtable $c $pin $table]
        if {$tab eq ""} { puts "POINT $corner $c $pin $table FAIL no such table in $lib"; incr fail; continue }
        set lv [interp $tab [char_slews] [char_loads $drive] $s $l]
        set e [expr {abs($sim-$lv)/$sim*100}]
        set ok [expr {$e <= 5.0}]
        if {!$ok} { incr fail }
        set line [format "%s %s %s %s slew %.4g ns load %.4g pF: sim %.4f lib %.4f ns (%.2f %%)" $c $pin $table $corner $s $l $sim $lv $e]
        puts "POINT [expr {$ok ? "ok  " : "FAIL"}] $line"
        if {$e > $worst} { set worst $e; set where $line }
    }
}
puts [format "RESIMR %s %s %d points, %d over 5 %%, worst %.2f %% (%s)" $corner [expr {$fail == 0 && $cnt == $n ? "PASS" : "FAIL"}] $cnt $fail $worst $where]
