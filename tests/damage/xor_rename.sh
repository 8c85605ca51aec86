#!/bin/bash
# batch
# a kit cell renamed into the library, once for every cell name (its hvl counterpart, gen/cells.tcl
# OV_KIT, where the kit has one; else the kit's inv_1; an hd cell where the hvl GDS is not at hand,
# gen/hvl_gds.sh): one XOR run over all the copies must find each equal to a kit cell
source "$(dirname "$0")/common.sh"
rm -rf $DC; mkdir -p $DC
HD=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
if HVL=$(bash gen/hvl_gds.sh 2>/dev/null); then pre=sky130_fd_sc_hvl__; else HVL=""; pre=sky130_fd_sc_hd__; fi
# each item's kit counterpart (gen/cells.tcl OV_KIT, else inv_1), read once
declare -A KIT
while read -r c n; do KIT[$c]=$n; done < <(tclsh <<T
source tech/template.tcl
proc ov_die {m} { puts stderr \$m; exit 1 }
source gen/cells.tcl
foreach it {${ITEMS[*]}} { set c [lindex [split \$it :] 0]; set s [ov_short \$c]
    puts "\$c [expr {[dict exists \$::OV_KIT \$s] ? [dict get \$::OV_KIT \$s] : "inv_1"}]" }
T
)
cat > $DC/rename.py <<'EOF'
# deliberate test bug (tests/damage/xor_rename.sh): a kit cell saved under one of our names
import pya
ly = pya.Layout(); ly.read(src)
cell = ly.cell(kit)
cell.name = name
opt = pya.SaveLayoutOptions(); opt.select_cell(cell.cell_index())
ly.write(out, opt)
EOF
ours=""
for it in "${ITEMS[@]}"; do
  c=${it%%:*}; n=${KIT[$c]}
  k=$pre$n
  src=$(echo "$HVL" | grep "/$k.gds$")
  # (no hvl GDS of that name: the kit's inv_1)
  [ -n "$src" ] || { [ -n "$HVL" ] && k=${pre}inv_1 && src=$(echo "$HVL" | grep "/$k.gds$"); }
  [ -n "$src" ] || { src=$HD; [ -z "$HVL" ] || k=sky130_fd_sc_hd__inv_1; }
  echo "$c $k" >> $DC/renamed.txt
  klayout -b -r $DC/rename.py -rd src=$src -rd kit=$k -rd name=$c -rd out=$DC/$c.gds > $DC/$c.rename.log 2>&1
  [ -s $DC/$c.gds ] && ours+="$DC/$c.gds "
done
klayout -b -r signoff/xor_check.py -rd "ours=$ours" -rd "kit=$(echo $HVL) $HD" -rd report=$DC/xor.txt > $DC/xor.log 2>&1
while read -r c k; do
  if grep -q "^EQUAL $c " $DC/xor.txt; then pass $c "$k renamed to $c: caught by XOR: $(grep -m1 "^EQUAL $c " $DC/xor.txt)"
  else fail $c "XOR did not find $k renamed to $c: $(grep " $c\( \|$\)" $DC/xor.txt | head -1)"; fi
done < $DC/renamed.txt
