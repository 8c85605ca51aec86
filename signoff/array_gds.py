# klayout -b -r signoff/array_gds.py -rd gdsdir=DIR -rd cells="c1 c2 ..." -rd out=ARRAY.gds [-rd mode=tapped]
# Assemble the abutment array from the separate per-cell GDS files, the way a router streams
# out: three rows, the middle one flipped (rows share rails), between tap columns as a block places
# them (signoff/array_plan.tcl, the plan signoff/drc.tcl gives Magic).
# mode=tapped: every cell alone between two taps, whatever its width (TAP|cell|TAP in a group's row 0
# and the same mirrored about the x axis in its row 2), each group 4 rows above the one before; the
# tap alone (cells = the tap only): TAP|TAP|TAP.
import pya, os
ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("ovtac_array")
cells = list(dict.fromkeys(cells.split()))   # (a name given twice, the tap alone: once)
tap = [c for c in cells if c.endswith("__tap_1")][0]
logic = [c for c in cells if c != tap]
tapped = globals().get("mode", "") == "tapped"
if tapped and not logic: logic = [tap]
def load(name):
    tmp = pya.Layout(); tmp.read(os.path.join(gdsdir, name + ".gds"))
    src = tmp.cell(name)
    dst = ly.create_cell(name)
    dst.copy_tree(src)
    return dst
lib = {c: load(c) for c in cells}
H = 4.07
def width(c):
    # the cell's abutment width is that of its met1 rails (68/20), which run edge to edge;
    # other layers (a filler's widened n-well) may overhang the edges
    li = ly.find_layer(68, 20)
    return round(lib[c].dbbox_per_layer(li).width() / 0.48) * 0.48
# the placements: signoff/array_plan.tcl (the same plan signoff/drc.tcl gives Magic), widths in sites
import subprocess
here = os.path.dirname(os.path.abspath(__file__))
pre = tap[:-len("tap_1")]
fills = [pre + "fill_%d" % k for k in (1, 2, 3, 4)]
sites = lambda c: round(width(c) / 0.48)
args = ["tclsh", os.path.join(here, "array_plan.tcl"), "tapped" if tapped else "array", tap,
        ",".join("%d=%s" % (k, f) for k, f in zip((1, 2, 3, 4), fills)), "%s=%d" % (tap, sites(tap))]
args += ["%s=%d" % (c, sites(c)) for c in logic]
plan = subprocess.run(args, capture_output=True, text=True, check=True).stdout.split("\n")
# groups stacked with an empty row between (no interaction): group g starts 4 rows above group g-1
for line in filter(None, plan):
    g, r, flip, x, c = line.split()
    if c not in lib: lib[c] = load(c)   # a filler
    y = (int(g) * 4 + int(r)) * H
    if flip == "1":
        t = pya.DCplxTrans(1, 0, True, int(x) * 0.48, y + H)   # mirror about x-axis, shift up
    else:
        t = pya.DCplxTrans(1, 0, False, int(x) * 0.48, y)
    top.insert(pya.DCellInstArray(lib[c].cell_index(), t))
ly.write(out + ".tmp.gds")
os.replace(out + ".tmp.gds", out)
