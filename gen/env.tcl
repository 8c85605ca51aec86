# Sourced by every tclsh script of the project: the repository root ($root, ::OV(root)), the
# template, ov_die and the cell definitions.
set ::OV(root) [file dirname [file dirname [file normalize [info script]]]]
set root $::OV(root)
source $root/tech/template.tcl
proc ov_die {msg} { puts stderr "ERROR: $msg"; exit 1 }
source $root/gen/cells.tcl
source $root/gen/logic.tcl
# the port list of .subckt <cell> in an extracted netlist (a long list continues on "+" lines)
proc ov_subckt_ports {file cell} {
    set fh [open $file]; set txt [read $fh]; close $fh
    regsub -all {\n\+} $txt " " txt
    if {![regexp -line "^\\.subckt $cell (.*)$" $txt -> ports]} { ov_die "$file: no .subckt $cell" }
    return $ports
}
