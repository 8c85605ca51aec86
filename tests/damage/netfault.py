#!/usr/bin/env python3
"""tests/damage/netfault.py <netlist.v> <top> <cell LEF> <fault> <out.v> : a copy of a gate-level
netlist with one connectivity fault (tests/damage/block_net.sh); prints the words the refusal
must hold, one per line. Faults (the first place in file order where each applies):
  short_cell    a tiehi_1 (instance dmg_hi) added with its output on a net a logic cell's output
                drives
  short_port    the same on a net an input port drives
  undriven_pin  an instance's first input moved to a new wire dmg_float that nothing drives
  undriven_port the cell output that drives an output port moved to a new wire dmg_w (the port
                keeps no driver)
  constant      an instance's first input tied to 1'b0 in place of its net (no tie cell)
  port_join     the cell output that drives an output port moved to a new wire dmg_w, and the port
                joined to the first input port (assign): two ports on one net
  positional    the first instance's connections by position, in their order
  supply_pin    an instance's first input pin's net on its VPWR pin too
  inout         the first output declaration made inout
  garbled       the file cut in the middle of the module
  reader        one step inside: an inv_1 (dmg_rd) added reading a driven net, its output on a new
                wire no pin reads (must pass)
Exit 1 with a message when the netlist offers no such place."""
import re
import sys

src, top, lef, fault, out = sys.argv[1:6]
text = open(src).read()
# the comments blanked in one scan from the left (positions kept)
code = re.sub(r'//[^\n]*|/\*.*?\*/', lambda m: re.sub(r'[^\n]', ' ', m.group(0)), text, flags=re.S)
m = re.search(r'\bmodule\s+' + re.escape(top) + r'\b.*?\bendmodule\b', code, re.S)
if not m:
    sys.exit('no module %s in %s' % (top, src))
body0, body1 = m.start(), m.end() - len('endmodule')
body = code[body0:body1]

# pin directions of the library's cells
dirs, cell, pin = {}, None, None
for line in open(lef):
    w = line.split()
    if len(w) >= 2 and w[0] == 'MACRO':
        cell = w[1]
    elif len(w) >= 2 and w[0] == 'PIN':
        pin = w[1]
    elif len(w) >= 2 and w[0] == 'DIRECTION' and cell and pin:
        dirs[(cell, pin)] = w[1]

# port bits: (direction, bit names)
ports = {'input': [], 'output': []}
for d, rng, names in re.findall(r'\b(input|output)\s+(?:wire\s+)?(\[\s*\d+\s*:\s*\d+\s*\])?\s*([^;]+);', body):
    for n in [x.strip() for x in names.split(',') if x.strip()]:
        if rng:
            hi, lo = [int(x) for x in re.findall(r'\d+', rng)]
            ports[d] += ['%s[%d]' % (n, i) for i in range(max(hi, lo), min(hi, lo) - 1, -1)]
        else:
            ports[d].append(n)

# instances of library cells: (cell, name, [(pin, expr, start, end)]) with positions in the file
insts = []
for im in re.finditer(r'\b(ovtac_hv__\w+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*?)\)\s*;', body, re.S):
    conns = []
    for cm in re.finditer(r'\.\s*(\w+)\s*\(\s*([^()]*?)\s*\)', im.group(3)):
        a = body0 + im.start(3) + cm.start(2)
        conns.append((cm.group(1), cm.group(2), a, a + len(cm.group(2))))
    insts.append((im.group(1), im.group(2), conns))


def norm(e):
    return re.sub(r'\s+', '', e)


def first(want, tie=True):
    for c, n, conns in insts:
        if not tie and '__tie' in c:
            continue
        for p, e, a, b in conns:
            if e and dirs.get((c, p)) == want:
                yield c, n, p, e, a, b


def inst(g):
    """the instance name of a connection as OpenROAD prints it (an escaped name without its backslash)"""
    return g[1].lstrip('\\').strip()


def input_conn():
    """the first instance input connection, or exit"""
    g = next(first('INPUT'), None)
    return g or sys.exit('no instance input in %s' % top)


def port_driver():
    """the first cell output connection on an output port, or exit"""
    outs = set(norm(x) for x in ports['output'])
    g = next((x for x in first('OUTPUT') if norm(x[3]) in outs), None)
    return g or sys.exit('no instance output drives an output port of %s' % top)


def swap(g, new):
    """the text with connection g's expression replaced by new (body1 moved with it)"""
    global body1
    body1 += len(new) - (g[5] - g[4])
    return text[:g[4]] + new + text[g[5]:]


def write(t, add='', wires=()):
    decl = ''.join('  wire %s;\n' % w for w in wires)
    t = t[:body1] + add + t[body1:]
    # the wires go after the module header (its first ';')
    if decl:
        h = t.index(';', body0) + 1
        t = t[:h] + '\n' + decl + t[h:]
    open(out, 'w').write(t)


# (a copy of the real text: comments and all; positions are the same as in code)
if fault in ('short_cell', 'reader'):
    # (a logic cell's output: a second tie cell on a tie cell's net would be two drivers that agree)
    g = next(first('OUTPUT', tie=False), None)
    if not g:
        sys.exit('no instance output in %s' % top)
    e = g[3]
    if fault == 'short_cell':
        write(text, '  ovtac_hv__tiehi_1 dmg_hi (.HI(%s));\n' % e)
        print('net %s has 2 drivers' % norm(e).lstrip('\\')); print('dmg_hi/HI'); print('output pin %s/%s' % (inst(g), g[2]))
    else:
        write(text, '  ovtac_hv__inv_1 dmg_rd (.A(%s), .Y(dmg_w));\n' % e, ['dmg_w'])
elif fault == 'short_port':
    if not ports['input']:
        sys.exit('no input port in %s' % top)
    p = ports['input'][0]
    write(text, '  ovtac_hv__tiehi_1 dmg_hi (.HI(%s));\n' % p)
    print('net %s has 2 drivers' % p); print('dmg_hi/HI'); print('input port %s' % p)
elif fault == 'undriven_pin':
    g = input_conn()
    write(swap(g, 'dmg_float'), '', ['dmg_float'])
    print('net dmg_float has no driver'); print('input pin %s/%s' % (inst(g), g[2]))
elif fault == 'constant':
    g = input_conn()
    write(swap(g, "1'b0"))
    print('input pin %s/%s' % (inst(g), g[2])); print('on net zero_, which OpenROAD reads as a constant')
elif fault == 'port_join':
    if not ports['input']:
        sys.exit('no input port in %s' % top)
    g = port_driver()
    write(swap(g, 'dmg_w'), '  assign %s = %s;\n' % (g[3], ports['input'][0]), ['dmg_w'])
    print('net %s joins' % ports['input'][0]); print('input port %s' % ports['input'][0]); print('output port %s' % norm(g[3]))
elif fault == 'positional':
    c, n, conns = insts[0]
    m = re.search(r'\b' + re.escape(n) + r'\s*\(', code[body0:])
    a = body0 + m.end()
    b = code.index(';', a)
    b = code.rindex(')', a, b)
    write(text[:a] + ', '.join(e for p, e, x, y in conns) + text[b:])
    print('instance %s (%s) connects its pins by position' % (inst(insts[0]), c))
elif fault == 'supply_pin':
    g = input_conn()
    write(swap(g, g[3] + '), .VPWR(' + g[3]))
    print('supply pin %s/VPWR' % inst(g)); print('input pin %s/%s' % (inst(g), g[2]))
elif fault == 'inout':
    m = re.search(r'\boutput\b', code[body0:body1])
    if not m:
        sys.exit('no output declaration in %s' % top)
    a = body0 + m.start()
    write(text[:a] + 'inout ' + text[a + len('output'):])
    print('inout port'); print('the library has no bidirectional')
elif fault == 'garbled':
    open(out, 'w').write(text[:(body0 + body1) // 2])
    print('cannot read netlist')
elif fault == 'undriven_port':
    g = port_driver()
    write(swap(g, 'dmg_w'), '', ['dmg_w'])
    print('net %s has no driver' % norm(g[3])); print('output port %s' % norm(g[3]))
else:
    sys.exit('unknown fault %s' % fault)
