# The Liberty against its own cells re-simulated, in three steps (make test: tests/run.sh with the
# committed seeds of tests/seeds.sh; make score: tests/score.sh with a new seed):
#
# tclsh tests/resim.tcl plan <libdir> <arc seed> <point seed> <points per corner> <corners> <cells...>
#   For every cell at every corner, one arc (input, output, table) and a grid point (i, j) drawn
#   with <arc seed>: it is re-simulated at that point and midway to the next one (the 10 % check).
#   Then, per corner, <points per corner> points drawn with <point seed>, spread over every cell
#   (each cell the same number, the rest to drawn cells): an arc, a table and a (slew, load) drawn
#   uniformly inside a drawn interval of each index, so every part of the table is reached (the
#   5 % check against the Liberty's bilinear interpolation). Prints the plan, one line per point:
#     <cell> <corner> arc <arckey> <table> <slew> <load> <i> <j> grid|mid
#     <cell> <corner> pt  <arckey> <table> <slew> <load>
#   (a table is drawn among those the Liberty of <libdir> has for the arc: a one-edge arc has only
#   its edge's).
# tclsh tests/resim.tcl sim <plan> <extdir> <outdir> <cell> <corner>
#   Simulates the plan's points of <cell> at <corner> with the characterization bench
#   (char/cellchar.tcl, OV_CHAR_POINTS; one run per switching input, OV_CHAR_INPUTS) from its R+C
#   extraction, in <outdir>/<cell>.<corner>/ (its own folder), and writes there sim.txt: the plan's
#   lines with the simulated value appended.
# tclsh tests/resim.tcl check <lib> <simdir> <corner> [<cells...>]
#   Compares the simulated values (<simdir>/<cell>.<corner>/sim.txt) of the cells (default: every
#   cell simulated at that corner) with the Liberty <lib>. Prints per cell
#     RESIM <cell> <corner> PASS|FAIL <table> <arc>: the grid point and midway (the mean of the four
#       surrounding entries), each within 10 %
#   per point "POINT ok|FAIL ..." (within 5 % of the bilinear interpolation), then
#     RESIMR <corner> PASS|FAIL <n> points, <k> over 5 %, worst <e> % (<where>)
#   A cell or point with no simulated value or no Liberty table is a FAIL.
source [file join [file dirname [file dirname [file normalize [info script]]]] gen env.tcl]
source $root/char/corners.tcl
set TABLES {cell_rise cell_fall rise_transition fall_transition}

# the values of one table of one arc in a Liberty text, as rows (slew) of columns (load); "" if none
proc libtable {lib cell key table} {
    lassign [split $key >] pin out
    set a [string first "cell ($cell)" $lib]
    if {$a < 0} { return "" }
    set b [string first "    cell (" $lib [expr {$a+10}]]; if {$b < 0} { set b end }
    set ct [string range $lib $a $b]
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
proc pick {l} { return [lindex $l [expr {int(rand()*[llength $l])}]] }
proc draw {idx} {
    set i [expr {int(rand()*([llength $idx]-1))}]
    set a [lindex $idx $i]; set b [lindex $idx [expr {$i+1}]]
    return [format %.5g [expr {$a + rand()*($b-$a)}]]
}
proc drive {c} { return [regsub {^.*_} [ov_short $c] ""] }
proc readfile {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

set mode [lindex $argv 0]
switch -- $mode {
plan {
    lassign [lrange $argv 1 5] libdir sa sp n corners
    set cells [lrange $argv 6 end]
    foreach k $corners { set LIB($k) [readfile $libdir/[tpl lib]__$k.lib] }
    # the tables the Liberty has for an arc
    proc avail {k c key} { lmap t $::TABLES { expr {[libtable $::LIB($k) $c $key $t] ne "" ? $t : [continue]} } }
    set S [char_slews]
    expr {srand($sa)}
    foreach k $corners {
        foreach c $cells {
            set d [dict get $::OV_CELLS [ov_short $c]]
            set L [char_loads [drive $c]]
            set key [ov_arckey $d {*}[pick [ov_arcpairs $d]]]
            set av [avail $k $c $key]
            set t [expr {[llength $av] ? [pick $av] : "cell_rise"}]
            set i [expr {int(rand()*([llength $S]-1))}]; set j [expr {int(rand()*([llength $L]-1))}]
            puts "$c $k arc $key $t [lindex $S $i] [lindex $L $j] $i $j grid"
            set sm [expr {([lindex $S $i]+[lindex $S [expr {$i+1}]])/2.0}]
            set lm [expr {([lindex $L $j]+[lindex $L [expr {$j+1}]])/2.0}]
            puts "$c $k arc $key $t [format %.6g $sm] [format %.6g $lm] $i $j mid"
        }
    }
    expr {srand($sp)}
    foreach k $corners {
        # every cell the same number of points, the rest to cells drawn without repeat
        set per [expr {$n / [llength $cells]}]; set extra [expr {$n % [llength $cells]}]
        set pool [lmap x [lsort -index 0 [lmap c $cells { list [expr {rand()}] $c }]] { lindex $x 1 }]
        foreach c $cells {
            set m [expr {$per + ([lsearch -exact [lrange $pool 0 [expr {$extra-1}]] $c] >= 0)}]
            set d [dict get $::OV_CELLS [ov_short $c]]
            for {set q 0} {$q < $m} {incr q} {
                set key [ov_arckey $d {*}[pick [ov_arcpairs $d]]]
                set av [avail $k $c $key]
                set t [expr {[llength $av] ? [pick $av] : "cell_rise"}]
                puts "$c $k pt $key $t [draw $S] [draw [char_loads [drive $c]]]"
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
    # one bench run per switching input, with that input's copy only (an adder's deck of every
    # input's copy took six times as long a point), each in a folder of its own under $w
    set pins [lsort -unique [lmap l $lines { lindex [split [lindex $l 3] >] 0 }]]
    foreach pin $pins {
        set mine [lmap l $lines { expr {[lindex [split [lindex $l 3] >] 0] eq $pin ? $l : [continue]} }]
        set env(OV_CHAR_POINTS) [concat {*}[lmap l $mine { lrange $l 5 6 }]]
        set env(OV_CHAR_INPUTS) $pin
        file mkdir $w/$pin
        if {[catch {exec tclsh $root/char/cellchar.tcl $extdir $w/$pin $corner $cell 2>@1} msg]} { ov_die "bench ($pin): $msg" }
        set ch [readfile $w/$pin/$cell.$corner.char]
        set r 0
        foreach l $mine {
            set key [lindex $l 3]; set t [lindex $l 4]
            set v [expr {[dict exists $ch arcs $key $t] ? [lindex [dict get $ch arcs $key $t] $r 0] : ""}]
            set V($l) [expr {$v eq "" ? "none" : $v}]
            incr r
        }
    }
    set out [lmap l $lines { string cat $l " " $V($l) }]
    set fh [open $w/sim.txt.tmp w]; puts $fh [join $out \n]; close $fh
    file rename -force $w/sim.txt.tmp $w/sim.txt
}
check {
    lassign [lrange $argv 1 3] lib simdir corner
    set cells [lrange $argv 4 end]
    set LIB [readfile $lib]
    if {![llength $cells]} {
        set cells [lsort [lmap f [glob -nocomplain -directory $simdir *.$corner] { file rootname [file tail $f] }]]
    }
    set worst 0; set where ""; set fail 0; set cnt 0
    foreach c $cells {
        set f $simdir/$c.$corner/sim.txt
        if {![file exists $f]} { puts "RESIM $c $corner FAIL no simulation ($f)"; incr fail; continue }
        set S [char_slews]; set L [char_loads [drive $c]]
        set arc {}
        foreach l [split [string trim [readfile $f]] \n] {
            lassign $l _ _ kind key t s ld
            set sim [lindex $l end]
            set tab [libtable $LIB $c $key $t]
            if {$kind eq "arc"} {
                lassign [lrange $l 7 9] i j which
                if {$tab eq "" || ![string is double -strict $sim] || $sim <= 0} {
                    lappend arc "$which: [expr {$tab eq "" ? "no $t of $key in $lib" : "no simulated value ($sim)"}]"; set arcbad 1; continue
                }
                if {$which eq "grid"} { set lv [lindex $tab $i $j] } else {
                    set lv [expr {([lindex $tab $i $j]+[lindex $tab [expr {$i+1}] $j]+[lindex $tab $i [expr {$j+1}]]+[lindex $tab [expr {$i+1}] [expr {$j+1}]])/4.0}]
                }
                set e [expr {abs($sim-$lv)/$sim}]
                lappend arc [format "%s slew %.3g load %.3g: sim %.4f lib %.4f (%.1f %%)" $which $s $ld $sim $lv [expr {$e*100}]]
                if {$e > 0.10} { set arcbad 1 }
                set arcname "$t $key"
            } else {
                incr cnt
                if {$tab eq "" || ![string is double -strict $sim] || $sim <= 0} {
                    puts "POINT FAIL $c $key $t $corner slew $s load $ld: [expr {$tab eq "" ? "no such table in $lib" : "no simulated value"}]"
                    incr fail; continue
                }
                set lv [interp $tab $S $L $s $ld]
                set e [expr {abs($sim-$lv)/$sim*100}]
                set ok [expr {$e <= 5.0}]
                if {!$ok} { incr fail }
                set line [format "%s %s %s %s slew %.4g ns load %.4g pF: sim %.4f lib %.4f ns (%.2f %%)" $c $key $t $corner $s $ld $sim $lv $e]
                puts "POINT [expr {$ok ? "ok  " : "FAIL"}] $line"
                if {$e > $worst} { set worst $e; set where $line }
            }
        }
        if {![llength $arc]} { puts "RESIM $c $corner FAIL no arc point in $f"; continue }
        puts "RESIM $c $corner [expr {[info exists arcbad] ? "FAIL" : "PASS"}] [expr {[info exists arcname] ? $arcname : ""}]: [join $arc {; }]"
        unset -nocomplain arcbad arcname
    }
    puts [format "RESIMR %s %s %d points, %d over 5 %%, worst %.2f %% (%s)" $corner [expr {$fail == 0 && $cnt > 0 ? "PASS" : "FAIL"}] $cnt $fail $worst $where]
}
default { ov_die "tests/resim.tcl: mode plan, sim or check, not '$mode'" }
}
