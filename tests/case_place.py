# python3 tests/case_place.py <case README.md> : the arrangements of a case's table as placements
# (tests/place_drc.tcl gives the format), one line per instance on standard output. The table:
#   | case | instances (x in µm) |
#   | <name> | <cell> at <x>, <cell> at <x>, ... |              one row, every instance unflipped (R0)
#   | the same ..., mirrored about the x axis (MX) | as above |  each arrangement above again, MX,
#                                                                named <name>_MX
# Any other row of the table, or a table with no arrangement, stops it with status 1.
import re, sys
lines = open(sys.argv[1], encoding="utf-8").read().split("\n")
start = [i for i, l in enumerate(lines) if re.match(r"\|\s*case\s*\|\s*instances", l)]
if len(start) != 1: sys.exit("case_place: no single '| case | instances' table in %s" % sys.argv[1])
out = []
for l in lines[start[0] + 1:]:
    if not l.startswith("|"): break
    cols = [c.strip() for c in l.strip().strip("|").split("|")]
    if all(re.fullmatch(r":?-+:?", c) for c in cols): continue
    if len(cols) != 2: sys.exit("case_place: a row without two columns: %s" % l)
    name, inst = cols
    if "mirrored about the x axis (MX)" in name and inst == "as above":
        if not out: sys.exit("case_place: a mirrored row before any arrangement: %s" % l)
        out += [(a + "_MX", "MX", c, x) for a, o, c, x in out if o == "R0"]
        continue
    parts = [p.strip() for p in inst.split(",")]
    m = [re.fullmatch(r"(\S+) at (-?\d+(?:\.\d+)?)", p) for p in parts]
    if not re.fullmatch(r"[A-Za-z0-9_]+", name) or not all(m):
        sys.exit("case_place: unreadable arrangement row: %s" % l)
    out += [(name, "R0", g.group(1), g.group(2)) for g in m]
if not out: sys.exit("case_place: no arrangement in the table of %s" % sys.argv[1])
for r in out: print(" ".join(r))
