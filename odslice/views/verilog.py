"""Verilog view: one behavioural module per catalog cell (views/odslice.v).

Conventions follow the kit's sg13g2_stdcell.v: ports are the logic pins only; the supplies VSS, VDDIO, VDD
appear as inout ports when USE_POWER_PINS is defined (the usual guard for power-aware netlists).
Each logic module has a specify block with (input => output) = (rise, fall) path delays in ns: the tt_27 Liberty
(views/odslice_tt_27.lib) values of the unconditional (worst-case) arc at slew SPEC_SLEW and load SPEC_LOAD when that file exists, else the
placeholder (1.0, 1.0) and a comment saying so.
"""
import argparse
import sys
from pathlib import Path

from ..errors import OdsliceError
from ..library import catalog, cdl
from ..library.function import depends, parse_function
from ..paths import VERILOG, liberty
SPEC_SLEW = 0.1   # ns, a grid point of characterize.SLEWS
SPEC_LOAD = 0.015  # pF, a grid point of characterize.LOADS
PLACEHOLDER = (1.0, 1.0)


# --- function strings ---------------------------------------------------------------------------------

def to_verilog_expr(tree):
    op = tree[0]
    if op == 'const':
        return f"1'b{tree[1]}"
    if op == 'pin':
        return tree[1]
    if op == '!':
        return f'~{to_verilog_expr(tree[1])}'
    return f'({to_verilog_expr(tree[1])} {op} {to_verilog_expr(tree[2])})'


# --- delays -------------------------------------------------------------------------------------------

def _spec_delays(lib_path):
    """{(cell, input pin, output pin): (rise, fall)} from a Liberty file at (SPEC_SLEW, SPEC_LOAD), or {} if absent."""
    if not Path(lib_path).is_file():
        return {}
    from liberty.parser import parse_liberty
    lib = parse_liberty(Path(lib_path).read_text())
    out = {}
    for cg in lib.get_groups('cell'):
        for pg in cg.get_groups('pin'):
            for tg in pg.get_groups('timing'):
                if tg.get('when') is not None:  # conditional arcs: the unconditional one is the worst case
                    continue
                key = (str(cg.args[0]).strip('"'), str(tg['related_pin']).strip('"'), str(pg.args[0]).strip('"'))
                if tg.get_groups('rise_constraint'):  # setup/hold/recovery/removal: the worst (largest) entry
                    kind = str(tg['timing_type']).strip('"')
                    vals = [float(v) for g in ('rise_constraint', 'fall_constraint') for t in tg.get_groups(g)
                            for row in t.get_array('values') for v in row]
                    out[key + (kind,)] = max(vals)
                    continue
                pair = []
                for kind in ('cell_rise', 'cell_fall'):
                    if not tg.get_groups(kind):  # a clear arc has only a falling output
                        continue
                    table = tg.get_groups(kind)[0]
                    i1 = [float(x) for x in table['index_1'][0].value.split(',')]
                    i2 = [float(x) for x in table['index_2'][0].value.split(',')]
                    vals = table.get_array('values')
                    pair.append(float(vals[_index(i1, SPEC_SLEW)][_index(i2, SPEC_LOAD)]))
                out[key] = tuple(pair) if len(pair) == 2 else (pair[0], pair[0])
            for attr in ('min_pulse_width_high', 'min_pulse_width_low'):
                if pg.get(attr) is not None:
                    out[(str(cg.args[0]).strip('"'), str(pg.args[0]).strip('"'), attr)] = float(pg[attr])
    return out


def _index(axis, value):
    for k, v in enumerate(axis):
        if abs(v - value) <= 1e-9 * max(1.0, abs(value)):
            return k
    raise OdsliceError(f'Liberty index {axis} lacks the grid point {value}; regenerate the Liberty')


# --- writer -------------------------------------------------------------------------------------------

def seq_module(cell, delays):
    """A flip-flop or latch: behaviour, path delays, and the timing checks ($setuphold, $recrem, $width) with the
    worst constraint of the Liberty tables; a notifier makes a violation drive Q to x."""
    e = catalog.entry(cell)
    s = e['seq']
    latch = s['type'] == 'latch'
    ck = s['enable'] if latch else s['clocked_on']
    d = s['data_in'] if latch else s['next_state']
    clr = s.get('clear', '').lstrip('!') or None
    ins = [d, ck] + ([clr] if clr else [])
    lines = [f'// {cell}: {e["kind"]}, {e["sizing"]}, ' +
             (f'latch: Q = {d} while {ck} = 1' if latch else f'Q <= {d} at posedge {ck}' +
              (f', Q = 0 while {clr} = 0' if clr else '')),
             '`celldefine', f'module {cell} (', '`ifdef USE_POWER_PINS', '    inout VSS,', '    inout VDDIO,',
             '    inout VDD,', '`endif'] + [f'    input {p},' for p in ins] + ['    output reg Q', ');',
                                                                            '    reg notifier;']
    if latch:
        lines += [f'    always @({ck} or {d})', f'        if ({ck}) Q = {d};']
    elif clr:
        lines += [f'    always @(posedge {ck} or negedge {clr})', f'        if (!{clr}) Q <= 1\'b0;',
                  f'        else Q <= {d};']
    else:
        lines += [f'    always @(posedge {ck})', f'        Q <= {d};']
    lines.append("    always @(notifier) Q = 1'bx;  // a timing check violated")
    get = lambda *k: delays.get((cell,) + k)  # noqa: E731
    lines.append('    specify')
    rise, fall = get(ck, 'Q') or PLACEHOLDER
    lines.append(f'        ({ck} => Q) = ({rise:.4g}, {fall:.4g});')
    if latch:
        rise, fall = get(d, 'Q') or PLACEHOLDER
        lines.append(f'        ({d} => Q) = ({rise:.4g}, {fall:.4g});')
    if clr:
        rise, fall = get(clr, 'Q') or PLACEHOLDER
        lines.append(f'        ({clr} => Q) = ({rise:.4g}, {fall:.4g});')
    edge = 'negedge' if latch else 'posedge'
    su = get(ck, d, f'setup_{"falling" if latch else "rising"}')
    ho = get(ck, d, f'hold_{"falling" if latch else "rising"}')
    lines.append(f'        $setuphold({edge} {ck}, {d}, {max(su or 0, 0):.4g}, {max(ho or 0, 0):.4g}, notifier);')
    if clr:
        rec, rem = get(ck, clr, 'recovery_rising'), get(ck, clr, 'removal_rising')
        lines.append(f'        $recrem(posedge {clr}, posedge {ck}, {max(rec or 0, 0):.4g}, {max(rem or 0, 0):.4g}, '
                     'notifier);')
    for pin, attr, e_ in ((ck, 'min_pulse_width_high', 'posedge'), (ck, 'min_pulse_width_low', 'negedge'),
                          (clr, 'min_pulse_width_low', 'negedge')):
        w = get(pin, attr) if pin else None
        if w:
            lines.append(f'        $width({e_} {pin}, {w:.4g}, 0, notifier);')
    lines += ['    endspecify', 'endmodule', '`endcelldefine', '']
    return '\n'.join(lines)


def module(cell, delays):
    e = catalog.entry(cell)
    if e['kind'] == 'seq':
        return seq_module(cell, delays)
    sub = cdl.parse(catalog.cdl_path(cell), cell)
    ins, fns = sub.inputs, catalog.outputs(cell)
    outs = [p for p in sub.pins if p in fns]
    desc = ', '.join(f'{o} = {fns[o]}' for o in outs)
    lines = [f'// {cell}: {e["kind"]}, {e["sizing"]}' + (f', {desc}' if desc else ''),
             '`celldefine', f'module {cell} (']
    decl = [f'input {p}' for p in ins] + [f'output {o}' for o in outs]
    ports = ['`ifdef USE_POWER_PINS', '    inout VSS,', '    inout VDDIO,', '    inout VDD' +
             (',' if decl else ''), '`endif']
    sig = [f'    {d}' + (',' if k < len(decl) - 1 else '') for k, d in enumerate(decl)]
    lines += ports + sig + [');']
    for o in outs:
        lines.append(f'    assign {o} = {to_verilog_expr(parse_function(fns[o]))};')
    paths = [(p, o) for o in outs for p in ins if depends(cell, o, p)]
    if paths:
        lines.append('    specify')
        for p, o in paths:
            rise, fall = delays.get((cell, p, o), PLACEHOLDER)
            lines.append(f'        ({p} => {o}) = ({rise:.4g}, {fall:.4g});')
        lines.append('    endspecify')
    lines += ['endmodule', '`endcelldefine', '']
    return '\n'.join(lines)


def render(lib_path=None):
    lib_path = Path(lib_path or liberty('tt_27'))
    delays = _spec_delays(lib_path)
    src = (f'{lib_path.name} at input slew {SPEC_SLEW} ns, load {SPEC_LOAD} pF' if delays else
           f'placeholders {PLACEHOLDER}: no Liberty at {lib_path.name} yet')
    head = ['// odslice: 3.3 V standard cells for IHP SG13G2 - behavioural Verilog, generated by odslice/views/verilog.py',
            '// Supplies VSS, VDDIO (3.3 V), VDD (1.2 V core: the level shifters\' input domain, else pass-through) are '
            'ports only with USE_POWER_PINS.',
            f'// specify path delays (rise, fall) in ns: {src}.',
            '`timescale 1ns/1ps', '']
    return '\n'.join(head) + '\n'.join(module(c, delays) for c in sorted(catalog.CELLS))


def write_library(path=VERILOG, lib_path=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(lib_path))
    return path


def main(argv=None):
    ap = argparse.ArgumentParser(prog='python -m odslice.views.verilog', description='write views/odslice.v')
    ap.add_argument('path', nargs='?', default=str(VERILOG))
    args = ap.parse_args(argv)
    try:
        print(f'wrote {write_library(args.path)}')
    except OdsliceError as e:
        print(f'odslice: error: {e}', file=sys.stderr)
        return 2
    return 0


if __name__ == '__main__':
    sys.exit(main())
