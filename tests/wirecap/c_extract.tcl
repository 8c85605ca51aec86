# magic -dnull -noconsole -rcfile <magicrc> tests/wirecap/c_extract.tcl <def> <top> <gdsdir> <tlef> <out.spice>
# macro/rc_extract.tcl without extresist (ext2sim, extresist and "ext2spice extresist on" left out): Magic's
# capacitance of the same flattened layout with each coupling capacitor counted once (docs/wirecap.md:
# extresist adds every coupling capacitance again to the substrate).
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
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o $out.tmp
file rename -force $out.tmp $out
quit -noprompt
