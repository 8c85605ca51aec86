#!/bin/bash
# a CDL device with a wrong W (item <cell>:<n>: the cell's n-th device, 0.1 um wider, whatever its
# size) in a copy of the library CDL: LVS of the cell's extraction must report a property error
# (netgen still says "match")
source "$(dirname "$0")/common.sh"
for it in "${ITEMS[@]}"; do
  item "$it"; c=$DES; n=${A1:-1}
  awk -v c="$c" -v n=$n '
    $1==".SUBCKT" && $2==c {inside=1; k=0}
    inside && $1 ~ /^X/ && match($0, /w=[0-9.]+/) { k++
      if (k == n) { w = substr($0, RSTART+2, RLENGTH-2); $0 = substr($0, 1, RSTART-1) "w=" (w+0.1) substr($0, RSTART+RLENGTH) } }
    $1==".ENDS" {inside=0}
    {print}' $B/lib/ovtac_hv.cdl > $D/wrong_w.cdl
  dev=$(diff $B/lib/ovtac_hv.cdl $D/wrong_w.cdl | grep '^>' | cut -c3-)
  [ -n "$dev" ] || { fail $c "no device $n in the CDL of $c"; continue; }
  msg=$(bash signoff/lvs.sh $B/ext/$c.lvs.spice $D/wrong_w.cdl $c $D/lvs.txt 2>&1); rc=$?
  if [ $rc != 0 ] && [[ "$msg" == *"property errors"* ]]; then
    pass $c "CDL device $n changed to '$dev': caught by LVS: ${msg:0:110}"
  else fail $c "CDL device $n changed to '$dev': LVS said: $msg"; fi
done
