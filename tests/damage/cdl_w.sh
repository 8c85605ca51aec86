#!/bin/bash
# a CDL device with a wrong W (its first device, 0.1 um wider, whatever its size): LVS must report a
# property error (netgen still says "match")
source "$(dirname "$0")/common.sh"
c=$(pick "${INS[@]}")
awk -v c="$c" '
  $1==".SUBCKT" && $2==c {inside=1; done=0}
  inside && !done && $1 ~ /^X/ && match($0, /w=[0-9.]+/) {
    w = substr($0, RSTART+2, RLENGTH-2); $0 = substr($0, 1, RSTART-1) "w=" (w+0.1) substr($0, RSTART+RLENGTH); done=1 }
  $1==".ENDS" {inside=0}
  {print}' $B/lib/ovtac_hv.cdl > $D/wrong_w.cdl
dev=$(diff $B/lib/ovtac_hv.cdl $D/wrong_w.cdl | grep '^>' | cut -c3-)
msg=$(bash tests/lvs.sh $B/ext/$c.lvs.spice $D/wrong_w.cdl $c $D/lvs.txt 2>&1); rc=$?
if [ $rc != 0 ] && [[ "$msg" == *"property errors"* ]]; then
  pass $c "CDL device changed to '$dev': caught by LVS: ${msg:0:110}"
else fail $c "CDL device changed to '$dev': LVS said: $msg"; fi
