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
# extraction for LVS (before DRC: switching to the drc(full) style left the nfets out of
# the extraction in Magic 8.3.629)
set here [pwd]
cd $outdir
extract no all
extract do local
extract all
ext2spice lvs
ext2spice -o $top.lvs.spice
cd $here
# DRC of the whole block, full style
drc style drc(full)
drc check
drc catchup
set n 0; set why {}
foreach {msg boxes} [drc listall why] {
    incr n [llength $boxes]
    lappend why "  [llength $boxes] x $msg"
}
set fh [open $outdir/magic_drc.rpt w]
puts $fh "$n errors"
foreach l $why { puts $fh $l }
close $fh
quit -noprompt
