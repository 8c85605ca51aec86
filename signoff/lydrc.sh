#!/bin/bash
# signoff/lydrc.sh <gds> <top> <report.lyrdb> : the kit's second KLayout deck, sky130A.lydrc, with
# its front-end checks switched on (FEOL = true; it holds the hvdifftap.*, hvntm.*, hvpoly.* and
# difftap.* relational rules that neither Magic nor sky130A_mr.drc checks). The deck is read from
# the PDK at run time; only its documented FEOL flag is switched, in a copy under build/.
# Prints "<n> markers: <rule> xN, ..." and writes <report>.markers (one "rule x y" per marker);
# exit 1 on any marker or when the deck did not run.
gds=$(readlink -f "$1"); top=$2; rep=$(readlink -f "$(dirname "$3")")/$(basename "$3")
src=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A.lydrc
[ -r "$src" ] || { echo "kit KLayout deck $src missing (set PDK_ROOT)"; exit 1; }
deck=$(dirname "$rep")/sky130A_feol.$$.drc
python3 - "$src" "$deck" <<'PY' || { echo "could not switch FEOL on in $src"; exit 1; }
import re, sys, html
s = open(sys.argv[1]).read()
m = re.search(r'<text>(.*)</text>', s, re.S)
if not m: sys.exit("no <text> element")
t = html.unescape(m.group(1))
t2, n = re.subn(r'^FEOL\s*=\s*false', 'FEOL = true', t, count=1, flags=re.M)
if n != 1: sys.exit("no 'FEOL = false' line")
open(sys.argv[2] + ".tmp", "w").write(t2)
import os; os.replace(sys.argv[2] + ".tmp", sys.argv[2])
PY
rm -f "$rep"
klayout -b -r "$deck" -rd input="$gds" -rd topcell="$top" -rd report="$rep" > "$rep.log" 2>&1
rm -f "$deck"
[ -s "$rep" ] || { echo "sky130A.lydrc produced no report (see $rep.log)"; exit 1; }
python3 "$(dirname "$0")/lyrdb_markers.py" "$rep"
