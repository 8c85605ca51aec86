# tests/libexpr.py: a Liberty boolean expression (function, state_function, when) as the checks read
# it (tests/libfunc.py, tests/libentry.py), apart from the writer char/liberty.tcl. Liberty syntax: !
# and postfix ' not, ^ xor, & * or a space and, | + or, parentheses, constants 0 1; precedence not,
# xor, and, or. Parsed to a tree (parse_expr), evaluated in three values: 0, 1, None (unknown).
#   parse_expr(s) -> tree; names(tree) -> the set of names it reads; ev(tree, env) -> 0, 1 or None
#   evaluate(s, env): ev of parse_expr(s), a name env lacks an ExprError; names_of(s): names of s
# An expression that does not parse raises ExprError (a ValueError).
import re


class ExprError(ValueError):
    pass


def tokens(s):
    out, i = [], 0
    while i < len(s):
        ch = s[i]
        if ch.isspace():
            i += 1
        elif ch in "!'^&*|+()":
            out.append(ch)
            i += 1
        elif ch in '01' and not (i + 1 < len(s) and (s[i + 1].isalnum() or s[i + 1] == '_')):
            out.append(('const', int(ch)))
            i += 1
        else:
            m = re.match(r'[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?', s[i:])
            if not m:
                raise ExprError('unexpected %r at offset %d' % (ch, i))
            out.append(('name', m.group(0)))
            i += len(m.group(0))
    return out


def parse_expr(s):
    t = tokens(s)
    pos = [0]

    def peek():
        return t[pos[0]] if pos[0] < len(t) else None

    def take():
        pos[0] += 1
        return t[pos[0] - 1]

    def starts_operand(x):
        return x == '(' or x == '!' or isinstance(x, tuple)

    def unary():
        x = peek()
        if x == '!':
            take()
            return ('not', unary())
        if x == '(':
            take()
            e = orx()
            if peek() != ')':
                raise ExprError('missing )')
            take()
        elif isinstance(x, tuple):
            e = take()
        else:
            raise ExprError('operand expected, found %s' % ('the end' if x is None else repr(x)))
        while peek() == "'":
            take()
            e = ('not', e)
        return e

    def xorx():
        e = unary()
        while peek() == '^':
            take()
            e = ('xor', e, unary())
        return e

    def andx():
        e = xorx()
        while peek() in ('&', '*') or starts_operand(peek()):
            if peek() in ('&', '*'):
                take()
            e = ('and', e, xorx())
        return e

    def orx():
        e = andx()
        while peek() in ('|', '+'):
            take()
            e = ('or', e, andx())
        return e

    e = orx()
    if pos[0] != len(t):
        raise ExprError('unexpected %r' % (t[pos[0]],))
    return e


def names(e):
    if e[0] == 'name':
        return {e[1]}
    if e[0] == 'const':
        return set()
    return set().union(*(names(x) for x in e[1:]))


def ev(e, env):
    k = e[0]
    if k == 'const':
        return e[1]
    if k == 'name':
        return env[e[1]]
    if k == 'not':
        a = ev(e[1], env)
        return None if a is None else 1 - a
    a, b = ev(e[1], env), ev(e[2], env)
    if k == 'and':
        return 0 if 0 in (a, b) else (None if None in (a, b) else 1)
    if k == 'or':
        return 1 if 1 in (a, b) else (None if None in (a, b) else 0)
    return None if None in (a, b) else a ^ b


def evaluate(s, env):
    t = parse_expr(s)
    miss = sorted(names(t) - set(env))
    if miss:
        raise ExprError('expression "%s" reads %s, which has no value' % (s, ', '.join(miss)))
    return ev(t, env)


def names_of(s):
    return names(parse_expr(s))
