# tests/libread.py: reading a Liberty file for the checks, apart from the writer char/liberty.tcl, with
# liberty-parser (PyPI): shared by tests/libpower.py, tests/libentry.py, tests/libfunc.py and the
# damage scripts (tests/damage/libedit.py, tests/damage/entryset.py).
#   text(x)          an attribute's value as a string, quotes taken off
#   nums(a)          a table's values (rows of numbers, or numbers) as one list of floats
#   group_end(t, i)  the offset just past the group whose header starts at offset i (braces counted)
#   only(t, cells)   the file cut to those cells: everything before the first cell group, those
#                    cells' groups, and everything after the last cell group (a library attribute
#                    written after the cells is read too); a named cell not found once is an error
#   templates(lib)   {template name: (index_1, index_2)} of the lu_table and power_lut templates
import re


def text(x):
    return str(x).strip().strip('"')


def nums(a):
    return [float(v) for row in a for v in (row if hasattr(row, '__iter__') else [row])]


def group_end(t, start):
    depth = 0
    for n in range(t.index('{', start), len(t)):
        if t[n] == '{':
            depth += 1
        elif t[n] == '}':
            depth -= 1
            if depth == 0:
                return n + 1
    raise ValueError('unbalanced braces after offset %d' % start)


def only(t, cells):
    starts = [m.start() for m in re.finditer(r'\bcell\s*\(', t)]
    if not starts:
        raise ValueError('no cell group')
    parts = [t[:starts[0]]]
    for c in cells:
        m = [x.start() for x in re.finditer(r'\bcell\s*\(\s*"?%s"?\s*\)' % re.escape(c), t)]
        if len(m) != 1:
            raise ValueError('cell %s found %d times' % (c, len(m)))
        parts.append(t[m[0]:group_end(t, m[0])] + '\n')
    parts.append(t[group_end(t, starts[-1]):])
    return ''.join(parts)


def templates(lib):
    tpl = {}
    for g in lib.get_groups('lu_table_template') + lib.get_groups('power_lut_template'):
        tpl[text(g.args[0])] = (nums(g.get_array('index_1')), nums(g.get_array('index_2')))
    return tpl
