#!/bin/bash
# the only contact of a node removed (item <cell>:<pin>): the poly contact under the input pin's
# label replaced by plain poly and li1 in a copy of the layout; LVS must fail
source "$(dirname "$0")/common.sh"
for it in "${ITEMS[@]}"; do
  item "$it"; c=$DES; pin=$A1
  mkdir -p $D/mag $D/ext; cp $B/mag/*.mag $D/mag/
  cat > $D/cut.tcl <<TCL
load $c
# deliberate test bug (tests/damage/contact.sh), applied to this copy only: the input pin $pin's
# poly contact replaced by plain poly and li1 (same shapes, no cut)
set fh [open $c.mag]; set txt [read \$fh]; close \$fh
if {![regexp -line {^[fr]label locali (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* $pin\$} \$txt -> x0 y0 x1 y1]} { puts "NOPIN"; quit -noprompt }
snap internal
box \$x0 \$y0 \$x1 \$y1
erase pc
paint poly
paint locali
save $c
quit -noprompt
TCL
  (cd $D/mag && $MAGIC $D/cut.tcl > $D/cut.log 2>&1)
  if grep -q NOPIN $D/cut.log || cmp -s $D/mag/$c.mag $B/mag/$c.mag; then fail $c "no li1 label of pin $pin to cut under"; continue; fi
  bash gen/extract.sh $D/mag $D/ext lvs $c > $D/ext.log 2>&1
  msg=$(bash signoff/lvs.sh $D/ext/$c.lvs.spice $B/lib/ovtac_hv.cdl $c $D/lvs.txt 2>&1); rc=$?
  if [ $rc != 0 ] && grep -q "do not match\|Mismatch\|failed pin matching" $D/lvs.txt; then
    pass $c "contact of pin $pin removed, caught by LVS: ${msg:0:120}"
  else fail $c "contact of pin $pin removed: LVS passed or failed for another reason: $msg"; fi
done
