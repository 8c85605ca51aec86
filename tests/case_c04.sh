#!/bin/bash
# tests/case_c04.sh <case README.md> <magdir> <gdsdir> <unmet.md> <outdir> : case c-04 (issue 47),
# every arrangement of the case's table (tests/case_place.py) placed apart from the gate's own plan
# (tests/place_drc.tcl, tests/place_gds.py), and on each Magic drc(full) and the kit deck
# (signoff/klayout_drc.sh). One line per arrangement and run:
#   "case_c04|<arrangement> <magic|kit deck>|PASS|FAIL|<why>"
# The requirements (issue 1) ask 0 errors from both. A Magic count other than 0 stands as a listed
# miss only when docs/unmet.md's row "<cell> Magic drc(full) alone between two taps" holds this
# arrangement's count and rules in backquotes, as the gate's own TAP|cell|TAP run writes them
# ("unflipped <n>: ..." for R0, "mirrored <n>: ..." for MX; tests/drc_listed.sh): the case and the
# gate, each placing the cell its own way, must agree. The kit deck lists no miss: anything but 0
# fails. A table it cannot read, a run that gives no report: FAIL.
F=$1; MAG=$2; GDS=$3; U=$4; O=$5
MAGIC=${MAGIC:-magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc}
r() { echo "case_c04|$1|$2|$(echo "$3" | tr '\n' ' ')"; }
rm -rf $O; mkdir -p $O
if ! python3 tests/case_place.py $F > $O/placements.txt 2> $O/parse.txt; then
  r arrangement FAIL "the case's table could not be read: $(tail -2 $O/parse.txt)"; exit 0; fi
arr=$(awk '{print $1}' $O/placements.txt | awk '!s[$0]++')
$MAGIC tests/place_drc.tcl $MAG $O/placements.txt $O/magic.txt > $O/magic.log 2>&1 &
for a in $arr; do
  ( klayout -b -r tests/place_gds.py -rd gdsdir=$GDS -rd placements=$O/placements.txt -rd name=$a -rd out=$O/$a.gds \
      > $O/$a.gds.log 2>&1 && bash signoff/klayout_drc.sh $O/$a.gds placed $O/$a.lyrdb > $O/$a.kl.txt 2>&1
    echo $? > $O/$a.kl.rc ) &
done
wait
for a in $arr; do
  o=unflipped; grep -q "^$a MX " $O/placements.txt && o=mirrored
  cells=$(awk -v a=$a '$1==a && $3 !~ /__tap_/ {print $3}' $O/placements.txt | sort -u)
  l=$(awk -v a=$a '$1==a' $O/magic.txt 2>/dev/null)
  if [ -z "$l" ]; then r "$a magic" FAIL "no result (see $O/magic.log: $(grep -m1 ERROR $O/magic.log))"
  elif [[ ! "$l" =~ ^$a\ ([0-9]+)(:\ .*)?$ ]]; then r "$a magic" FAIL "unparsed line '$l' in $O/magic.txt"
  else
    n=${BASH_REMATCH[1]}; sig="$o ${l#$a }"
    if [ "$(echo "$cells" | grep -c .)" != 1 ]; then r "$a magic" FAIL "$n errors; the arrangement holds no single cell besides taps ($cells)"
    else
      key="${cells#*__} Magic drc(full) alone between two taps"; row=$(grep -F "| $key |" $U)
      if [ "$n" = 0 ]; then
        [ -z "$row" ] && r "$a magic" PASS "0 errors, as the requirements ask" \
          || r "$a magic" FAIL "0 errors, but '$key' is still listed in $U"
      elif [ -n "$row" ] && [[ "$row" == *"\`$sig\`"* ]]; then r "$a magic" PASS "$n errors ($sig): a listed miss ($U, '$key'), the same as the gate's TAP|cell|TAP"
      else r "$a magic" FAIL "$n errors ($sig), not the requirements' 0 and not what $U lists${row:+ (its row '$key' lists others)}"; fi
    fi
  fi
  k=$(tail -1 $O/$a.kl.txt 2>/dev/null)
  if [ "$(cat $O/$a.kl.rc 2>/dev/null)" = 0 ] && [ "$k" = "0 errors" ]; then r "$a kit deck" PASS "sky130A_mr.drc (feol, beol, offgrid): 0 errors"
  else r "$a kit deck" FAIL "sky130A_mr.drc: ${k:-no result ($(tail -1 $O/$a.gds.log 2>/dev/null))}"; fi
done
