#!/bin/bash
# a met1 rectangle 0.07 um beside an instance's VGND rail (m1.2 asks 0.14), item <block>[:<instance>]:
# in a copy of the block's merged GDS, one 0.60 x 0.14 um met1 rectangle (m1.1 width, m1.6 area kept)
# on the cell's side of the rail, where no other met1 is within 0.14 um; the kit KLayout deck
# (signoff/klayout_drc.sh) on the copy must report m1.2 at that gap. Without an instance: the first
# logic instance of the DEF in sorted name order with such a place over its own width (the leftmost)
source "$(dirname "$0")/common.sh"
source "$(dirname "$0")/blocks.sh"
for it in "${ITEMS[@]}"; do
  item "$it"
  block $DES "BG BDEF" || continue
  cat > $D/add.py <<'PY'
# deliberate test bug (tests/damage/block_drc.sh), applied to a copy of the merged GDS only: one met1
# rectangle 0.07 um from an instance's VGND rail
import pya, re, sys
s = open(defp).read()
u = int(re.search(r'UNITS DISTANCE MICRONS (\d+)', s).group(1))
comp = re.search(r'^COMPONENTS \d+ ;(.*?)^END COMPONENTS', s, re.M | re.S).group(1)
insts = sorted((m.group(1), m.group(2), int(m.group(3)) / u, int(m.group(4)) / u, m.group(5))
               for m in re.finditer(r'^\s*- (\S+) (\S+)\s[^;]*?\( (-?\d+) (-?\d+) \) (\w+)', comp, re.M))
macros = {}
for m in re.finditer(r'^MACRO (\S+)\n(.*?)^END \1', open(lef).read(), re.M | re.S):
    sz = re.search(r'SIZE ([\d.]+) BY ([\d.]+)', m.group(2))
    pin = re.search(r'PIN VGND\n(.*?)END VGND', m.group(2), re.S)
    rs = re.search(r'LAYER met1 ;\s*((?:RECT [^;]*;\s*)+)', pin.group(1)) if pin else None
    if sz and rs:
        macros[m.group(1)] = (float(sz.group(1)), float(sz.group(2)),
                              [tuple(map(float, r.split())) for r in re.findall(r'RECT ([^;]*);', rs.group(1))])
ly = pya.Layout(); ly.read(src)
top = ly.cell(topname)
d = ly.dbu
li = ly.layer(68, 20)
W_, H_, SP = 0.60, 0.14, 0.07
def place(x, y, o, w, h, r):
    x0, y0, x1, y1 = r
    if o in ("S", "FN"): x0, x1 = w - x1, w - x0
    if o in ("S", "FS"): y0, y1 = h - y1, h - y0
    return (x + x0, y + y0, x + x1, y + y1)
def box(x0, y0, x1, y1): return pya.Box(round(x0 / d), round(y0 / d), round(x1 / d), round(y1 / d))
want = [i for i in insts if i[0] == inst] if inst else \
       [i for i in insts if i[1] in macros and "__tap_" not in i[1] and "__fill_" not in i[1]]
if not want:
    print("NONE: %s" % ("no instance %s of a cell with a met1 VGND rail in the DEF" % inst if inst else "no logic instance in the DEF")); sys.exit(0)
for name, cell, x, y, o in want:
    if cell not in macros or o not in ("N", "S", "FN", "FS"): continue
    w, h, rails = macros[cell]
    rail = [place(x, y, o, w, h, r) for r in rails]
    rb = pya.Region([box(*r) for r in rail])
    win = box(x - 1, y - 1, x + w + 1, y + h + 1)
    m1 = pya.Region(top.begin_shapes_rec_touching(li, win)).merged()
    if not (rb - m1).is_empty():
        print("NONE: %s (%s) has no met1 VGND rail in the GDS at %s" % (name, cell, rail)); sys.exit(0)
    onrail = m1.interacting(rb)
    others = m1 - onrail
    ry0, ry1 = min(r[1] for r in rail), max(r[3] for r in rail)
    below = (ry0 + ry1) / 2 < y + h / 2
    y0 = ry1 + SP if below else ry0 - SP - H_
    for k in range(int(round((w - W_) / 0.005)) + 1):
        x0 = x + k * 0.005
        b = box(x0, y0, x0 + W_, y0 + H_)
        br = pya.Region(b)
        if not (m1 & br.sized(round((SP - 0.005) / d))).is_empty(): continue
        if not others.interacting(br.sized(round((0.14 - 0.005) / d))).is_empty(): continue
        top.shapes(li).insert(b)
        ly.write(out)
        gy = (y0 - SP, y0) if below else (y0 + H_, y0 + H_ + SP)
        print("ADDED %s (%s, %s at %.3f %.3f): met1 %.2f x %.2f um at (%.3f %.3f %.3f %.3f), %.2f um %s its VGND rail; gap %.3f %.3f %.3f %.3f"
              % (name, cell, o, x, y, W_, H_, x0, y0, x0 + W_, y0 + H_, SP, "above" if below else "below", x0, gy[0], x0 + W_, gy[1]))
        sys.exit(0)
print("NONE: no place 0.07 um from the VGND rail of %s free of other met1 within 0.14 um" % (inst or "any logic instance"))
PY
  klayout -b -r $D/add.py -rd src=$BG -rd defp=$BDEF -rd lef=$SLEF -rd topname=$DES -rd inst="$A1" -rd out=$D/$DES.gds > $D/add.txt 2>&1
  a=$(grep -m1 '^ADDED ' $D/add.txt)
  if [ -z "$a" ] || [ ! -s $D/$DES.gds ]; then fail $DES "no rectangle added: $(sed -n 's/^NONE: //p' $D/add.txt | grep -m1 . || tail -2 $D/add.txt | tr '\n' ' ')"; continue; fi
  a=${a#ADDED }; gap=${a##*; gap }; a=${a%; gap *}
  msg=$(bash signoff/klayout_drc.sh $D/$DES.gds $DES $D/drc.lyrdb 2>&1); rc=$?
  # the m1.2 markers of the report that touch the gap between the rectangle and the rail
  at=$(python3 - $D/drc.lyrdb $gap <<'PY'
import re, sys
s = open(sys.argv[1]).read() if sys.argv[1] else ""
g = [float(v) for v in sys.argv[2:6]]
n = 0
for it in re.findall(r'<item>(.*?)</item>', s, re.S):
    c = re.search(r"<category>'?([^<']*)'?</category>", it)
    if not c or c.group(1) != "m1.2": continue
    v = re.findall(r'(-?\d+(?:\.\d+)?),(-?\d+(?:\.\d+)?)', re.search(r'<values>(.*?)</values>', it, re.S).group(1))
    xs = [float(p[0]) for p in v]; ys = [float(p[1]) for p in v]
    if xs and min(xs) <= g[2] + 1e-3 and max(xs) >= g[0] - 1e-3 and min(ys) <= g[3] + 1e-3 and max(ys) >= g[1] - 1e-3: n += 1
print(n)
PY
)
  if [ $rc != 0 ] && [ "${at:-0}" -ge 1 ]; then
    pass $DES "$a: the kit KLayout deck on the copy of the merged GDS reports $msg ($at m1.2 at the gap)"
  else fail $DES "$a: the kit KLayout deck on the copy said: $msg (${at:-0} m1.2 marker at the gap)"; fi
done
