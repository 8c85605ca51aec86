#!/bin/bash
# stage: tie DC / load test
# per-cell: yes
# The tie cells: DC level and 20 fF on the extracted netlist with parasitics, tt and ss (tests/tie.sh).
source "$(dirname "$0")/common.sh"
TIES=$(for c in ovtac_hv__tiehi_1 ovtac_hv__tielo_1; do printf '%s\n' $CELLS | grep -x $c; done)
[ -n "$TIES" ] || exit 0
bash gen/extract.sh $B/mag $B/ext pex ovtac_hv__tiehi_1 ovtac_hv__tielo_1 > $T/log/pex.log 2>&1
bash tests/tie.sh $B/ext $T/tie > $T/tie.txt 2>&1
for cell in $TIES; do
  case $cell in *__tiehi_*) k=hi;; *) k=lo;; esac
  if [ "$(grep -c "^tie .* ${k}_.* ok" $T/tie.txt)" = 6 ]; then rec tie_dc $cell PASS "6/6 within 50 mV (tt, ss)"
  else rec tie_dc $cell FAIL "$(grep -v ' ok$' $T/tie.txt | grep -m2 "$k\|did not" | tr '\n' ';')"; fi
done
exit 0
