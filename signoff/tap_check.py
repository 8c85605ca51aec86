# python3 signoff/tap_check.py <def> <lef with ovtac_hv__tap_1>
# The taps of a placed block (platform/ovtac_hv/tapcell.tcl): every row has a tap_1 at both ends,
# and the taps of a row together with those of the row above, and together with those of the row
# below (each neighbour shares one of its diffusions' well or substrate), are at most tap_max
# (tech/template.tcl) apart. Prints one line "tap spacing <um> um at most, ..." ending in PASS or FAIL: <why>; exit 1
# on FAIL.
import re, sys, collections, os, subprocess
defs, lefs = sys.argv[1], sys.argv[2]
tpl = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tech", "template.tcl")
tmax = float(subprocess.run(["tclsh"], input="source %s; puts [tpl tap_max]" % tpl,
                            capture_output=True, text=True, check=True).stdout)
s = open(defs).read()
tw = float(re.search(r'MACRO ovtac_hv__tap_1\b.*?SIZE ([\d.]+) BY', open(lefs).read(), re.S).group(1))
u = int(re.search(r'UNITS DISTANCE MICRONS (\d+)', s).group(1))
rows = {int(m.group(2)): (int(m.group(1)), int(m.group(1)) + int(m.group(3)) * int(m.group(4)))
        for m in re.finditer(r'^ROW \S+ \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) \d+ ;', s, re.M)}
taps = collections.defaultdict(list)
for m in re.finditer(r'^\s*- \S+ ovtac_hv__tap_1 .*?\( (-?\d+) (-?\d+) \)', s, re.M):
    taps[int(m.group(2))].append(int(m.group(1)))
bad = []
if not rows: bad.append("no ROW in the DEF")
if set(taps) != set(rows): bad.append("%d of %d rows have taps" % (len(set(taps) & set(rows)), len(rows)))
gap = 0
ys = sorted(rows)
for r, y in enumerate(ys):
    xs = sorted(taps.get(y, [])); x0, x1 = rows[y]
    if not xs or xs[0] != x0 or xs[-1] != x1 - round(tw * u):
        bad.append("row y=%g: no tap at one of its ends" % (y / u))
    for n in (r - 1, r + 1):
        us = sorted(set(xs) | (set(taps.get(ys[n], [])) if 0 <= n < len(ys) else set()))
        gap = max([gap] + [b - a for a, b in zip(us, us[1:])])
if gap / u > tmax: bad.append("a row's taps with its neighbour's %.2f um apart, more than tap_max" % (gap / u))
n = sum(len(v) for v in taps.values())
print("tap spacing %.2f um at most, a row's taps with its neighbour's (%d tap_1 in %d rows; template tap_max %g um): %s"
      % (gap / u, n, len(rows), tmax, ("FAIL: " + "; ".join(bad)) if bad else "PASS"))
sys.exit(1 if bad else 0)
