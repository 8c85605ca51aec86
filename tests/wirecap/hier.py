#!/usr/bin/env python3
"""hier.py <routed.pwr.v> <top> <flat.rc.spice> <extdir> <spef> <out.spice>: the routed block as its cells' own R+C
extractions (<extdir>/<cell>.rc.spice) joined by nets that carry one grounded capacitor each, the net's total
from the SPEF (docs/wirecap.md): the netlist on which ngspice sees exactly what STA sees (the Liberty's basis
plus the SPEF's capacitance), with the flat netlist's subcircuit name and ports, so that macro/rt_margin.tcl's
deck runs on it unchanged. Taps and fillers (no devices) are left out."""
import os, re, sys
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "blocks"))
import netcap  # noqa: E402

ver, top, flat, extdir, spef, out = sys.argv[1:7]
head = open(flat).read()
m = re.search(r"^\.subckt\s+(\S+)((?:[^\n]*)(?:\n\+[^\n]*)*)", head, re.M)
name, ports = m.group(1), m.group(2).replace("\n+", " ").split()
txt = re.sub(r"//[^\n]*", "", open(ver).read())
insts = re.findall(r"^\s*(ovtac_hv__\w+)\s+(\S+)\s*\((.*?)\);", txt, re.M | re.S)
caps = netcap.spef_report(spef, [])
lines = [f"* {top} as its cells' R+C extractions joined by the capacitance of {os.path.basename(spef)} (tests/wirecap/hier.py)"]
incl = set()
body = []
for cell, inst, conns in insts:
    f = os.path.join(extdir, f"{cell}.rc.spice")
    if not os.path.isfile(f):
        continue  # tap, filler
    incl.add(f)
    cp = []
    for l in open(f):
        if l.lower().startswith(".subckt"):
            cp = l.split()[2:]
        elif cp and l.startswith("+"):
            cp += l[1:].split()
        elif cp:
            break
    pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^\s)]*)\s*\)", conns))
    pins.setdefault("VNB", "VGND"); pins.setdefault("VPB", "VPWR")
    nets = [pins.get(p) or ("VGND" if p == "VNB" else "VPWR" if p == "VPB" else f"nc_{inst}_{p}") for p in cp]
    body.append(f"X{inst} {' '.join(nets)} {cell}")
for f in sorted(incl):
    lines.append(f".include {f}")
lines.append(f".subckt {name} {' '.join(ports)}")
lines += body
for k, (n, c) in enumerate(sorted(caps.items())):
    lines.append(f"Cw{k} {n} VGND {c['total']:.6g}f")
lines += [".ends", ""]
open(out, "w").write("\n".join(lines))
print(f"{len(body)} cells, {len(caps)} nets, {sum(c['total'] for c in caps.values()):.1f} fF of net capacitance")
