#!/usr/bin/env python3
"""tests/port_order.py <cdl> <verilog> <lef> : the library's one port order in every view that lists
ports, per cell. The order the README states (the kit's): SPICE (the CDL's .SUBCKT line; the layout's
port indices, which LVS compares with it, signoff/lvs.sh) and the LEF: the inputs in the Verilog's
order of input declarations, VGND VNB VPB VPWR, the outputs in its order of output declarations (a
cell without VNB and VPB, the tap: VGND VPWR); the Verilog header: outputs, inputs, VPWR VGND VPB VNB
(the supplies under USE_POWER_PINS). The Verilog's input and output declarations are the reference.
One line per cell: "port order <cell>: PASS|FAIL <why>"; a cell missing from a view is a FAIL, and so
is a view that cannot be read (one line "port order all: FAIL ...").
"""
import re
import sys


def fail_all(msg):
    print("port order all: FAIL " + msg)
    sys.exit(1)


def cdl_ports(path):
    """the .SUBCKT port lists, read as netgen reads them: "+" lines continue the line, a comment in
    column 0 between them is skipped, anything else ends it; parameters dropped"""
    r, cur = {}, None
    for n, line in enumerate(open(path, encoding="utf-8"), 1):
        line = line.rstrip("\r\n")
        f = line.split()
        if line.startswith("*"):
            continue
        if f[:1] and f[0].upper() == ".SUBCKT":
            if len(f) < 2:
                raise ValueError("%s line %d: .SUBCKT without a name" % (path, n))
            cur = f[1]
            if cur in r:
                raise ValueError("%s line %d: %s defined twice" % (path, n, cur))
            r[cur] = f[2:]
        elif cur and line.startswith("+"):
            r[cur] += line[1:].split()
        else:
            cur = None
    return {c: [p for p in ps if "=" not in p and p.upper() != "PARAMS:"] for c, ps in r.items()}


def verilog(path):
    txt = open(path, encoding="utf-8").read()
    r = {}
    for m in re.finditer(r"^module\s+(\w+)\s*\((.*?)\);(.*?)^endmodule", txt, re.S | re.M):
        name, head, body = m.groups()
        head = re.sub(r"`\w+[^\n]*", " ", head)
        hp = re.findall(r"\w+", head)
        ins = re.findall(r"^\s*input\s+(\w+)\s*;", body, re.M)
        outs = re.findall(r"^\s*output\s+(\w+)\s*;", body, re.M)
        r[name] = (hp, ins, outs)
    return r


def lef_pins(path):
    r, cur = {}, None
    for line in open(path, encoding="utf-8"):
        f = line.split()
        if f[:1] in (["MACRO"], ["PIN"]) and len(f) < 2:
            raise ValueError("%s: %s without a name" % (path, f[0]))
        if f[:1] == ["MACRO"]:
            cur = f[1]
            r[cur] = []
        elif f[:1] == ["PIN"] and cur:
            r[cur].append(f[1])
        elif f[:1] == ["END"] and f[1:2] == [cur]:
            cur = None
    return r


def main():
    if len(sys.argv) != 4:
        fail_all("usage: tests/port_order.py <cdl> <verilog> <lef>")
    try:
        cdl, v, lef = cdl_ports(sys.argv[1]), verilog(sys.argv[2]), lef_pins(sys.argv[3])
    except (OSError, ValueError) as e:
        fail_all("cannot read a view: %s" % e)
    if not v:
        fail_all("no module in %s" % sys.argv[2])
    bad = 0
    for cell in sorted(set(cdl) | set(v) | set(lef)):
        if cell not in v:
            print("port order %s: FAIL not in the Verilog (CDL: %s, LEF: %s)" % (cell, cell in cdl, cell in lef))
            bad += 1
            continue
        hp, ins, outs = v[cell]
        sup = [p for p in hp if p not in ins + outs]
        if set(sup) == {"VPWR", "VGND", "VPB", "VNB"}:
            spice, vsup = ["VGND", "VNB", "VPB", "VPWR"], ["VPWR", "VGND", "VPB", "VNB"]
        elif set(sup) == {"VPWR", "VGND"}:
            spice, vsup = ["VGND", "VPWR"], ["VPWR", "VGND"]
        else:
            print("port order %s: FAIL the Verilog header's supplies are %s" % (cell, " ".join(sup)))
            bad += 1
            continue
        want = ins + spice + outs
        wantv = outs + ins + vsup
        errs = []
        if hp != wantv:
            errs.append("Verilog header %s, stated %s" % (" ".join(hp), " ".join(wantv)))
        for view, got in (("CDL .SUBCKT", cdl.get(cell)), ("LEF PIN", lef.get(cell))):
            if got is None:
                errs.append("no %s for it" % view)
            elif got != want:
                errs.append("%s order %s, stated %s" % (view, " ".join(got), " ".join(want)))
        if errs:
            print("port order %s: FAIL %s" % (cell, "; ".join(errs)))
            bad += 1
        else:
            print("port order %s: PASS CDL and LEF %s, Verilog %s" % (cell, " ".join(want), " ".join(wantv)))
    sys.exit(1 if bad else 0)


main()
