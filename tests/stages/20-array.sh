#!/bin/bash
# stage: abutment array DRC
# per-cell: yes
# The abutment array (three rows, the middle flipped): Magic (from .mag) and the kit's KLayout deck
# (assembled from the per-cell GDS); an inner row's tap with every logic cell across its VGND edge at
# every offset (Magic's HVNTM); sky130A.lydrc with front-end checks (hvdifftap.*, hvntm.*, hvpoly.*)
# and signoff/hv_rules.drc (the thick-oxide rules no kit deck checks, docs/drc_coverage.md) on the
# array and on every cell alone between two taps (one row per cell, the pending cells in rows after
# the library's; markers are attributed to the cell by row).
source "$(dirname "$0")/common.sh"
$MAGIC signoff/drc.tcl $B/mag $T/drc/array.magic.txt array $CELLS > $T/log/array.drc.log 2>&1 &
$MAGIC tests/cases/tap_hvntm_sweep.tcl $B/mag $T/drc/tap_hvntm_sweep.txt $LOGIC > $T/log/tap_hvntm_sweep.log 2>&1 &
klayout -b -r signoff/array_gds.py -rd gdsdir=$B/gds -rd "cells=$CELLS" -rd out=$T/array.gds \
  > $T/log/array_gds.log 2>&1 \
  && bash signoff/klayout_drc.sh $T/array.gds ovtac_array $T/drc/array.lyrdb > $T/log/array.kl.log 2>&1
klrc=$?
wait
n=$(awk '$1=="array"{print $2}' $T/drc/array.magic.txt 2>/dev/null)
if [ "$n" = 0 ]; then rec magic_drc_array all PASS "0 errors, 3 rows, middle flipped"
else rec magic_drc_array all FAIL \
  "${n:-no report} errors: $(sed -n 2,4p $T/drc/array.magic.txt 2>/dev/null | tr '\n' ';')"; fi
r=$(tail -1 $T/drc/tap_hvntm_sweep.txt 2>/dev/null)
if [[ "$r" =~ ^hvntm\ 0\ of\ [1-9] ]]; then
  rec tap_hvntm_sweep $TAP PASS "Magic drc(full): $r configurations with hvntm errors (tests/cases/tap_hvntm_sweep.tcl)"
else rec tap_hvntm_sweep $TAP FAIL \
  "${r:-no report (see $T/log/tap_hvntm_sweep.log)}: $(head -2 $T/drc/tap_hvntm_sweep.txt 2>/dev/null | tr '\n' ';')"
fi
[ $klrc = 0 ] && rec klayout_drc_array all PASS "$(tail -1 $T/log/array.kl.log)" \
  || rec klayout_drc_array all FAIL "$(tail -1 $T/log/array.kl.log)"
klayout -b -r signoff/array_gds.py -rd gdsdir=$B/gds -rd "cells=$CELLS $PENDING" -rd mode=tapped -rd out=$T/tapped.gds \
  > $T/log/tapped_gds.log 2>&1
bash signoff/lydrc.sh $T/array.gds ovtac_array $T/drc/array.ly.lyrdb > $T/log/array.ly.log 2>&1 &
bash signoff/hv_rules.sh $T/array.gds $T/drc/array.hv.lyrdb > $T/log/array.hv.log 2>&1 &
bash signoff/hv_rules.sh $T/tapped.gds $T/drc/tapped.hv.lyrdb > $T/log/tapped.hv.log 2>&1 &
bash signoff/lydrc.sh $T/tapped.gds ovtac_array $T/drc/tapped.ly.lyrdb > $T/log/tapped.ly.log 2>&1
wait
H=$(tclsh <<<'source tech/template.tcl; puts [tpl cell_h]')
for k in ly:lydrc:"sky130A.lydrc (FEOL)" hv:hv_rules:"signoff/hv_rules.drc"; do
  IFS=: read -r x chk what <<< "$k"
  # the wrappers print "<n> markers[: ...]"
  l=$(tail -1 $T/log/array.$x.log)
  [ "$(echo "$l" | awk '{print ($1 == "0" && $2 == "markers")}')" = 1 ] \
    && rec ${chk}_array all PASS "$what: 0 markers" \
    || rec ${chk}_array all FAIL "$what: $l"
  i=0
  for c in $CELLS $PENDING; do
    case $c in *__tap_*) continue;; esac
    m=$(awk -v i=$i -v h=$H '$3 != "?" && $3 >= (4*i-0.5)*h && $3 < (4*i+3.5)*h {print $1}' \
      $T/drc/tapped.$x.lyrdb.markers 2>/dev/null | sort | uniq -c | awk '{printf "%s x%d, ", $2, $1}')
    if [ ! -s $T/drc/tapped.$x.lyrdb ]; then rec $chk $c FAIL "$what did not run: $(tail -1 $T/log/tapped.$x.log)"
    elif [ -z "$m" ]; then rec $chk $c PASS "$what, TAP|cell|TAP: 0 markers"
    else rec $chk $c FAIL "$what, TAP|cell|TAP: ${m%, }"; fi
    i=$((i+1))
  done
  u=$(awk '$3=="?"' $T/drc/tapped.$x.lyrdb.markers 2>/dev/null | wc -l)
  [ "$u" = 0 ] || rec $chk unattributed FAIL "$u markers without a position in $T/drc/tapped.$x.lyrdb"
done
exit 0
