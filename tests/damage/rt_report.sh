#!/bin/bash
# batch
# a copy of the committed sweep report (docs/rt_sweep.txt) with one margin changed by 0.1 ps (item
# <macro>@<tt|ss>), one copy per item: the report check (tests/rt_report.sh) against this run's
# margins must fail naming that macro and corner, and only it
source "$(dirname "$0")/common.sh"
M=$T/rt_margins.txt
for it in "${ITEMS[@]}"; do
  item "$it"; m=${DES%@*}; k=${DES#*@}
  [ -s $M ] || { fail $DES "no margins of this run in $M"; continue; }
  line=$(grep -n "^RTMIN ${m}_flat ${k}_" docs/rt_sweep.txt | cut -d: -f1)
  [ -n "$line" ] || { fail $DES "no RTMIN line of $m at $k in docs/rt_sweep.txt"; continue; }
  awk -v n=$line 'NR == n { $4 = sprintf("%.1f", $4 + 0.1) } { print }' docs/rt_sweep.txt > $D/rt_sweep.txt
  what=$(sed -n ${line}p $D/rt_sweep.txt | awk '{print $2 " " $3 " now " $4}')
  out=$(bash tests/rt_report.sh $D/rt_sweep.txt $M)
  if echo "$out" | grep -q "^$m $k|FAIL|" && [ "$(echo "$out" | grep -c '|FAIL|')" = 1 ]; then
    pass $DES "$what: caught by the report check: $(echo "$out" | grep "^$m $k|FAIL|" | cut -d'|' -f3)"
  else fail $DES "$what: report check said: $(echo "$out" | tr '\n' ';')"; fi
done
