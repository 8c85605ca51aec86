# tclsh gen/leflib.tcl <out.lef> <cell.lef ...> — one library LEF from the per-cell LEF files
# The SITE is repeated here (also in the tech LEF) so that OpenROAD can read the tech LEF with
# read_lef -tech and this file with read_lef -library, both being named ovtac_hv.
source [file join [file dirname [file dirname [file normalize [info script]]]] tech template.tcl]
set out [lindex $argv 0]
set fh [open $out.tmp w]
puts $fh "VERSION 5.7 ;\n  DIVIDERCHAR \"/\" ;\n  BUSBITCHARS \"\[\]\" ;\n"
puts $fh "SITE [tpl site_name]\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE [tpl site_w] BY [tpl cell_h] ;\nEND [tpl site_name]\n"
foreach f [lrange $argv 1 end] {
    set in [open $f]; set txt [read $in]; close $in
    set a [string first "MACRO " $txt]
    set b [string last "END LIBRARY" $txt]
    if {$a < 0 || $b < 0} { puts stderr "ERROR: $f is not a Magic cell LEF (no MACRO/END LIBRARY); rebuild it with make"; file delete $out.tmp; exit 1 }
    puts -nonewline $fh [string range $txt $a [expr {$b-1}]]
}
puts $fh "END LIBRARY"
close $fh
file rename -force $out.tmp $out
