# tests/libfunc.py <liberty> <samples>... : the logic a Liberty file gives each cell (as liberty-parser, PyPI,
# reads it) against the cells' simulated levels, the samples files tests/func.tcl writes (one line per cell
# and vector: "SAMPLE <cell> <corner> <k> <in>=<0|1>,... <out>=<0|1|x|?>,...", ngspice on the extraction).
# Each output pin needs exactly one of function (Liberty boolean syntax: ! and postfix ' not, ^ xor,
# & * or a space and, | + or, parentheses, 0 1; precedence not, xor, and, or; it may name input pins only)
# and state_function (over the cell's statetable nodes and input pins). The statetable ("<inputs>",
# "<nodes>") { table : "<in...> : <state...> : <next...>, ..." } (inputs L H -, states L H -, next states
# L H N X -; X and - give an unknown) is stepped at every vector of each samples sequence (one per cell and
# samples corner) from an unknown state, until it settles: a row matches when its input and state fields
# do ('-' any; an unknown state bit is tried both ways, and a way no row matches leaves the state unknown
# when another way matches); no matching row, or matching rows giving different next states, is a FAIL
# naming the vector. Also checked: internal_node names a statetable node, the one the pin's state_function
# reads (and a pin with a function has none), the statetable's inputs are input
# pins, no two rows that overlap (inputs and states) give different next states.
# Verdict per output and sequence: until the Liberty first gives the output 0 or 1 it may leave it unknown
# (the simulation is not compared); from then on every vector's Liberty value must be 0/1 and equal the
# simulated level (x or ? is a mismatch); an output the Liberty never defines is a FAIL.
# One line per cell of the Liberty that has output pins (taps and fills have none):
#   LIBFUNC <cell> <liberty corner> PASS <n> samples ...   |   LIBFUNC <cell> <liberty corner> FAIL <what>
# (a cell with outputs and no samples: FAIL no simulation; a sampled cell the Liberty lacks: FAIL).
# Exits 1 (the reason on stderr) when the Liberty does not parse or a samples file is malformed; 0 otherwise.
import os
import re
import sys
from itertools import product
from liberty.parser import parse_liberty

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from libexpr import ExprError, ev, names, parse_expr  # noqa: E402
from libread import text  # noqa: E402


# ---- statetable
class TableError(Exception):
    pass


def parse_table(ins, nodes, table):
    rows = []
    body = re.sub(r'\\\s*\n', ' ', table).strip().strip('"')
    for n, r in enumerate(body.split(',')):
        parts = r.split(':')
        if len(parts) != 3:
            raise TableError('row %d "%s": not <inputs> : <states> : <next states>' % (n + 1, ' '.join(r.split())))
        i, s, x = (p.split() for p in parts)
        txt = '%s : %s : %s' % (' '.join(i), ' '.join(s), ' '.join(x))
        if len(i) != len(ins) or len(s) != len(nodes) or len(x) != len(nodes):
            raise TableError('row "%s": %d inputs, %d states, %d next states for %d inputs and %d nodes'
                             % (txt, len(i), len(s), len(x), len(ins), len(nodes)))
        bad = [v for v in i if v not in ('L', 'H', '-')] + [v for v in s if v not in ('L', 'H', '-')] + \
              [v for v in x if v not in ('L', 'H', 'N', 'X', '-')]
        if bad:
            raise TableError('row "%s": value %s not supported (inputs and states L H -, next L H N X -)' % (txt, bad[0]))
        rows.append((i, s, x, txt))
    return rows


def overlap(a, b):
    return all(p == q or '-' in (p, q) for p, q in zip(a, b))


def conflicts(rows):
    out = []
    for n, (i1, s1, x1, t1) in enumerate(rows):
        for i2, s2, x2, t2 in rows[n + 1:]:
            if overlap(i1, i2) and overlap(s1, s2):
                st = [p if p != '-' else q for p, q in zip(s1, s2)]
                r1 = [st[j] if v == 'N' and st[j] != '-' else v for j, v in enumerate(x1)]
                r2 = [st[j] if v == 'N' and st[j] != '-' else v for j, v in enumerate(x2)]
                if r1 != r2:
                    out.append('rows "%s" and "%s" overlap and give different next states' % (t1, t2))
    return out


LV = {'L': 0, 'H': 1}


def step(rows, ins, nodes, inv, state):
    """One settling of the statetable at input values inv (dict) from state (list of 0/1/None).
    Returns (new state, the row that set it or None, error or None)."""
    for _ in range(8):
        unk = [j for j, v in enumerate(state) if v is None]
        nexts, used = [], None
        for comb in product((0, 1), repeat=len(unk)):
            cur = list(state)
            for j, v in zip(unk, comb):
                cur[j] = v
            m = [r for r in rows if all(f == '-' or LV[f] == inv[p] for f, p in zip(r[0], ins))
                 and all(f == '-' or LV[f] == cur[j] for j, f in enumerate(r[1]))]
            if not m:
                if not unk:
                    return state, None, 'no row matches'
                nexts.append([None] * len(nodes))
                continue
            res = [[cur[j] if f == 'N' else LV.get(f) for j, f in enumerate(r[2])] for r in m]
            if any(x != res[0] for x in res[1:]):
                return state, None, 'rows %s match and disagree' % ', '.join('"%s"' % r[3] for r in m)
            nexts.append(res[0])
            used = used or m[0]
        if used is None:
            return state, None, 'no row matches'
        new = [v[0] if all(w == v[0] for w in v) else None for v in zip(*nexts)]
        if new == state:
            return new, used, None
        state = new
    return state, None, 'the state does not settle'


def fmt(d):
    return ','.join('%s=%s' % (k, '-' if v is None else v) for k, v in d.items()) or '-'


# ---- one cell
def check_cell(cell, seqs):
    c = text(cell.args[0])
    pins = {}
    for p in cell.get_groups('pin'):
        for a in p.args:
            pins[text(a)] = p
    ins = [n for n, p in pins.items() if p['direction'] is not None and text(p['direction']) == 'input']
    outs = [n for n, p in pins.items() if p['direction'] is not None and text(p['direction']) in ('output', 'inout')]
    if not outs:
        return None
    errs = []
    # statetable
    sts = cell.get_groups('statetable')
    st_in, nodes, rows, st_errs = [], [], [], []
    if len(sts) > 1:
        errs.append('%d statetable groups' % len(sts))
    elif sts:
        st = sts[0]
        if len(st.args) != 2:
            errs.append('statetable: %d arguments, not ("<inputs>", "<nodes>")' % len(st.args))
        else:
            st_in, nodes = text(st.args[0]).split(), text(st.args[1]).split()
            for p in st_in:
                if p not in ins:
                    errs.append('statetable input %s is not an input pin of the cell' % p)
            for p in nodes:
                if p in pins:
                    errs.append('statetable node %s is also a pin' % p)
            if st['table'] is None:
                errs.append('statetable without a table')
            else:
                try:
                    rows = parse_table(st_in, nodes, str(st['table']))
                    st_errs += conflicts(rows)
                except TableError as e:
                    st_errs.append(str(e))
    # output pins
    expr = {}
    for o in outs:
        p = pins[o]
        f, sf, nd = p['function'], p['state_function'], p['internal_node']
        if (f is None) == (sf is None):
            errs.append('pin %s: %s' % (o, 'both function and state_function' if f is not None else 'neither function nor state_function'))
            continue
        if nd is not None and text(nd) not in nodes:
            errs.append('pin %s internal_node "%s": not a node of the statetable%s' % (o, text(nd), ' (%s)' % ' '.join(nodes) if nodes else ' (none)'))
        # a state_function's pin names the node it reads as its internal_node (and a function's none)
        if sf is not None:
            try:
                rd = sorted(names(parse_expr(text(sf))) & set(nodes))
            except ExprError:
                rd = []
            if nd is None or [text(nd)] != rd:
                errs.append('pin %s internal_node %s: not the node its state_function "%s" reads (%s)' % (
                    o, '"%s"' % text(nd) if nd is not None else 'none', text(sf), ', '.join(rd) or 'none'))
        elif nd is not None:
            errs.append('pin %s internal_node "%s" with a function, not a state_function' % (o, text(nd)))
        kind, s = ('function', text(f)) if f is not None else ('state_function', text(sf))
        try:
            e = parse_expr(s)
        except ExprError as x:
            errs.append('pin %s %s "%s": does not parse: %s' % (o, kind, s, x))
            continue
        ok = set(ins) | (set(nodes) if kind == 'state_function' else set())
        bad = sorted(names(e) - ok)
        if bad:
            errs.append('pin %s %s "%s": names %s, not %s of the cell' % (o, kind, s, ', '.join(bad),
                        'an input pin' if kind == 'function' else 'an input pin or a statetable node'))
            continue
        expr[o] = (kind, s, e)
    if st_errs:
        who = ', '.join('pin %s state_function "%s"' % (o, expr[o][1]) for o in outs if o in expr and expr[o][0] == 'state_function')
        errs += ['%s: statetable: %s' % (who or 'no state_function', e) for e in st_errs]
    if errs:
        return 'FAIL ' + '; '.join(errs)
    if not seqs:
        return 'FAIL no simulation'
    # walk every samples sequence
    total, per, early = 0, [], 0
    for (f, corner), seq in seqs.items():
        k0 = seq[0]
        if set(k0[1]) != set(ins) or set(k0[2]) != set(outs):
            return 'FAIL %s samples (%s): pins %s / %s, the Liberty %s / %s' % (corner, f, ','.join(k0[1]), ','.join(k0[2]), ','.join(ins), ','.join(outs))
        state = [None] * len(nodes)
        src = [None] * len(nodes)
        seen = {o: False for o in outs}
        bad = {o: [] for o in outs}
        n = 0
        for k, iv, ov in seq:
            row = None
            if nodes:
                state, row, err = step(rows, st_in, nodes, iv, state)
                if err:
                    who = ', '.join('pin %s state_function "%s"' % (o, expr[o][1]) for o in outs if expr[o][0] == 'state_function')
                    return 'FAIL %s: statetable: %s at %s vector %d (%s, state %s)' % (
                        who or 'no state_function', err, corner, k, fmt(iv), fmt(dict(zip(nodes, state))))
                for j, x in enumerate(row[2]):
                    if x != 'N':
                        src[j] = (row[3], k)
            env = dict(iv)
            env.update(zip(nodes, state))
            for o in outs:
                kind, s, e = expr[o]
                lv = ev(e, env)
                if lv is None and not seen[o]:
                    early += 1
                    continue
                if lv is not None:
                    seen[o] = True
                n += 1
                sim = ov[o]
                if lv is None or sim != str(lv):
                    if kind == 'function':
                        ent = 'function "%s"' % s
                    else:
                        used = sorted(names(e) & set(nodes))
                        srow = '; '.join('statetable row "%s" (set %s at vector %d)' % (src[nodes.index(u)][0], u, src[nodes.index(u)][1])
                                         for u in used if src[nodes.index(u)]) or 'statetable'
                        ent = 'state_function "%s", %s' % (s, srow)
                    bad[o].append((ent, '%s vector %d (%s): simulated %s=%s, Liberty %s' % (
                        corner, k, fmt(iv), o, {'?': 'not measured'}.get(sim, sim), '-' if lv is None else lv)))
        for o in outs:
            if not seen[o]:
                bad[o].append((expr[o][0] + ' "%s"' % expr[o][1], '%s: the Liberty never gives %s a value (%d vectors)' % (corner, o, len(seq))))
        fails = [(o, b) for o, b in bad.items() if b]
        if fails:
            o, b = fails[0]
            more = sum(len(x) for _, x in fails) - 1
            return 'FAIL pin %s %s: %s%s' % (o, b[0][0], '; '.join(x[1] for x in b[:3]),
                                             ' (%d more mismatches in all)' % more if more > 2 else '')
        total += n
        per.append('%s %d' % (corner, n))
    return 'PASS %d samples (%s) as the Liberty\'s %s%s' % (
        total, ', '.join(per), ' and '.join(sorted({'function' if expr[o][0] == 'function' else 'statetable' for o in outs})),
        '; %d more the Liberty leaves unknown before it first defines the output' % early if early else '')


def read_samples(paths):
    seqs = {}
    for f in paths:
        for ln, line in enumerate(open(f).read().splitlines(), 1):
            if not line.strip():
                continue
            w = line.split()
            if len(w) != 6 or w[0] != 'SAMPLE' or not w[3].isdigit():
                raise ValueError('%s:%d: not "SAMPLE <cell> <corner> <k> <inputs> <outputs>"' % (f, ln))
            def kv(s, vals):
                d = {}
                for x in ([] if s == '-' else s.split(',')):
                    p, _, v = x.partition('=')
                    if v not in vals or not p:
                        raise ValueError('%s:%d: bad value %r' % (f, ln, x))
                    d[p] = v
                return d
            iv = {p: int(v) for p, v in kv(w[4], ('0', '1')).items()}
            ov = kv(w[5], ('0', '1', 'x', '?'))
            seq = seqs.setdefault(w[1], {}).setdefault((f, w[2]), [])
            if int(w[3]) != len(seq):
                raise ValueError('%s:%d: vector %s of %s %s after %d vectors' % (f, ln, w[3], w[1], w[2], len(seq)))
            seq.append((int(w[3]), iv, ov))
    return seqs


def main():
    if len(sys.argv) < 3:
        sys.stderr.write('usage: libfunc.py <liberty> <samples>...\n')
        sys.exit(1)
    path = sys.argv[1]
    try:
        lib = parse_liberty(open(path).read())
    except Exception as e:
        sys.stderr.write('libfunc: %s: %s: %s\n' % (path, type(e).__name__, e))
        sys.exit(1)
    try:
        seqs = read_samples(sys.argv[2:])
    except (OSError, ValueError) as e:
        sys.stderr.write('libfunc: samples: %s\n' % e)
        sys.exit(1)
    name = text(lib.args[0]) if lib.args else os.path.basename(path)
    corner = name.split('__', 1)[1] if '__' in name else name
    seen = set()
    for cell in lib.get_groups('cell'):
        c = text(cell.args[0])
        seen.add(c)
        try:
            r = check_cell(cell, seqs.get(c, {}))
        except Exception as e:
            # (an entry liberty-parser reads but the check cannot: an attribute given twice)
            r = 'FAIL the cell\'s entries: %s: %s' % (type(e).__name__, e)
        if r is not None:
            print('LIBFUNC %s %s %s' % (c, corner, r))
    for c in sorted(set(seqs) - seen):
        print('LIBFUNC %s %s FAIL samples of a cell the Liberty lacks' % (c, corner))


main()
