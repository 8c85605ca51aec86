#!/bin/bash
# batch
# a spacing cut below its rule: a met1 patch 0.07 um above the VGND rail (met1.2 asks 0.14), near
# the cell's left edge (x 0.6 um, or the middle of a narrower cell), in a copy of each cell's
# layout; Magic drc(full) with the copy between two taps must report met1.2 for every copy. One
# Magic run for every copy but the tap's, whose copy is checked alone (it is every copy's neighbour)
source "$(dirname "$0")/common.sh"
rm -rf $DC; mkdir -p $DC/cells/mag $DC/tap/mag
cp $B/mag/*.mag $DC/cells/mag/; cp $B/mag/*.mag $DC/tap/mag/
cells=(); taps=()
for it in "${ITEMS[@]}"; do [ "${it%%:*}" = "$TAP" ] && taps+=($TAP) || cells+=(${it%%:*}); done
for g in cells tap; do
  if [ $g = cells ]; then set -- "${cells[@]}"; else set -- "${taps[@]}"; fi
  [ $# -gt 0 ] || continue
  {
    echo "# deliberate test bug (tests/damage/spacing.sh), applied to these copies only"
    for c in "$@"; do
      w=$(grep -o 'FIXED_BBOX 0 0 [0-9]*' $DC/$g/mag/$c.mag | awk '{print $4/200}')
      x0=$(awk -v w=${w:-0} 'BEGIN{x=0.6; if (x+0.14 > w-0.1) x=w/2-0.07; printf "%.2f", x}')
      echo "load $c"; echo "box ${x0}um 0.31um $(awk -v x=$x0 'BEGIN{printf "%.2f", x+0.14}')um 0.45um"; echo "paint metal1"; echo "save $c"
    done
    echo "quit -noprompt"
  } > $DC/$g/cut.tcl
  (cd $DC/$g/mag && $MAGIC $DC/$g/cut.tcl > $DC/$g/cut.log 2>&1)
  $MAGIC signoff/drc.tcl $DC/$g/mag $DC/$g/drc.txt tapped "$@" > $DC/$g/drc.log 2>&1
  for c in "$@"; do
    r=$(awk -v c=$c '$1 ~ /^ovtac_hv__/ {f = ($1 == c)} f' $DC/$g/drc.txt 2>/dev/null)
    if cmp -s $DC/$g/mag/$c.mag $B/mag/$c.mag; then fail $c "the copy was not changed (see $DC/$g/cut.log)"
    elif echo "$r" | grep -q "(met1.2)"; then pass $c "caught by Magic DRC between taps: $(echo "$r" | grep -m1 met1.2 | tr -s ' ')"
    else fail $c "Magic DRC did not report met1.2 on the cut copy: ${r:-no report (see $DC/$g/drc.log)}"; fi
  done
done
