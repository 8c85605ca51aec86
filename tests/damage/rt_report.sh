#!/bin/bash
# a copy of the committed sweep report (docs/rt_sweep.txt) with one margin's last digit changed: the
# report check (tests/rt_report.sh) against this run's margins must fail naming that macro and corner
source "$(dirname "$0")/common.sh"
M=$T/rt_margins.txt
[ -s $M ] || { fail rt_sweep "no margins of this run in $M"; exit; }
line=$(pick $(grep -n '^RTMIN' docs/rt_sweep.txt | cut -d: -f1))
awk -v n=$line 'NR == n { $4 = sprintf("%.1f", $4 + 0.1) } { print }' docs/rt_sweep.txt > $D/rt_sweep.txt
what=$(sed -n ${line}p $D/rt_sweep.txt | awk '{print $2 " " $3 " now " $4}')
out=$(bash tests/rt_report.sh $D/rt_sweep.txt $M)
key=$(sed -n ${line}p $D/rt_sweep.txt | awk '{sub(/_flat/, "", $2); split($3, k, "_"); print $2 " " k[1]}')
if echo "$out" | grep -q "^$key|FAIL|"; then pass "${key% *}" "$what: caught by the report check: $(echo "$out" | grep "^$key|FAIL|" | cut -d'|' -f3)"
else fail "${key% *}" "$what: report check said: $(echo "$out" | tr '\n' ';')"; fi
