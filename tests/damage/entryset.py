# tests/damage/entryset.py <test dir> <out dir> <item>... : the damaged copies of damage case
# liberty_entry (issue 52), one Python process for every item. An item is <cell>@<corner>@<kind>
# [@<side>]; its copy is the corner's committed Liberty cut to that cell (library header and the cell's
# group), the change made by tests/damage/libedit.py's edits, chosen on the committed Liberty and
# the sweep of stage liberty (<test dir>/sweep; tests/libentry.py's reading). Writes per item, in <out
# dir>: <item>.lib (the copy), <item>.what (one line: the change, the check that must judge it and
# the words its FAIL line must hold, or "inside" where the check must PASS it), or <item>.err (why the
# item cannot be planted). Kinds (the arc: the cell's first timing arc, its group without a when):
#   delay, tran, energy, state (with a side up, down: just past the check's limit above or below the
#     simulated value, by one unit of the Liberty's fourth significant digit; inup, indown: just
#     inside it): the arc's cell_rise (else cell_fall), fall_transition (else rise_transition),
#     rise_power (else fall_power) at the sweep point; state: the cell's first group with a when, the
#     table of its edge
#   cap (with a side)  the first input pin's capacitance just past cap_rel of the greatest simulated
#               above or below it, or just inside (the copy's entry is its 4-digit value in pF)
#   sense       the arc's timing_sense turned (positive and negative exchanged, non_unate made positive)
#   type        the arc's timing_type: combinational made combinational_rise, a one-edge type combinational
#   edge        cell_rise and cell_fall, or rise_transition and fall_transition, exchanged in the
#               no-when group of the cell's arc whose pair differs most in the Liberty at the sweep point
#               (only where they differ by more than twice entry_rel: a smaller difference is within the
#               check's reach of neither)
#   when        the first group with a when: its when made that of the arc's other state (its first
#               literal turned)
#   sdf         the first group with a when: its sdf_cond's first term turned
#   minmax      the no-when group of the arc whose states differ most: its table of that edge made the
#               least state's (the writer's greatest made least), where they differ by more than twice
#               entry_rel
#   removed     the arc's timing groups taken out
#   ipremoved   the arc's internal_power groups taken out
#   maxcap      the first output's max_capacitance halved
#   maxtran     the library's default_max_transition made the slew before the last
#   unit, thresh, opcond, vmap  the library's time_unit 1ps, slew_upper_threshold_pct_fall 90, the
#               operating conditions' temperature 0, VPB's voltage_map 0
#   dontuse, extra, area  dont_use added to the cell; max_transition added to its first input pin (an
#               entry no check reads); its area 0.2 % larger
#   function    the first output with a function: its function negated
#   row         the statetable's first row whose next state is N made L
import os
import re
import sys
from decimal import Decimal as D, ROUND_FLOOR, ROUND_CEILING

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..'))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import libentry as LE  # noqa: E402
import libedit as ED  # noqa: E402


def step_past(x, side, past):
    """the 4-significant-digit number just past (past) or just inside the limit x, above (up) or below"""
    x = D(repr(x))
    st = D(1).scaleb(x.adjusted() - 3)
    if (side == 'up') == past:
        r = (x / st).to_integral_value(ROUND_CEILING) * st
        if r == x:
            r += st
    else:
        r = (x / st).to_integral_value(ROUND_FLOOR) * st
        if r == x:
            r -= st
    return float(r)


class Cell:
    def __init__(self, T, corner, cell, point=None):
        self.src = open('lib/ovtac_hv__%s.lib' % corner).read()
        self.cut = LE.only(self.src, [cell])
        if T is None:
            # (the kinds an item applies to: the committed Liberty alone, at the sweep point given)
            lib = LE.parse_liberty(self.cut)
            self.tpl = {}
            for t in lib.get_groups('lu_table_template') + lib.get_groups('power_lut_template'):
                self.tpl[LE.text(t.args[0])] = (LE.nums(t.get_array('index_1')), LE.nums(t.get_array('index_2')))
            cg = {LE.text(c.args[0]): c for c in lib.get_groups('cell')}
            evs = {cell: []}
            caps = {}
            self.lim = {'tol': {'entry_rel': point[2]}}
        else:
            self.lim, _, self.tpl, _, cg, evs, caps = LE.load_text(self.cut, corner, os.path.join(T, 'sweep'), os.path.join(T, 'sweep', 'limits.txt'), [cell])
        self.point = point
        self.caps = (caps.get(cell) or []) if T is not None else []
        self.cg = cg[cell]
        self.ev = evs[cell] or []
        self.cell, self.corner = cell, corner
        self.inputs = [LE.text(p.args[0]) for p in self.cg.get_groups('pin') if LE.text(p['direction']) == 'input']
        self.outs = [p for p in self.cg.get_groups('pin') if LE.text(p['direction']) == 'output']
        self.arcs = []
        for p in self.outs:
            for t in p.get_groups('timing'):
                a = (LE.text(p.args[0]), LE.text(t['related_pin']))
                if a not in self.arcs:
                    self.arcs.append(a)

    def groups(self, o, rp, kind='timing'):
        p = [x for x in self.outs if LE.text(x.args[0]) == o][0]
        return [g for g in p.get_groups(kind) if LE.text(g['related_pin']) == rp]

    def when(self, g):
        return LE.text(g['when']) if g['when'] is not None else '-'

    def events(self, o, rp, w, oe):
        side = [i for i in self.inputs if i != rp]
        return [e for e in self.ev if e['pin'] == rp and e['out'] == o and e['oe'] == oe
                and LE.holds(None if w == '-' else w, e['st'], side, 'probe')]

    def libval(self, o, rp, w, table):
        """the Liberty's entry of a table at the sweep point (the point of the events, else the one given)"""
        kind = 'internal_power' if table.endswith('_power') else 'timing'
        gs = [g for g in self.groups(o, rp, kind) if self.when(g) == w]
        s, ld = (self.ev[0]['slew'], self.ev[0]['load']) if self.ev else self.point[:2]
        return LE.table_at(gs[0].get_groups(table)[0], self.tpl, s, ld, table)[0]

    def simval(self, o, rp, w, table):
        """(simulated value, absolute limit, i, j, Liberty value) of a table entry at the sweep point"""
        oe = 'rise' if table.startswith(('cell_rise', 'rise_')) else 'fall'
        eo = self.events(o, rp, w, oe)
        if not eo:
            raise ValueError('no simulated %s -> %s %s event where "%s" holds' % (rp, o, oe, w))
        kind = 'internal_power' if table.endswith('_power') else 'timing'
        gs = [g for g in self.groups(o, rp, kind) if self.when(g) == w]
        tab = gs[0].get_groups(table)[0]
        s, ld = eo[0]['slew'], eo[0]['load']
        lv, i1, i2 = LE.table_at(tab, self.tpl, s, ld, table)
        tol = self.lim['tol']
        if kind == 'timing':
            sv = max(e['delay' if table.startswith('cell_') else 'tran'] for e in eo)
            limv = tol['entry_rel'] * sv
        else:
            vdd = self.lim['vdd'][self.corner]
            top = max(eo, key=lambda e: LE.inner_energy(e, vdd))
            sv = LE.inner_energy(top, vdd)
            limv = LE.power_limit(tol, sv, top)
        i = [k for k, x in enumerate(i1) if abs(x - s) <= 1e-9 * max(1.0, s)][0]
        j = [k for k, x in enumerate(i2) if abs(x - ld) <= 1e-9 * max(1.0, ld)][0]
        return sv, limv, i, j, lv


def plan(T, cell, corner, kind, side, C=None):
    """the edits of an item, what they do, and the words its FAIL line holds ('inside': must PASS)"""
    C = C or Cell(T, corner, cell)
    if not C.arcs:
        raise ValueError('%s has no timing arc' % cell)
    o, rp = C.arcs[0]
    arc = '%s->%s' % (rp, o)
    g0 = [g for g in C.groups(o, rp) if g['when'] is None]
    if len(g0) != 1:
        raise ValueError('%s: %d groups without a when' % (arc, len(g0)))
    g0 = g0[0]
    whens = [(oo, r, g) for oo, r in C.arcs for g in C.groups(oo, r) if g['when'] is not None]
    if kind in ('delay', 'tran', 'energy', 'state'):
        if kind == 'state':
            if not whens:
                raise ValueError('no group with a when')
            o, rp, g = whens[0]
            arc = '%s->%s' % (rp, o)
            w = C.when(g)
            table = 'cell_rise' if g.get_groups('cell_rise') else 'cell_fall'
        else:
            w = '-'
            pref = {'delay': ('cell_rise', 'cell_fall'), 'tran': ('fall_transition', 'rise_transition'),
                    'energy': ('rise_power', 'fall_power')}[kind]
            grp = g0
            if kind == 'energy':
                # the arc's internal_power group without a when, else its first
                ips = C.groups(o, rp, 'internal_power')
                if not ips:
                    raise ValueError('%s has no internal_power group' % arc)
                grp = ([g for g in ips if g['when'] is None] or ips)[0]
                w = C.when(grp)
            table = pref[0] if grp.get_groups(pref[0]) else pref[1]
        sv, limv, i, j, lv = C.simval(o, rp, w, table)
        past = side in ('up', 'down')
        lim = sv + limv if side in ('up', 'inup') else sv - limv
        v = step_past(lim, 'up' if side in ('up', 'inup') else 'down', past)
        what = '%s %s%s at [%d,%d] %s -> %.4g (simulated %.5g, limit %.5g %s)' % (
            table, arc, '' if w == '-' else ' when "%s"' % w, i, j, repr(lv), v, sv, limv, 'past' if past else 'inside')
        return ['set|%s|%s|%s|%s|%s|%d|%d|%r' % (cell, o, rp, w, table, i, j, v)], what, ([table, arc] if past else 'inside')
    if kind == 'cap':
        # the first input pin's capacitance each side of the limit of the greatest simulated (fF)
        p = C.inputs[0]
        mine = [x for x in C.caps if x['pin'] == p]
        if not mine:
            raise ValueError('no simulated capacitance of pin %s' % p)
        sv = max(x['c'] for x in mine)
        limv = C.lim['tol']['cap_rel'] * sv
        past = side in ('up', 'down')
        lim = sv + limv if side in ('up', 'inup') else sv - limv
        v = step_past(lim, 'up' if side in ('up', 'inup') else 'down', past)
        pg = [x for x in C.cg.get_groups('pin') if LE.text(x.args[0]) == p][0]
        lv = float(pg['capacitance']) * 1000
        what = 'capacitance of pin %s %.4g -> %.4g fF (simulated greatest %.5g, limit %.5g %s)' % (p, lv, v, sv, limv, 'past' if past else 'inside')
        return ['cap|%s|%s|%r' % (cell, p, v / lv)], what, (['capacitance', 'pin %s' % p] if past else 'inside')
    if kind == 'sense':
        s = LE.text(g0['timing_sense'])
        ns = {'positive_unate': 'negative_unate', 'negative_unate': 'positive_unate'}.get(s, 'positive_unate')
        return ['sense|%s|%s|%s|*|%s' % (cell, o, rp, ns)], 'timing_sense of %s %s -> %s' % (arc, s, ns), ['timing_sense', arc]
    if kind == 'type':
        t = LE.text(g0['timing_type']) if g0['timing_type'] is not None else 'combinational'
        nt = 'combinational_rise' if t == 'combinational' else 'combinational'
        return ['type|%s|%s|%s|-|%s' % (cell, o, rp, nt)], 'timing_type of %s %s -> %s' % (arc, t, nt), ['timing_type', arc]
    if kind == 'edge':
        best = None
        for oo, r in C.arcs:
            g = [x for x in C.groups(oo, r) if x['when'] is None][0]
            if not (g.get_groups('cell_rise') and g.get_groups('cell_fall')):
                continue
            # (chosen on the Liberty's values, so the fixed list depends on the committed files only)
            for t1, t2 in (('cell_rise', 'cell_fall'), ('rise_transition', 'fall_transition')):
                a = C.libval(oo, r, '-', t1)
                b = C.libval(oo, r, '-', t2)
                d = abs(a - b) / min(a, b)
                if best is None or d > best[0]:
                    best = (d, oo, r, a, b, t1, t2)
        if best is None or best[0] <= 2 * C.lim['tol']['entry_rel']:
            raise ValueError('no arc whose rise and fall differ by more than twice entry_rel (%s)' % (
                'none with both' if best is None else '%.1f %% at most' % (100 * best[0])))
        d, oo, r, a, b, t1, t2 = best
        arc = '%s->%s' % (r, oo)
        return ['swap|%s|%s|%s|-|%s|%s' % (cell, oo, r, t1, t2)], \
            '%s and %s of %s exchanged (%.4f and %.4f ns at the sweep point)' % (t1, t2, arc, a, b), [t1, t2, arc]
    if kind in ('when', 'sdf'):
        if not whens:
            raise ValueError('no group with a when')
        oo, r, g = whens[0]
        arc = '%s->%s' % (r, oo)
        w = C.when(g)
        if kind == 'when':
            m = re.match(r'(!?)(\w+)(.*)$', w)
            nw = ('' if m.group(1) else '!') + m.group(2) + m.group(3)
            return ['when|%s|%s|%s|%s|%s' % (cell, oo, r, w, nw)], 'when of %s "%s" -> "%s"' % (arc, w, nw), ['when', arc]
        sd = LE.text(g['sdf_cond'])
        m = re.match(r"(\w+\s*==\s*1'b)([01])(.*)$", sd)
        ns = m.group(1) + ('0' if m.group(2) == '1' else '1') + m.group(3)
        return ['sdf|%s|%s|%s|%s|%s' % (cell, oo, r, w, ns)], 'sdf_cond of %s when "%s": "%s" -> "%s"' % (arc, w, sd, ns), ['sdf_cond', arc]
    if kind == 'minmax':
        best = None
        for oo, r in C.arcs:
            ws = [x for x in C.groups(oo, r) if x['when'] is not None]
            for table in ('cell_rise', 'cell_fall'):
                vals = []
                for x in ws:
                    if x.get_groups(table):
                        vals.append((C.libval(oo, r, C.when(x), table), C.when(x)))
                if len(vals) < 2:
                    continue
                lo, hi = min(vals), max(vals)
                d = (hi[0] - lo[0]) / lo[0]
                if best is None or d > best[0]:
                    best = (d, oo, r, table, lo[1], hi[1], lo[0], hi[0])
        if best is None or best[0] <= 2 * C.lim['tol']['entry_rel']:
            raise ValueError('no arc whose states differ by more than twice entry_rel (%s)' % (
                'none with two' if best is None else '%.1f %% at most' % (100 * best[0])))
        d, oo, r, table, wlo, whi, vlo, vhi = best
        arc = '%s->%s' % (r, oo)
        return ['copy|%s|%s|%s|%s|-|%s' % (cell, oo, r, wlo, table)], \
            '%s of %s without a when made the least state\'s ("%s", %.4f; the greatest "%s", %.4f)' % (table, arc, wlo, vlo, whi, vhi), [table, arc]
    if kind == 'removed':
        return ['drop|%s|%s|%s|*' % (cell, o, rp)], 'the timing groups of %s taken out' % arc, ['arcs', arc]
    if kind == 'ipremoved':
        return ['dropip|%s|%s|%s|*' % (cell, o, rp)], 'the internal_power groups of %s taken out' % arc, ['internal_power', arc]
    if kind == 'maxcap':
        p = LE.text(C.outs[0].args[0])
        v = float(C.outs[0]['max_capacitance'])
        return ['maxcap|%s|%s|%.4g' % (cell, p, v / 2)], 'max_capacitance of %s %g -> %.4g' % (p, v, v / 2), ['max_capacitance', p]
    if kind in ('unit', 'thresh', 'opcond', 'vmap'):
        # the library's header: what every number means (tests/libentry.py's header check)
        e, what, word = {'unit': ('header|time_unit|"1ps"', 'time_unit "1ns" -> "1ps"', 'time_unit'),
                         'thresh': ('header|slew_upper_threshold_pct_fall|90', 'slew_upper_threshold_pct_fall 80 -> 90', 'slew_upper_threshold_pct_fall'),
                         'opcond': ('header|temperature|0', 'operating_conditions temperature -> 0', 'operating_conditions temperature'),
                         'vmap': ('vmap|VPB|0', 'voltage_map (VPB) -> 0', 'voltage_map VPB')}[kind]
        return [e], what, ['header', word]
    if kind in ('dontuse', 'extra', 'area'):
        p = C.inputs[0]
        if kind == 'dontuse':
            return ['cellattr|%s|dont_use|true' % cell], 'dont_use : true added to %s' % cell, ['dont_use']
        if kind == 'extra':
            return ['pinattr|%s|%s|max_transition|0.5' % (cell, p)], 'max_transition : 0.5 added to pin %s' % p, ['entries', 'pin %s' % p, 'max_transition']
        a = float(C.cg['area'])
        return ['cellattr|%s|area|%.4g' % (cell, a * 1.002)], 'area %g -> %.4g' % (a, a * 1.002), ['area']
    if kind == 'maxtran':
        s = C.lim['slews'][-2]
        return ['maxtran|%g' % s], 'default_max_transition -> %g' % s, ['default_max_transition']
    if kind == 'function':
        fo = [p for p in C.outs if p['function'] is not None]
        if not fo:
            raise ValueError('no output with a function')
        p = LE.text(fo[0].args[0])
        f = LE.text(fo[0]['function'])
        return ['function|%s|%s|!(%s)' % (cell, p, f)], 'function of %s "%s" -> "!(%s)"' % (p, f, f), ['function', 'pin %s' % p]
    if kind == 'row':
        st = C.cg.get_groups('statetable')
        if not st:
            raise ValueError('no statetable')
        rows = [r.strip() for r in re.sub(r'\\\s*\n', ' ', LE.text(st[0]['table'])).split(',')]
        for r in rows:
            f = [x.strip() for x in r.split(':')]
            if len(f) == 3 and 'N' in f[2].split():
                nxt = ' '.join('L' if x == 'N' else x for x in f[2].split())
                return ['row|%s|%s : %s|%s' % (cell, f[0], f[1], nxt)], 'statetable row "%s" -> next "%s"' % (r, nxt), ['statetable']
        raise ValueError('no statetable row with N')
    raise ValueError('unknown kind %s' % kind)


KINDS = ['delay@up', 'delay@down', 'delay@inup', 'delay@indown', 'tran@up', 'tran@down', 'tran@inup', 'tran@indown',
         'energy@up', 'energy@down', 'energy@inup', 'energy@indown', 'state@up', 'state@down', 'state@inup', 'state@indown',
         'cap@up', 'cap@down', 'cap@inup', 'cap@indown',
         'sense', 'type', 'edge', 'when', 'sdf', 'minmax', 'removed', 'ipremoved', 'maxcap', 'function', 'row']


def kinds(corner, s, ld, rel, cell):
    """the kinds that can be planted in the cell's committed Liberty at that corner (the values and the
    table edits need the sweep: only whether the cell has what they change)"""
    C = Cell(None, corner, cell, (s, ld, rel))
    out = []
    for k in KINDS:
        base = k.split('@')[0]
        if not C.arcs:
            break
        if base == 'state' or base in ('when', 'sdf'):
            if not any(g['when'] is not None for o, r in C.arcs for g in C.groups(o, r)):
                continue
        elif base == 'function':
            if not any(p['function'] is not None for p in C.outs):
                continue
        elif base == 'row':
            if not C.cg.get_groups('statetable'):
                continue
        elif base in ('edge', 'minmax'):
            try:
                plan(None, cell, corner, base, '', C)
            except ValueError:
                continue
        out.append(k)
    return out


def main():
    if sys.argv[1] == '--kinds':
        # lines "<corner> <cell> <pin> <slew> <load>" on stdin (tests/sweep.tcl jobs), entry_rel (%)
        rel = float(sys.argv[2]) / 100
        for ln in sys.stdin.read().splitlines():
            k, c, _, s, ld = ln.split()[:5]
            print('%s %s %s' % (c, k, ' '.join(kinds(k, float(s), float(ld), rel, c))))
        # (a line "<cell> <corner> <kind>..." a cell)
        return
    T, out = sys.argv[1:3]
    os.makedirs(out, exist_ok=True)
    for it in sys.argv[3:]:
        f = it.split('@')
        cell, corner, kind = f[0], f[1], f[2]
        side = f[3] if len(f) > 3 else ''
        base = os.path.join(out, it)
        for x in ('.lib', '.what', '.err'):
            if os.path.exists(base + x):
                os.remove(base + x)
        try:
            edits, what, words = plan(T, cell, corner, kind, side)
            lib = ED.Lib(LE.only(open('lib/ovtac_hv__%s.lib' % corner).read(), [cell]))
            before = lib.t
            for e in edits:
                ED.edit(lib, e)
            if lib.t == before:
                raise ValueError('the edits changed nothing')
            open(base + '.lib', 'w').write(lib.t)
            open(base + '.what', 'w').write('%s\t%s\n' % (what, 'inside' if words == 'inside' else '\t'.join(words)))
        except Exception as x:
            open(base + '.err', 'w').write('%s: %s\n' % (type(x).__name__, x))


if __name__ == "__main__":
    main()
