#!/bin/bash
# stage: XOR against kit cells
# per-cell: yes
# Every cell's GDS XORed against every kit cell (signoff/xor_check.py): the hd library is in every
# install; the hvl cells from the PDK when it has them, else from $SHARED (gen/hvl_gds.sh). Without
# either, xor_kit fails naming where gen/hvl_gds.sh looked.
source "$(dirname "$0")/common.sh"
if HVL=$(bash gen/hvl_gds.sh 2> $T/log/hvl_gds.err); then
  rec xor_kit sky130_fd_sc_hvl PASS "$(echo "$HVL" | wc -l) GDS file(s) in $(dirname "$(echo "$HVL" | head -1)")"
else HVL=""; rec xor_kit sky130_fd_sc_hvl FAIL "the kit's hvl cells are missing: $(cat $T/log/hvl_gds.err)"; fi
KIT="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds $(echo $HVL)"
klayout -b -r signoff/xor_check.py -rd "ours=$(for c in $CELLS; do echo -n "$B/gds/$c.gds "; done)" -rd "kit=$KIT" \
  -rd report=$T/xor.txt > $T/log/xor.log 2>&1
# each line of the report: "differs <cell> ..." or "EQUAL <cell> <kit cell>"
for c in $CELLS; do
  l=$(awk -v c=$c '$2 == c' $T/xor.txt 2>/dev/null)
  case "$(echo "$l" | awk '{print $1}')" in
    differs) rec xor $c PASS "$l";;
    *) rec xor $c FAIL "${l:-no XOR result}";;
  esac
done
exit 0
