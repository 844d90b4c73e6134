"""A cell's logic: the catalog's function strings parsed, evaluated and tabulated over the CDL's input pins."""
import itertools

from ..errors import OdsliceError
from . import catalog, cdl


def _tokens(text):
    out = []
    for ch in text:
        if ch.isspace():
            continue
        if out and (ch.isalnum() or ch == '_') and (out[-1][-1].isalnum() or out[-1][-1] == '_'):
            out[-1] += ch
        else:
            out.append(ch)
    return out


def parse_function(text):
    """Parse a Liberty boolean ('!', '&', '|', parentheses, 0/1) into a nested tuple tree.
    Precedence: ! over & over |."""
    toks = _tokens(text)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take(expect=None):
        nonlocal pos
        tok = peek()
        if tok is None or (expect and tok != expect):
            raise OdsliceError(f'function "{text}": expected {expect or "an operand"} at token {pos + 1}; '
                               'fix the function string in odslice/library/catalog.py')
        pos += 1
        return tok

    def expr():
        node = term()
        while peek() == '|':
            take('|')
            node = ('|', node, term())
        return node

    def term():
        node = factor()
        while peek() == '&':
            take('&')
            node = ('&', node, factor())
        return node

    def factor():
        tok = take()
        if tok == '!':
            return ('!', factor())
        if tok == '(':
            node = expr()
            take(')')
            return node
        if tok in ('0', '1'):
            return ('const', int(tok))
        if tok[0].isalpha():
            return ('pin', tok)
        raise OdsliceError(f'function "{text}": unexpected "{tok}"; fix it in odslice/library/catalog.py')

    tree = expr()
    if pos != len(toks):
        raise OdsliceError(f'function "{text}": trailing "{"".join(toks[pos:])}"; fix it in odslice/library/catalog.py')
    return tree


def evaluate(tree, values):
    op = tree[0]
    if op == 'const':
        return tree[1]
    if op == 'pin':
        return values[tree[1]]
    if op == '!':
        return 1 - evaluate(tree[1], values)
    a, b = evaluate(tree[1], values), evaluate(tree[2], values)
    return a & b if op == '&' else a | b


def function_pins(tree):
    if tree[0] == 'pin':
        return {tree[1]}
    if tree[0] == 'const':
        return set()
    return set().union(*(function_pins(t) for t in tree[1:]))


def cell_inputs(cell):
    """Input pins in CDL order."""
    return cdl.parse(catalog.cdl_path(cell), cell).inputs


def truth_table(cell, out=None):
    """{(v0, v1, ...): value of output `out`} over the cell's inputs in CDL order (inputs[0] is the most
    significant bit). out defaults to the cell's only output (Y for single-output cells)."""
    fns = catalog.outputs(cell)
    if not fns:
        raise OdsliceError(f'{cell} has no logic function (kind {catalog.entry(cell)["kind"]})')
    if out is None:
        if len(fns) > 1:
            raise OdsliceError(f'{cell} has outputs {", ".join(fns)}: name the output')
        out = next(iter(fns))
    if out not in fns:
        raise OdsliceError(f'{cell} has no output {out}: its outputs are {", ".join(fns)}')
    fn = fns[out]
    tree = parse_function(fn)
    pins = cell_inputs(cell)
    extra = function_pins(tree) - set(pins)
    if extra:
        raise OdsliceError(f'{cell}: function "{fn}" names {sorted(extra)}, not pins of cells/{cell}.cdl')
    return {vals: evaluate(tree, dict(zip(pins, vals)))
            for vals in itertools.product((0, 1), repeat=len(pins))}


def depends(cell, out, pin):
    """True when output `out` of the cell changes with input `pin` for some state of the others."""
    table, pins = truth_table(cell, out), cell_inputs(cell)
    k = pins.index(pin)
    return any(v != table[key[:k] + (1 - key[k],) + key[k + 1:]] for key, v in table.items())


def check_cell(cell, cdl_file=None):
    """The hand CDL and the catalog entry describe the same cell: the CDL's input pins are exactly the pins the
    catalog function reads, its output pins exactly the catalog outputs. A CDL that lost (or gained) a pin
    would otherwise build, pass DRC and LVS against itself, and only fail much later. Raises OdsliceError."""
    e = catalog.entry(cell)
    path = cdl_file or catalog.cdl_path(cell)
    sub = cdl.parse(path, cell)
    fns = catalog.outputs(cell)
    if e['kind'] not in ('logic', 'tie', 'ls'):
        return sub
    used = set().union(*(function_pins(parse_function(f)) for f in fns.values()))
    if set(sub.inputs) != used:
        raise OdsliceError(f'{path}: input pins {sorted(sub.inputs)} differ from the pins of the catalog function '
                           f'{sorted(used)} of {cell}; fix the CDL or odslice/library/catalog.py')
    if set(sub.outputs) != set(fns):
        raise OdsliceError(f'{path}: output pins {sorted(sub.outputs)} differ from the catalog outputs {sorted(fns)} '
                           f'of {cell}; fix the CDL or odslice/library/catalog.py')
    return sub
