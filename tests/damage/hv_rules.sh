#!/bin/bash
# batch
# the rules no kit deck checks (signoff/hv_rules.drc, docs/drc_coverage.md): every cell between taps
# as make test's own tapped run places it (TAP|cell|TAP in one row and the same mirrored about the
# x axis, every cell whatever its width), and five damaged copies of that layout, one per rule, each damaged at every cell
# (in the cell's own coordinates, so a flipped row is damaged the same way). Every cell's group of
# rows must be caught in each copy, naming the rule:
#   hvntm.3   HVNTM cut back to 0.1 above the n-diffusion top (enclosure 0.185 asked)
#   hvntm.5   an HVNTM square 0.1 below the cell's first p-diffusion
#   hvntm.6a  an HVNTM square 0.1 beside the left tap's p-tap
#   hvntm.10  an HVNTM square 2 um left of the row's HVI, outside it
#   hvi.5     a low-voltage n-well square 0.5 um left of the row's HVI
source "$(dirname "$0")/common.sh"
rm -rf $DC; mkdir -p $DC
cells=(); for it in "${ITEMS[@]}"; do cells+=(${it%%:*}); done
klayout -b -r signoff/array_gds.py -rd gdsdir=$B/gds -rd "cells=${cells[*]} $TAP" -rd mode=tapped -rd out=$DC/tapped.gds > $DC/array.log 2>&1
read -r nb wn pt wp H <<< "$(tclsh <<<'source tech/template.tcl; puts "[tpl ndiff_y0] [tpl wn] [tpl pdiff_y1] [tpl wp] [tpl cell_h]"')"
cat > $DC/dmg.py <<'EOF'
# deliberate test bug (tests/damage/hv_rules.sh), applied to a copy of the tapped layout: at every
# cell named, the damage of one rule, drawn in the cell's coordinates
import pya
ly = pya.Layout(); ly.read(src)
top = ly.top_cell()
L = lambda l, d: ly.layer(l, d)
names = set(cells.split())
nt = float(nb) + float(wn); pb = float(pt) - float(wp); h = float(H)
dbu = ly.dbu
# the named cells' placements (cell coordinates to the layout's), then the layout flat
places = [i.dcplx_trans for i in top.each_inst() if i.cell.name in names]
tw = [i for i in top.each_inst() if i.cell.name.endswith("__tap_1")][0].cell.dbbox_per_layer(ly.find_layer(68, 20)).width()
top.flatten(True)
ptaps = pya.Region(top.begin_shapes_rec(L(65, 44))) & pya.Region(top.begin_shapes_rec(L(94, 20)))
hvi = pya.Region(top.begin_shapes_rec(L(75, 20)))
pdiff = pya.Region(top.begin_shapes_rec(L(65, 20))) & pya.Region(top.begin_shapes_rec(L(94, 20)))
hvntm = pya.Region(top.begin_shapes_rec(L(125, 20)))
def put(l, d, t, box): top.shapes(L(l, d)).insert(t * box)
def local(t, reg, x0, x1):
    # the shapes of reg within the cell's row between local x0 and x1, in the cell's coordinates
    win = (t * pya.DBox(x0, 0, x1, h)).to_itype(dbu)
    return [t.inverted() * p.bbox().to_dtype(dbu) for p in (reg & pya.Region(win)).each()]
cut = pya.Region()
for t in places:
    if rule == "hvntm.3":
        cut += pya.Region((t * pya.DBox(-50, nt + 0.1, 200, h)).to_itype(dbu))
    elif rule == "hvntm.5":
        # under the lowest part of the cell's p-diffusion near its left edge (the diffusion of a
        # narrow device starts higher: its pieces, lowest first)
        win = (t * pya.DBox(0, 0, 5, h)).to_itype(dbu)
        parts = (pdiff & pya.Region(win)).decompose_trapezoids_to_region()
        d = sorted([t.inverted() * p.bbox().to_dtype(dbu) for p in parts.each()], key=lambda b: (round(b.bottom, 3), b.left))[0]
        put(125, 20, t, pya.DBox(d.left, d.bottom - 0.1 - 0.7, d.left + 0.7, d.bottom - 0.1))
    elif rule == "hvntm.6a":
        b = sorted(local(t, ptaps, -tw, 0), key=lambda b: b.left)[0]
        put(125, 20, t, pya.DBox(b.right + 0.1, b.bottom, b.right + 0.8, b.bottom + 0.7))
    elif rule == "hvntm.10":
        # left of the row (an adder sits further in its row), outside HVI
        left = min(b.left for b in local(t, hvi, -200, 5))
        put(125, 20, t, pya.DBox(left - 2.7, 1.0, left - 2.0, 1.7))
    elif rule == "hvi.5":
        left = min(b.left for b in local(t, hvi, -200, 5))
        put(64, 20, t, pya.DBox(left - 0.5 - 1.0, 2.0, left - 0.5, 3.0))
if rule == "hvntm.3":
    top.shapes(L(125, 20)).clear(); top.shapes(L(125, 20)).insert(hvntm - cut)
ly.write(dst)
print("%s: %d cells damaged" % (rule, len(places)))
EOF
rules="hvntm.3 hvntm.5 hvntm.6a hvntm.10 hvi.5"
for rule in $rules; do
  ( klayout -b -r $DC/dmg.py -rd src=$DC/tapped.gds -rd dst=$DC/$rule.gds -rd rule=$rule -rd "cells=${cells[*]}" \
      -rd nb=$nb -rd wn=$wn -rd pt=$pt -rd wp=$wp -rd H=$H > $DC/$rule.log 2>&1
    bash signoff/hv_rules.sh $DC/$rule.gds $DC/$rule.lyrdb > $DC/$rule.deck.txt 2>&1 )
done
i=0
for c in "${cells[@]}"; do
  ok=1; msg=""
  for rule in $rules; do
    m=$(awk -v i=$i -v h=$H '$3 != "?" && $3 >= (4*i-0.5)*h && $3 < (4*i+3.5)*h {print $1}' $DC/$rule.lyrdb.markers 2>/dev/null | sort -u | tr '\n' ' ')
    if [[ " $m" == *" $rule "* ]]; then msg+="$rule caught; "; else ok=0; msg+="$rule NOT caught (${m:-no marker in this group}; $(tail -1 $DC/$rule.log)); "; fi
  done
  [ $ok = 1 ] && pass $c "signoff/hv_rules.drc: ${msg%; }" || fail $c "signoff/hv_rules.drc: ${msg%; }"
  i=$((i+1))
done
