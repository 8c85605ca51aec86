#!/bin/bash
# a CDL device's W or L just past netgen's tolerance in the kit's setup and just inside it (item
# <cell>@<w|l>@<up|down>[:<n>]: the cell's first CDL device (its n-th: make score's draw), changed by
# the least whole nm past 1 % of the mean of the two values netgen compares, in a copy of the library
# CDL; W is compared on the device's parallel group, which the setup merges; tests/damage/cdlfault.py): LVS of the cell's extraction must
# report a property error on the past copy, naming a device of the changed device's parallel group and
# the property (W for an L past the tolerance on a finger of a group: that finger no longer merges,
# and netgen compares the group's W with its own), and pass the inside copy (one nm less)
source "$(dirname "$0")/common.sh"
for it in "${ITEMS[@]}"; do
  item "$it"; IFS=@ read -r c p side <<< "$DES"
  if ! v=$(python3 tests/damage/cdlfault.py tol $B/lib/ovtac_hv.cdl $c $p $side $D/past.cdl $D/inside.cdl $A1 2>&1); then
    fail "$DES" "no damaged copy: $v"; continue
  fi
  read -r dev prop old past inside tot totp toti n group <<< "$v"
  want=$prop; [ $prop = l ] && [[ "$group" == *,* ]] && want=w
  what="$dev $prop $old -> $past (past) / $inside (inside)$([ "$n" -gt 1 ] && echo ", its $n parallel fingers $tot -> $totp / $toti")"
  mp=$(bash signoff/lvs.sh $B/ext/$c.lvs.spice $D/past.cdl $c $D/past.txt 2>&1); rp=$?
  mi=$(bash signoff/lvs.sh $B/ext/$c.lvs.spice $D/inside.cdl $c $D/inside.txt 2>&1); ri=$?
  named=""; for g in ${group//,/ }; do [[ "$mp" == *":$g: "* ]] && named=$g; done
  if [ $rp != 0 ] && [[ "$mp" == *"property errors: "*" $want circuit1: "* ]] && [ -n "$named" ] \
     && [ $ri = 0 ] && [[ "$mi" == *"match uniquely"* ]]; then
    pass "$DES" "$what: past caught on $named's $want (${mp#LVS $c: }), inside passes"
  else fail "$DES" "$what: want a property error on $want naming one of $group: past: $mp | inside: $mi"; fi
done
