# magic -dnull -noconsole -rcfile <magicrc> macro/rc_extract.tcl <def> <top> <gdsdir> <tlef> <out.spice>
# The routed macro flattened and extracted with parasitic R and C (extresist, as gen/extract.tcl
# does for a cell), its nets named from the routed DEF (def read -labels), for the relative-timing
# margin in ngspice (macro/rt_margin.tcl).
set i [lsearch -exact $argv [info script]]
lassign [lrange $argv [expr {$i+1}] end] def top gdsdir tlef out
gds readonly true
gds rescale false
foreach f [lsort [glob -nocomplain $gdsdir/*.gds]] { gds read $f }
lef read $tlef
def read $def -labels
load $top
select top cell
expand
flatten ${top}_flat
load ${top}_flat
select top cell
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o $out.tmp
file rename -force $out.tmp $out
quit -noprompt
