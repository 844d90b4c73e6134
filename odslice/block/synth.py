"""RTL -> gate-level netlist on the odslice cells with yosys, and a gate-level netlist reader built on yosys.

synthesize(rtl_paths, top, liberty, out_dir) -> Path of a flat, plain gate-level Verilog (only library cells,
    legal net and instance names, no assign) written from read_netlist() of yosys's output. yosys steps
    (odslice/tcl/synth.ys.j2): read_slang (read_verilog -sv if slang fails), hierarchy, proc, flatten, synth,
    dfflibmap (only when the Liberty has ff/latch groups), abc -liberty with dont_use on every non-logic
    cell, hilomap (TIEHI/TIELO), insbuf (BUF_X1), opt_clean -purge, stat, write_verilog/write_json.

read_netlist(path, top=None, liberty=None) -> Module (same fields as block.Module: name, ports
    [(name, direction, bits)], instances [(master, name, {pin: net})]). yosys reads the file (read_liberty -lib
    for the cells, read_verilog -sv, hierarchy, flatten, write_json); this module only renames and checks:
      * escaped / generated names -> plain legal names, unique case-insensitively (the kit LVS upper-cases);
      * assign port = port -> a BUF_X1 instance; a constant -> a TIEHI / TIELO instance;
      * unknown masters, undriven instance inputs, undriven outputs, multiple drivers, ports that collide
        case-insensitively (or with a supply name) are OdsliceErrors naming the cell / net / port.
"""
import json
import os
import re
import tempfile
import time
from collections import Counter
from pathlib import Path

import jinja2

from .. import toolrun
from ..errors import OdsliceError
from ..library import catalog
from ..paths import BUILD, TCL, liberty as liberty_path
from .netlist import Module

LIBERTY = liberty_path('ss_125')       # synthesis maps at the slow corner
TEMPLATE = TCL / 'synth.ys.j2'
YOSYS = os.environ.get('ODSLICE_YOSYS', 'yosys')

BUF = 'BUF_X1'
TIEHI = 'TIEHI'
TIELO = 'TIELO'

# yosys internal register / latch cell types left unmapped when the library has no flip-flop
_REG_RE = re.compile(r'^\$_(.*DFF.*|.*DLATCH.*|SR_.*|FF_)$|^\$(dff|dffe|adff|adffe|sdff|sdffe|sdffce|aldff|aldffe|'
                     r'dffsr|dffsre|dlatch|adlatch|dlatchsr|sr|ff)$')


# ------------------------------------------------------------------------------------------ Liberty
def liberty_cells(liberty):
    """(cells {name: area}, has_ff): the cell groups of a Liberty file and whether any has an ff/latch group."""
    text = Path(liberty).read_text()
    cells = {}
    for m in re.finditer(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{', text, re.M):
        a = re.search(r'\barea\s*:\s*([\d.eE+-]+)', text[m.end():m.end() + 2000])
        cells[m.group(1)] = float(a.group(1)) if a else 0.0
    has_ff = bool(re.search(r'^\s*(ff|latch|ff_bank|latch_bank|statetable)\s*\(', text, re.M))
    return cells, has_ff


def logic_cells(liberty_names):
    """The cells synthesis may map onto: single-output logic cells of the catalog that are not reference cells,
    and the flip-flops and latches (dfflibmap), where the Liberty has them. Everything else (PREDRV*, TAP, FILL*,
    TIEHI/TIELO, reference cells, Liberty cells the catalog does not know) is dont_use; ties come only from
    hilomap."""
    return sorted(n for n in liberty_names if catalog.synthesis_cell(n))


def dont_use_cells(liberty_names):
    allowed = set(logic_cells(liberty_names))
    return sorted(n for n in liberty_names if n not in allowed)


# ------------------------------------------------------------------------------------------ yosys
def _yosys(script, log_path):
    """yosys on a script, to its end (no wall-clock limit; the CPU-time hang guard of odslice/toolrun.py)."""
    env = dict(os.environ, TMPDIR='/tmp')   # abc writes its temporary files under TMPDIR
    return toolrun.run([YOSYS, '-q', '-l', str(log_path), '-s', str(script)], 'yosys', env=env,
                       label=f'yosys {script}')


def _yosys_error(r, log_path):
    text = (r.stderr or '') + (r.stdout or '')
    if Path(log_path).is_file():
        text += Path(log_path).read_text(errors='replace')
    errs = [ln.strip() for ln in text.splitlines() if 'ERROR' in ln or 'error:' in ln]
    # what `check -assert` found (undriven or multiply driven wires), named
    errs += [re.sub(r'^Warning: ', '', ln.strip()).replace('\\', '') for ln in text.splitlines()
             if re.match(r'Warning: (Wire|Drivers conflicting|found logic loop|multiple conflicting drivers)', ln.strip())
             or 'is used but has no driver' in ln]
    seen = []
    for e in errs:
        if e not in seen:
            seen.append(e)
    return '; '.join(seen[:4]) or f'exit code {r.returncode}'


# ------------------------------------------------------------------------------------------ names
_LEGAL = re.compile(r'^[A-Za-z][A-Za-z0-9_]*$')


def _strip(name):
    return name[1:] if name.startswith('\\') else name


def _generated(name):
    """yosys-made names: $auto$..., $abc$..., _123_ (write_verilog's renaming) after escaping is removed."""
    n = _strip(name)
    return n.startswith('$') or bool(re.fullmatch(r'_\d+_', n))


def _sanitize(name):
    n = re.sub(r'[^A-Za-z0-9_]+', '_', _strip(name)).strip('_')
    n = re.sub(r'__+', '_', n)
    if not n or not n[0].isalpha():
        n = 'n_' + n
    return n


class _Names:
    """Unique names, case-insensitively (the kit's CDL reader upper-cases), never a supply name."""

    def __init__(self):
        self.used = {s.lower() for s in catalog.SUPPLIES}

    def take(self, want):
        n, k = want, 1
        while n.lower() in self.used:
            k += 1
            n = f'{want}_{k}'
        self.used.add(n.lower())
        return n


def _index_list(width, offset, upto):
    """Bit indices of a yosys wire in its bits[] order (LSB first)."""
    return [offset + width - 1 - i for i in range(width)] if upto else [offset + i for i in range(width)]


# ------------------------------------------------------------------------------------------ reader
def netlist_json(path, top=None, liberty=None, work=None):
    """yosys: read_liberty -lib, read_verilog -sv PATH, hierarchy (-top TOP | -auto-top), flatten, write_json.
    Returns (json dict, top name). The yosys script and log go to WORK (kept there when yosys fails), or to a
    temporary folder: never next to the user's file."""
    path = Path(path).resolve()
    if not path.is_file():
        raise OdsliceError(f'{path}: no such netlist')
    if work is None:
        with tempfile.TemporaryDirectory(prefix='odslice-read-') as tmp:
            return netlist_json(path, top, liberty, tmp)
    liberty = Path(liberty or LIBERTY).resolve()
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    stem = f'.{path.stem}.read'
    out_json = work / f'{stem}.json'
    script = work / f'{stem}.ys'
    log = work / f'{stem}.log'
    script.write_text('\n'.join([
        f'read_liberty -lib "{liberty}"',
        f'read_verilog -sv "{path}"',
        f'hierarchy -top {top}' if top else 'hierarchy -auto-top',
        'proc',                 # behavioural code (always blocks) shows up as yosys cells, not as nothing
        'flatten -noscopeinfo',
        f'write_json "{out_json}"', '']))
    r = _yosys(script, log)
    if r.returncode:
        raise OdsliceError(f'{path}: yosys cannot read the netlist: {_yosys_error(r, log)}')
    data = json.loads(out_json.read_text())
    for f in (script, log, out_json):
        f.unlink(missing_ok=True)
    tops = [n for n, m in data['modules'].items()
            if int(m.get('attributes', {}).get('top', '0') or '0', 2) and not m.get('attributes', {}).get('blackbox')]
    if not tops:
        raise OdsliceError(f'{path}: no top module found (give --top)')
    return data, _strip(tops[0])


def is_gate_level(path, top=None, liberty=None, work=None):
    """True when PATH is a netlist of library cells (read as it is); False when it is RTL to synthesize:
    yosys cannot read it with read_verilog -sv (SystemVerilog for read_slang), or the flattened top holds yosys
    internal cells ($and, $mux, processes...). Unknown non-yosys cells are left for read_netlist to report."""
    if not Path(path).is_file():
        raise OdsliceError(f'{path}: no such file')
    try:
        data, top_name = netlist_json(path, top, liberty, work)
    except OdsliceError:
        return False
    m = next(v for k, v in data['modules'].items() if _strip(k) == top_name)
    return not any(_strip(c['type']).startswith('$') for c in m['cells'].values())


def read_netlist(path, top=None, liberty=None, work=None, supply_ports=False):
    """Read a gate-level netlist through yosys into a Module (see the module docstring).
    supply_ports: the netlist may have VSS / VDDIO / VDD ports (OpenROAD's routed netlist): they are dropped
    (the cells' supplies are joined by name); otherwise a port named like a supply is an error."""
    path = Path(path)
    data, top_name = netlist_json(path, top, liberty, work)
    mods = data['modules']
    key = next(k for k in mods if _strip(k) == top_name)
    m = mods[key]
    if supply_ports:
        m = dict(m, ports={k: v for k, v in m['ports'].items() if _strip(k) not in catalog.SUPPLIES})
    where = f'{path.name} ({top_name})'
    lib_dirs = {_strip(k): v.get('ports', {}) for k, v in mods.items()
                if v.get('attributes', {}).get('blackbox')}

    names = _Names()
    mod = Module(top_name)
    # ---- ports: keep names and case; collisions (case-insensitive, or with a supply) are errors
    lower = {}
    for pname, p in m['ports'].items():
        n = _strip(pname)
        if not _LEGAL.match(n):
            raise OdsliceError(f'{where}: port "{n}" is not a plain identifier (letters, digits, _): '
                               'rename it in the source')
        if n.lower() in lower:
            raise OdsliceError(f'{where}: ports "{lower[n.lower()]}" and "{n}" differ only in case; the kit LVS '
                               'upper-cases names and would merge them')
        if n.upper() in catalog.SUPPLIES:
            raise OdsliceError(f'{where}: port "{n}" collides with the supply {n.upper()}')
        lower[n.lower()] = n
        names.used.add(n.lower())

    bitname = {}      # yosys bit id -> net name
    port_of_bit = {}  # bit id -> (direction, net name) for ports
    out_fix = []      # (port bit net name, source bit or constant) needing a BUF / TIE
    decls = {}
    order = {'input': 0, 'inout': 1, 'output': 2}    # inputs claim their nets first
    for pname, p in sorted(m['ports'].items(), key=lambda kv: order.get(kv[1]['direction'], 3)):
        n = _strip(pname)
        nn = m['netnames'].get(pname, {})
        w = len(p['bits'])
        scalar = w == 1 and not nn.get('offset') and not nn.get('upto')
        idx = [None] if scalar else _index_list(w, nn.get('offset', 0), nn.get('upto', 0))
        decl = [] if scalar else (sorted(idx, reverse=True) if not nn.get('upto') else sorted(idx))
        decls[n] = (n, p['direction'], decl)
        for b, i in zip(p['bits'], idx):
            net = n if i is None else f'{n}[{i}]'
            if isinstance(b, str):          # constant on a port
                if p['direction'] != 'output':
                    raise OdsliceError(f'{where}: {p["direction"]} port bit {net} is tied to a constant')
                out_fix.append((net, b))
                continue
            if b in port_of_bit:            # a second port on the same net: a feed-through
                d0, n0 = port_of_bit[b]
                if p['direction'] != 'output':
                    raise OdsliceError(f'{where}: ports {n0} and {net} are the same net ({p["direction"]} port)')
                out_fix.append((net, b))
                continue
            port_of_bit[b] = (p['direction'], net)
            bitname[b] = net
    mod.ports = [decls[_strip(k)] for k in m['ports']]    # declared order

    # ---- internal nets: a readable source name where there is one, a short generated one otherwise
    cands = {}
    for wname, w in sorted(m['netnames'].items(), key=lambda kv: (_generated(kv[0]), kv[1].get('hide_name', 0),
                                                                   _strip(kv[0]).count('.'), kv[0])):
        for k, b in enumerate(w['bits']):
            if isinstance(b, str) or b in bitname or b in cands:
                continue
            cands[b] = (wname, w, k)
    bases = {}
    for b in sorted(cands, key=lambda b: b):
        wname, w, k = cands[b]
        if w.get('hide_name') or _generated(wname):
            net = names.take(f'n{b}')
            if net != _strip(wname):
                mod.renamed[_strip(wname) + (f'[{k}]' if len(w['bits']) > 1 else '')] = net
        else:
            if wname not in bases:
                plain = _strip(wname)
                base = names.take(plain if _LEGAL.match(plain) else _sanitize(plain))
                bases[wname] = base
                if base != plain:
                    mod.renamed[plain] = base
            base = bases[wname]
            if len(w['bits']) > 1:
                idx = _index_list(len(w['bits']), w.get('offset', 0), w.get('upto', 0))
                net = f'{base}[{idx[k]}]'
            else:
                net = base
        bitname[b] = net

    # ---- instances
    ties = {}

    def tie(value, inst, pin):
        if value not in ('0', '1'):
            raise OdsliceError(f'{where}: instance {inst} pin {pin} is undriven (connected to {value})')
        if value not in ties:
            master = TIEHI if value == '1' else TIELO
            nm = names.take(f'{master.lower()}_const')
            net = names.take(f'const{value}')
            mod.instances.append((master, nm, {'Y': net}))
            mod.inserted.append(nm)
            ties[value] = net
        return ties[value]

    cells, gen = [], 0
    for cname, c in m['cells'].items():
        master = _strip(c['type'])
        if master not in catalog.CELLS:
            hint = ' (a yosys internal cell: synthesize the RTL first)' if master.startswith('$') else ''
            raise OdsliceError(f'{where}: instance {_strip(cname)} uses unknown cell {master}{hint}; known: '
                               f'{", ".join(sorted(catalog.CELLS))}')
        cells.append((cname, c, master))
    for cname, c, master in sorted(cells, key=lambda t: (_generated(t[0]), t[0])):
        plain = _strip(cname)
        if c.get('hide_name') or _generated(cname):
            gen += 1
            inst = names.take(f'x{gen}')
        else:
            inst = names.take(plain if _LEGAL.match(plain) else _sanitize(plain))
        if inst != plain:
            mod.renamed[plain] = inst
        dirs = {p: v['direction'] for p, v in lib_dirs.get(master, {}).items()}   # every pin of the cell
        extra = sorted(set(c['connections']) - set(dirs)) if dirs else []
        if extra:
            raise OdsliceError(f'{where}: instance {inst} ({master}) connects pin(s) {", ".join(extra)} the cell '
                               f'does not have; its pins: {", ".join(sorted(dirs))}')
        dirs.update(c.get('port_directions') or {})                                # (only connected ones here)
        if not dirs and catalog.CELLS[master]['kind'] not in ('tap', 'fill'):   # TAP/FILL: supplies only
            raise OdsliceError(f'{where}: cell {master} (instance {inst}) is not in the Liberty')
        conns = {}
        for pin, bits in c['connections'].items():
            if len(bits) != 1:
                raise OdsliceError(f'{where}: instance {inst} pin {pin} has {len(bits)} bits')
            b = bits[0]
            conns[pin] = tie(b, inst, pin) if isinstance(b, str) else bitname[b]
        for pin, d in dirs.items():
            if pin not in conns:
                if d == 'input':
                    raise OdsliceError(f'{where}: instance {inst} ({master}) input pin {pin} is not connected')
                conns[pin] = names.take(f'{inst}_{pin}_nc')
        mod.instances.append((master, inst, conns))

    # ---- outputs fed by a port or a constant
    for net, src in out_fix:
        if isinstance(src, str):
            if src not in ('0', '1'):
                raise OdsliceError(f'{where}: output {net} is undriven (connected to {src})')
            master = TIEHI if src == '1' else TIELO
            nm = names.take(f'{master.lower()}_{_sanitize(net)}')
            mod.instances.append((master, nm, {'Y': net}))
        else:
            nm = names.take(f'buf_{_sanitize(net)}')
            mod.instances.append((BUF, nm, {'A': bitname[src], 'Y': net}))
        mod.inserted.append(nm)

    check_drivers(mod, lib_dirs, where)
    return mod


def _pin_dirs(master, lib_dirs):
    if master in lib_dirs and lib_dirs[master]:
        return {p: v['direction'] for p, v in lib_dirs[master].items()}
    outs = catalog.outputs(master)
    return {p: 'output' for p in outs}


def check_drivers(mod, lib_dirs=None, where=None):
    """Every instance input and every output port on a net with exactly one driver (a cell output or a top
    input / inout)."""
    lib_dirs = lib_dirs or {}
    where = where or mod.name
    drivers = {}
    for n, d, bits in mod.ports:
        if d in ('input', 'inout'):
            for b in ([f'{n}[{i}]' for i in bits] if bits else [n]):
                drivers.setdefault(b, []).append(f'port {b}')
    sinks = []
    for master, inst, conns in mod.instances:
        dirs = _pin_dirs(master, lib_dirs)
        for pin, net in conns.items():
            d = dirs.get(pin, 'input')
            if d == 'output':
                drivers.setdefault(net, []).append(f'{inst}.{pin}')
            else:
                sinks.append((net, f'instance {inst} ({master}) pin {pin}'))
    for n, d, bits in mod.ports:
        if d == 'output':
            for b in ([f'{n}[{i}]' for i in bits] if bits else [n]):
                sinks.append((b, f'output port {b}'))
    for net, who in sinks:
        if net not in drivers:
            raise OdsliceError(f'{where}: net {net} has no driver and is not a top input ({who} reads it)')
    for net, ds in drivers.items():
        if len(ds) > 1:
            raise OdsliceError(f'{where}: net {net} has {len(ds)} drivers: {", ".join(ds)}')


# ------------------------------------------------------------------------------------------ writer
def write_verilog(mod, path):
    """Plain structural Verilog of a Module: port declarations, wire vectors, named connections."""
    port_names = {n for n, _, _ in mod.ports}
    wires = {}
    for _, _, conns in mod.instances:
        for net in conns.values():
            mm = re.fullmatch(r'(\w+)\[(\d+)\]', net)
            base, i = (mm.group(1), int(mm.group(2))) if mm else (net, None)
            if base in port_names:
                continue
            wires.setdefault(base, set())
            if i is not None:
                wires[base].add(i)
    lines = [f'// {mod.name}: gate-level netlist written by odslice/block/synth.py',
             f'module {mod.name} ({", ".join(n for n, _, _ in mod.ports)});']
    for n, d, bits in mod.ports:
        rng = f' [{bits[0]}:{bits[-1]}]' if bits else ''
        lines.append(f'  {d}{rng} {n};')
    for base in sorted(wires):
        idx = wires[base]
        lines.append(f'  wire [{max(idx)}:{min(idx)}] {base};' if idx else f'  wire {base};')
    for master, inst, conns in mod.instances:
        lines.append(f'  {master} {inst} (' + ', '.join(f'.{p}({n})' for p, n in sorted(conns.items())) + ');')
    lines.append('endmodule')
    Path(path).write_text('\n'.join(lines) + '\n')
    return Path(path)


# ------------------------------------------------------------------------------------------ synthesis
def render_script(rtl, top, liberty, out_dir, frontend):
    cells, has_ff = liberty_cells(liberty)
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATE.parent)), keep_trailing_newline=True)
    text = env.get_template(TEMPLATE.name).render(
        frontend=frontend, rtl=[str(p) for p in rtl], top=top, liberty=str(liberty), has_ff=has_ff,
        dont_use=dont_use_cells(cells), tiehi=TIEHI, tielo=TIELO, buf=BUF,
        stat_json=str(out_dir / 'stat.json'), raw_verilog=str(out_dir / 'yosys.v'),
        raw_json=str(out_dir / 'yosys.json'))
    path = out_dir / f'synth_{frontend}.ys'
    path.write_text(text)
    return path


def synthesize(rtl_paths, top, liberty=None, out_dir=None, log=None):
    """Synthesize RTL onto the odslice logic cells. Returns the path of OUT/TOP.v (flat, only library cells,
    legal names). Also writes OUT/yosys.v (yosys's own), OUT/synth_*.ys/.log and OUT/synth.json (frontend,
    time, cell counts, area)."""
    t0 = time.time()
    rtl = [Path(p).resolve() for p in ([rtl_paths] if isinstance(rtl_paths, (str, Path)) else rtl_paths)]
    for p in rtl:
        if not p.is_file():
            raise OdsliceError(f'{p}: no such RTL file')
    liberty = Path(liberty or LIBERTY).resolve()
    if not liberty.is_file():
        raise OdsliceError(f'{liberty}: no such Liberty file')
    cells, has_ff = liberty_cells(liberty)
    for need in (BUF, TIEHI, TIELO):
        if need not in cells:
            raise OdsliceError(f'{liberty}: has no {need} cell, which synthesis needs')
    if not logic_cells(cells):
        raise OdsliceError(f'{liberty}: no usable logic cell')
    out_dir = Path(out_dir or BUILD / 'synth' / (top or rtl[0].stem)).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    for f in ('yosys.v', 'yosys.json', 'stat.json'):
        (out_dir / f).unlink(missing_ok=True)

    errors = []
    frontend = None
    for fe in ('slang', 'verilog'):
        script = render_script(rtl, top, liberty, out_dir, fe)
        logf = out_dir / f'synth_{fe}.log'
        r = _yosys(script, logf)
        if r.returncode == 0:
            frontend = fe
            break
        errors.append(f'{"read_slang" if fe == "slang" else "read_verilog -sv"}: {_yosys_error(r, logf)}')
    if frontend is None:
        raise OdsliceError(f'yosys failed on {", ".join(p.name for p in rtl)}: ' + ' | '.join(errors))
    t_yosys = time.time() - t0

    data = json.loads((out_dir / 'yosys.json').read_text())
    top_key = next((k for k, v in data['modules'].items()
                    if int(v.get('attributes', {}).get('top', '0') or '0', 2)), None)
    if top_key is None:
        raise OdsliceError('yosys wrote no top module')
    top = _strip(top_key)
    left = Counter(_strip(c['type']) for c in data['modules'][top_key]['cells'].values())
    regs = {t: n for t, n in left.items() if _REG_RE.match(t)}
    if regs:
        kinds = ', '.join(f'{n} x {t}' for t, n in sorted(regs.items()))
        if has_ff:
            raise OdsliceError(f'{top}: dfflibmap left {sum(regs.values())} register(s) unmapped ({kinds}): the '
                               f'Liberty {liberty.name} has no flip-flop or latch of that kind')
        raise OdsliceError(f'{top}: the design has {sum(regs.values())} register(s) ({kinds}) and the Liberty '
                           f'{liberty.name} has no flip-flop or latch (no ff/latch group), so they cannot be mapped')
    unmapped = {t: n for t, n in left.items() if t not in cells}
    if unmapped:
        raise OdsliceError(f'{top}: cells left unmapped by abc: {unmapped}')
    allowed = set(logic_cells(cells)) | {TIEHI, TIELO}
    bad = {t: n for t, n in left.items() if t not in allowed}
    if bad:
        raise OdsliceError(f'{top}: synthesis used cells that are dont_use: {bad}')

    mod = read_netlist(out_dir / 'yosys.v', top, liberty, out_dir)
    final = write_verilog(mod, out_dir / f'{top}.v')
    counts = mod.cell_counts()
    area = sum(cells.get(c, 0.0) * n for c, n in counts.items())
    res = dict(top=top, rtl=[str(p) for p in rtl], liberty=str(liberty), frontend=frontend,
               frontend_errors=errors, time_s=round(time.time() - t0, 3), yosys_s=round(t_yosys, 3),
               cells=counts, instances=sum(counts.values()), area_um2=round(area, 3), netlist=str(final),
               renamed=len(mod.renamed), inserted=mod.inserted)
    (out_dir / 'synth.json').write_text(json.dumps(res, indent=1) + '\n')
    if log:
        log(f'{top}: {res["instances"]} cells, {res["area_um2"]} um2 ({frontend}, {res["time_s"]} s): ' +
            ', '.join(f'{n} {c}' for c, n in counts.items()))
    return final


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog='python -m odslice.block.synth', description=__doc__.splitlines()[0])
    ap.add_argument('rtl', nargs='+')
    ap.add_argument('--top')
    ap.add_argument('--liberty', default=str(LIBERTY))
    ap.add_argument('--out')
    a = ap.parse_args(argv)
    try:
        p = synthesize(a.rtl, a.top, a.liberty, a.out, log=print)
    except OdsliceError as e:
        import sys
        print(f'odslice synth: {e}', file=sys.stderr)
        return 2
    print(p)
    return 0


if __name__ == '__main__':
    raise SystemExit(main())
