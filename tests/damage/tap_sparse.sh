#!/bin/bash
# a block without its tap columns, item <block>: in a copy of the block's DEF every tap_1 that is not
# at a row's end taken out (the row-end taps kept). Both the block's tap check (signoff/tap_check.py)
# and Magic drc(full) on the copy merged to GDS as the block flow merges it (blocks/merge_gds.py;
# LU.2/LU.3: a diffusion farther than 15 um from every tap of its well or substrate) must catch it.
# A block whose rows are too short for a tap column (add4's) has nothing to take out: FAIL
source "$(dirname "$0")/common.sh"
source "$(dirname "$0")/blocks.sh"
# the rules of a Magic report, shortened to "<rule> x<n>": rules "" the LU ones, rules -v the rest (the
# gaps the taps leave also end n-wells short of a p-diffusion and leave n-wells without a tap)
rules() { sed -nE 's/^ *([0-9]+) x .*\(([^()]*)\)$/\2 x\1/p' $D/magic_drc.rpt 2>/dev/null | grep $1 '^LU\.[23] ' | paste -sd ',' | sed 's/,/, /g'; }
for it in "${ITEMS[@]}"; do
  item "$it"
  block $DES "BDEF BMDRC" || continue
  # the block itself passes both checks (else their failure on the copy would prove nothing)
  t0=$(python3 signoff/tap_check.py $BDEF $SLEF 2>&1) || { fail $DES "the block's own tap check fails: $t0"; continue; }
  grep -q '(LU\.[23])' $BMDRC && { fail $DES "the block's own Magic drc(full) reports LU.2/LU.3: $(grep '(LU\.' $BMDRC | tr -s ' ' | tr '\n' ';')"; continue; }
  python3 - $BDEF $D/$DES.def $SLEF > $D/cut.txt 2>&1 <<'PY'
# deliberate test bug (tests/damage/tap_sparse.sh), applied to a copy of the DEF only: the taps
# between a row's ends taken out
import re, sys
s = open(sys.argv[1]).read()
u = int(re.search(r'UNITS DISTANCE MICRONS (\d+)', s).group(1))
tw = round(float(re.search(r'MACRO ovtac_hv__tap_1\b.*?SIZE ([\d.]+) BY', open(sys.argv[3]).read(), re.S).group(1)) * u)
rows = {int(m.group(2)): (int(m.group(1)), int(m.group(1)) + int(m.group(3)) * int(m.group(4)))
        for m in re.finditer(r'^ROW \S+ \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) \d+ ;', s, re.M)}
tap = re.compile(r'^\s*- (\S+) ovtac_hv__tap_1\s[^;]*?\( (-?\d+) (-?\d+) \)[^;]*;\n', re.M)
gone, kept = [], 0
def cut(m):
    global kept
    x, y = int(m.group(2)), int(m.group(3))
    if y in rows and x not in (rows[y][0], rows[y][1] - tw):
        gone.append(m.group(1)); return ""
    kept += 1
    return m.group(0)
out = tap.sub(cut, s)
n = int(re.search(r'^COMPONENTS (\d+) ;', out, re.M).group(1)) - len(gone)
out = re.sub(r'^COMPONENTS \d+ ;', 'COMPONENTS %d ;' % n, out, count=1, flags=re.M)
open(sys.argv[2], 'w').write(out)
if not gone:
    print("NONE: the block has no tap column: its %d rows (%s um wide) hold only their %d row-end taps"
          % (len(rows), "/".join(sorted({"%g" % ((b - a) / u) for a, b in rows.values()})), kept)); sys.exit(0)
print("CUT %d tap_1 of the tap columns taken out of %d rows, %d row-end taps kept (%s%s)"
      % (len(gone), len(rows), kept, " ".join(gone[:6]), " ..." if len(gone) > 6 else ""))
PY
  cut=$(grep -m1 '^CUT ' $D/cut.txt); cut=${cut#CUT }
  if [ -z "$cut" ]; then fail $DES "no tap taken out: $(sed -n 's/^NONE: //p' $D/cut.txt | grep -m1 . || tail -2 $D/cut.txt | tr '\n' ' ')"; continue; fi
  tl=$(python3 signoff/tap_check.py $D/$DES.def $SLEF 2>&1); trc=$?
  klayout -b -r blocks/merge_gds.py -rd in_def=$D/$DES.def -rd top=$DES -rd lefs="$TLEF $SLEF" -rd gdsdir=$B/gds \
      -rd layermap=$LMAP -rd out=$D/$DES.gds > $D/merge.log 2>&1
  # (a merge that lost a LEF macro or a via places cells wrongly: its errors would prove nothing)
  bad=$(grep -m2 "not found in LEF\|Invalid via\|^ERROR" $D/merge.log | tr '\n' ' ')
  if [ -n "$bad" ] || [ ! -s $D/$DES.gds ]; then fail $DES "$cut: the merge of the copy went wrong: ${bad:-$(tail -1 $D/merge.log)}"; continue; fi
  # Magic drc(full) on the whole merged copy, as the block flow runs it (signoff/gds_check.tcl, its
  # DRC step only)
  (g=$PWD/signoff/gds_check.tcl; cd $D && $MAGIC $g $DES.gds $DES . drc > magic.log 2>&1)
  lu=$(rules ""); oth=$(rules -v)
  if [ $trc != 0 ] && [[ "$tl" == *"FAIL: "*"more than tap_max"* ]] && [ -n "$lu" ]; then
    pass $DES "$cut: caught by the tap check (${tl##*FAIL: }) and by Magic drc(full) on the merged copy ($(head -1 $D/magic_drc.rpt): $lu${oth:+; also $oth})"
  else fail $DES "$cut: tap check said: $tl | Magic drc(full) said: $(head -1 $D/magic_drc.rpt 2>/dev/null || echo "no report (see $D/magic.log)")${lu:+ $lu}${oth:+ $oth}"; fi
done
