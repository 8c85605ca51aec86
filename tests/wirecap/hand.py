#!/usr/bin/env python3
"""hand.py <cell.mag> <pos_um> <width_um> [layer [h <from_um> <to_um>]]: the hand estimate of docs/wirecap.md for a
wire of the given width running across the cell's height at local x = pos (um), or with 'h' along the cell at
local y = pos from x = from to x = to, from the Magic tech's own numbers (sky130A.tech,
extract section, aF/um^2 and aF/um) and the cell's drawn geometry: per 5 nm slice of the cell's height, the
top-most drawn layer under the wire; area cap = width x overlap cap to that layer; fringe = 2 edges x
sideoverlap to that layer; plus the edges of every shape crossing under the wire where no higher shape
covers them (sideoverlap of the lower layer's edge to the wire). layer: met2 (default) or met3. Prints the covered lengths and the total (fF)."""
import re, sys

# Magic sky130A.tech: (areacap or overlap aF/um^2, sideoverlap aF/um of the wire's edge onto that layer,
# sideoverlap of that layer's edge to the wire)
TECH = {
    "met2": {"met1": (133.86, 67.05, 48.19), "li1": (37.56, 46.28, 21.74), "poly": (24.50, 41.22, 11.17),
             "diff": (20.8, 39.54, 0.0), "sub": (17.5, 37.76, 0.0)},
    "met3": {"met1": (34.54, 54.81, 26.68), "li1": (20.79, 46.71, 15.08),
             "poly": (16.06, 43.53, 9.18), "diff": (14.2, 42.25, 0.0), "sub": (12.37, 40.99, 0.0)},
}
LAYERS = {"metal1": "met1", "viali": "met1", "locali": "li1", "polycont": "li1", "mvndiffc": "li1", "mvpdiffc": "li1",
          "mvnsc": "li1", "mvpsc": "li1", "poly": "poly", "mvnmos": "poly", "mvpmos": "poly", "mvndiff": "diff",
          "mvpdiff": "diff", "mvnsd": "diff", "mvpsd": "diff"}
ORDER = ["met1", "li1", "poly", "diff", "sub"]


def main():
    mag, x, w = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
    wl = sys.argv[4] if len(sys.argv) > 4 else "met2"
    horiz = len(sys.argv) > 5 and sys.argv[5] == "h"
    u = 0.005
    x0, x1 = round((x - w / 2) / u), round((x + w / 2) / u)
    lo, hi = (round(float(sys.argv[6]) / u), round(float(sys.argv[7]) / u)) if horiz else (0, round(4.07 / u))
    rects, lay = [], None
    h = 0
    for line in open(mag):
        m = re.match(r"<< (\S+) >>", line)
        if m:
            lay = LAYERS.get(m.group(1))
            continue
        m = re.match(r"rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)", line)
        if m and lay:
            a, b, c, d = map(int, m.groups())
            if horiz:
                a, b, c, d = b, a, d, c  # scan along x across a band in y
            if c > x0 and a < x1:
                rects.append((lay, b, d))
        if m and line.startswith("rect") and lay is None:
            pass
    H = hi - lo
    rects = [(l, b - lo, d - lo) for l, b, d in rects]
    top = ["sub"] * H
    edges = {k: 0 for k in ORDER}
    for lay, b, d in rects:
        for y in range(max(b, 0), min(d, H)):
            if ORDER.index(lay) < ORDER.index(top[y]):
                top[y] = lay
    # shape edges crossing under the wire (each shape's top and bottom edge, merged per layer)
    for lay in ORDER[:-1]:
        cov = [any(l == lay and b <= y < d for l, b, d in rects) for y in range(H)]
        # an edge counts where no higher layer covers it (a higher shape shields it from the wire)
        edges[lay] = sum(1 for y in range(1, H) if cov[y] != cov[y - 1] and lay in (top[y], top[y - 1]))
    t = TECH[wl]
    lens = {k: top.count(k) * u for k in ORDER}
    c = sum(lens[k] * (w * t[k][0] + 2 * t[k][1]) for k in ORDER)
    ce = sum(edges[k] * w * t[k][2] for k in ORDER if k in t)
    print(" ".join(f"{k} {lens[k]:.3f}um" for k in ORDER), f"edges {edges}",
          f"C {c / 1000:.4f} fF + edges {ce / 1000:.4f} fF = {(c + ce) / 1000:.4f} fF over {H * u:.2f} um")


if __name__ == "__main__":
    main()
