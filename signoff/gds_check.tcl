# magic -dnull -noconsole -rcfile <magicrc> signoff/gds_check.tcl <gds> <top> <outdir> [drc]
# A whole routed layout as streamed (blocks/merge_gds.py, or ORFS's final GDS): Magic reads it
# (the cells as they are, KLayout's via cells flattened), runs drc(full) on the whole block
# (<outdir>/magic_drc.rpt: "<n> errors" and one line per rule) and extracts it for LVS
# (<outdir>/<top>.lvs.spice); with "drc", the DRC only.
set i [lsearch -exact $argv [info script]]
lassign [lrange $argv [expr {$i+1}] end] gds top outdir only
gds readonly true
gds rescale false
gds flatglob VIA_*
gds read $gds
load $top
select top cell
expand
source [file join [file dirname [file normalize [info script]]] check.tcl]
if {$only eq "drc"} { ov_block_drc $outdir } else { ov_block_check $top $outdir }
quit -noprompt
