#!/bin/bash
# a CDL device's W or L just past netgen's tolerance in the kit's setup and just inside it (item
# <cell>@<w|l>@<up|down>[:<n>]: the cell's first CDL device (its n-th: make score's draw), changed by the least whole nm past 1 % of the
# mean of the two values netgen compares, in a copy of the library CDL; W is compared on the device's
# parallel group, which the setup merges; tests/damage/cdlfault.py): LVS of the cell's extraction must
# report a property error on the past copy and pass the inside copy (one nm less)
source "$(dirname "$0")/common.sh"
for it in "${ITEMS[@]}"; do
  item "$it"; IFS=@ read -r c p side <<< "$DES"
  if ! v=$(python3 tests/damage/cdlfault.py tol $B/lib/ovtac_hv.cdl $c $p $side $D/past.cdl $D/inside.cdl $A1 2>&1); then
    fail "$DES" "no damaged copy: $v"; continue
  fi
  read -r dev prop old past inside tot totp toti n <<< "$v"
  what="$dev $prop $old -> $past (past) / $inside (inside)$([ "$n" -gt 1 ] && echo ", its $n parallel fingers $tot -> $totp / $toti")"
  mp=$(bash signoff/lvs.sh $B/ext/$c.lvs.spice $D/past.cdl $c $D/past.txt 2>&1); rp=$?
  mi=$(bash signoff/lvs.sh $B/ext/$c.lvs.spice $D/inside.cdl $c $D/inside.txt 2>&1); ri=$?
  if [ $rp != 0 ] && [[ "$mp" == *"property errors: "*"circuit2:"* ]] && [ $ri = 0 ] && [[ "$mi" == *"match uniquely"* ]]; then
    pass "$DES" "$what: past caught (${mp#LVS $c: }), inside passes"
  else fail "$DES" "$what: past: $mp | inside: $mi"; fi
done
