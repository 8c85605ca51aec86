#!/bin/bash
# batch
# a Liberty copy with every timing table of one cell scaled by 1.07 (delays and transitions 7 %
# slow everywhere; item <cell>@<corner>): the random-point check against the same simulated values
# (make test's own run, $T/resim: every cell has points at every corner) must find a point of that
# cell over 5 %
source "$(dirname "$0")/common.sh"
for it in "${ITEMS[@]}"; do
  item "$it"; c=${DES%@*}; k=${DES#*@}
  python3 - lib/ovtac_hv__$k.lib $D/damaged.lib $c > $D/scale.log 2>&1 <<'PY'
# deliberate test bug (tests/damage/liberty_interp.sh), in a copy of the Liberty only
import sys, re
s = open(sys.argv[1]).read(); c = sys.argv[3]
a = s.index("cell (%s)" % c); b = s.find("\n    cell (", a + 10); b = len(s) if b < 0 else b
def scale(m):
    vals = re.sub(r"[-0-9.eE+]+", lambda v: "%.6g" % (float(v.group(0)) * 1.07), m.group(2))
    return m.group(1) + vals
body = re.sub(r"((?:cell_rise|cell_fall|rise_transition|fall_transition) \(delay_x\d+\) \{\s*values \()([^)]*)", scale, s[a:b])
open(sys.argv[2], "w").write(s[:a] + body + s[b:])
PY
  out=$(tclsh tests/resim.tcl check $D/damaged.lib $T/resim $k $D/check $c 2>&1)
  n=$(echo "$out" | grep -c "^POINT ")
  if [ "$n" -gt 0 ] && echo "$out" | grep -q "^POINT FAIL $c "; then
    pass $DES "timing tables x1.07: caught by the random-point check: $(echo "$out" | grep -m1 "^POINT FAIL $c " | cut -c12-200)"
  else fail $DES "timing tables x1.07 not caught by the $n points of $c at $k: $(echo "$out" | grep '^POINT' | sort -t'(' -k2 -rn | head -1 | cut -c1-200)"; fi
  rm -f $D/damaged.lib
done
