"""tests/wirecap/rt_outputs.py <log> <bits>: per code, the slowest sum, cout0, cout1 and done rise (ns after the operands) from
a deck of tests/wirecap/rt_outputs.sh; then the carry path nets of the second code."""
import re, sys
log, bits = sys.argv[1], int(sys.argv[2])
P = 2 + 4 + bits + 3 + 3
v = {}
for l in open(log):
    m = re.match(r"^r([01])_(\w+)\s*=\s*([-+0-9.eE]+)", l)
    if m:
        k, o = int(m.group(1)), m.group(2); t = float(m.group(3)) * 1e9 - (k * P + 2)
        if 0 < t < P - 2:
            v[k, o] = t
for k in (0, 1):
    sums = {o: t for (kk, o), t in v.items() if kk == k and o.startswith("sum")}
    w = max(sums, key=sums.get)
    print(f"code{k} slowest_sum {w} {sums[w]:.3f} cout0 {v.get((k,'cout0'),float('nan')):.3f} cout1 {v.get((k,'cout1'),float('nan')):.3f} done {v.get((k,'done'),float('nan')):.3f} ns")
path = []
for l in open(log):
    m = re.match(r"^p_(\w+)\s*=\s*([-+0-9.eE]+)", l)
    if m:
        path.append(f"{m.group(1)} {float(m.group(2)) * 1e9 - (P + 2):.3f}")
print("path " + "  ".join(path))
