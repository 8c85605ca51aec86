#!/bin/bash
# the only contact of a node removed: the poly contact under an input pin; LVS must fail
source "$(dirname "$0")/common.sh"
c=$(pick "${INS[@]}")
pin=$(pick $(gen/pins.sh $c input))
mkdir -p $D/mag $D/ext; cp $B/mag/*.mag $D/mag/
cat > $D/cut.tcl <<TCL
load $c
# the input pin $pin: replace its poly contact by plain poly and li1 (same shapes, no cut)
set fh [open $c.mag]; set txt [read \$fh]; close \$fh
regexp -line {^[fr]label locali (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* $pin\$} \$txt -> x0 y0 x1 y1
snap internal
box \$x0 \$y0 \$x1 \$y1
erase pc
paint poly
paint locali
save $c
quit -noprompt
TCL
(cd $D/mag && $MAGIC $D/cut.tcl > $D/cut.log 2>&1)
bash gen/extract.sh $D/mag $D/ext lvs $c > $D/ext.log 2>&1
msg=$(bash tests/lvs.sh $D/ext/$c.lvs.spice $B/lib/ovtac_hv.cdl $c $D/lvs.txt 2>&1); rc=$?
if [ $rc != 0 ] && grep -q "do not match\|Mismatch\|failed pin matching" $D/lvs.txt; then
  pass $c "contact of pin $pin removed, caught by LVS: ${msg:0:120}"
else fail $c "LVS passed or failed for another reason: $msg"; fi
