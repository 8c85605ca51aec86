#!/bin/bash
# a C-element figure make test measures pushed over its target (c2_1 delay tt: Q-rise set to
# target + 50 ps in a copy of the measurements) with no row for it in a copy of docs/unmet.md:
# the unmet-list check must fail naming that figure
source "$(dirname "$0")/common.sh"
key="c2_1 delay tt"
grep -vF "| $key |" docs/unmet.md > $D/unmet.md
awk '$1=="C2PERF" && $2=="ovtac_hv__c2_1" && $3=="tt" {$4=470} {print}' $T/c2perf.txt > $D/c2perf.txt
out=$(bash tests/unmet_check.sh $D/unmet.md $D/c2perf.txt | grep -F "$key|")
if [[ "$out" == *"|FAIL|"*"not in"* ]]; then pass ovtac_hv__c2_1 "'$key' at 470 ps with no row: caught by the unmet-list check: ${out#*|FAIL|}"
else fail ovtac_hv__c2_1 "'$key' at 470 ps with no row, the check said: $out"; fi
