#!/bin/bash
# tap_1 drawn 2 sites wide (the width it had under aligned tap columns), in a copy of the sources: in
# an inner row, with logic cells across its VGND edge, the hole its p-tap cuts in Magic's generated
# HVNTM leaves notches and slivers; tests/cases/tap_hvntm_sweep.tcl over every logic cell (as make
# test runs it on the real tap) must report hvntm.1/.2
source "$(dirname "$0")/common.sh"
LOGIC=$(printf '%s\n' "${ALL[@]}" | grep -v '__tap_\|__fill_' | tr '\n' ' ')
for it in "${ITEMS[@]}"; do
  item "$it"; c=$DES
  mkdir -p $D/src $D/mag
  cp -r tech gen leaves topologies $D/src/
  sed -i 's/^\( *tap_w *\)[0-9.]* /\10.96 /' $D/src/tech/template.tcl
  sed -i '1i # deliberate test bug (tests/damage/tap_narrow.sh), applied to this copy only: tap_w 0.96 (2 sites)' $D/src/tech/template.tcl
  (cd $D/src && $MAGIC gen/build.tcl $c $D/b > $D/build.log 2>&1)
  cp $B/mag/*.mag $D/mag/; cp $D/b/mag/$c.mag $D/mag/
  w=$(grep -o 'FIXED_BBOX 0 0 [0-9]*' $D/mag/$c.mag | awk '{print $4/200}')
  $MAGIC tests/cases/tap_hvntm_sweep.tcl $D/mag $D/sweep.txt $LOGIC > $D/sweep.log 2>&1
  r=$(tail -1 $D/sweep.txt 2>/dev/null)
  if [ "$w" = 0.96 ] && [[ "$r" == "hvntm "* ]] && [ "$(echo $r | awk '{print $2}')" -gt 0 ]; then
    pass $c "a ${w} um tap_1: the sweep reported $r configurations with hvntm errors, e.g. $(head -1 $D/sweep.txt | cut -c1-110)"
  else fail $c "tap width ${w:-?} um; sweep said: ${r:-no report (see $D/sweep.log)}"; fi
done
