#!/usr/bin/env python3
"""tests/pin_check.py <lef> <gdsdir> : LEF-vs-GDS pin check.
Every RECT of every signal and supply PIN in the LEF (li1, met1) must lie inside the cell GDS's
drawing on that layer, in the shapes of the net that carries the pin's label (li1-mcon-met1
connectivity). Prints, per cell, its findings ("pin check <cell>: ...", naming cell, pin, layer and
rectangle of any pin off its shape) and its verdict "pin result <cell> PASS|FAIL"; exits 1 when any
cell fails."""
import re, sys, os
import klayout.db as db

LAYERS = {"li1": ((67, 20), (67, 5)), "met1": ((68, 20), (68, 5))}

def lef_pins(path):
    macros, cell, pin, layer = {}, None, None, None
    for line in open(path):
        w = line.split()
        if not w:
            continue
        if w[0] == "MACRO":
            cell = w[1]; macros[cell] = []
        elif w[0] == "END" and len(w) > 1 and w[1] == cell:
            cell = None
        elif cell and w[0] == "PIN":
            pin = w[1]
        elif cell and w[0] == "OBS":
            pin = None
        elif cell and w[0] == "LAYER":
            layer = w[1]
        elif cell and pin and w[0] == "RECT" and layer in LAYERS:
            macros[cell].append((pin, layer, tuple(float(v) for v in w[1:5])))
    return macros

def main():
    lef, gdsdir = sys.argv[1], sys.argv[2]
    bad = 0
    macros = lef_pins(lef)
    if not macros:
        print("pin check: no MACRO in %s" % lef); return 1
    for cell, rects in sorted(macros.items()):
        gds = os.path.join(gdsdir, cell + ".gds")
        if not os.path.exists(gds):
            print("pin check %s: GDS %s missing" % (cell, gds)); bad += 1
            print("pin result %s FAIL" % cell); continue
        ly = db.Layout(); ly.read(gds)
        top = ly.cell(cell)
        if top is None:
            print("pin check %s: no cell %s in %s" % (cell, cell, gds)); bad += 1
            print("pin result %s FAIL" % cell); continue
        # connectivity li1 - mcon - met1, nets named by the pin labels
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
        li = l2n.make_layer(ly.layer(67, 20), "li1")
        mc = l2n.make_layer(ly.layer(67, 44), "mcon")
        m1 = l2n.make_layer(ly.layer(68, 20), "met1")
        lil = l2n.make_text_layer(ly.layer(67, 5), "li1_lbl")
        m1l = l2n.make_text_layer(ly.layer(68, 5), "met1_lbl")
        l2n.connect(li); l2n.connect(mc); l2n.connect(m1)
        l2n.connect(li, mc); l2n.connect(mc, m1)
        l2n.connect(li, lil); l2n.connect(m1, m1l)
        l2n.extract_netlist()
        circ = l2n.netlist().circuit_by_name(cell)
        layers = {"li1": li, "met1": m1}
        errs = []
        for pin, layer, r in rects:
            net = circ.net_by_name(pin) if circ else None
            shape = l2n.shapes_of_net(net, layers[layer], True) if net else db.Region()
            box = db.Region(db.Box(*[round(v / ly.dbu) for v in r]))
            if not (box - shape).is_empty():
                errs.append("pin %s %s rect %s is not on the GDS shapes of net %s"
                            % (pin, layer, " ".join("%.3f" % v for v in r), pin))
        if errs:
            bad += 1
            for e in errs:
                print("pin check %s: %s" % (cell, e))
        else:
            print("pin check %s: %d pin rectangles on their labelled shapes" % (cell, len(rects)))
        print("pin result %s %s" % (cell, "FAIL" if errs else "PASS"))
    return 1 if bad else 0

if __name__ == "__main__":
    sys.exit(main())
