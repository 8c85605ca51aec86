# tests/libpower.py <liberty> [<cell>...] : the internal-power tables of a Liberty file as liberty-parser (PyPI, a
# reader made apart from the project's writer char/liberty.tcl) reads them, one line each (stdout):
#   UNITS <voltage_unit> <capacitive_load_unit>
#   POWER <cell> <output pin> <related_pin> <when> <rise_power|fall_power> <index_1> <index_2> <values>
# <when> is "-" where the group has none; <index_1> (input transition, ns) and <index_2> (output
# load, pF) are comma-separated, the table's own where it has them, else its template's; <values>
# row after row (index_1 major), comma-separated. Each template must have variable_1
# input_transition_time and variable_2 total_output_net_capacitance.
# With cells named, the parser reads the library's header (all before its first cell group) and those
# cells' groups only (liberty-parser takes 1.3 s for the whole library, a check of one cell calls it
# once a damaged copy); a named cell not found once is an error.
# tests/libpower.py --each <list> : for each line "<liberty> [<cell>...]" of the file <list>, the same
# into <liberty>.pdump, or the reason into <liberty>.perr (one process for many damaged copies:
# importing liberty-parser takes 0.5 s).
# Exits 1 (with the reason on stderr) when the file does not parse, a table's size does not match its
# indices or a value is not a number.
import os
import re
import sys
from liberty.parser import parse_liberty

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from libread import nums, only, text  # noqa: E402


def dump(path, out, cells):
    src = open(path).read()
    lib = parse_liberty(only(src, cells) if cells else src)
    cu = lib['capacitive_load_unit']
    r = ['UNITS %s %s' % (text(lib['voltage_unit']), ''.join(text(x) for x in cu) if isinstance(cu, list) else text(cu))]
    tpl = {}
    for t in lib.get_groups('power_lut_template'):
        v1, v2 = text(t['variable_1']), text(t['variable_2'])
        if (v1, v2) != ('input_transition_time', 'total_output_net_capacitance'):
            raise ValueError('template %s: variables %s, %s' % (text(t.args[0]), v1, v2))
        tpl[text(t.args[0])] = (nums(t.get_array('index_1')), nums(t.get_array('index_2')))
    for cell in lib.get_groups('cell'):
        c = text(cell.args[0])
        for pin in cell.get_groups('pin'):
            for ip in pin.get_groups('internal_power'):
                rp = text(ip['related_pin'])
                w = ip['when']
                w = text(w) if w is not None else '-'
                for kind in ('rise_power', 'fall_power'):
                    for tab in ip.get_groups(kind):
                        name = text(tab.args[0])
                        if name not in tpl:
                            raise ValueError('%s %s %s: no template %s' % (c, text(pin.args[0]), kind, name))
                        i1, i2 = tpl[name]
                        if tab['index_1'] is not None:
                            i1 = nums(tab.get_array('index_1'))
                        if tab['index_2'] is not None:
                            i2 = nums(tab.get_array('index_2'))
                        v = nums(tab.get_array('values'))
                        if len(v) != len(i1) * len(i2):
                            raise ValueError('%s %s %s %s: %d values for %d x %d indices' % (c, text(pin.args[0]), rp, kind, len(v), len(i1), len(i2)))
                        r.append('POWER %s %s %s %s %s %s %s %s' % (c, text(pin.args[0]), rp, w, kind,
                                 ','.join(repr(x) for x in i1), ','.join(repr(x) for x in i2), ','.join(repr(x) for x in v)))
    out.write('\n'.join(r) + '\n')


if sys.argv[1] == '--each':
    for line in open(sys.argv[2]).read().splitlines():
        f, *cells = line.split()
        try:
            with open(f + '.pdump.tmp', 'w') as o:
                dump(f, o, cells)
            os.replace(f + '.pdump.tmp', f + '.pdump')
        except Exception as e:
            if os.path.exists(f + '.pdump.tmp'):
                os.remove(f + '.pdump.tmp')
            open(f + '.perr', 'w').write('libpower: %s: %s: %s\n' % (f, type(e).__name__, e))
else:
    try:
        dump(sys.argv[1], sys.stdout, sys.argv[2:])
    except Exception as e:
        sys.stderr.write('libpower: %s: %s: %s\n' % (sys.argv[1], type(e).__name__, e))
        sys.exit(1)
