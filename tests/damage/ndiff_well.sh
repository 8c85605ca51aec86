#!/bin/bash
# batch
# the n-diffusion of each cell moved 0.1 um towards the n-well (its GDS diff shapes below the well
# edge shifted up) in a copy: the n+ diff to HV n-well space drops below 0.43 um; sky130A.lydrc
# (front-end checks on) on the copies, each between taps (one group of rows per copy, as make
# test's own tapped run groups them), must report hvdifftap.18 in every copy's group
source "$(dirname "$0")/common.sh"
rm -rf $DC; mkdir -p $DC/gds
cp $B/gds/*.gds $DC/gds/
nw=$(tclsh <<<'source tech/template.tcl; puts [tpl nwell_y0]')
H=$(tclsh <<<'source tech/template.tcl; puts [tpl cell_h]')
cat > $DC/move.py <<'EOF'
# deliberate test bug (tests/damage/ndiff_well.sh), applied to a copy of one cell's GDS
import pya
ly = pya.Layout(); ly.read(src)
top = ly.top_cell(); li = ly.layer(65, 20); n = 0
for s in list(top.shapes(li).each()):
    b = s.dbbox()
    if b.top < float(nw):
        s.transform(pya.DTrans(0, 0.1)); n += 1
ly.write(dst)
print("moved %d n-diffusion shapes up by 0.1 um" % n)
EOF
cells=()
for it in "${ITEMS[@]}"; do
  c=${it%%:*}; cells+=($c)
  klayout -b -r $DC/move.py -rd src=$B/gds/$c.gds -rd dst=$DC/gds/$c.gds -rd nw=$nw > $DC/$c.move.txt 2>&1
done
klayout -b -r signoff/array_gds.py -rd gdsdir=$DC/gds -rd "cells=${cells[*]} $TAP" -rd mode=tapped -rd out=$DC/tapped.gds > $DC/array.log 2>&1
msg=$(bash signoff/lydrc.sh $DC/tapped.gds ovtac_array $DC/lydrc.lyrdb 2>&1)
i=0
for c in "${cells[@]}"; do
  m=$(awk -v i=$i -v h=$H '$3 != "?" && $3 >= (4*i-0.5)*h && $3 < (4*i+3.5)*h {print $1}' $DC/lydrc.lyrdb.markers 2>/dev/null | sort | uniq -c | awk '{printf "%s x%d, ", $2, $1}')
  mv=$(tail -1 $DC/$c.move.txt)
  if [[ "$mv" != "moved "[1-9]* ]]; then fail $c "no n-diffusion moved: $mv"
  elif [[ "$m" == *"hvdifftap.18 "* ]]; then pass $c "$mv: caught by sky130A.lydrc between taps: ${m%, }"
  else fail $c "$mv: sky130A.lydrc said for this cell's group: ${m:-nothing} (${msg:0:80})"; fi
  i=$((i+1))
done
