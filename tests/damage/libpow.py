# deliberate test bug (tests/damage/liberty_power.sh): writes a copy of a Liberty file with one cell's
# internal power damaged.
# python3 tests/damage/libpow.py <in.lib> <out.lib> <cell> <op> [<pin>]
#   swap     the rise_power and fall_power tables of every internal_power group of <pin> change places
#   removed  every internal_power group of the cell is removed
#   garbled  the first entry of the first rise_power table of <pin> becomes "0.1.2"
# Prints what it changed; exits 1 when the cell, pin or table is not found.
import re
import sys

src, dst, cell, op = sys.argv[1:5]
pin = sys.argv[5] if len(sys.argv) > 5 else None
s = open(src).read()


def end(text, start):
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
c1 = end(s, c0)
body = s[c0:c1]
groups = []
for x in re.finditer(r"\n *internal_power \(\) \{", body):
    g1 = end(body, x.start())
    groups.append((x.start(), g1))
if not groups:
    die("no internal_power group in %s" % cell)
mine = [g for g in groups if pin is None or 'related_pin : "%s";' % pin in body[g[0]:g[1]]]
if not mine:
    die("no internal_power group of %s in %s" % (pin, cell))
if op == "removed":
    for a, b in reversed(groups):
        body = body[:a] + body[b:]
    what = "%d internal_power groups removed" % len(groups)
elif op == "swap":
    for a, b in reversed(mine):
        g = body[a:b].replace("rise_power (", "@R@").replace("fall_power (", "rise_power (").replace("@R@", "fall_power (")
        body = body[:a] + g + body[b:]
    what = "rise_power and fall_power of %s swapped in %d groups" % (pin, len(mine))
elif op == "garbled":
    a, b = mine[0]
    g = body[a:b]
    t = re.search(r'rise_power \(\w+\) \{\s*values \("([-0-9.eE+]+)', g)
    if not t:
        die("no rise_power values of %s" % pin)
    g = g[:t.start(1)] + "0.1.2" + g[t.end(1):]
    body = body[:a] + g + body[b:]
    what = "first rise_power entry of %s: %s -> 0.1.2" % (pin, t.group(1))
else:
    die("unknown op %s" % op)
open(dst, "w").write(s[:c0] + body + s[c1:])
print(what)
