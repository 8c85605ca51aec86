#!/bin/bash
# the n-diffusion of a seeded logic cell moved 0.1 um towards the n-well (its GDS diff shapes below
# the well edge shifted up): the n+ diff to HV n-well space drops below 0.43 um; sky130A.lydrc
# (front-end checks on) on the cell between taps must report hvdifftap.18
source "$(dirname "$0")/common.sh"
c=$(pick "${LOGIC[@]}")
tap=$(printf '%s\n' "${ALL[@]}" | grep '__tap_')
mkdir -p $D/gds; cp $B/gds/$c.gds $B/gds/$tap.gds $B/gds/ovtac_hv__fill_*.gds $D/gds/
nw=$(tclsh <<<'source tech/template.tcl; puts [tpl nwell_y0]')
cat > $D/move.py <<'PY'
import pya
ly = pya.Layout(); ly.read(src)
top = ly.top_cell(); li = ly.layer(65, 20); n = 0
for s in list(top.shapes(li).each()):
    b = s.dbbox()
    if b.top < float(nw):
        s.transform(pya.DTrans(0, 0.1)); n += 1
ly.write(dst)
print("moved %d n-diffusion shapes up by 0.1 um" % n)
PY
klayout -b -r $D/move.py -rd src=$B/gds/$c.gds -rd dst=$D/gds/$c.gds -rd nw=$nw > $D/move.txt 2>&1
klayout -b -r gen/array_gds.py -rd gdsdir=$D/gds -rd "cells=$c $tap" -rd mode=tapped -rd out=$D/tapped.gds > $D/array.log 2>&1
msg=$(bash tests/lydrc.sh $D/tapped.gds ovtac_array $D/lydrc.lyrdb 2>&1); rc=$?
if [ $rc != 0 ] && [[ "$msg" == *"hvdifftap.18"* ]]; then pass $c "$(cat $D/move.txt): caught by sky130A.lydrc between taps: $msg"
else fail $c "$(cat $D/move.txt): sky130A.lydrc said: $msg"; fi
