# tclsh tests/resim.tcl <lib> <pexdir> <outdir> <corner> <cell> <seed>
# Re-simulate one arc of <cell> (pin, table, point chosen from <seed>) at a table point and at the
# point midway to the next one, with the characterization bench, and compare with the Liberty
# table (bilinear interpolation at the midpoint). Pass: both within 10 %.
# Prints "RESIM <cell> PASS|FAIL <detail>".
source [file join [file dirname [file dirname [file normalize [info script]]]] gen env.tcl]
source $root/char/corners.tcl
lassign $argv lib pexdir outdir corner cell seed
expr {srand($seed)}
proc pick {l} { return [lindex $l [expr {int(rand()*[llength $l])}]] }
set s [ov_short $cell]
set d [dict get $::OV_CELLS $s]
set ins [ov_pins $d input]
lassign [pick [ov_arcpairs $d]] pin out
set tables {cell_rise cell_fall rise_transition fall_transition}
set drive [regsub {^.*_} $s ""]
set S [char_slews]; set L [char_loads $drive]
set i [expr {int(rand()*([llength $S]-1))}]; set j [expr {int(rand()*([llength $L]-1))}]
# the Liberty table of this arc
set fh [open $lib]; set txt [read $fh]; close $fh
set a [string first "cell ($cell)" $txt]
if {$a < 0} { puts "RESIM $cell FAIL no cell $cell in $lib"; exit }
set b [string first "    cell (" $txt [expr {$a+10}]]; if {$b < 0} { set b end }
set ct [string range $txt $a $b]
set k [string first "related_pin : \"$pin\"" $ct [string first "pin ($out)" $ct]]
# this arc's timing group only; a one-edge arc has the tables of its edge only
set ct [string range $ct $k [string first "\n            \}" $ct $k]]
set table [pick [lmap t $tables { expr {[regexp "$t \\(delay_x" $ct] ? $t : [continue]} }]]
set re "$table \\(delay_x\\d+\\) \\{\\s*values \\((\[^)\]*)\\)"
if {![regexp $re $ct -> vals]} { puts "RESIM $cell FAIL no $table for pin $pin"; exit }
set rows [lmap r [regexp -all -inline {"[^"]*"} $vals] { split [string trim $r \"] , }]
proc tv {r c} { return [string trim [lindex $::rows $r $c]] }
set s0 [lindex $S $i]; set s1 [lindex $S [expr {$i+1}]]; set l0 [lindex $L $j]; set l1 [lindex $L [expr {$j+1}]]
set sm [expr {($s0+$s1)/2.0}]; set lm [expr {($l0+$l1)/2.0}]
set exp_pt [tv $i $j]
set exp_mid [expr {([tv $i $j]+[tv [expr {$i+1}] $j]+[tv $i [expr {$j+1}]]+[tv [expr {$i+1}] [expr {$j+1}]])/4.0}]
if {[info exists ::env(OV_RESIM_CHOICE)]} { puts "CHOICE $pin $table $i $j $out"; exit }
# simulate the two points with the characterization bench
set env(OV_CHAR_SLEWS) [list $s0 $sm]; set env(OV_CHAR_LOADS) [list $l0 $lm]
file mkdir $outdir
if {[catch {exec tclsh $root/char/cellchar.tcl $pexdir $outdir $corner $cell 2>@1} msg]} { puts "RESIM $cell FAIL bench: $msg"; exit }
set fh [open $outdir/$cell.$corner.char]; set ch [read $fh]; close $fh
set tab [dict get $ch arcs [ov_arckey $d $pin $out] $table]
set got_pt [lindex $tab 0 0]; set got_mid [lindex $tab 1 1]
set e1 [expr {abs($got_pt-$exp_pt)/$got_pt}]; set e2 [expr {abs($got_mid-$exp_mid)/$got_mid}]
set msg [format "%s %s->%s slew %.3g load %.3g: sim %.4f lib %.4f (%.1f %%); midway slew %.3g load %.3g: sim %.4f lib %.4f (%.1f %%)" \
    $table $pin $out \
    $s0 $l0 $got_pt $exp_pt [expr {$e1*100}] $sm $lm $got_mid $exp_mid [expr {$e2*100}]]
puts "RESIM $cell [expr {$e1 <= 0.10 && $e2 <= 0.10 ? "PASS" : "FAIL"}] $msg"
