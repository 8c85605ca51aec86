# python3 tests/rc_check.py <extdir> <cells...> : the R+C extraction (<cell>.rc.spice, what the
# Liberty is characterized on) against the C-only one (<cell>.pex.spice): the same ports and the
# same devices (model, W, L; a multiset). Prints "RCCHECK <cell> PASS|FAIL <detail>" per cell.
import sys, re, collections
ext = sys.argv[1]
def read(path):
    ports, devs = None, collections.Counter()
    # "+" lines continue the line before (a long port list)
    for l in re.sub(r"\n\+", " ", open(path).read()).splitlines():
        if l.lower().startswith(".subckt"):
            ports = sorted(l.split()[2:])
        elif l.startswith("X"):
            f = l.split()
            model = next(x for x in f if x.startswith("sky130_fd_pr__"))
            w = re.search(r"\bw=([0-9.e+-]+)", l).group(1); L = re.search(r"\bl=([0-9.e+-]+)", l).group(1)
            devs[(model, float(w), float(L))] += 1
    return ports, devs
for c in sys.argv[2:]:
    try:
        pr, dr = read("%s/%s.rc.spice" % (ext, c)); pc, dc = read("%s/%s.pex.spice" % (ext, c))
    except (OSError, StopIteration, AttributeError) as e:
        print("RCCHECK %s FAIL cannot read: %s" % (c, e)); continue
    bad = []
    if pr != pc: bad.append("ports %s vs %s" % (pr, pc))
    if dr != dc: bad.append("devices differ: R+C only %s, C only %s" % (dict(dr - dc), dict(dc - dr)))
    n = sum(dr.values()); nr = sum(1 for l in open("%s/%s.rc.spice" % (ext, c)) if re.match(r"R\d", l))
    print("RCCHECK %s %s %s" % (c, "FAIL" if bad else "PASS",
          "; ".join(bad) if bad else "%d ports, %d devices (model, W, L) equal to the C netlist; %d resistors" % (len(pr), n, nr)))
