#!/bin/bash
# a kit cell renamed into the library: the XOR against the kit cells must find it equal
source "$(dirname "$0")/common.sh"
# (an hvl cell where the kit's hvl GDS is at hand, gen/hvl_gds.sh; else an hd cell)
HD=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
n=$(pick inv_1 inv_2 buf_2 or2_1 a21o_1 a22o_1)
if HVL=$(bash gen/hvl_gds.sh 2>/dev/null); then k=sky130_fd_sc_hvl__$n; else HVL=""; k=sky130_fd_sc_hd__$n; fi
# a kit cell of a per-cell GDS, or of the PDK's one library GDS
src=$(echo "$HVL" | grep "/$k.gds$" || { [ -n "$HVL" ] && echo "$HVL" | head -1; } || echo $HD)
c=$(pick "${LOGIC[@]}")
cat > $D/rename.py <<'PY'
import pya
ly = pya.Layout(); ly.read(src)
cell = ly.cell(kit)
cell.name = name
opt = pya.SaveLayoutOptions(); opt.select_cell(cell.cell_index())
ly.write(out, opt)
PY
klayout -b -r $D/rename.py -rd src=$src -rd kit=$k -rd name=$c -rd out=$D/$c.gds > $D/rename.log 2>&1
klayout -b -r gen/xor_check.py -rd "ours=$D/$c.gds" -rd "kit=$(echo $HVL) $HD" -rd report=$D/xor.txt > $D/xor.log 2>&1
if grep -q "^EQUAL $c " $D/xor.txt; then pass $c "caught by XOR: $(cat $D/xor.txt) ($k renamed)"
else fail $c "XOR did not find $k renamed to $c: $(cat $D/xor.txt)"; fi
