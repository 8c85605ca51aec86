# klayout -b -r tests/place_gds.py -rd gdsdir=DIR -rd placements=FILE -rd name=ARRANGEMENT -rd out=OUT.gds
# One arrangement of a placements file (tests/place_drc.tcl gives the format: "<arrangement>
# <R0|MX> <cell> <x in um>", lower-left corner of the cell's box at (x, 0), MX mirrored about the x
# axis) as a GDS with top cell "placed", from the per-cell GDS files; apart from signoff/array_gds.py
# and its plan. A line it cannot read, or an arrangement with no line, stops it with an error.
import pya, os, sys
rows = []
for l in open(placements):
    f = l.split()
    if not f: continue
    if len(f) != 4 or f[1] not in ("R0", "MX"):
        sys.exit("ERROR: place_gds: unreadable placement '%s'" % l.strip())
    try: x = float(f[3])
    except ValueError: sys.exit("ERROR: place_gds: unreadable x in '%s'" % l.strip())
    if f[0] == name: rows.append((f[1], f[2], x))
if not rows: sys.exit("ERROR: place_gds: no placement of '%s' in %s" % (name, placements))
ly = pya.Layout(); ly.dbu = 0.001
top = ly.create_cell("placed")
lib = {}
for o, c, x in rows:
    if c not in lib:
        tmp = pya.Layout(); tmp.read(os.path.join(gdsdir, c + ".gds"))
        lib[c] = ly.create_cell(c); lib[c].copy_tree(tmp.cell(c))
    top.insert(pya.DCellInstArray(lib[c].cell_index(), pya.DCplxTrans(1, 0, o == "MX", x, 0)))
ly.write(out + ".tmp.gds")
os.replace(out + ".tmp.gds", out)
print("%s: %d instances" % (name, len(rows)))
