#!/bin/bash
# batch
# a C-element figure make test measures pushed over its target (item: the figure's key with "+" for
# spaces, e.g. c2_1+delay+tt) in a copy of the measurements, with no row for it in a copy of
# docs/unmet.md: the unmet-list check must fail naming that figure
source "$(dirname "$0")/common.sh"
for it in "${ITEMS[@]}"; do
  item "$it"; key=${DES//+/ }
  # the figure's field in a C2PERF line (cell corner Q-rise Q-fall tran-rise tran-fall energy) and
  # a value past its target (tests/unmet_check.sh)
  case "$key" in
    "c2_1 delay tt") k=tt; f=4; v=470;;
    "c2_1 delay ss") k=ss; f=4; v=700;;
    "c2_1 Q transition tt") k=tt; f=6; v=250;;
    "c2_1 energy tt") k=tt; f=8; v=400;;
    *) fail $DES "no figure '$key' known to this case"; continue;;
  esac
  grep -vF "| $key |" docs/unmet.md > $D/unmet.md
  awk -v k=$k -v f=$f -v v=$v '$1=="C2PERF" && $2=="ovtac_hv__c2_1" && $3==k {$f=v} {print}' $T/c2perf.txt > $D/c2perf.txt
  out=$(bash tests/unmet_check.sh $D/unmet.md $D/c2perf.txt | grep -F "$key|")
  if [[ "$out" == *"|FAIL|"*"not in"* ]]; then pass $DES "'$key' at $v with no row: caught by the unmet-list check: ${out#*|FAIL|}"
  else fail $DES "'$key' at $v with no row, the check said: $out"; fi
done
