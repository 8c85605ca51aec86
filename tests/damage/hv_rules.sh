#!/bin/bash
# the rules no kit deck checks (tests/hv_rules.drc, docs/drc_coverage.md), one damaged copy each of
# a seeded logic cell between two taps; every copy must be caught naming its rule:
#   hvntm.3   HVNTM cut back to 0.1 above the n-diffusion top (enclosure 0.185 asked)
#   hvntm.5   an HVNTM square 0.1 below the p-diffusion
#   hvntm.6a  an HVNTM square 0.1 beside the left tap's p-tap
#   hvntm.10  an HVNTM square 2 um left of the row, outside HVI
#   hvi.5     a low-voltage n-well square 0.5 um left of the row's HVI
source "$(dirname "$0")/common.sh"
# (a cell that fits a full row's segment, alone in one row as TAP|cell|TAP: not the adders, which
# gen/array_plan.tcl puts in the inner row of three)
c=$(pick $(printf '%s\n' "${LOGIC[@]}" | grep -v '__eofa_'))
tap=$(printf '%s\n' "${ALL[@]}" | grep '__tap_')
klayout -b -r gen/array_gds.py -rd gdsdir=$B/gds -rd "cells=$c $tap" -rd mode=tapped -rd out=$D/tapped.gds > $D/array.log 2>&1
read -r nb wn pt wp tw <<< "$(tclsh <<<'source tech/template.tcl; puts "[tpl ndiff_y0] [tpl wn] [tpl pdiff_y1] [tpl wp] [tpl tap_w]"')"
cat > $D/dmg.py <<'PY'
import pya
ly = pya.Layout(); ly.read(src)
top = ly.top_cell(); top.flatten(True)
L = lambda l, d: ly.layer(l, d)
nt = float(nb) + float(wn); pb = float(pt) - float(wp)
r = pya.Region(top.begin_shapes_rec(L(65, 44))) & pya.Region(top.begin_shapes_rec(L(94, 20)))
ptap = sorted(r.each(), key=lambda p: p.bbox().left)[0].bbox()
dbu = ly.dbu
def box(l, d, x0, y0, x1, y1): top.shapes(L(l, d)).insert(pya.DBox(x0, y0, x1, y1))
if rule == "hvntm.3":
    hv = pya.Region(top.begin_shapes_rec(L(125, 20)))
    keep = hv & pya.Region(pya.DBox(-100, -100, 1000, nt + 0.1).to_itype(dbu))
    top.shapes(L(125, 20)).clear(); top.shapes(L(125, 20)).insert(keep)
elif rule == "hvntm.5":
    box(125, 20, float(tw) + 0.54, pb - 0.1 - 0.7, float(tw) + 1.24, pb - 0.1)
elif rule == "hvntm.6a":
    b = ptap.to_dtype(dbu); box(125, 20, b.right + 0.1, b.bottom, b.right + 0.8, b.bottom + 0.7)
elif rule == "hvntm.10":
    box(125, 20, -2.7, 1.0, -2.0, 1.7)
elif rule == "hvi.5":
    hv = pya.Region(top.begin_shapes_rec(L(75, 20))).bbox().to_dtype(dbu)
    box(64, 20, hv.left - 0.5 - 1.0, 2.0, hv.left - 0.5, 3.0)
ly.write(dst)
PY
ok=1; msg=""
for rule in hvntm.3 hvntm.5 hvntm.6a hvntm.10 hvi.5; do
  klayout -b -r $D/dmg.py -rd src=$D/tapped.gds -rd dst=$D/$rule.gds -rd rule=$rule -rd nb=$nb -rd wn=$wn -rd pt=$pt -rd wp=$wp -rd tw=$tw > $D/$rule.log 2>&1
  m=$(bash tests/hv_rules.sh $D/$rule.gds $D/$rule.lyrdb 2>&1); rc=$?
  if [ $rc != 0 ] && [[ "$m" == *"$rule "* ]]; then msg+="$rule caught; "; else ok=0; msg+="$rule NOT caught ($m); "; fi
done
[ $ok = 1 ] && pass $c "tests/hv_rules.drc: ${msg%; }" || fail $c "tests/hv_rules.drc: ${msg%; }"
