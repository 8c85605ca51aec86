#!/usr/bin/env python3
"""netsplit.py <def> <extdir> <flat_rc.spice> <flat_c.spice> <routes_c.spice> <spef_nom> <spef_max> [net...]

Per net of a routed block (docs/wirecap.md, issue 23), fF:
  rc      Magic's flat R+C extraction (macro/rc_extract.tcl), every capacitor on the net's nodes
  pin_rc  the same net's pins in the cells' own R+C extractions (<extdir>/<cell>.rc.spice), summed
  w_rc    rc - pin_rc: what the flat R+C extraction adds for the route
  c       Magic's flat extraction without extresist (same commands less extresist; C only)
  pin_c   the pins in the cells' C-only extractions (<extdir>/<cell>.pex.spice)
  w_c     c - pin_c: the route in Magic's capacitance model
  route   Magic on the routes alone (the DEF without its cells, supplies kept; C only)
  cellgeo w_c - route: coupling of the route to the cells' own geometry under and beside it
  dbl     w_rc - w_c: what extresist adds (coupling capacitance counted again to ground)
  rcx     OpenRCX SPEF total at nom (tt) and max (ss) rules
"""
import os, re, sys
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "blocks"))
import netcap


def def_nets(path):
    txt = open(path).read()
    comps = dict(re.findall(r"^\s*-\s+(\S+)\s+(\S+)\s+\+", re.search(r"COMPONENTS.*?END COMPONENTS", txt, re.S).group(0), re.M))
    nets = {}
    body = re.search(r"\nNETS \d+ ;(.*?)END NETS", txt, re.S).group(1)
    for blk in re.split(r"\n\s*-\s+", "\n" + body)[1:]:
        name = blk.split()[0]
        conns = re.findall(r"\(\s*([A-Za-z_\\][^\s()]*)\s+([^\s()]+)\s*\)", blk.split("+")[0])
        nets[name] = [(i, p, comps.get(i)) for i, p in conns if i != "PIN"]
    return nets


def main():
    d, extdir, frc, fc, froute, snom, smax, *sel = sys.argv[1:]
    nets = def_nets(d)
    sel = sel or sorted(nets)
    rc = netcap.magic_report(frc, sel)
    c = netcap.magic_report(fc, sel)
    rt = netcap.magic_report(froute, sel)
    nom = netcap.spef_report(snom, sel)
    mx = netcap.spef_report(smax, sel)
    cache = {}

    def pin(cell, p, mode):
        k = (cell, p, mode)
        if k not in cache:
            cache[k] = netcap.cellpin(os.path.join(extdir, f"{cell}.{mode}.spice"), p)["total"]
        return cache[k]
    print("net pins rc pin_rc w_rc c pin_c w_c route cellgeo dbl rcx_nom rcx_max w_rc/rcx_nom w_c/rcx_nom")
    for n in sel:
        pins = nets.get(n, [])
        prc = sum(pin(m, p, "rc") for _, p, m in pins)
        pc = sum(pin(m, p, "pex") for _, p, m in pins)
        wrc = rc[n]["total"] - prc
        wc = c[n]["total"] - pc
        r = rt[n]["total"]
        a, b = (nom[n] or {}).get("total", 0), (mx[n] or {}).get("total", 0)
        print(f"{n} {len(pins)} {rc[n]['total']:.3f} {prc:.3f} {wrc:.3f} {c[n]['total']:.3f} {pc:.3f} {wc:.3f} {r:.3f} "
              f"{wc - r:.3f} {wrc - wc:.3f} {a:.3f} {b:.3f} {wrc / a if a else 0:.2f} {wc / a if a else 0:.2f}")


if __name__ == "__main__":
    main()
