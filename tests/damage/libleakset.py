# tests/damage/libleakset.py <liberty> <out> <cell> <op> [<args>]: a damaged copy of one cell of a
# Liberty file for the leakage damage case (tests/damage/leakage.sh): the file's header (everything
# before its first cell group), that cell's group and the library's closing brace, with one change:
#   state <when> <value>   the value of the leakage_power group of <when> ("-": cell_leakage_power)
#   mean <value>           cell_leakage_power
#   scale <factor>         every leakage value of the cell and cell_leakage_power times <factor>
#   swap <when1> <when2>   the two groups' values exchanged
#   remove <when>          the group taken out
#   twice <when>           the group written twice
#   garble <when>          the group's value made unreadable (a letter in the number)
#   unit <text>            leakage_power_unit set to <text>
#   none                   no change
# Prints the value it replaced (state, mean) and exits 1 when <cell> or <when> is not there.
# tests/damage/libleakset.py --jobs <file>: each line of <file> "<liberty> <out> <cell> <op> [<args>]"
# in one process (each Liberty read once); prints "OK <out> <replaced>" or "ERR <out> <why>" a line.
import re
import sys


def groups(body):
    """(start, end, when, value span) of each leakage_power group of a cell's text"""
    r = []
    for m in re.finditer(r'leakage_power \(\) \{(.*?)\}', body, re.S):
        w = re.search(r'when : "([^"]*)";', m.group(1))
        v = re.search(r'value : ([^;]*);', m.group(1))
        r.append((m.start(), m.end(), w.group(1) if w else None, (m.start(1) + v.start(1), m.start(1) + v.end(1))))
    return r


class Refused(Exception):
    pass


TEXTS = {}


def main(argv):
    lib, out, cell, op = argv[:4]
    args = argv[4:]
    if lib not in TEXTS:
        TEXTS[lib] = open(lib).read()
    t = TEXTS[lib]
    first = t.index('\n    cell (')
    m = re.search(r'\n    cell \(%s\) \{' % re.escape(cell), t)
    if not m:
        raise Refused('no cell %s in %s' % (cell, lib))
    nxt = t.find('\n    cell (', m.end())
    end = nxt if nxt >= 0 else t.rindex('\n}')
    head, body = t[:first], t[m.start():end]
    g = groups(body)
    byw = {x[2]: x for x in g}

    def mean_span():
        mm = re.search(r'cell_leakage_power : ([^;]*);', body)
        if not mm:
            raise Refused('no cell_leakage_power in %s' % cell)
        return mm.span(1)

    def span_of(w):
        if w == '-':
            return mean_span()
        if w not in byw:
            raise Refused('no leakage state %s of %s' % (w, cell))
        return byw[w][3]

    def put(sp, text):
        return body[:sp[0]] + text + body[sp[1]:]

    old = ''
    if op in ('state', 'mean'):
        sp = span_of(args[0]) if op == 'state' else mean_span()
        old = body[sp[0]:sp[1]]
        body = put(sp, args[-1])
    elif op == 'scale':
        spans = [x[3] for x in g] + [mean_span()]
        for sp in sorted(spans, reverse=True):
            body = put(sp, repr(float(body[sp[0]:sp[1]]) * float(args[0])))
    elif op == 'swap':
        a, b = span_of(args[0]), span_of(args[1])
        va, vb = body[a[0]:a[1]], body[b[0]:b[1]]
        for sp, v in sorted([(a, vb), (b, va)], reverse=True):
            body = put(sp, v)
    elif op in ('remove', 'twice'):
        if args[0] not in byw:
            raise Refused('no leakage state %s of %s' % (args[0], cell))
        s, e = byw[args[0]][0], byw[args[0]][1]
        body = body[:s] + (body[s:e] + '\n        ' + body[s:e] if op == 'twice' else '') + body[e:]
    elif op == 'garble':
        sp = span_of(args[0])
        v = body[sp[0]:sp[1]]
        body = put(sp, v[:1] + 'x' + v[1:])
    elif op == 'unit':
        head2 = re.sub(r'leakage_power_unit : "[^"]*";', 'leakage_power_unit : "%s";' % args[0], head)
        if head2 == head:
            raise Refused('no leakage_power_unit in %s' % lib)
        head = head2
    elif op != 'none':
        raise Refused('unknown change %s' % op)
    open(out, 'w').write(head + body + '\n}\n')
    TEXTS.pop(out, None)
    return old


if sys.argv[1] == '--jobs':
    for line in open(sys.argv[2]):
        job = line.split()
        if not job:
            continue
        try:
            print('OK', job[1], main(job) or '-')
        except (Refused, ValueError, OSError) as e:
            print('ERR', job[1], e)
else:
    try:
        r = main(sys.argv[1:])
    except Refused as e:
        sys.exit(str(e))
    if r:
        print(r)
