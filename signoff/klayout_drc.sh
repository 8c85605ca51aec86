#!/bin/bash
# signoff/klayout_drc.sh <gds> <top> <report.lyrdb> : the kit's KLayout deck with feol, beol and
# offgrid on. Prints "<n> errors: <rules>"; exit 1 on any error or when the deck did not run.
gds=$(readlink -f "$1"); top=$2; rep=$(readlink -f "$(dirname "$3")")/$(basename "$3")
deck=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
[ -r "$deck" ] || { echo "kit KLayout deck $deck missing"; exit 1; }
rm -f "$rep"
klayout -b -r "$deck" -rd input="$gds" -rd top_cell="$top" -rd report="$rep" -rd feol=true -rd beol=true \
  -rd offgrid=true -rd floating_met=false -rd seal=false -rd thr=1 > "$rep.log" 2>&1
[ -s "$rep" ] || { echo "KLayout deck produced no report (see $rep.log)"; exit 1; }
python3 - "$rep" <<'PY'
import re, sys, collections
s = open(sys.argv[1]).read()
cats = re.findall(r'<item>.*?<category>\'?([^<\']*)\'?</category>', s, re.S)
n = len(cats)
c = collections.Counter(cats)
print("%d errors%s" % (n, (": " + ", ".join("%s x%d" % kv for kv in c.most_common(5))) if n else ""))
sys.exit(1 if n else 0)
PY
