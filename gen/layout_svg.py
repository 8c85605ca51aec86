# python3 gen/layout_svg.py <cell.gds> <out.svg>
# The cell's layout as a small SVG for its datasheet: the GDS read with KLayout's Python module
# (klayout.db), the drawing layers nwell, diff, tap, poly, licon, li1, mcon and met1 (sky130 GDS
# numbers), each merged into as few polygons as it takes, the cell outline (prBoundary) as a
# black frame, the pin labels, and a legend. One SVG unit is 0.01 um (coordinates on the 0.005 um
# grid, so at most one decimal), y up in the drawing (SVG y = view top - y); polygons sorted, so
# the same GDS gives the same bytes.
import os
import sys
import klayout.db as kdb

# name, GDS layer/datatype, fill, fill opacity
LAYERS = [
    ("nwell", (64, 20), "#7f7f7f", 0.18),
    ("diff", (65, 20), "#00c000", 0.55),
    ("tap", (65, 44), "#b8a800", 0.55),
    ("poly", (66, 20), "#e00000", 0.60),
    ("licon", (66, 44), "#603000", 0.85),
    ("li1", (67, 20), "#9050e0", 0.40),
    ("mcon", (67, 44), "#202020", 0.85),
    ("met1", (68, 20), "#2050ff", 0.30),
]
OUTLINE = (235, 4)
LABELS = [(67, 5), (68, 5)]   # li1 and met1 pin labels
GRID = 0.005
UNIT = 0.01                   # um per SVG unit (and per px at the natural size)


def q(v):
    """um on the 0.005 um grid, written in SVG units: fixed text, no float noise."""
    n = round(v / GRID)               # multiples of 0.005 um = multiples of 0.5 unit
    return "%d" % (n // 2) if n % 2 == 0 else "%d.5" % (n // 2) if n > 0 else "-%d.5" % ((-n) // 2)


def um(v):
    """a length in um for the text: 3 decimals at most, no trailing zeros."""
    return ("%.3f" % v).rstrip("0").rstrip(".")


def main():
    gds, out = sys.argv[1], sys.argv[2]
    ly = kdb.Layout()
    ly.read(gds)
    top = ly.top_cell()
    dbu = ly.dbu
    oi = ly.find_layer(*OUTLINE)
    box = top.dbbox_per_layer(oi) if oi is not None else top.dbbox()
    if box.empty():
        box = top.dbbox()
    x0, y0, x1, y1 = box.left, box.bottom, box.right, box.top
    # view: the outline and whatever overhangs it (rails, n-well), plus a margin and the legend
    allb = top.dbbox()
    vx0 = min(x0, allb.left) - 0.1
    vx1 = max(x1, allb.right) + 0.1
    vy0 = min(y0, allb.bottom) - 0.1
    vy1 = max(y1, allb.top) + 0.1
    legw = 1.7
    W = vx1 - vx0 + legw
    H = vy1 - vy0
    fy = lambda y: vy1 - y          # SVG y (down) from layout y (up), view top at 0
    fx = lambda x: x - vx0

    o = []
    o.append('<svg xmlns="http://www.w3.org/2000/svg" width="%s" height="%s" viewBox="0 0 %s %s" '
             'font-family="DejaVu Sans,Arial,sans-serif">' % (q(W), q(H), q(W), q(H)))
    name = os.path.splitext(os.path.basename(gds))[0]
    o.append('<title>%s layout (from %s)</title>' % (name, os.path.basename(gds)))
    o.append('<rect x="0" y="0" width="%s" height="%s" fill="#ffffff"/>' % (q(W), q(H)))
    for lname, (l, d), col, op in LAYERS:
        li = ly.find_layer(l, d)
        if li is None:
            continue
        reg = kdb.Region(top.begin_shapes_rec(li))
        reg.merge()
        items = []
        for p in reg.each():
            dp = p.to_dtype(dbu)
            if p.is_box():
                b = dp.bbox()
                items.append((b.left, b.bottom, 0, '<rect x="%s" y="%s" width="%s" height="%s"/>' % (
                    q(fx(b.left)), q(fy(b.top)), q(b.width()), q(b.height()))))
            elif p.holes() == 0:
                pts = " ".join("%s,%s" % (q(fx(pt.x)), q(fy(pt.y))) for pt in dp.each_point_hull())
                b = dp.bbox()
                items.append((b.left, b.bottom, 1, '<polygon points="%s"/>' % pts))
            else:
                # a ring: hull and holes in one path, even-odd fill
                parts = []
                loops = [list(dp.each_point_hull())] + [list(dp.each_point_hole(h)) for h in range(dp.holes())]
                for lp in loops:
                    parts.append("M" + " L".join("%s,%s" % (q(fx(pt.x)), q(fy(pt.y))) for pt in lp) + "Z")
                b = dp.bbox()
                items.append((b.left, b.bottom, 2, '<path fill-rule="evenodd" d="%s"/>' % " ".join(parts)))
        if not items:
            continue
        items.sort(key=lambda t: (round(t[0] / GRID), round(t[1] / GRID), t[2], t[3]))
        o.append('<g id="%s" fill="%s" fill-opacity="%.2f" stroke="%s" stroke-width="1">' % (lname, col, op, col))
        o.extend(t[3] for t in items)
        o.append('</g>')
    # cell outline
    o.append('<rect x="%s" y="%s" width="%s" height="%s" fill="none" stroke="#000000" '
             'stroke-width="2"/>' % (q(fx(x0)), q(fy(y1)), q(x1 - x0), q(y1 - y0)))
    # pin labels (text objects on the label layers), one per name and place
    labs = set()
    for l, d in LABELS:
        li = ly.find_layer(l, d)
        if li is None:
            continue
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                t = sh.dtext.transformed(it.dtrans())
                labs.add((t.string, round(t.x / GRID), round(t.y / GRID)))
            it.next()
    if labs:
        o.append('<g font-size="22" fill="#000000" text-anchor="middle">')
        for s, x, y in sorted(labs):
            xx = x * GRID
            yy = y * GRID
            # rail labels sit on the outline edge: put the text inside the cell
            yy = min(max(yy, y0 + 0.2), y1 - 0.1)
            o.append('<text x="%s" y="%s">%s</text>' % (q(fx(xx)), q(fy(yy) + 0.08), s))
        o.append('</g>')
    # legend
    lx = vx1 - vx0 + 0.15
    o.append('<g font-size="20" fill="#000000">')
    for i, (lname, _, col, op) in enumerate(LAYERS):
        ly_ = 0.2 + i * 0.32
        o.append('<rect x="%s" y="%s" width="25" height="22" fill="%s" fill-opacity="%.2f" stroke="%s" '
                 'stroke-width="1"/>' % (q(lx), q(ly_), col, op, col))
        o.append('<text x="%s" y="%s">%s</text>' % (q(lx + 0.33), q(ly_ + 0.18), lname))
    ly_ = 0.2 + len(LAYERS) * 0.32
    o.append('<rect x="%s" y="%s" width="25" height="22" fill="none" stroke="#000000" stroke-width="2"/>' % (q(lx), q(ly_)))
    o.append('<text x="%s" y="%s">outline</text>' % (q(lx + 0.33), q(ly_ + 0.18)))
    o.append('<text x="%s" y="%s">%s x %s um</text>' % (q(lx), q(ly_ + 0.6), um(x1 - x0), um(y1 - y0)))
    o.append('</g>')
    o.append('</svg>')
    tmp = out + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(o) + "\n")
    os.replace(tmp, out)


if __name__ == "__main__":
    main()
