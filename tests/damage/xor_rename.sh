#!/bin/bash
# a kit cell renamed into the library: the XOR against the kit cells must find it equal
source "$(dirname "$0")/common.sh"
k=$(pick $(ls ${SHARED:-../shared}/reference/hvl/gds/*.gds))
c=$(pick "${LOGIC[@]}")
cat > $D/rename.py <<'PY'
import pya
ly = pya.Layout(); ly.read(src)
ly.top_cell().name = name
ly.write(out)
PY
klayout -b -r $D/rename.py -rd src=$k -rd name=$c -rd out=$D/$c.gds > $D/rename.log 2>&1
klayout -b -r gen/xor_check.py -rd "ours=$D/$c.gds" -rd "kit=$(ls ${SHARED:-../shared}/reference/hvl/gds/*.gds | tr '\n' ' ') $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds" -rd report=$D/xor.txt > $D/xor.log 2>&1
if grep -q "^EQUAL $c " $D/xor.txt; then pass $c "caught by XOR: $(cat $D/xor.txt) ($(basename $k) renamed)"
else fail $c "XOR did not find $(basename $k) renamed to $c: $(cat $D/xor.txt)"; fi
