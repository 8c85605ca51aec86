#!/bin/bash
# tests/damage/run.sh <build> <testdir> <jobs> <list> — the damage cases of <list> (lines
# "<case> <item>": tests/damage/faults.txt, or make score's draw), <jobs> calls at a time; prints one
# result line per list line, in list order (a line without its result: FAIL)
here=$(dirname "$0")
B=$1; T=$2; NJ=${3:-1}; LIST=$4
[ -s "$LIST" ] || { echo "damage_list|$LIST|FAIL|no fault list"; exit 1; }
R=$T/damage/res; rm -rf $R; mkdir -p $R
cases=$(awk '{print $1}' $LIST | awk '!s[$0]++')
for c in $cases; do [ -r $here/$c.sh ] || echo "damage_$c|-|FAIL|no case script $here/$c.sh"; done
# the calls: a batch case once with all its items, any other once per item; the longest first
n=0
calls() {
  for c in $cases; do
    [ -r $here/$c.sh ] || continue
    items=$(awk -v c=$c '$1==c{print $2}' $LIST | tr '\n' ' ')
    if head -12 $here/$c.sh | grep -q '^# batch'; then echo "$c $items"
    else for it in $items; do echo "$c $it"; done; fi
  done | awk '{k = ($1 ~ /^(tap_sparse|block_|feedback_cut|input_swap|usage_snippet|hv_rules|ndiff_well|leakage|liberty_power)/) ? 0 : 1; print k, NR, $0}' | sort -k1,1n -k2,2n | cut -d' ' -f3-
}
while read -r c its; do
  while [ "$(jobs -rp | wc -l)" -ge "$NJ" ]; do wait -n; done
  n=$((n+1))
  mkdir -p $R/$n; bash $here/$c.sh "$B" "$T" $its > $R/$n/$c.res 2>&1 < /dev/null &
done < <(calls)
wait
while read -r c it; do
  d=${it%%:*}
  l=$(cat $R/*/$c.res 2>/dev/null | grep -F -m1 "damage_$c|$d|")
  [ -n "$l" ] && echo "$l" || echo "damage_$c|$d|FAIL|case produced no result: $(cat $R/*/$c.res 2>/dev/null | grep -v '^damage_' | tail -2 | tr '\n' ' ')"
done < $LIST
