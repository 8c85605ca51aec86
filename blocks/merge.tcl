# magic -dnull -noconsole -rcfile <magicrc> blocks/merge.tcl <def> <top> <gdsdir> <tlef> <outdir>
# Merges the routed DEF with the per-cell GDS, writes <outdir>/<top>.gds, runs drc(full) on the
# whole block (<outdir>/magic_drc.rpt: "<n> errors" and one line per rule) and extracts it for
# LVS (<outdir>/<top>.lvs.spice).
set i [lsearch -exact $argv [info script]]
lassign [lrange $argv [expr {$i+1}] end] def top gdsdir tlef outdir
proc die {msg} { puts "ERROR: $msg"; quit -noprompt }
gds readonly true
gds rescale false
foreach f [lsort [glob -nocomplain $gdsdir/*.gds]] { gds read $f }
lef read $tlef
def read $def
load $top
select top cell
expand
gds write $outdir/$top.gds.tmp
file rename -force $outdir/$top.gds.tmp $outdir/$top.gds
# extraction for LVS, then drc(full) of the whole block
source [file join [file dirname [file normalize [info script]]] check.tcl]
ov_block_check $top $outdir
quit -noprompt
