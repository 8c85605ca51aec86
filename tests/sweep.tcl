# The sweep of tests/libentry.py (issue 52): every input of every cell re-simulated at one point of
# its tables at every corner by the independent bench (tests/arcsim.tcl, every side state, both
# edges), so every timing and internal-power group of the Liberty meets a simulation.
# tclsh tests/sweep.tcl jobs <corners> <cells...>
#   one line per run: "<corner> <cell> <pin> <slew ns> <load pF>", the inputs from lib/ovtac_hv.lef
#   (as arcsim reads them), the point the tables' middle one (char/corners.tcl: the 4th slew and the
#   4th load of the cell's drive); the cells with most inputs first (the longest runs start first)
# tclsh tests/sweep.tcl limits
#   the specification's values tests/libentry.py compares with: SLEWS, LOADS per drive, VDD and TEMP
#   per corner (char/corners.tcl), THRESH (the measurement's thresholds), AREA per cell (the LEF's
#   SIZE), the tolerances entry_rel, cap_rel, power_rel, power_supply_rel (tech/spec.tcl)
# tclsh tests/sweep.tcl gather <rundir> <outdir> <corner> <cells...>
#   each cell's events of every input (<rundir>/<cell>.<corner>.<pin>.txt, arcsim's) into
#   <outdir>/<cell>.<corner>.txt, their pin capacitances (.cap.txt) into <outdir>/<cell>.<corner>.cap.txt; a cell with an input whose run wrote none gets no file, and its
#   reason (the run's log) goes to <outdir>/<cell>.<corner>.err; a cell without inputs an empty file
source [file join [file dirname [file dirname [file normalize [info script]]]] gen env.tcl]
source $root/char/corners.tcl
source $root/tech/spec.tcl
set SWEEP_I 3
set SWEEP_J 3
proc inputs {c} {
    set fh [open $::root/lib/[tpl lib].lef]; set t [read $fh]; close $fh
    set a [string first "\nMACRO $c\n" $t]; set b [string first "\nEND $c\n" $t]
    if {$a < 0 || $b < 0} { ov_die "sweep: no MACRO $c in lib/[tpl lib].lef" }
    set r {}
    foreach {- p d} [regexp -all -inline {PIN (\S+)\s+DIRECTION (\S+) ;} [string range $t $a $b]] { if {$d eq "INPUT"} { lappend r $p } }
    return $r
}
proc drive {c} {
    if {![regexp {_(\d+)$} $c -> d]} { ov_die "sweep: no drive in the name $c" }
    return $d
}
switch -- [lindex $argv 0] {
jobs {
    set corners [lindex $argv 1]
    set cells [lrange $argv 2 end]
    set cells [lsort -command {apply {{a b} { expr {[llength [inputs $b]] - [llength [inputs $a]]}}}} $cells]
    # (a cell without inputs, a tie cell, has no run: gather writes it an empty file)
    foreach c $cells { foreach p [inputs $c] { foreach k $corners {
        puts "$k $c $p [format %.6g [lindex [char_slews] $SWEEP_I]] [format %.6g [lindex [char_loads [drive $c]] $SWEEP_J]]"
    } } }
}
limits {
    puts "SLEWS [char_slews]"
    foreach d [lsort -integer -unique [lmap c [dict keys $::OV_CELLS] { expr {[regexp {_(\d+)$} $c -> d] ? $d : [continue]} }]] {
        puts "LOADS $d [lmap l [char_loads $d] { format %.6g $l }]"
    }
    dict for {k v} $::OV_CORNERS { puts "VDD $k [lindex $v 2]"; puts "TEMP $k [lindex $v 1]" }
    puts "THRESH [spec meas_delay_pct] [spec meas_slew_lo_pct] [spec meas_slew_hi_pct]"
    # each cell's area, its LEF's SIZE (lib/ovtac_hv.lef)
    set fh [open $::root/lib/[tpl lib].lef]; set t [read $fh]; close $fh
    foreach {- c} [regexp -all -inline {\nMACRO (\S+)\n} $t] {
        set a [string first "\nMACRO $c\n" $t]; set b [string first "\nEND $c\n" $t]
        if {![regexp {\n  SIZE ([0-9.]+) BY ([0-9.]+) ;} [string range $t $a $b] -> w h]} { ov_die "sweep: no SIZE of $c in lib/[tpl lib].lef" }
        puts "AREA $c [format %.6g [expr {$w * $h}]]"
    }
    foreach k {entry_rel cap_rel power_rel power_supply_rel} { puts "TOL $k [spec $k]" }
}
gather {
    lassign [lrange $argv 1 3] rundir outdir corner
    file mkdir $outdir
    foreach c [lrange $argv 4 end] {
        file delete -force $outdir/$c.$corner.txt $outdir/$c.$corner.err
        file delete -force $outdir/$c.$corner.cap.txt
        set all {}; set cap {}; set why {}
        foreach p [inputs $c] {
            set f $rundir/$c.$corner.$p.txt
            if {![file readable $f] || ![file readable [file rootname $f].cap.txt]} {
                set l $rundir/$c.$corner.$p.log
                lappend why "$p: no events ([expr {[file readable $l] ? [string trim [exec tail -3 $l]] : "no log $l"}])"
                continue
            }
            set fh [open $f]; append all [read $fh]; close $fh
            set fh [open [file rootname $f].cap.txt]; append cap [read $fh]; close $fh
        }
        if {[llength $why]} {
            set fh [open $outdir/$c.$corner.err w]; puts $fh [join $why "; "]; close $fh
        } else {
            set fh [open $outdir/$c.$corner.txt w]; puts -nonewline $fh $all; close $fh
            set fh [open $outdir/$c.$corner.cap.txt w]; puts -nonewline $fh $cap; close $fh
        }
    }
}
default { ov_die "tests/sweep.tcl: jobs, limits or gather, not '[lindex $argv 0]'" }
}
