#!/bin/bash
# the routed allcells block with its tap columns taken out (every row's end taps kept).
# Both the block's tap check
# (tests/tap_check.py) and Magic drc(full) on the merged GDS (LU.2/LU.3: a diffusion farther than
# 15 um from every tap of its well or substrate) must catch it
source "$(dirname "$0")/common.sh"
R=$B/blocks/allcells
[ -s $R/allcells.def ] || { fail allcells "no routed allcells DEF in $R"; exit; }
python3 - $R/allcells.def $D/allcells.def > $D/cut.txt <<'PY'
import re, sys
s = open(sys.argv[1]).read()
rows = {int(m.group(2)): (int(m.group(1)), int(m.group(1)) + int(m.group(3)) * int(m.group(4)))
        for m in re.finditer(r'^ROW \S+ \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) \d+ ;', s, re.M)}
tap = re.compile(r'^\s*- (\S+) ovtac_hv__tap_1 .*?\( (-?\d+) (-?\d+) \).*?;\n', re.M | re.S)
ends = {}
for m in tap.finditer(s):
    x, y = int(m.group(2)), int(m.group(3))
    lo, hi = ends.get(y, (x, x)); ends[y] = (min(lo, x), max(hi, x))
gone = []
def cut(m):
    x, y = int(m.group(2)), int(m.group(3))
    if y in rows and ends[y][0] < x < ends[y][1]:
        gone.append(m.group(1)); return ""
    return m.group(0)
out = tap.sub(cut, s)
n = int(re.search(r'^COMPONENTS (\d+) ;', out, re.M).group(1)) - len(gone)
out = re.sub(r'^COMPONENTS \d+ ;', 'COMPONENTS %d ;' % n, out, flags=re.M)
open(sys.argv[2], 'w').write(out)
print("%d taps of the tap columns taken out (%s)" % (len(gone), " ".join(gone)))
PY
tl=$(python3 tests/tap_check.py $D/allcells.def lib/ovtac_hv.lef 2>&1); trc=$?
klayout -b -r blocks/merge_gds.py -rd in_def=$D/allcells.def -rd top=allcells -rd lefs="lib/ovtac_hv_tech.tlef lib/ovtac_hv.lef" -rd gdsdir=$B/gds \
    -rd layermap=$PDK_ROOT/$PDK/libs.tech/klayout/tech/sky130A.map -rd out=$D/allcells.gds > $D/merge.log 2>&1
( cd $D && magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc $OLDPWD/blocks/gds_check.tcl allcells.gds allcells . >> merge.log 2>&1 )
lu=$(grep -c "(LU\.[23])" $D/magic_drc.rpt 2>/dev/null)
if [ "$(grep -c 'taken out' $D/cut.txt)" = 1 ] && ! grep -q '^0 taps' $D/cut.txt && [ $trc != 0 ] && [ "${lu:-0}" -ge 1 ]; then
  pass allcells "$(cat $D/cut.txt): caught by the tap check (${tl##*FAIL: }) and by Magic drc(full) on the merged GDS ($(grep '(LU\.' $D/magic_drc.rpt | tr -s ' ' | tr '\n' ';'))"
else fail allcells "$(cat $D/cut.txt): tap check said: $tl | Magic: $(head -3 $D/magic_drc.rpt 2>/dev/null | tr '\n' ';')"; fi
