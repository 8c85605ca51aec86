# tests/libleak.py <liberty> : the leakage entries of a Liberty file as liberty-parser (PyPI, a reader
# made apart from the project's writer char/liberty.tcl) reads them, one line each (stdout):
#   UNIT <leakage_power_unit>
#   PIN <cell> <pin> <direction>
#   STATE <cell> <when> <value>      (every leakage_power group; <when> "-" where it has none)
#   MEAN <cell> <cell_leakage_power> ("-" where the cell has none)
# Exits 1 (with the reason on stderr) when the file does not parse or a value is not a number.
# tests/libleak.py --each <liberty>... : the same for each file into <liberty>.dump, or its reason into
# <liberty>.err (one process: importing liberty-parser takes 0.5 s)
import os
import sys
from liberty.parser import parse_liberty


def text(x):
    return str(x).strip().strip('"')


def dump(path, out):
    lib = parse_liberty(open(path).read())
    r = ['UNIT ' + text(lib['leakage_power_unit'])]
    for cell in lib.get_groups('cell'):
        c = text(cell.args[0])
        for pin in cell.get_groups('pin'):
            r.append('PIN %s %s %s' % (c, text(pin.args[0]), text(pin['direction'])))
        for lp in cell.get_groups('leakage_power'):
            w = lp['when']
            r.append('STATE %s %s %r' % (c, text(w) if w is not None else '-', float(lp['value'])))
        m = cell['cell_leakage_power']
        r.append('MEAN %s %s' % (c, repr(float(m)) if m is not None else '-'))
    out.write('\n'.join(r) + '\n')


if sys.argv[1] == '--each':
    for f in sys.argv[2:]:
        try:
            with open(f + '.dump.tmp', 'w') as o:
                dump(f, o)
            os.replace(f + '.dump.tmp', f + '.dump')
        except Exception as e:
            if os.path.exists(f + '.dump.tmp'):
                os.remove(f + '.dump.tmp')
            open(f + '.err', 'w').write('libleak: %s: %s: %s\n' % (f, type(e).__name__, e))
else:
    try:
        dump(sys.argv[1], sys.stdout)
    except Exception as e:
        sys.stderr.write('libleak: %s: %s: %s\n' % (sys.argv[1], type(e).__name__, e))
        sys.exit(1)
