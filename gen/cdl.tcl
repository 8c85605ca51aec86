# tclsh gen/cdl.tcl <out.cdl> [pending] — write the library CDL from topologies/ (never from layout);
# with "pending": the CDL of the cells drawn but not yet in the library (gen/cells.tcl ov_pending)
source [file join [file dirname [file dirname [file normalize [info script]]]] gen env.tcl]
foreach f [lsort [glob $::OV(root)/topologies/*.tcl]] { source $f }
lassign $argv out which
set model(n) sky130_fd_pr__nfet_g5v0d10v5
set model(p) sky130_fd_pr__pfet_g5v0d10v5
set fh [open $out.tmp w]
puts $fh "* [tpl lib] CDL, written by gen/cdl.tcl from topologies/ (not from layout)"
puts $fh "* devices: X instances, W and L in um, one per finger"
foreach c [expr {$which eq "pending" ? [ov_pending] : [ov_cellnames]}] {
    regexp {^(.*)_(\d+)$} $c -> base drive
    if {![dict exists $::OV_TOPO $base]} { ov_die "no topology for cell $c in topologies/" }
    set devs [[dict get $::OV_TOPO $base] $drive]
    puts $fh ""
    puts $fh ".SUBCKT [ov_full $c] [join [ov_ports $c] { }]"
    foreach d $devs {
        lassign $d name t D G S B W L
        puts $fh "X$name $D $G $S $B $model($t) w=[format %g $W] l=[format %g $L]"
    }
    puts $fh ".ENDS"
}
close $fh
file rename -force $out.tmp $out
