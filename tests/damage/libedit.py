# tests/damage/libedit.py <in.lib> <out.lib> <edit> [<edit> ...]
# A copy of a Liberty with entries changed as a writer's bug would write them (issue 52: the damaged
# copies of case c-07 and of the damage items liberty_entry), by text, group by group (the groups
# found by their braces, not by a Liberty reader). An edit is one argument, fields split by '|':
#   sense|<cell>|<out>|<related pin>|<when or * or ->|<value>     timing_sense of the groups
#   type|<cell>|<out>|<related pin>|<when or * or ->|<value>      timing_type of the groups
#   swap|<cell>|<out>|<related pin>|<when or * or ->|<table>|<table>   two tables' values exchanged
#   scale|<cell>|<out>|<related pin>|<when or * or ->|<table>|<factor>  every value of the table times
#        <factor> (<table>: cell_rise ... fall_transition in timing groups, rise_power or fall_power in
#        internal_power groups)
#   set|<cell>|<out>|<related pin>|<when or * or ->|<table>|<i>|<j>|<value>  one entry (row i, column j)
#   copy|<cell>|<out>|<related pin>|<when from>|<when to>|<table>  the table of one group written into
#        another group's
#   when|<cell>|<out>|<related pin>|<when>|<new when>    a timing group's when (its sdf_cond kept)
#   sdf|<cell>|<out>|<related pin>|<when>|<new sdf_cond>  a timing group's sdf_cond
#   drop|<cell>|<out>|<related pin>|<when or * or ->     timing groups taken out
#   dropip|<cell>|<out>|<related pin>|<when or * or ->   internal_power groups taken out
#   leakage|<cell>|<factor>            every leakage_power value of the cell times <factor>
#   cap|<cell>|<pin>|<factor>          the input pin's capacitance times <factor>
#   row|<cell>|<row's inputs and states>|<next states>   a statetable row's next states
#   function|<cell>|<pin>|<expression>  an output's function
#   maxcap|<cell>|<pin>|<value>        an output's max_capacitance
#   maxtran|<value>                    the library's default_max_transition
#   header|<attribute>|<value>         a simple attribute of the library's (the first of that name in the file)
#   vmap|<name>|<value>                a voltage_map's voltage
#   cellattr|<cell>|<attribute>|<value>       a simple attribute of the cell set, or added
#   pinattr|<cell>|<pin>|<attribute>|<value>  a simple attribute of a pin set, or added
# <when>: the group's when as written ("!A1&A2"), - for the group without one, * for every group of the
# arc. An edit that finds nothing to change is an error (exit 1, the reason on stderr): a damaged copy
# is never the unchanged file.
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..'))
from libread import group_end  # noqa: E402


def children(t, a, b, name):
    """the groups <name> (...) { } directly inside the group t[a:b]: (start, end, args)"""
    out = []
    depth = 0
    i = t.index('{', a) + 1
    pat = re.compile(r'%s\s*\(([^)]*)\)\s*\{' % re.escape(name))
    while i < b - 1:
        c = t[i]
        if c == '{':
            depth += 1
        elif c == '}':
            depth -= 1
        elif depth == 0 and not (t[i - 1].isalnum() or t[i - 1] == '_'):
            m = pat.match(t, i)
            if m:
                e = group_end(t, i)
                out.append((i, e, m.group(1).strip().strip('"')))
                i = e
                continue
        i += 1
    return out


def attr(t, a, b, name):
    """the simple attribute <name> : value ; directly inside the group t[a:b]: (start, end of its value, value)"""
    depth = 0
    i = t.index('{', a) + 1
    pat = re.compile(r'%s\s*:\s*("[^"]*"|[^;]*);' % re.escape(name))
    while i < b - 1:
        c = t[i]
        if c == '{':
            depth += 1
        elif c == '}':
            depth -= 1
        elif depth == 0 and not (t[i - 1].isalnum() or t[i - 1] == '_'):
            m = pat.match(t, i)
            if m:
                return m.start(1), m.end(1), m.group(1).strip().strip('"')
        i += 1
    return None


class Lib:
    def __init__(self, text):
        self.t = text

    def cell(self, c):
        m = list(re.finditer(r'^library\s*\(', self.t, re.M))
        if len(m) != 1:
            raise ValueError('%d library groups' % len(m))
        hit = [g for g in children(self.t, m[0].start(), group_end(self.t, m[0].start()), 'cell') if g[2] == c]
        if len(hit) != 1:
            raise ValueError('cell %s found %d times' % (c, len(hit)))
        return hit[0]

    def pin(self, c, p):
        a, b, _ = self.cell(c)
        hit = [g for g in children(self.t, a, b, 'pin') if g[2] == p]
        if len(hit) != 1:
            raise ValueError('%s: pin %s found %d times' % (c, p, len(hit)))
        return hit[0]

    def groups(self, c, o, rp, when, kind='timing'):
        a, b, _ = self.pin(c, o)
        out = []
        for g in children(self.t, a, b, kind):
            r = attr(self.t, g[0], g[1], 'related_pin')
            if not r or r[2] != rp:
                continue
            w = attr(self.t, g[0], g[1], 'when')
            wv = w[2] if w else '-'
            if when == '*' or when == wv:
                out.append(g)
        if not out:
            raise ValueError('%s: no %s group of %s -> %s with when %s' % (c, kind, rp, o, when))
        return out

    def replace(self, s, e, new):
        self.t = self.t[:s] + new + self.t[e:]


def values_span(t, g):
    """the values ( ... ) of a table group"""
    m = re.compile(r'values\s*\(').search(t, g[0], g[1])
    if not m:
        raise ValueError('a table without values')
    depth = 0
    for n in range(m.end() - 1, g[1]):
        if t[n] == '(':
            depth += 1
        elif t[n] == ')':
            depth -= 1
            if depth == 0:
                return m.end(), n
    raise ValueError('unbalanced values')


def rows(s):
    return [[float(x) for x in r.split(',')] for r in re.findall(r'"([^"]*)"', s)]


def fmt_rows(rs, indent):
    return (', \\\n' + indent).join('"%s"' % ', '.join('%.4g' % x for x in r) for r in rs)


def table(lib, c, o, rp, when, name):
    kind = 'internal_power' if name.endswith('_power') else 'timing'
    out = []
    for g in lib.groups(c, o, rp, when, kind):
        out += children(lib.t, g[0], g[1], name)
    if not out:
        raise ValueError('%s: no %s table of %s -> %s with when %s' % (c, name, rp, o, when))
    return out


def map_values(lib, tabs, f):
    # from the last to the first, so the offsets before stay valid
    for g in sorted(tabs, reverse=True):
        a, b = values_span(lib.t, g)
        old = lib.t[a:b]
        ind = re.search(r'\n(\s*)"', old)
        lib.replace(a, b, fmt_rows(f(rows(old)), ind.group(1) if ind else ' '))


def edit(lib, e):
    f = e.split('|')
    k = f[0]
    if k in ('sense', 'type'):
        _, c, o, rp, w, v = f
        name = 'timing_sense' if k == 'sense' else 'timing_type'
        for g in sorted(lib.groups(c, o, rp, w), reverse=True):
            x = attr(lib.t, g[0], g[1], name)
            if not x:
                raise ValueError('%s: a group of %s -> %s without %s' % (c, rp, o, name))
            lib.replace(x[0], x[1], v)
    elif k == 'swap':
        _, c, o, rp, w, t1, t2 = f
        for g in sorted(lib.groups(c, o, rp, w), reverse=True):
            a = children(lib.t, g[0], g[1], t1)
            b = children(lib.t, g[0], g[1], t2)
            if len(a) != 1 or len(b) != 1:
                raise ValueError('%s: %s -> %s: no %s and %s to exchange' % (c, rp, o, t1, t2))
            (a1, a2), (b1, b2) = values_span(lib.t, a[0]), values_span(lib.t, b[0])
            va, vb = lib.t[a1:a2], lib.t[b1:b2]
            if b1 > a1:
                lib.replace(b1, b2, va)
                lib.replace(a1, a2, vb)
            else:
                lib.replace(a1, a2, vb)
                lib.replace(b1, b2, va)
    elif k == 'scale':
        _, c, o, rp, w, name, x = f
        map_values(lib, table(lib, c, o, rp, w, name), lambda rs: [[v * float(x) for v in r] for r in rs])
    elif k == 'set':
        _, c, o, rp, w, name, i, j, v = f

        def one(rs):
            rs[int(i)][int(j)] = float(v)
            return rs
        map_values(lib, table(lib, c, o, rp, w, name), one)
    elif k == 'copy':
        _, c, o, rp, w1, w2, name = f
        src = table(lib, c, o, rp, w1, name)
        if len(src) != 1:
            raise ValueError('%s: %d %s tables with when %s' % (c, len(src), name, w1))
        a, b = values_span(lib.t, src[0])
        vals = rows(lib.t[a:b])
        map_values(lib, table(lib, c, o, rp, w2, name), lambda rs: [list(r) for r in vals])
    elif k == 'when':
        _, c, o, rp, w, nw = f
        for g in sorted(lib.groups(c, o, rp, w), reverse=True):
            x = attr(lib.t, g[0], g[1], 'when')
            lib.replace(x[0], x[1], '"%s"' % nw)
    elif k == 'drop':
        _, c, o, rp, w = f
        for g in sorted(lib.groups(c, o, rp, w), reverse=True):
            lib.replace(g[0], g[1], '')
    elif k == 'dropip':
        _, c, o, rp, w = f
        for g in sorted(lib.groups(c, o, rp, w, 'internal_power'), reverse=True):
            lib.replace(g[0], g[1], '')
    elif k == 'sdf':
        _, c, o, rp, w, new = f
        for g in sorted(lib.groups(c, o, rp, w), reverse=True):
            x = attr(lib.t, g[0], g[1], 'sdf_cond')
            if not x:
                raise ValueError('%s: a group of %s -> %s without sdf_cond' % (c, rp, o))
            lib.replace(x[0], x[1], '"%s"' % new)
    elif k == 'leakage':
        _, c, x = f
        a, b, _ = lib.cell(c)
        gs = children(lib.t, a, b, 'leakage_power')
        if not gs:
            raise ValueError('%s: no leakage_power group' % c)
        for g in sorted(gs, reverse=True):
            v = attr(lib.t, g[0], g[1], 'value')
            lib.replace(v[0], v[1], '%.4g' % (float(v[2]) * float(x)))
    elif k == 'cap':
        _, c, p, x = f
        g = lib.pin(c, p)
        v = attr(lib.t, g[0], g[1], 'capacitance')
        if not v:
            raise ValueError('%s: pin %s has no capacitance' % (c, p))
        lib.replace(v[0], v[1], '%.4g' % (float(v[2]) * float(x)))
    elif k == 'row':
        _, c, head, nxt = f
        a, b, _ = lib.cell(c)
        st = children(lib.t, a, b, 'statetable')
        if len(st) != 1:
            raise ValueError('%s: %d statetables' % (c, len(st)))
        s0, s1 = st[0][0], st[0][1]
        pat = re.compile(r'(%s\s*:\s*)([^,"]*?)(\s*(,|"))' % r'\s+'.join(re.escape(x) for x in head.split()))
        seg = lib.t[s0:s1]
        n = len(pat.findall(seg))
        if n != 1:
            raise ValueError('%s: statetable row "%s" found %d times' % (c, head, n))
        lib.replace(s0, s1, pat.sub(lambda m: m.group(1) + nxt + m.group(3), seg))
    elif k == 'function':
        _, c, p, *x = f
        x = '|'.join(x)
        g = lib.pin(c, p)
        v = attr(lib.t, g[0], g[1], 'function')
        if not v:
            raise ValueError('%s: pin %s has no function' % (c, p))
        lib.replace(v[0], v[1], '"%s"' % x)
    elif k == 'maxcap':
        _, c, p, x = f
        g = lib.pin(c, p)
        v = attr(lib.t, g[0], g[1], 'max_capacitance')
        if not v:
            raise ValueError('%s: pin %s has no max_capacitance' % (c, p))
        lib.replace(v[0], v[1], x)
    elif k in ('maxtran', 'header'):
        name, x = ('default_max_transition', f[1]) if k == 'maxtran' else (f[1], f[2])
        m = list(re.finditer(r'(\b%s\s*:)\s*([^;]*);' % re.escape(name), lib.t))
        if len(m) != 1:
            raise ValueError('%s found %d times' % (name, len(m)))
        lib.replace(m[0].start(2), m[0].end(2), x)
    elif k in ('cellattr', 'pinattr'):
        # an attribute of the cell's group (or a pin's) set, or added first in it where it has none
        if k == 'cellattr':
            _, c, name, x = f
            g = lib.cell(c)
        else:
            _, c, p, name, x = f
            g = lib.pin(c, p)
        v = attr(lib.t, g[0], g[1], name)
        if v:
            lib.replace(v[0], v[1], x)
        else:
            i = lib.t.index('{', g[0]) + 1
            lib.replace(i, i, '\n            %s : %s;' % (name, x))
    elif k == 'vmap':
        _, name, x = f
        m = list(re.finditer(r'voltage_map\s*\(\s*%s\s*,\s*([^)]*)\)' % re.escape(name), lib.t))
        if len(m) != 1:
            raise ValueError('voltage_map %s found %d times' % (name, len(m)))
        lib.replace(m[0].start(1), m[0].end(1), x)
    else:
        raise ValueError('unknown edit %s' % k)


def main():
    src, dst = sys.argv[1:3]
    old = open(src).read()
    lib = Lib(old)
    try:
        for e in sys.argv[3:]:
            before = lib.t
            edit(lib, e)
            if lib.t == before:
                raise ValueError('edit %s changed nothing' % e)
    except (ValueError, IndexError) as x:
        sys.stderr.write('libedit: %s: %s\n' % (src, x))
        sys.exit(1)
    open(dst, 'w').write(lib.t)


if __name__ == '__main__':
    main()
