#!/usr/bin/env python3
"""signoff/subckt_ports.py <spice> <cell> : the port list of ".subckt <cell>" in a SPICE or CDL file,
read as netgen reads one: keywords and names in any case, CR line ends, comment lines ("*") and blank
lines skipped, "+" continuation lines (a comment line between them allowed), ".include"/".inc"
followed (a path relative to the including file), parameters (name=value, "PARAMS:") dropped.
Prints the ports on one line, space-separated, and exits 0. Exits 1 with one line on stderr when the
file cannot be read, when the cell has no .subckt line, and when it has more than one (netgen keeps
the last definition, so any other could hide a different port order).
"""
import os
import sys


def lines(path, seen):
    real = os.path.realpath(path)
    if real in seen:
        raise ValueError("%s includes itself" % path)
    seen = seen | {real}
    with open(path, encoding="utf-8", errors="replace") as fh:
        for raw in fh:
            line = raw.rstrip("\r\n").replace("\r", "")
            f = line.split()
            if f and f[0].lower() in (".include", ".inc") and len(f) > 1:
                inc = f[1].strip("'\"")
                if not os.path.isabs(inc):
                    inc = os.path.join(os.path.dirname(path), inc)
                for x in lines(inc, seen):
                    yield x
            else:
                yield line


def main():
    if len(sys.argv) != 3:
        print("usage: signoff/subckt_ports.py <spice> <cell>", file=sys.stderr)
        return 1
    path, cell = sys.argv[1], sys.argv[2]
    defs, cur = [], None
    try:
        for line in lines(path, frozenset()):
            s = line.strip()
            if not s or s.startswith("*"):
                continue
            if s.startswith("+"):
                if cur is not None:
                    cur += s[1:].split()
                continue
            cur = None
            f = s.split()
            if f[0].lower() == ".subckt" and len(f) > 1 and f[1].lower() == cell.lower():
                cur = f[2:]
                defs.append(cur)
    except (OSError, ValueError) as e:
        print("cannot read %s: %s" % (path, e), file=sys.stderr)
        return 1
    if not defs:
        print("no .subckt %s line in %s" % (cell, path), file=sys.stderr)
        return 1
    if len(defs) > 1:
        print("%d .subckt %s lines in %s (netgen keeps the last)" % (len(defs), cell, path), file=sys.stderr)
        return 1
    ports = [p for p in defs[0] if "=" not in p and p.upper() != "PARAMS:"]
    if not ports:
        print("no ports on the .subckt %s line in %s" % (cell, path), file=sys.stderr)
        return 1
    print(" ".join(ports))
    return 0


sys.exit(main())
