# python3 tests/table.py <results> — the result table of tests/run.sh: a check x cell table of the
# per-cell checks, then every line that is not a cell's PASS (damage cases aside). A line of
# <results> is "<check>|<item>|<PASS|FAIL|INFO>|<message>".
import sys
rows = [l.rstrip("\n").split("|", 3) for l in open(sys.argv[1]) if l.count("|") >= 3]
checks = []; cells = []
for ch, c, r, m in rows:
    if ch not in checks: checks.append(ch)
    if c not in cells: cells.append(c)
res = {(r[0], r[1]): r[2] for r in rows}
percell = [c for c in cells if c.startswith("ovtac_hv__")]
pc_checks = [ch for ch in checks if any((ch, c) in res for c in percell)]
w = max(len(c) for c in percell) if percell else 10
print("\n%-*s %s" % (w, "cell", " ".join("%-11s" % ch[:11] for ch in pc_checks)))
for c in percell:
    print("%-*s %s" % (w, c, " ".join("%-11s" % res.get((ch, c), "-") for ch in pc_checks)))
print()
for ch, c, r, m in rows:
    if not c.startswith("ovtac_hv__") or r != "PASS" or ch.startswith("damage"):
        print("%-5s %-18s %-28s %s" % (r, ch, c, m[:160]))
