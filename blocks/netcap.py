#!/usr/bin/env python3
"""Net capacitances from a Magic ext2spice netlist and from an OpenRCX SPEF (issue 23, docs/wirecap.md; blocks/spef_magic.py and tests/wirecap/ use it).

  netcap.py magic <netlist.spice> <net>...      per net: total, to substrate/VGND, to VPWR, coupling
                                                 to other signal nets, to cell-internal nodes (fF)
  netcap.py spef <file.spef> <net>...            per net: total, grounded part, coupling part (fF)
  netcap.py cellpin <cell.rc.spice> <pin>         one pin net of a cell's own extraction (fF)

Magic's node names: a net's nodes are <net>, <net>.n<k>, <net>.t<k> (extresist); cell-internal nodes
are a_<x>_<y> or <inst>.<name>. VGND (the substrate node of the flattened block), VNB and a floating
default substrate node w_<x>_<y># (a layout without taps) count as ground.
"""
import re, sys, collections

GROUND = {"VGND", "VNB", "VSUBS", "0", "GND"}
SUPPLY = {"VPWR", "VPB"}


def base(node):
    return re.sub(r"\.[tn]\d+$", "", node)


def parse_value(v):
    m = re.match(r"^([-+0-9.eE]+)([a-zA-Z]*)$", v)
    if not m:
        return None
    x = float(m.group(1))
    s = m.group(2).lower()
    mult = {"": 1e15, "f": 1.0, "p": 1e3, "a": 1e-3, "n": 1e6}
    if s not in mult:
        return None
    return x * mult[s] if s else x * 1e15


def magic_caps(path):
    """{net: Counter(other -> fF)} for every capacitor of a Magic netlist (both directions)."""
    caps = collections.defaultdict(collections.Counter)
    with open(path) as fh:
        for line in fh:
            t = line.split()
            if len(t) < 4 or not t[0].upper().startswith("C"):
                continue
            v = parse_value(t[3])
            if v is None:
                continue
            a, b = base(t[1]), base(t[2])
            if a == b:
                continue
            caps[a][b] += v
            caps[b][a] += v
    return caps


def classify(other, signal_nets):
    leaf = other.split(".")[-1].split("/")[-1]  # a flattened cell's rail: <inst>.VGND
    if other in GROUND or leaf in GROUND or re.match(r"^w_-?\d+_-?\d+#$", other):
        return "ground"
    if other in SUPPLY or leaf in SUPPLY:
        return "supply"
    if other in signal_nets:
        return "signal"
    return "internal"


def magic_report(path, nets, signal_nets=None):
    caps = magic_caps(path)
    if signal_nets is None:
        # a block's signal nets: named nodes that are neither a_<x>_<y> nor <inst>.<name>
        signal_nets = {n for n in caps if not re.match(r"^a_\d+_\d+$", n) and "." not in n} - GROUND - SUPPLY
    out = {}
    for n in nets:
        parts = collections.Counter()
        for o, v in caps.get(n, {}).items():
            parts[classify(o, signal_nets)] += v
        parts["total"] = sum(caps.get(n, {}).values())
        out[n] = parts
    return out


def spef_report(path, nets):
    txt = open(path).read()
    names = {}
    m = re.search(r"\*NAME_MAP(.*?)(\*PORTS|\*D_NET)", txt, re.S)
    if m:
        for line in m.group(1).splitlines():
            t = line.split()
            if len(t) == 2:
                names[t[0]] = t[1]
    cunit = 1e3  # pF -> fF (checked below)
    um = re.search(r"\*C_UNIT\s+([0-9.]+)\s+(\w+)", txt)
    if um:
        cunit = float(um.group(1)) * {"PF": 1e3, "FF": 1.0}[um.group(2).upper()]
    res = {}
    for blk in re.finditer(r"\*D_NET\s+(\S+)\s+(\S+)(.*?)\*END", txt, re.S):
        net = names.get(blk.group(1), blk.group(1))
        body = blk.group(3)
        cap = re.search(r"\*CAP(.*?)(\*RES|$)", body, re.S)
        g = c = 0.0
        if cap:
            for line in cap.group(1).strip().splitlines():
                t = line.split()
                if len(t) == 3:
                    g += float(t[2]) * cunit
                elif len(t) == 4:
                    c += float(t[3]) * cunit
        res[net] = {"total": float(blk.group(2)) * cunit, "ground": g, "coupling": c}
    return {n: res.get(n) for n in nets} if nets else res


def cellpin(path, pin):
    """a cell's pin net in its own extraction, by the same classes (the cell's ports are its signals)"""
    ports, inhead = set(), False
    for line in open(path):
        if line.lower().startswith(".subckt"):
            ports |= set(line.split()[2:]); inhead = True
        elif inhead and line.startswith("+"):
            ports |= set(line[1:].split())
        elif inhead:
            break
    return magic_report(path, [pin], ports - GROUND - SUPPLY)[pin]


if __name__ == "__main__":
    mode, path, *nets = sys.argv[1:]
    if mode == "magic":
        for n, p in magic_report(path, nets).items():
            print(f"{n} total {p['total']:.3f} ground {p['ground']:.3f} supply {p['supply']:.3f} "
                  f"signal {p['signal']:.3f} internal {p['internal']:.3f}")
    elif mode == "spef":
        for n, p in spef_report(path, nets).items():
            print(f"{n} total {p['total']:.3f} ground {p['ground']:.3f} coupling {p['coupling']:.3f}" if p else f"{n} none")
    elif mode == "cellpin":
        for n in nets:
            p = cellpin(path, n)
            print(f"{n} total {p['total']:.3f} ground {p['ground']:.3f} supply {p['supply']:.3f} "
                  f"signal {p['signal']:.3f} internal {p['internal']:.3f}")
