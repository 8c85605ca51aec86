# klayout -b -r signoff/xor_check.py -rd ours="a.gds b.gds" -rd kit="k1.gds k2.gds ..." -rd report=R
# XOR of diffusion (65/20), poly (66/20), li1 (67/20) and met1 (68/20) of each of our cells
# against every kit cell (origin-aligned, and also aligned on the bbox corner). A cell whose
# XOR is empty on all four layers is equal to a kit cell: the report says EQUAL and names both.
import pya, os
LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20)]
def regions(ly, cell):
    out = []
    for (l, d) in LAYERS:
        li = ly.find_layer(l, d)
        r = pya.Region(cell.begin_shapes_rec(li)) if li is not None else pya.Region()
        r.merge()
        out.append(r)
    return out
def key(regs):
    return tuple(r.area() for r in regs)
kitcells = []
for f in kit.split():
    ly = pya.Layout(); ly.read(f)
    for c in ly.each_cell():
        if c.is_top() or c.name.startswith("sky130_fd_sc"):
            regs = regions(ly, c)
            if sum(r.area() for r in regs) == 0:
                continue
            kitcells.append((c.name, regs, key(regs)))
lines = []
nequal = 0
for f in ours.split():
    ly = pya.Layout(); ly.read(f)
    c = ly.top_cell()
    regs = regions(ly, c)
    k = key(regs)
    hit = None
    for (kn, kr, kk) in kitcells:
        if kk != k:
            continue  # equal shapes have equal areas: only these need the full XOR
        if all((a ^ b).is_empty() for a, b in zip(regs, kr)):
            hit = kn; break
        # also try aligning bounding boxes (a shifted copy)
        bb1 = regs[0].bbox() + regs[1].bbox(); bb2 = kr[0].bbox() + kr[1].bbox()
        t = pya.Trans(bb2.left - bb1.left, bb2.bottom - bb1.bottom)
        if all((a.transformed(t) ^ b).is_empty() for a, b in zip(regs, kr)):
            hit = kn; break
    if hit:
        nequal += 1
        lines.append("EQUAL %s %s" % (c.name, hit))
    else:
        lines.append("differs %s (compared with %d kit cells)" % (c.name, len(kitcells)))
with open(report + ".tmp", "w") as fh:
    fh.write("\n".join(lines) + "\n")
os.replace(report + ".tmp", report)
