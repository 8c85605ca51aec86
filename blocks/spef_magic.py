#!/usr/bin/env python3
"""blocks/spef_magic.py <openrcx.spef> <def> <flat.rc.spice> <extdir> <out.spef> [<report>]

The SPEF a block's STA reads (blocks/spef.sh), its capacitance taken from Magic's flat R+C extraction of
the routed block (macro/rc_extract.tcl, the netlist ngspice runs for the macro's figures), not from
OpenRCX (docs/wirecap.md): OpenRCX sees the routes alone and none of the cells' own li1/met1 under and
beside them (the LEF OBS and pins, whatever extract_parasitics option), which Magic's flat extraction
counts, as it counts everything the cells' own extractions (the Liberty's basis) count.

Per net, the wire capacitance is Magic's: every capacitor on the net's nodes in the flat netlist,
less the same net's pins in the cells' own R+C extractions (<extdir>/<cell>.rc.spice: what the
Liberty's pin capacitances and delay tables already hold). It is written as grounded capacitance (as
OpenSTA reads coupling anyway), spread over OpenRCX's nodes in the proportions OpenRCX gives them;
OpenRCX's nodes, connections and resistances are kept. A net whose Magic capacitance is not found, or
comes out negative, stops the run (ERROR line, exit 1). <report>: one line per net (Magic flat, pins,
wire, OpenRCX total; fF).
"""
import os, re, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netcap  # noqa: E402


def die(msg):
    print(f"ERROR: blocks/spef_magic.py: {msg}")
    sys.exit(1)


def def_nets(path):
    txt = open(path).read()
    comps = dict(re.findall(r"^\s*-\s+(\S+)\s+(\S+)\s+\+", re.search(r"COMPONENTS.*?END COMPONENTS", txt, re.S).group(0), re.M))
    nets = {}
    body = re.search(r"\nNETS \d+ ;(.*?)END NETS", txt, re.S).group(1)
    for blk in re.split(r"\n\s*-\s+", "\n" + body)[1:]:
        name = blk.split()[0]
        conns = re.findall(r"\(\s*([A-Za-z_\\][^\s()]*)\s+([^\s()]+)\s*\)", blk.split("+")[0])
        nets[name] = [(i, p, comps.get(i)) for i, p in conns if i != "PIN"]
    return nets


def main():
    if len(sys.argv) < 6:
        die("usage: spef_magic.py <openrcx.spef> <def> <flat.rc.spice> <extdir> <out.spef> [<report>]")
    spef, dfile, flat, extdir, out = sys.argv[1:6]
    rep = sys.argv[6] if len(sys.argv) > 6 else None
    for f in (spef, dfile, flat):
        if not os.path.isfile(f):
            die(f"no file {f}")
    txt = open(spef).read()
    um = re.search(r"\*C_UNIT\s+([0-9.]+)\s+(\w+)", txt)
    cunit = float(um.group(1)) * {"PF": 1e3, "FF": 1.0}[um.group(2).upper()]  # SPEF unit in fF
    names = {}
    m = re.search(r"\*NAME_MAP(.*?)(\*PORTS|\*D_NET)", txt, re.S)
    if m:
        for line in m.group(1).splitlines():
            t = line.split()
            if len(t) == 2:
                names[t[0]] = t[1]
    nets = def_nets(dfile)
    caps = netcap.magic_caps(flat)
    cache = {}

    def pincap(cell, pin):
        if (cell, pin) not in cache:
            f = os.path.join(extdir, f"{cell}.rc.spice")
            if not os.path.isfile(f):
                die(f"no R+C extraction {f} of cell {cell} (make builds build/ext)")
            p = netcap.cellpin(f, pin)
            if p["total"] <= 0:
                die(f"pin {pin} of {cell} has no capacitance in {f}")
            cache[cell, pin] = p["total"]
        return cache[cell, pin]

    head, rest = txt.split("*D_NET", 1)
    blocks = re.findall(r"\*D_NET\s+(\S+)\s+(\S+)\n(.*?)\*END\n", "*D_NET" + rest, re.S)
    outl = [head]
    lines = []
    for nid, total, body in blocks:
        net = names.get(nid, nid)
        # Magic's node of the net: its DEF name, else one of its pins' hierarchical names
        cands = [net] + [f"{i}.{p}" for i, p, _ in nets.get(net, [])] + [f"{i}/{p}" for i, p, _ in nets.get(net, [])]
        node = next((c for c in cands if c in caps), None)
        if node is None:
            die(f"net {net}: none of {cands} in {flat}")
        cflat = sum(caps[node].values())
        cpins = sum(pincap(m_, p) for _, p, m_ in nets.get(net, []))
        wire = cflat - cpins
        if wire < 0:
            die(f"net {net}: Magic's flat capacitance {cflat:.3f} fF is less than its pins' {cpins:.3f} fF")
        conn = re.search(r"\*CONN\n(.*?)(?=\*CAP|\*RES|$)", body, re.S)
        own = set()
        for line in (conn.group(1).splitlines() if conn else []):
            t = line.split()
            if len(t) >= 2 and t[0] in ("*P", "*I"):
                own.add(t[1])
        mine = lambda n: n in own or n.startswith(nid + ":")  # noqa: E731
        share = {}
        cap = re.search(r"\*CAP\n(.*?)(?=\*RES|$)", body, re.S)
        for line in (cap.group(1).splitlines() if cap else []):
            t = line.split()
            if len(t) == 3:
                share[t[1]] = share.get(t[1], 0) + float(t[2])
            elif len(t) == 4:
                for n in (t[1], t[2]):
                    if mine(n):
                        share[n] = share.get(n, 0) + float(t[3])
        s = sum(share.values())
        if s <= 0:
            drv = [l.split()[1] for l in (conn.group(1).splitlines() if conn else []) if len(l.split()) > 2 and l.split()[2] == "O"]
            share = {(drv or sorted(own))[0]: 1.0}
            s = 1.0
        res = re.search(r"(\*RES\n.*)", body, re.S)
        outl.append(f"*D_NET {nid} {wire / cunit:.6g}\n*CONN\n{conn.group(1) if conn else ''}*CAP\n")
        for k, (n, v) in enumerate(share.items(), 1):
            outl.append(f"{k} {n} {wire * v / s / cunit:.6g}\n")
        outl.append((res.group(1) if res else "") + "*END\n\n")
        lines.append(f"{net} magic_flat {cflat:.3f} pins {cpins:.3f} wire {wire:.3f} openrcx {float(total) * cunit:.3f}")
    tmp = out + ".tmp"
    with open(tmp, "w") as fh:
        fh.write("".join(outl))
    os.replace(tmp, out)
    if rep:
        with open(rep, "w") as fh:
            fh.write("# net, fF: Magic flat R+C, its pins in the cells' R+C extractions, the wire (the difference, "
                     "written to the SPEF), OpenRCX's total\n" + "\n".join(lines) + "\n")
    print(f"spef_magic {len(lines)} nets, wire {sum(float(l.split()[6]) for l in lines):.1f} fF "
          f"(OpenRCX {sum(float(l.split()[8]) for l in lines):.1f} fF)")


if __name__ == "__main__":
    main()
