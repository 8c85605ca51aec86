# tests/libentry.py <liberty> <corner> <sweep dir> <limits file> [<cell>...]
# Every timing and internal-power entry of a Liberty against the independent bench's simulation of
# every input of every cell (issue 52): tests/arcsim.tcl, not the characterization bench, run by
# tests/stages/70-liberty.sh on each input at the sweep point (the tables' middle point, read from
# char/corners.tcl), its event lines in <sweep dir>/<cell>.<corner>.txt. The Liberty is read by
# liberty-parser (PyPI), apart from the writer char/liberty.tcl. For each cell (default: every cell
# with a sweep file at <corner>):
#   arcs       every (input, output) pair the simulation switches has timing groups, and every timing
#              group's pair is switched in the simulation
#   when       each group's `when` holds in at least one simulated state of its arc, its `sdf_cond`
#              says the same; every simulated event is held by the arc's group without a `when` and,
#              where the arc has groups with one, by exactly one of those of its edge
#   timing_sense   positive_unate where every event it holds moves the output the input's way,
#              negative_unate where every one moves it the other way, non_unate where both occur
#   timing_type    combinational where its events move the output both ways, combinational_rise or
#              combinational_fall where one way only
#   tables     cell_rise/rise_transition exactly where its events raise the output, cell_fall/
#              fall_transition where they lower it; the value at the sweep point (a grid point: no
#              interpolation) within entry_rel (tech/spec.tcl) of the greatest simulated value of the
#              events the group holds (the writer's rule: a state reached by several histories, and the
#              group without a condition, hold the greatest); so a table of the other edge, a factor
#              of 2 and the least for the greatest are caught wherever the simulated values differ by
#              more than entry_rel
#   internal_power  each group (related_pin, when) holds events, its rise_power/fall_power exist
#              where its events raise/lower the output, and each value at the sweep point lies within
#              power_rel of the greatest simulated internal energy of its events (supply energy less
#              C V^2/2 of each output the event switches, shared by them), or power_supply_rel of that
#              event's supply energy per output where larger (tests/libpower.tcl's limit); every event
#              is held by a group of its edge
#   capacitance    every input pin's within cap_rel of the greatest capacitance its simulation shows
#              in any side state on either edge (<sweep dir>/<cell>.<corner>.cap.txt: the charge of the
#              pin's own source over the event's window, tests/arcsim.tcl), so halved, doubled or the
#              least state's are caught
#   limits     every output's max_capacitance and the library's default_max_transition equal the
#              tables' last load and slew and the specification's (<limits file>, written from
#              char/corners.tcl), and every table's indices are those of the specification
# Prints per cell "ENTRY <cell> <corner> PASS <summary>" or "ENTRY <cell> <corner> FAIL <each fault;
# each names the arc (input->output), the group's when, and the entry>"; then
# "ENTRYR <corner> PASS|FAIL <n> cells, <k> failed". Exits 1 (reason on stderr) where the Liberty does
# not parse, the limits file is not understood or a sweep line is not of arcsim's 15 fields.
# <limits file>: lines "SLEWS <s1> ... <s7>", "LOADS <drive> <l1> ... <l7>" (ns, pF), "VDD <corner>
# <volts>", "TOL <entry_rel|cap_rel|power_rel|power_supply_rel> <percent>" (tests/sweep.tcl limits).
# tests/libentry.py --each <list>: lines "<liberty> <corner> <sweep dir> <limits> <out file> <cells...>",
#   each run's lines into its out file (one process for many damaged copies)
# tests/libentry.py --probe <liberty> <corner> <sweep dir> <limits> <cell> <out> <related pin> <when|->
#   <table>: "PROBE <simulated> <limit> <i> <j> <Liberty>", what the check judges that entry against
import itertools
import os
import re
import sys
from liberty.parser import parse_liberty

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from libexpr import evaluate, names_of  # noqa: E402


def text(x):
    return str(x).strip().strip('"')


def nums(a):
    return [float(v) for row in a for v in (row if hasattr(row, '__iter__') else [row])]


def group_end(src, start):
    depth = 0
    for n in range(src.index('{', start), len(src)):
        if src[n] == '{':
            depth += 1
        elif src[n] == '}':
            depth -= 1
            if depth == 0:
                return n + 1
    raise ValueError('unbalanced braces after offset %d' % start)


def only(src, cells):
    starts = [m.start() for m in re.finditer(r'\bcell\s*\(', src)]
    if not starts:
        raise ValueError('no cell group')
    parts = [src[:starts[0]]]
    for c in cells:
        m = [x.start() for x in re.finditer(r'\bcell\s*\(\s*"?%s"?\s*\)' % re.escape(c), src)]
        if len(m) != 1:
            raise ValueError('cell %s found %d times' % (c, len(m)))
        parts.append(src[m[0]:group_end(src, m[0])] + '\n')
    return ''.join(parts) + '}\n'


def read_limits(path):
    lim = {'loads': {}, 'vdd': {}, 'tol': {}}
    for ln in open(path).read().splitlines():
        f = ln.split()
        if not f:
            continue
        if f[0] == 'SLEWS' and len(f) > 2:
            lim['slews'] = [float(x) for x in f[1:]]
        elif f[0] == 'LOADS' and len(f) > 3:
            lim['loads'][int(f[1])] = [float(x) for x in f[2:]]
        elif f[0] == 'VDD' and len(f) == 3:
            lim['vdd'][f[1]] = float(f[2])
        elif f[0] == 'TOL' and len(f) == 3:
            lim['tol'][f[1]] = float(f[2]) / 100.0
        else:
            raise ValueError('%s: line not understood: %r' % (path, ln))
    for k in ('entry_rel', 'cap_rel', 'power_rel', 'power_supply_rel'):
        if k not in lim['tol']:
            raise ValueError('%s: no TOL %s' % (path, k))
    if 'slews' not in lim or not lim['loads']:
        raise ValueError('%s: no SLEWS or LOADS' % path)
    return lim


def state(s):
    """arcsim's side state 'A1=0,A2=1' (or '-') as a dict"""
    if s == '-':
        return {}
    d = {}
    for a in s.split(','):
        n, v = a.split('=')
        d[n] = int(v)
    return d


def read_events(path, cell, corner):
    ev = []
    for ln in open(path).read().splitlines():
        f = ln.split()
        if not f:
            continue
        if len(f) != 15:
            raise ValueError('%s: line not of 15 fields: %r' % (path, ln))
        if f[0] != cell or f[1] != corner:
            raise ValueError('%s: line of another cell or corner: %r' % (path, ln))
        ev.append({'pin': f[2], 'pe': f[3], 'out': f[4], 'oe': f[5], 'slew': float(f[6]), 'load': float(f[7]),
                   'side': f[8], 'st': state(f[8]), 'delay': float(f[11]), 'tran': float(f[12]),
                   'energy': float(f[13]), 'n': int(f[14])})
    return ev


def read_caps(path, cell, corner):
    caps = []
    for ln in open(path).read().splitlines():
        f = ln.split()
        if not f:
            continue
        if len(f) != 10 or f[0] != cell or f[1] != corner:
            raise ValueError('%s: line not understood: %r' % (path, ln))
        caps.append({'pin': f[2], 'pe': f[3], 'side': f[6], 'c': float(f[9])})
    return caps


def check_caps(cg, caps, tol):
    """every input pin's capacitance against the greatest its simulation shows (state, edge)"""
    bad = []
    if caps is None:
        return ['capacitance: no simulation of the pins\' capacitance']
    for p in cg.get_groups('pin'):
        if text(p['direction']) != 'input':
            continue
        n = text(p.args[0])
        mine = [x for x in caps if x['pin'] == n]
        if p['capacitance'] is None:
            bad.append('capacitance: pin %s has none' % n)
            continue
        if not mine:
            bad.append('capacitance: pin %s: no simulation' % n)
            continue
        lv = float(p['capacitance']) * 1000
        top = max(mine, key=lambda x: x['c'])
        if abs(lv - top['c']) / top['c'] > tol:
            bad.append('capacitance: pin %s: Liberty %.4g fF, simulated %.4g fF (%+.1f %%; the greatest of %d events, its %s in state %s; the least %.4g fF)' % (
                n, lv, top['c'], 100 * (lv - top['c']) / top['c'], len(mine), top['pe'], top['side'], min(x['c'] for x in mine)))
    return bad


def table_at(tab, tpl, s, ld, where):
    """the value of a table at the grid point (s, ld); the table's own indices or its template's"""
    name = text(tab.args[0])
    if name not in tpl:
        raise KeyError('%s: no template %s' % (where, name))
    i1, i2 = tpl[name]
    if tab['index_1'] is not None:
        i1 = nums(tab.get_array('index_1'))
    if tab['index_2'] is not None:
        i2 = nums(tab.get_array('index_2'))
    v = nums(tab.get_array('values'))
    if len(v) != len(i1) * len(i2):
        raise KeyError('%s: %d values for %d x %d indices' % (where, len(v), len(i1), len(i2)))
    a = [k for k, x in enumerate(i1) if abs(x - s) <= 1e-9 * max(1.0, s)]
    b = [k for k, x in enumerate(i2) if abs(x - ld) <= 1e-9 * max(1.0, ld)]
    if len(a) != 1 or len(b) != 1:
        raise KeyError('%s: the sweep point (%g ns, %g pF) is no grid point of its indices' % (where, s, ld))
    return v[a[0] * len(i2) + b[0]], i1, i2


def holds(when, st, cell_inputs, where):
    if when is None:
        return True
    for n in names_of(when):
        if n not in st:
            raise KeyError('%s: when "%s" names %s, no side input of the arc (%s)' % (where, when, n, ','.join(sorted(st)) or '-'))
    return evaluate(when, st) == 1


def sdf_equiv(when, sdf, side):
    """True where the sdf_cond (A == 1'b1 && B == 1'b0) holds in exactly the states the when does"""
    terms = [t.strip() for t in sdf.split('&&')]
    want = {}
    for t in terms:
        m = re.fullmatch(r"(\w+)\s*==\s*1'b([01])", t)
        if not m:
            return False
        want[m.group(1)] = int(m.group(2))
    if any(n not in side for n in want):
        return False
    for bits in itertools.product((0, 1), repeat=len(side)):
        st = dict(zip(side, bits))
        if (evaluate(when, st) == 1) != all(st[n] == v for n, v in want.items()):
            return False
    return True


def expect_sense(evs):
    pos = any(e['pe'] == e['oe'] for e in evs)
    neg = any(e['pe'] != e['oe'] for e in evs)
    return 'non_unate' if pos and neg else ('positive_unate' if pos else 'negative_unate')


def expect_type(evs):
    oes = {e['oe'] for e in evs}
    return 'combinational' if len(oes) == 2 else 'combinational_' + oes.pop()


def check_cell(cell, corner, cg, ev, tpl, lim, lib_tran):
    bad = []
    inputs = [text(p.args[0]) for p in cg.get_groups('pin') if text(p['direction']) == 'input']
    outputs = [p for p in cg.get_groups('pin') if text(p['direction']) == 'output']
    m = re.search(r'_(\d+)$', cell)
    drive = int(m.group(1)) if m else None
    if drive not in lim['loads']:
        return ['limits: no loads of drive %s in the limits file' % drive], 0
    slews, loads = lim['slews'], lim['loads'][drive]
    tol = lim['tol']
    vdd = lim['vdd'][corner]
    pts = {(e['slew'], e['load']) for e in ev}
    if len(pts) > 1 or (ev and not pts):
        return ['sweep: %d points simulated, not one' % len(pts)], 0
    s, ld = pts.pop() if pts else (None, None)
    # the simulated arcs
    sim_arcs = {(e['pin'], e['out']) for e in ev}
    for e in ev:
        if e['pin'] not in inputs:
            bad.append('arcs: simulated input %s is no input pin of the Liberty' % e['pin'])
    ngroups = 0
    lib_arcs = set()
    if lib_tran is not None and abs(lib_tran - slews[-1]) > 1e-9:
        bad.append('limits: default_max_transition %g ns, not the last slew of the specification %g' % (lib_tran, slews[-1]))
    for pg in outputs:
        o = text(pg.args[0])
        mc = pg['max_capacitance']
        if mc is None:
            bad.append('%s max_capacitance: none' % o)
        elif abs(float(mc) - loads[-1]) > 1e-9:
            bad.append('%s max_capacitance: %g pF, not the last load of the specification %g' % (o, float(mc), loads[-1]))
        # timing groups by related pin
        tg = {}
        for t in pg.get_groups('timing'):
            tg.setdefault(text(t['related_pin']), []).append(t)
        for p in tg:
            lib_arcs.add((p, o))
        for p, groups in sorted(tg.items()):
            arc = '%s->%s' % (p, o)
            evs = [e for e in ev if e['pin'] == p and e['out'] == o]
            if not evs:
                bad.append('arcs: %s has %d timing groups in the Liberty; the simulation never switches %s from %s' % (arc, len(groups), o, p))
                continue
            side = [i for i in inputs if i != p]
            nowhen = [t for t in groups if t['when'] is None]
            if len(nowhen) != 1:
                bad.append('when: %s has %d timing groups without a when, not one' % (arc, len(nowhen)))
            for t in groups:
                ngroups += 1
                w = text(t['when']) if t['when'] is not None else None
                g = '%s%s' % (arc, ' when "%s"' % w if w else '')
                try:
                    mine = [e for e in evs if holds(w, e['st'], side, g)]
                except KeyError as x:
                    bad.append('when: %s' % x)
                    continue
                if not mine:
                    bad.append('when: %s: no simulated event of the arc in a state where it holds (states %s)' % (g, ' '.join(sorted({e['side'] for e in evs}))))
                    continue
                if w is not None:
                    sdf = t['sdf_cond']
                    if sdf is None or not sdf_equiv(w, text(sdf), side):
                        bad.append('sdf_cond: %s: "%s" does not say the when' % (g, text(sdf) if sdf is not None else 'none'))
                sense = text(t['timing_sense']) if t['timing_sense'] is not None else 'none'
                xs = expect_sense(mine)
                if sense != xs:
                    bad.append('timing_sense: %s: %s in the Liberty, %s in the simulation (%s)' % (
                        g, sense, xs, ', '.join(sorted({'%s %s -> %s %s' % (p, e['pe'], o, e['oe']) for e in mine}))))
                typ = text(t['timing_type']) if t['timing_type'] is not None else 'combinational'
                xt = expect_type(mine)
                if typ != xt:
                    bad.append('timing_type: %s: %s in the Liberty, %s in the simulation' % (g, typ, xt))
                for oe in ('rise', 'fall'):
                    eo = [e for e in mine if e['oe'] == oe]
                    for kind, key in (('cell_' + oe, 'delay'), (oe + '_transition', 'tran')):
                        tabs = t.get_groups(kind)
                        if not eo:
                            if tabs:
                                bad.append('%s: %s: a table where the simulation never %ss %s' % (kind, g, oe[:-1] if oe == 'rise' else oe, o))
                            continue
                        if len(tabs) != 1:
                            bad.append('%s: %s: %d tables, not one' % (kind, g, len(tabs)))
                            continue
                        try:
                            lv, i1, i2 = table_at(tabs[0], tpl, s, ld, '%s %s' % (kind, g))
                        except KeyError as x:
                            bad.append(str(x))
                            continue
                        if [round(x, 9) for x in i1] != [round(x, 9) for x in slews] or [round(x, 9) for x in i2] != [round(x, 9) for x in loads]:
                            bad.append('limits: %s %s: indices %s / %s, not the specification\'s' % (kind, g, i1, i2))
                        top = max(eo, key=lambda e: e[key])
                        sv = top[key]
                        if sv <= 0 or abs(lv - sv) / sv > tol['entry_rel']:
                            bad.append('%s: %s at (%g ns, %g pF): Liberty %.4f, simulated %.4f ns (%+.1f %%; the greatest of %d events, %s in state %s)' % (
                                kind, g, s, ld, lv, sv, 100 * (lv - sv) / sv if sv > 0 else 0, len(eo),
                                '%s %s -> %s %s' % (p, top['pe'], o, oe), top['side']))
        # internal power groups
        ipg = {}
        for ip in pg.get_groups('internal_power'):
            ipg.setdefault(text(ip['related_pin']), []).append(ip)
        for p in sorted(set(ipg) | {a for a, b in sim_arcs if b == o}):
            arc = '%s->%s' % (p, o)
            evs = [e for e in ev if e['pin'] == p and e['out'] == o]
            groups = ipg.get(p, [])
            side = [i for i in inputs if i != p]
            if not evs:
                bad.append('internal_power: %s has %d groups; the simulation never switches %s from %s' % (arc, len(groups), o, p))
                continue
            covered = {id(e): 0 for e in evs}
            for ip in groups:
                w = text(ip['when']) if ip['when'] is not None else None
                g = '%s%s' % (arc, ' when "%s"' % w if w else '')
                try:
                    mine = [e for e in evs if holds(w, e['st'], side, g)]
                except KeyError as x:
                    bad.append('internal_power when: %s' % x)
                    continue
                if not mine:
                    bad.append('internal_power: %s: no simulated event of the arc in a state where its when holds' % g)
                    continue
                for oe in ('rise', 'fall'):
                    kind = oe + '_power'
                    eo = [e for e in mine if e['oe'] == oe]
                    tabs = ip.get_groups(kind)
                    if not eo:
                        if tabs:
                            bad.append('%s: %s: a table where the simulation never %ss %s' % (kind, g, 'rise' if oe == 'rise' else 'fall', o))
                        continue
                    for e in eo:
                        covered[id(e)] += 1
                    if len(tabs) != 1:
                        bad.append('%s: %s: %d tables, not one' % (kind, g, len(tabs)))
                        continue
                    try:
                        lv, i1, i2 = table_at(tabs[0], tpl, s, ld, '%s %s' % (kind, g))
                    except KeyError as x:
                        bad.append(str(x))
                        continue
                    # each event's internal energy and supply energy per output (pJ)
                    def inner(e):
                        return (e['energy'] - e['n'] * 0.5 * e['load'] * vdd * vdd) / e['n']
                    top = max(eo, key=inner)
                    sv = inner(top)
                    limv = max(tol['power_rel'] * abs(sv), tol['power_supply_rel'] * abs(top['energy'] / top['n']))
                    if abs(lv - sv) > limv:
                        bad.append('%s: %s at (%g ns, %g pF): Liberty %.5f, simulated %.5f pJ (off by %.5f, limit %.5f; the greatest of %d events, %s %s -> %s %s in state %s)' % (
                            kind, g, s, ld, lv, sv, lv - sv, limv, len(eo), p, top['pe'], o, oe, top['side']))
            for e in evs:
                if not covered[id(e)]:
                    bad.append('internal_power: %s: event %s -> %s %s in state %s held by no group with its edge\'s table' % (arc, e['pe'], o, e['oe'], e['side']))
    # every simulated event held by the no-when group and by exactly one when-group of its edge
    for (p, o) in sorted(sim_arcs):
        arc = '%s->%s' % (p, o)
        if (p, o) not in lib_arcs:
            n = len([e for e in ev if e['pin'] == p and e['out'] == o])
            bad.append('arcs: the simulation switches %s from %s (%d events); the Liberty has no timing group of %s' % (o, p, n, arc))
            continue
        pg = [x for x in outputs if text(x.args[0]) == o][0]
        groups = [t for t in pg.get_groups('timing') if text(t['related_pin']) == p]
        side = [i for i in inputs if i != p]
        for e in [e for e in ev if e['pin'] == p and e['out'] == o]:
            wg = []
            for t in groups:
                if t['when'] is None or not t.get_groups('cell_' + e['oe']):
                    continue
                try:
                    if holds(text(t['when']), e['st'], side, arc):
                        wg.append(text(t['when']))
                except KeyError:
                    pass
            if any(t['when'] is not None for t in groups) and len(wg) != 1:
                bad.append('when: %s: event %s -> %s %s in state %s held by %d groups with a when and its edge (%s), not one' % (
                    arc, e['pe'], o, e['oe'], e['side'], len(wg), '; '.join(wg) or 'none'))
    return bad, ngroups


def load(lib_path, corner, sweep, limf, cells):
    return load_text(open(lib_path).read(), corner, sweep, limf, cells)


def load_text(src, corner, sweep, limf, cells):
    lim = read_limits(limf)
    if corner not in lim['vdd']:
        raise ValueError('%s: no VDD of %s' % (limf, corner))
    if not cells:
        cells = sorted({f[:-len('.%s.txt' % corner)] for f in os.listdir(sweep) if f.endswith('.%s.txt' % corner)}
                       | {f[:-len('.%s.err' % corner)] for f in os.listdir(sweep) if f.endswith('.%s.err' % corner)})
    lib = parse_liberty(only(src, cells) if cells else src)
    tpl = {}
    for t in lib.get_groups('lu_table_template') + lib.get_groups('power_lut_template'):
        tpl[text(t.args[0])] = (nums(t.get_array('index_1')), nums(t.get_array('index_2')))
    dmt = lib['default_max_transition']
    lib_tran = float(dmt) if dmt is not None else None
    cg = {text(c.args[0]): c for c in lib.get_groups('cell')}
    evs = {}
    caps = {}
    for c in cells:
        f = os.path.join(sweep, '%s.%s.txt' % (c, corner))
        evs[c] = read_events(f, c, corner) if os.path.exists(f) else None
        fc = os.path.join(sweep, '%s.%s.cap.txt' % (c, corner))
        caps[c] = read_caps(fc, c, corner) if os.path.exists(fc) else None
    return lim, cells, tpl, lib_tran, cg, evs, caps


def probe(lib_path, corner, sweep, limf, cell, o, p, when, kind, out):
    """the simulated value a table entry is judged against, its limit and the entry's indices"""
    lim, cells, tpl, lib_tran, cg, evs, caps = load(lib_path, corner, sweep, limf, [cell])
    ev = evs[cell]
    if not ev:
        raise ValueError('no sweep events of %s' % cell)
    inputs = [text(x.args[0]) for x in cg[cell].get_groups('pin') if text(x['direction']) == 'input']
    side = [i for i in inputs if i != p]
    w = None if when == '-' else when
    mine = [e for e in ev if e['pin'] == p and e['out'] == o and holds(w, e['st'], side, kind)]
    oe = 'rise' if kind.startswith(('cell_rise', 'rise_')) else 'fall'
    eo = [e for e in mine if e['oe'] == oe]
    if not eo:
        raise ValueError('no simulated %s -> %s %s event where "%s" holds' % (p, o, oe, when))
    pg = [x for x in cg[cell].get_groups('pin') if text(x.args[0]) == o][0]
    grp = 'internal_power' if kind.endswith('_power') else 'timing'
    gs = [g for g in pg.get_groups(grp) if text(g['related_pin']) == p and
          (text(g['when']) if g['when'] is not None else '-') == when]
    if len(gs) != 1 or len(gs[0].get_groups(kind)) != 1:
        raise ValueError('no single %s group of %s -> %s with when %s holding %s' % (grp, p, o, when, kind))
    s, ld = eo[0]['slew'], eo[0]['load']
    lv, i1, i2 = table_at(gs[0].get_groups(kind)[0], tpl, s, ld, kind)
    if grp == 'timing':
        sv = max(e['delay' if kind.startswith('cell_') else 'tran'] for e in eo)
        limv = lim['tol']['entry_rel'] * sv
    else:
        vdd = lim['vdd'][corner]

        def inner(e):
            return (e['energy'] - e['n'] * 0.5 * e['load'] * vdd * vdd) / e['n']
        top = max(eo, key=inner)
        sv = inner(top)
        limv = max(lim['tol']['power_rel'] * abs(sv), lim['tol']['power_supply_rel'] * abs(top['energy'] / top['n']))
    i = [k for k, x in enumerate(i1) if abs(x - s) <= 1e-9 * max(1.0, s)][0]
    j = [k for k, x in enumerate(i2) if abs(x - ld) <= 1e-9 * max(1.0, ld)][0]
    out.write('PROBE %r %r %d %d %r\n' % (sv, limv, i, j, lv))


def run(lib_path, corner, sweep, limf, cells, out):
    try:
        lim, cells, tpl, lib_tran, cg, evs, caps = load(lib_path, corner, sweep, limf, cells)
    except Exception as e:
        sys.stderr.write('libentry: %s: %s: %s\n' % (lib_path, type(e).__name__, e))
        return 1
    def print(x):
        out.write(x + '\n')
    nfail = 0
    for c in cells:
        if evs[c] is None:
            err = os.path.join(sweep, '%s.%s.err' % (c, corner))
            why = open(err).read().strip() if os.path.exists(err) else 'no %s' % os.path.join(sweep, '%s.%s.txt' % (c, corner))
            print('ENTRY %s %s FAIL no sweep simulation: %s' % (c, corner, why.replace('\n', ' ')))
            nfail += 1
            continue
        if c not in cg:
            print('ENTRY %s %s FAIL no cell %s in the Liberty' % (c, corner, c))
            nfail += 1
            continue
        if lib_tran is None:
            print('ENTRY %s %s FAIL limits: the Liberty has no default_max_transition' % (c, corner))
            nfail += 1
            continue
        if not evs[c]:
            # a cell without inputs (the sweep runs none): its outputs' limits only, and no input pin,
            # timing or internal_power group in the Liberty
            pins = cg[c].get_groups('pin')
            extra = [text(p.args[0]) for p in pins if text(p['direction']) == 'input'] + \
                ['%s %s' % (text(p.args[0]), k) for p in pins for k in ('timing', 'internal_power') if p.get_groups(k)]
            if extra:
                print('ENTRY %s %s FAIL the sweep simulation holds no event (the LEF gives no input), the Liberty has %s' % (c, corner, ', '.join(extra)))
                nfail += 1
                continue
        try:
            bad, ng = check_cell(c, corner, cg[c], evs[c], tpl, lim, lib_tran)
            if evs[c]:
                bad += check_caps(cg[c], caps[c], lim['tol']['cap_rel'])
        except Exception as e:
            bad, ng = ['%s: %s' % (type(e).__name__, e)], 0
        if bad:
            nfail += 1
            print('ENTRY %s %s FAIL %d faults: %s' % (c, corner, len(bad), '; '.join(bad)))
        else:
            if not evs[c]:
                print('ENTRY %s %s PASS no input: no timing or internal_power group; limits' % (c, corner))
                continue
            s, ld = evs[c][0]['slew'], evs[c][0]['load']
            print('ENTRY %s %s PASS %d timing groups, %d events at (%g ns, %g pF): arcs, when, sense, type, tables, internal power, pin capacitance, limits' % (
                c, corner, ng, len(evs[c]), s, ld))
    print('ENTRYR %s %s %d cells, %d failed' % (corner, 'FAIL' if nfail or not cells else 'PASS', len(cells), nfail))
    return 0


def main():
    a = sys.argv[1:]
    if a and a[0] == '--each':
        # one process for many copies: lines "<liberty> <corner> <sweep dir> <limits> <out file> <cells...>"
        for ln in open(a[1]).read().splitlines():
            f = ln.split()
            if len(f) < 5:
                continue
            with open(f[4] + '.tmp', 'w') as o:
                rc = run(f[0], f[1], f[2], f[3], f[5:], o)
            if rc:
                o = open(f[4] + '.tmp', 'a')
                o.write('LIBENTRY-ERR could not read %s\n' % f[0])
                o.close()
            os.replace(f[4] + '.tmp', f[4])
        return 0
    if a and a[0] == '--probe':
        try:
            probe(*a[1:10], out=sys.stdout)
        except Exception as e:
            sys.stderr.write('libentry probe: %s: %s\n' % (type(e).__name__, e))
            return 1
        return 0
    if len(a) < 4:
        sys.stderr.write('usage: tests/libentry.py <liberty> <corner> <sweep dir> <limits file> [<cell>...]\n')
        return 1
    return run(a[0], a[1], a[2], a[3], a[4:], sys.stdout)


if __name__ == '__main__':
    sys.exit(main())
