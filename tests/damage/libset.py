# deliberate test bug (tests/damage/): writes a copy of a Liberty file with one table entry changed.
# python3 tests/damage/libset.py <in.lib> <out.lib> <cell> <pin> <out> <table> <state> <i> <j> <value>
#   <state>: the side inputs of the timing group to change, "A1=1,A2=0" (the group whose `when` holds
#   exactly those values), or "-" for the group without a condition. <table> rise_power or fall_power:
#   of the internal_power group of that state. Entry (i, j) of <table> of that
#   group (row i = input transition, column j = load) is set to <value>. Prints the old value; exits 1
#   when the cell, pin, group or table is not found exactly once.
import re, sys

src, dst, cell, pin, out, table, state, i, j, value = sys.argv[1:11]
i, j = int(i), int(j)
if i < 0 or j < 0:
    print("ERROR: entry (%d, %d): no negative index" % (i, j))
    sys.exit(1)
s = open(src).read()


def block(text, start):
    """the end (index after the closing brace) of the group whose '{' is at or after start"""
    k = text.index("{", start)
    depth = 0
    for n in range(k, len(text)):
        if text[n] == "{":
            depth += 1
        elif text[n] == "}":
            depth -= 1
            if depth == 0:
                return n + 1
    sys.exit("unbalanced braces")


def die(msg):
    print("ERROR: " + msg)
    sys.exit(1)


m = [x.start() for x in re.finditer(r"cell \(%s\) \{" % re.escape(cell), s)]
if len(m) != 1:
    die("cell %s found %d times" % (cell, len(m)))
c0 = m[0]
c1 = block(s, c0)
m = [x.start() for x in re.finditer(r"pin \(%s\) \{" % re.escape(out), s[c0:c1])]
if len(m) != 1:
    die("pin %s of %s found %d times" % (out, cell, len(m)))
p0 = c0 + m[0]
p1 = block(s, p0)
want = None if state == "-" else set(state.split(","))
hits = []
# an internal-power table lies in an internal_power group, a timing table in a timing group
grp = "internal_power" if table in ("rise_power", "fall_power") else "timing"
for x in re.finditer(r"%s \(\) \{" % grp, s[p0:p1]):
    g0 = p0 + x.start()
    g1 = block(s, g0)
    g = s[g0:g1]
    if 'related_pin : "%s";' % pin not in g:
        continue
    w = re.search(r'when : "([^"]*)";', g)
    if want is None:
        if w:
            continue
    else:
        if not w:
            continue
        lits = set()
        for t in w.group(1).split("&"):
            lits.add(t[1:] + "=0" if t.startswith("!") else t + "=1")
        if lits != want:
            continue
    t = re.search(r"\b%s \(\w+\) \{\s*values \(([^)]*)\)" % table, g)
    if t:
        hits.append((g0 + t.start(1), g0 + t.end(1)))
if len(hits) != 1:
    die("%d %s tables of %s->%s in state %s of %s" % (len(hits), table, pin, out, state, cell))
a, b = hits[0]
rows = re.findall(r'"([^"]*)"', s[a:b])
vals = [[v.strip() for v in r.split(",")] for r in rows]
old = vals[i][j]
vals[i][j] = "%.6g" % float(value)
text = ", \\\n                ".join('"%s"' % ", ".join(r) for r in vals)
open(dst, "w").write(s[:a] + text + s[b:])
print(old)
