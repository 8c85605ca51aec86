#!/bin/bash
# stage: drive ratios
# per-cell: yes
# Drive strength: an X2 / X4 cell's output current at least 1.7x / 3x that of its X1 (buf: inv_1), both
# directions (tests/drive.tcl on the extraction with parasitics; the X1 cells extracted here when the
# function stage did not).
source "$(dirname "$0")/common.sh"
ref() { local fam=${1%_*}; [ "$fam" = ovtac_hv__buf ] && echo ovtac_hv__inv_1 || echo ${fam}_1; }
REFS=$(for c in $FUNCCELLS; do [ "${c##*_}" = 1 ] || ref $c; done | sort -u)
MISS=$(for r in $REFS; do printf '%s\n' $FUNCCELLS | grep -qx $r || echo $r; done)
[ -z "$MISS" ] || bash gen/extract.sh $B/mag $B/ext pex $MISS > $T/log/pex_drive.log 2>&1
tclsh tests/drive.tcl $B/ext $T/drive $(printf '%s\n' $FUNCCELLS $MISS) > $T/drive.txt 2>&1
for c in $FUNCCELLS; do
  d=${c##*_}; [ "$d" = 1 ] && continue
  r=$(ref $c)
  read -r _ _ dn up <<< "$(grep "^DRIVE $c " $T/drive.txt)"
  read -r _ _ dn1 up1 <<< "$(grep "^DRIVE $r " $T/drive.txt)"
  need=$([ "$d" = 2 ] && echo 1.7 || echo 3.0)
  ok=$(awk -v a=$dn -v b=$up -v a1=$dn1 -v b1=$up1 -v n=$need \
    'BEGIN{print (a1>0 && b1>0 && a/a1>=n && b/b1>=n) ? 1 : 0}')
  msg=$(awk -v a=$dn -v b=$up -v a1=$dn1 -v b1=$up1 -v r=${r#ovtac_hv__} \
    'BEGIN{printf "down %.0f uA (%.2fx %s), up %.0f uA (%.2fx)", a, a/a1, r, b, b/b1}')
  [ "$ok" = 1 ] && rec drive_ratio $c PASS "$msg, need ${need}x" || rec drive_ratio $c FAIL "$msg, need ${need}x"
done
exit 0
