#!/usr/bin/env python3
"""tests/cases/wirecap/cases.py <outdir>: write the wire-capacitance test cases of docs/wirecap.md as DEF (issue 23;
tests/wirecap/run.sh extracts them; the DEF files themselves are not committed).

Each case is one or two routed wires (net w, w2) on the block's tracks, each with an IO pin at its start
so that both extractors name it, over five rows of this library's cells placed as blocks/flow.tcl places
them (rows from y = 4.07 um, N / FS alternating, x from 4.32 um) or over the same rows left empty:
  m2_<under>    met2 vertical, x = 19.44 um, y 4.07 -> 24.42 um (20.35 um), over eofa_1 in every row
  m2p_<under>   two such met2 wires on neighbouring tracks (x = 19.44 and 19.92 um: 0.34 um apart)
  m1_<under>    met1 horizontal on the cell's free track 4 (y = 4.07 + 1.665 um), x 4.80 -> 24.96 um
                (20.16 um), over enc14_1 in row 0 (its met1 tracks 3-4 stay free)
  m3_<under>    met3 horizontal, y = 14.43 um (row 2), x 4.80 -> 24.96 um (20.16 um), over eofa_1
<under> is 'cells' or 'empty'. Widths are the tech LEF's (met1 and met2 0.14, met3 0.30 um); a DEF
route segment extends half a width past each end point.
"""
import os, sys

HEAD = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN {name} ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 38400 28490 ) ;
"""


def rows():
    return "".join(f"ROW ROW_{r} ovtac_hv_site 4320 {4070 * (r + 1)} {'N' if r % 2 == 0 else 'FS'} DO 60 BY 1 STEP 480 0 ;\n"
                   for r in range(5))


def case(name, wires, cells):
    """wires: [(net, layer, (x0, y0), (x1, y1))]; cells: [(inst, master, x, y, orient)]"""
    s = HEAD.format(name=name) + rows()
    s += f"COMPONENTS {len(cells)} ;\n"
    for inst, m, x, y, o in cells:
        s += f"    - {inst} {m} + PLACED ( {x} {y} ) {o} ;\n"
    s += "END COMPONENTS\n"
    s += f"PINS {len(wires)} ;\n"
    for net, layer, (x0, y0), _ in wires:
        s += (f"    - {net} + NET {net} + DIRECTION INPUT + USE SIGNAL\n"
              f"      + PORT\n        + LAYER {layer} ( -70 -70 ) ( 70 70 )\n        + PLACED ( {x0} {y0} ) N ;\n")
    s += "END PINS\n"
    s += f"NETS {len(wires)} ;\n"
    for net, layer, (x0, y0), (x1, y1) in wires:
        s += f"    - {net} ( PIN {net} ) + USE SIGNAL\n      + ROUTED {layer} ( {x0} {y0} ) ( {x1} {y1} ) ;\n"
    s += "END NETS\nEND DESIGN\n"
    return s


def column(master):
    return [(f"u{r}", master, 4320, 4070 * (r + 1), "N" if r % 2 == 0 else "FS") for r in range(5)]


def main(out):
    os.makedirs(out, exist_ok=True)
    eofa = column("ovtac_hv__eofa_1")
    enc = [("u0", "ovtac_hv__enc14_1", 4320, 4070, "N")]
    defs = {
        "m2": ([("w", "met2", (19440, 4070), (19440, 24420))], eofa),
        "m2p": ([("w", "met2", (19440, 4070), (19440, 24420)), ("w2", "met2", (19920, 4070), (19920, 24420))], eofa),
        "m1": ([("w", "met1", (4800, 4070 + 1665), (24960, 4070 + 1665))], enc),
        "m3": ([("w", "met3", (4800, 14430), (24960, 14430))], eofa),
    }
    for key, (wires, cells) in defs.items():
        for under, cs in (("cells", cells), ("empty", [])):
            name = f"{key}_{under}"
            with open(os.path.join(out, name + ".def"), "w") as fh:
                fh.write(case(name, wires, cs))
            print(name)


if __name__ == "__main__":
    main(sys.argv[1])
