#!/usr/bin/env python3
"""tests/damage/cdlfault.py — damaged copies of a cell's subcircuit in a CDL file, for LVS.

  tol <cdl> <cell> <w|l> <up|down> <past.cdl> <inside.cdl> [<n>]
      the cell's first device (its n-th, from 1, where given): its W (or L) changed by the least whole nm that netgen's tolerance in
      the kit's setup (1 % for the g5v0d10v5 devices, of the mean of the two values compared) no
      longer holds, and by one nm less (inside it). W is compared on the parallel group the setup
      merges (same model, gate, bulk and source/drain nets, W added): the change is on the one device,
      the limit on the group's total (L on the device alone: past it, the device leaves its group).
      Prints "<device> <w|l> <old> <past> <inside> <compared> <compared past> <compared inside> <n>
      <group>": n the devices W is compared on, group the names of the device's parallel group
      (without the X, comma-separated; the device alone: its name).
  swap <cdl> <cell> <i> <out.cdl>
      ports i and i+1 (from 1) of the cell's .SUBCKT line exchanged; prints the two port names.
  edit <cdl> <cell> <nosubckt|short|cont> <out.cdl>
      the cell's .SUBCKT line removed, its last port dropped, or split after its first port onto a
      "+" continuation line (the same order: must pass).

A CDL line here is one of gen/cdl.tcl's: ".SUBCKT <cell> <ports>", "X<name> D G S B <model> w=<um>
l=<um>", ".ENDS". Any other shape is refused.
"""
import re
import sys
from fractions import Fraction

TOL = Fraction(1, 100)  # sky130A_setup.tcl: property ... tolerance {l 0.01} {w 0.01}


def die(msg):
    print("cdlfault: " + msg, file=sys.stderr)
    sys.exit(2)


def read(path, cell):
    lines = open(path).read().split("\n")
    start = [i for i, l in enumerate(lines) if l.split()[:2] == [".SUBCKT", cell]]
    if len(start) != 1:
        die("%s: %d .SUBCKT %s lines" % (path, len(start), cell))
    s = start[0]
    e = next((i for i in range(s, len(lines)) if lines[i].strip() == ".ENDS"), None)
    if e is None:
        die("%s: no .ENDS after .SUBCKT %s" % (path, cell))
    return lines, s, e


DEV = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (\S+) w=([0-9.]+) l=([0-9.]+)$")


def nm(um):
    v = Fraction(um) * 1000
    if v.denominator != 1:
        die("%s um is not a whole number of nm" % um)
    return int(v)


def um(n):
    return ("%d.%03d" % divmod(n, 1000)).rstrip("0").rstrip(".")


def step(total, side):
    """the least whole nm k that breaks |a - b| <= TOL * (a + b) / 2 with b = total +- k (past), and
    the greatest that keeps it strictly (inside); an exact tie is neither"""
    def breaks(k):
        b = total + k if side == "up" else total - k
        return Fraction(k) > TOL * Fraction(total + b, 2)

    def holds(k):
        b = total + k if side == "up" else total - k
        return Fraction(k) < TOL * Fraction(total + b, 2)

    past = 1
    while not breaks(past):
        past += 1
    inside = past - 1
    while inside > 0 and not holds(inside):
        inside -= 1
    if inside < 1:
        die("no whole nm inside the tolerance of %d nm" % total)
    return past, inside


def tol(path, cell, prop, side, out_past, out_inside, n="1"):
    lines, s, e = read(path, cell)
    devs = []
    for i in range(s + 1, e):
        m = DEV.match(lines[i])
        if not m:
            die("%s line %d: not a device line of gen/cdl.tcl: %s" % (path, i + 1, lines[i]))
        devs.append((i, m.groups()))
    if not devs:
        die("%s: %s has no devices" % (path, cell))
    if not 1 <= int(n) <= len(devs):
        die("%s has %d devices: no device %s" % (cell, len(devs), n))
    i0, (name, d, g, src, b, model, w, l) = devs[int(n) - 1]
    fingers = [x for x in devs if x[1][5] == model and x[1][2] == g and x[1][4] == b
               and {x[1][1], x[1][3]} == {d, src} and x[1][7] == l]
    if prop == "w":
        group = fingers
        total = sum(nm(x[1][6]) for x in group)
        old = nm(w)
    else:
        group = [devs[int(n) - 1]]
        total = old = nm(l)
    past, inside = step(total, side)
    sign = 1 if side == "up" else -1
    vals = []
    for k, out in ((past, out_past), (inside, out_inside)):
        new = old + sign * k
        v = dict(w=w, l=l)
        v[prop] = um(new)
        copy = list(lines)
        copy[i0] = "%s %s %s %s %s %s w=%s l=%s" % (name, d, g, src, b, model, v["w"], v["l"])
        open(out, "w").write("\n".join(copy))
        vals.append(um(new))
    print(name, prop, um(old), vals[0], vals[1], um(total), um(total + sign * past),
          um(total + sign * inside), len(group), ",".join(x[1][0][1:] for x in fingers))


def swap(path, cell, i, out):
    lines, s, e = read(path, cell)
    f = lines[s].split()
    ports = f[2:]
    if not 1 <= i < len(ports):
        die("%s has %d ports: no pair at %d" % (cell, len(ports), i))
    ports[i - 1], ports[i] = ports[i], ports[i - 1]
    lines[s] = " ".join(f[:2] + ports)
    open(out, "w").write("\n".join(lines))
    print(ports[i], ports[i - 1])


def edit(path, cell, how, out):
    lines, s, e = read(path, cell)
    f = lines[s].split()
    if how == "nosubckt":
        del lines[s]
    elif how == "short":
        lines[s] = " ".join(f[:-1])
    elif how == "cont":
        lines[s] = " ".join(f[:3]) + "\n+ " + " ".join(f[3:])
    else:
        die("unknown edit " + how)
    open(out, "w").write("\n".join(lines))


if __name__ == "__main__":
    a = sys.argv[1:]
    if a[:1] == ["tol"] and len(a) in (7, 8) and a[3] in ("w", "l") and a[4] in ("up", "down"):
        tol(*a[1:])
    elif a[:1] == ["swap"] and len(a) == 5:
        swap(a[1], a[2], int(a[3]), a[4])
    elif a[:1] == ["edit"] and len(a) == 5:
        edit(*a[1:])
    else:
        die("usage: see the head of this file")
