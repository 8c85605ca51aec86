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
#              pin's own source over the event's window, tests/arcsim.tcl), so halved or doubled are
#              caught, and the least state's where the states differ by more than cap_rel
#   header     time_unit 1ns, capacitive_load_unit 1 pf, voltage_unit 1V, leakage_power_unit 1nW (what
#              the numbers compared here mean), delay and slew thresholds those of the bench (tech/
#              spec.tcl meas_*), nom_voltage, nom_temperature, the operating conditions and the voltage
#              maps the corner's (char/corners.tcl): a fault here fails every cell of the file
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
import itertools
import os
import re
import sys
from liberty.parser import parse_liberty

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from libexpr import evaluate, names_of  # noqa: E402
from libread import nums, only, templates, text  # noqa: E402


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
        elif f[0] == 'TEMP' and len(f) == 3:
            lim.setdefault('temp', {})[f[1]] = float(f[2])
        elif f[0] == 'AREA' and len(f) == 3:
            lim.setdefault('area', {})[f[1]] = float(f[2])
        elif f[0] == 'THRESH' and len(f) == 4:
            lim['thresh'] = [float(x) for x in f[1:]]
        elif f[0] == 'TOL' and len(f) == 3:
            lim['tol'][f[1]] = float(f[2]) / 100.0
        else:
            raise ValueError('%s: line not understood: %r' % (path, ln))
    for k in ('entry_rel', 'cap_rel', 'power_rel', 'power_supply_rel'):
        if k not in lim['tol']:
            raise ValueError('%s: no TOL %s' % (path, k))
    if 'slews' not in lim or not lim['loads'] or 'thresh' not in lim or not lim.get('temp'):
        raise ValueError('%s: no SLEWS, LOADS, THRESH or TEMP' % path)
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


def check_header(lib, corner, lim):
    """the library's units, thresholds and operating conditions: what every number of the cells means"""
    bad = []

    def num(x):
        try:
            return float(text(x))
        except (TypeError, ValueError):
            return None

    def want(name, got, exp):
        if got != exp:
            bad.append('header: %s %s, not %s' % (name, got if got is not None else 'none', exp))
    want('delay_model', text(lib['delay_model']) if lib['delay_model'] is not None else None, 'table_lookup')
    for name, exp in (('time_unit', '1ns'), ('voltage_unit', '1V'), ('leakage_power_unit', '1nW')):
        want(name, text(lib[name]) if lib[name] is not None else None, exp)
    cu = lib['capacitive_load_unit']
    cu = ''.join(text(x) for x in cu) if isinstance(cu, list) else (text(cu) if cu is not None else None)
    want('capacitive_load_unit', cu.replace(' ', '').lower() if cu else None, '1pf')
    d, lo, hi = lim['thresh']
    for name, exp in (('input_threshold_pct_rise', d), ('input_threshold_pct_fall', d), ('output_threshold_pct_rise', d),
                      ('output_threshold_pct_fall', d), ('slew_lower_threshold_pct_rise', lo), ('slew_lower_threshold_pct_fall', lo),
                      ('slew_upper_threshold_pct_rise', hi), ('slew_upper_threshold_pct_fall', hi), ('slew_derate_from_library', 1.0)):
        want(name, num(lib[name]), exp)
    vdd, temp = lim['vdd'][corner], lim['temp'].get(corner)
    want('nom_voltage', num(lib['nom_voltage']), vdd)
    want('nom_temperature', num(lib['nom_temperature']), temp)
    oc = lib.get_groups('operating_conditions')
    if len(oc) != 1:
        bad.append('header: %d operating_conditions groups, not one' % len(oc))
    else:
        want('operating_conditions voltage', num(oc[0]['voltage']), vdd)
        want('operating_conditions temperature', num(oc[0]['temperature']), temp)
        want('default_operating_conditions', text(lib['default_operating_conditions']) if lib['default_operating_conditions'] is not None else None, text(oc[0].args[0]))
    schema(lib, 'library', 'library', bad, repeat=('voltage_map',))
    for g in lib.get_groups('operating_conditions'):
        schema(g, 'operating_conditions', 'operating_conditions', bad)
    for kind, v1 in (('lu_table_template', 'input_net_transition'), ('power_lut_template', 'input_transition_time')):
        for g in lib.get_groups(kind):
            schema(g, kind, '%s %s' % (kind, text(g.args[0])), bad)
            got = (text(g['variable_1']) if g['variable_1'] is not None else None, text(g['variable_2']) if g['variable_2'] is not None else None)
            if got != (v1, 'total_output_net_capacitance'):
                bad.append('header: %s %s: variables %s, %s, not %s, total_output_net_capacitance' % (kind, text(g.args[0]), got[0], got[1], v1))
    vm = {}
    for a in lib.attributes:
        if a.name == 'voltage_map':
            v = a.value if isinstance(a.value, list) else [a.value]
            if len(v) != 2 or text(v[0]) in vm:
                bad.append('header: voltage_map %s not understood or given twice' % v)
                continue
            vm[text(v[0])] = num(v[1])
    for n, exp in (('VPWR', vdd), ('VPB', vdd), ('VGND', 0.0), ('VNB', 0.0)):
        want('voltage_map %s' % n, vm.get(n), exp)
    return bad


# what the writer writes and these checks read; any other attribute or group is an entry no check
# reads (a timer may: a max_transition on a pin, an input pin's rise_capacitance), and fails
SCHEMA = {
    'library': ({'technology', 'delay_model', 'time_unit', 'voltage_unit', 'current_unit', 'pulling_resistance_unit',
                 'leakage_power_unit', 'capacitive_load_unit', 'nom_process', 'nom_temperature', 'nom_voltage',
                 'default_operating_conditions', 'input_threshold_pct_rise', 'input_threshold_pct_fall',
                 'output_threshold_pct_rise', 'output_threshold_pct_fall', 'slew_lower_threshold_pct_rise',
                 'slew_upper_threshold_pct_rise', 'slew_lower_threshold_pct_fall', 'slew_upper_threshold_pct_fall',
                 'slew_derate_from_library', 'default_max_transition', 'default_cell_leakage_power', 'default_fanout_load',
                 'default_inout_pin_cap', 'default_input_pin_cap', 'default_output_pin_cap', 'default_leakage_power_density',
                 'voltage_map'}, {'operating_conditions', 'lu_table_template', 'power_lut_template', 'cell'}),
    'operating_conditions': ({'process', 'temperature', 'voltage'}, set()),
    'lu_table_template': ({'variable_1', 'variable_2', 'index_1', 'index_2'}, set()),
    'power_lut_template': ({'variable_1', 'variable_2', 'index_1', 'index_2'}, set()),
    'cell': ({'area', 'cell_footprint', 'cell_leakage_power', 'dont_use'}, {'pg_pin', 'leakage_power', 'statetable', 'pin'}),
    'pg_pin': ({'voltage_name', 'pg_type', 'physical_connection'}, set()),
    'leakage_power': ({'when', 'value', 'related_pg_pin'}, set()),
    'statetable': ({'table'}, set()),
    'input': ({'direction', 'capacitance', 'related_power_pin', 'related_ground_pin'}, set()),
    'output': ({'direction', 'function', 'state_function', 'internal_node', 'max_capacitance', 'related_power_pin',
                'related_ground_pin'}, {'timing', 'internal_power'}),
    'timing': ({'related_pin', 'timing_sense', 'timing_type', 'when', 'sdf_cond'},
               {'cell_rise', 'cell_fall', 'rise_transition', 'fall_transition'}),
    'internal_power': ({'related_pin', 'related_pg_pin', 'when'}, {'rise_power', 'fall_power'}),
    'table': ({'values', 'index_1', 'index_2'}, set()),
}
TABLES = {'cell_rise', 'cell_fall', 'rise_transition', 'fall_transition', 'rise_power', 'fall_power'}
PG = {'VPWR': 'primary_power', 'VGND': 'primary_ground', 'VPB': 'nwell', 'VNB': 'pwell'}


def schema(g, kind, where, bad, repeat=()):
    """g's attributes and groups against SCHEMA[kind], each attribute once (but those in repeat)"""
    attrs, groups = SCHEMA[kind]
    seen = set()
    for a in g.attributes:
        if a.name not in attrs:
            bad.append('entries: %s: %s, an entry no check reads' % (where, a.name))
        elif a.name in seen and a.name not in repeat:
            bad.append('entries: %s: %s given twice' % (where, a.name))
        seen.add(a.name)
    for x in g.groups:
        if x.group_name not in groups:
            bad.append('entries: %s: a %s group, an entry no check reads' % (where, x.group_name))


def attr1(g, name):
    """the first attribute of that name (None where there is none; never an error where it is given
    twice: the schema says so)"""
    for a in g.attributes:
        if a.name == name:
            return a.value
    return None


def check_entries(cg, lim, cell):
    """the cell's attributes and groups are those the checks read, each where it belongs; the
    supply pins VPWR, VGND, VPB, VNB; the area the LEF's SIZE"""
    bad = []
    schema(cg, 'cell', 'cell', bad)
    area = lim.get('area', {}).get(cell)
    if area is None:
        bad.append('area: the limits file has no AREA of %s' % cell)
    elif attr1(cg, 'area') is None or abs(float(attr1(cg, 'area')) - area) > 1e-3 * area:
        bad.append('area: %s in the Liberty, %.4f um2 in the LEF (SIZE)' % (text(attr1(cg, 'area')) if attr1(cg, 'area') is not None else 'none', area))
    # dont_use: a cell whose outputs hold state and are combinational both (the adders: instantiated
    # by name only, the writer's rule) has it true, no other cell has it
    outs = [p for p in cg.get_groups('pin') if attr1(p, 'direction') is not None and text(attr1(p, 'direction')) == 'output']
    mixed = any(attr1(p, 'function') is not None for p in outs) and any(attr1(p, 'state_function') is not None for p in outs)
    du = text(attr1(cg, 'dont_use')) if attr1(cg, 'dont_use') is not None else None
    if (du == 'true') != mixed or du not in (None, 'true'):
        bad.append('dont_use: %s, on a cell %s' % (du or 'none', 'with state-holding and combinational outputs' if mixed else 'without state-holding and combinational outputs both'))
    pgs = {}
    for g in cg.get_groups('pg_pin'):
        n = text(g.args[0])
        schema(g, 'pg_pin', 'pg_pin %s' % n, bad)
        if n in pgs:
            bad.append('pg_pin: %s twice' % n)
        pgs[n] = (text(attr1(g, 'pg_type')) if attr1(g, 'pg_type') is not None else None, text(attr1(g, 'voltage_name')) if attr1(g, 'voltage_name') is not None else None)
    for n, t in PG.items():
        if pgs.get(n) != (t, n):
            bad.append('pg_pin: %s %s, not pg_type %s with voltage_name %s' % (n, pgs.get(n, 'none'), t, n))
    for n in pgs:
        if n not in PG:
            bad.append('pg_pin: %s, no supply of the cell' % n)
    for g in cg.get_groups('leakage_power'):
        schema(g, 'leakage_power', 'leakage_power', bad)
        if attr1(g, 'related_pg_pin') is None or text(attr1(g, 'related_pg_pin')) != 'VPWR':
            bad.append('leakage_power when %s: related_pg_pin %s, not VPWR' % (text(attr1(g, 'when')) if attr1(g, 'when') is not None else '-', text(attr1(g, 'related_pg_pin')) if attr1(g, 'related_pg_pin') is not None else 'none'))
    for g in cg.get_groups('statetable'):
        schema(g, 'statetable', 'statetable', bad)
    names = set()
    for p in cg.get_groups('pin'):
        n = text(p.args[0])
        if n in names:
            bad.append('pin %s: twice' % n)
        names.add(n)
        d = text(attr1(p, 'direction')) if attr1(p, 'direction') is not None else None
        if d not in ('input', 'output'):
            bad.append('pin %s: direction %s, not input or output' % (n, d))
            continue
        schema(p, d, 'pin %s' % n, bad)
        for k, v in (('related_power_pin', 'VPWR'), ('related_ground_pin', 'VGND')):
            if p[k] is None or text(p[k]) != v:
                bad.append('pin %s: %s %s, not %s' % (n, k, text(p[k]) if p[k] is not None else 'none', v))
        if d == 'output':
            for t in p.get_groups('timing'):
                where = 'pin %s timing of %s' % (n, text(attr1(t, 'related_pin')) if attr1(t, 'related_pin') is not None else '?')
                schema(t, 'timing', where, bad)
                for x in t.groups:
                    schema(x, 'table', '%s %s' % (where, x.group_name), bad)
            for ip in p.get_groups('internal_power'):
                where = 'pin %s internal_power of %s' % (n, text(attr1(ip, 'related_pin')) if attr1(ip, 'related_pin') is not None else '?')
                schema(ip, 'internal_power', where, bad)
                if attr1(ip, 'related_pg_pin') is None or text(attr1(ip, 'related_pg_pin')) != 'VPWR':
                    bad.append('%s: related_pg_pin %s, not VPWR (the energy is VPWR and VPB\'s)' % (where, text(attr1(ip, 'related_pg_pin')) if attr1(ip, 'related_pg_pin') is not None else 'none'))
                for x in ip.groups:
                    schema(x, 'table', '%s %s' % (where, x.group_name), bad)
    return bad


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
        if top['c'] <= 0 or abs(lv - top['c']) / top['c'] > tol:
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
        if m.group(1) in want:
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


def inner_energy(e, vdd):
    """an event's internal energy per output (pJ) by the Liberty's definition: its supply energy less
    C V^2 / 2 of each output it switches, shared by them"""
    return (e['energy'] - e['n'] * 0.5 * e['load'] * vdd * vdd) / e['n']


def power_limit(tol, sv, e):
    """how far an internal-power entry may lie from the simulated sv of event e: power_rel of it, or
    power_supply_rel of the event's supply energy per output where larger (tests/libpower.tcl's rule)"""
    return max(tol['power_rel'] * abs(sv), tol['power_supply_rel'] * abs(e['energy'] / e['n']))


def check_cell(cell, corner, cg, ev, tpl, lim, lib_tran, caps=None):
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
                    # the when holds exactly where the arc switches: every state of the input's
                    # simulated copies (the pin capacitances' lines: every copy, switching or not) in
                    # which it holds has an event of the arc on an input edge of the group's
                    pes = {e['pe'] for e in mine}
                    for st in sorted({(x['pe'], x['side']) for x in (caps or []) if x['pin'] == p and x['pe'] in pes}):
                        if holds(w, state(st[1]), side, g) and not any(e['pe'] == st[0] and e['side'] == st[1] for e in evs):
                            bad.append('when: %s holds in state %s, where the simulation never switches %s at %s\'s %s' % (g, st[1], o, p, st[0]))
                elif t['sdf_cond'] is not None:
                    bad.append('sdf_cond: %s: "%s" on a group without a when' % (g, text(t['sdf_cond'])))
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
            covered = {id(e): [0, 0] for e in evs}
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
                        covered[id(e)][w is None] += 1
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
                    top = max(eo, key=lambda e: inner_energy(e, vdd))
                    sv = inner_energy(top, vdd)
                    limv = power_limit(tol, sv, top)
                    if abs(lv - sv) > limv:
                        bad.append('%s: %s at (%g ns, %g pF): Liberty %.5f, simulated %.5f pJ (off by %.5f, limit %.5f; the greatest of %d events, %s %s -> %s %s in state %s)' % (
                            kind, g, s, ld, lv, sv, lv - sv, limv, len(eo), p, top['pe'], o, oe, top['side']))
            # every event held by exactly one group with a when where the arc has such groups, else
            # by exactly one without; never by two without
            anyw = any(ip['when'] is not None for ip in groups)
            for e in evs:
                nw, n0 = covered[id(e)]
                if (anyw and nw != 1) or (not anyw and n0 != 1) or n0 > 1:
                    bad.append('internal_power: %s: event %s -> %s %s in state %s held by %d groups with a when and %d without, that have its edge\'s table (one %s)' % (
                        arc, e['pe'], o, e['oe'], e['side'], nw, n0, 'with a when' if anyw else 'without'))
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
    tpl = templates(lib)
    dmt = lib['default_max_transition']
    lib_tran = float(dmt) if dmt is not None else None
    try:
        lim['header'] = check_header(lib, corner, lim)
    except Exception as e:
        lim['header'] = ['header: %s: %s' % (type(e).__name__, e)]
    cg = {text(c.args[0]): c for c in lib.get_groups('cell')}
    evs = {}
    caps = {}
    for c in cells:
        f = os.path.join(sweep, '%s.%s.txt' % (c, corner))
        evs[c] = read_events(f, c, corner) if os.path.exists(f) else None
        fc = os.path.join(sweep, '%s.%s.cap.txt' % (c, corner))
        caps[c] = read_caps(fc, c, corner) if os.path.exists(fc) else None
    return lim, cells, tpl, lib_tran, cg, evs, caps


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
            bad, ng = check_cell(c, corner, cg[c], evs[c], tpl, lim, lib_tran, caps[c])
            bad = lim['header'] + check_entries(cg[c], lim, c) + bad
            if evs[c]:
                bad += check_caps(cg[c], caps[c], lim['tol']['cap_rel'])
        except Exception as e:
            # (an entry liberty-parser reads but the check cannot: an attribute given twice, a when
            # that does not parse; the schema names which)
            try:
                sch = check_entries(cg[c], lim, c)
            except Exception:
                sch = []
            bad, ng = sch + ['entries: %s: %s' % (type(e).__name__, e)], 0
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
    if len(a) < 4:
        sys.stderr.write('usage: tests/libentry.py <liberty> <corner> <sweep dir> <limits file> [<cell>...]\n')
        return 1
    return run(a[0], a[1], a[2], a[3], a[4:], sys.stdout)


if __name__ == '__main__':
    sys.exit(main())
