"""The block's netlist: structural Verilog of library cells, its checks, and the flat CDL that LVS compares."""
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import OdsliceError
from ..library import catalog, cdl


# ------------------------------------------------------------------------------------------ Verilog
@dataclass
class Module:
    name: str
    ports: list = field(default_factory=list)       # (name, direction, bits) bits: [] or [msb..lsb]
    instances: list = field(default_factory=list)   # (master, name, {pin: net})

    def port_bits(self, direction=None):
        out = []
        for n, d, bits in self.ports:
            if direction and d != direction:
                continue
            out += [f'{n}[{b}]' for b in bits] if bits else [n]
        return out


def parse_verilog(path):
    """A small reader for hand-written structural Verilog: one module, input/output declarations with an
    optional [msb:lsb], wires, and cell instances with named connections (net or net[bit])."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise OdsliceError(f'{path}: cannot read the Verilog ({e.strerror})') from None
    text = re.sub(r'//[^\n]*', '', text)
    text = re.sub(r'/\*.*?\*/', '', text, flags=re.S)
    m = re.search(r'\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule', text, re.S)
    if not m:
        raise OdsliceError(f'{path}: no "module NAME (...); ... endmodule" found')
    mod = Module(m.group(1))
    body = m.group(3)
    for stmt in body.split(';'):
        stmt = ' '.join(stmt.split())
        if not stmt:
            continue
        d = re.match(r'(input|output|inout|wire)\s*(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.*)$', stmt)
        if d:
            if d.group(1) == 'wire':
                continue
            bits = []
            if d.group(2):
                hi, lo = int(d.group(3)), int(d.group(4))
                bits = list(range(hi, lo - 1, -1)) if hi >= lo else list(range(hi, lo + 1))
            for n in d.group(5).split(','):
                mod.ports.append((n.strip(), d.group(1), bits))
            continue
        i = re.match(r'(\w+)\s+(\w+)\s*\((.*)\)$', stmt)
        if not i:
            raise OdsliceError(f'{path}: cannot read the statement "{stmt[:80]}"')
        conns = {}
        for pin, net in re.findall(r'\.(\w+)\s*\(\s*([\w\[\]\s]*?)\s*\)', i.group(3)):
            conns[pin] = net.replace(' ', '')
        mod.instances.append((i.group(1), i.group(2), conns))
    declared = {n for n, _, _ in mod.ports}
    header = [p.strip() for p in m.group(2).split(',')]
    if set(header) != declared:
        raise OdsliceError(f'{path}: the port list {header} and the input/output declarations differ')
    return mod


def check_instances(mod):
    """Every instance names a catalog cell with exactly its CDL's logic pins."""
    for master, name, conns in mod.instances:
        try:
            catalog.entry(master)
        except KeyError:
            raise OdsliceError(f'{mod.name}: instance {name} uses unknown cell {master}; '
                               f'known: {", ".join(sorted(catalog.CELLS))}') from None
        pins = [p for p in cdl.parse(catalog.cdl_path(master), master).pins if p not in catalog.SUPPLIES]
        if set(conns) != set(pins):
            raise OdsliceError(f'{mod.name}: instance {name} ({master}) connects {sorted(conns)}, '
                               f'the cell has {sorted(pins)}')


def row_cells():
    """Cells the demo block must use: every logic and tie cell except the reference-only ones."""
    return [n for n, e in catalog.CELLS.items() if e['kind'] in ('logic', 'tie') and not e.get('reference')]


def write_cdl(mod, path):
    """LVS schematic written from the Verilog and the hand CDLs, flattened to transistors: the top subcircuit
    with every cell's devices (from cells/CELL.cdl) under the instance name, cell-internal nets as INST.NET,
    supplies VSS VDDIO VDD joined by name (as global_connect does in the flow).

    Flat on purpose: our cells have no well or substrate ties of their own (TAP has them), so in the
    layout each cell's device bulks are separate nets joined only in the top. A hierarchical schematic would
    differ from every extracted cell by those bulk pins; with a flat schematic, KLayout's LVS align step
    flattens the layout cells (no counterpart) and compares the block as a whole, in --run_mode=deep."""
    subs = {}
    ports = mod.port_bits() + list(catalog.SUPPLIES)
    lines = [f'* {mod.name}: written by odslice/block from blocks/{mod.name}.v and cells/*.cdl (flattened)',
             f'.SUBCKT {mod.name} ' + ' '.join(ports)]
    for master, name, conns in mod.instances:
        if master not in subs:
            subs[master] = cdl.parse(catalog.cdl_path(master), master)
        sub = subs[master]
        netmap = {p: conns.get(p, p) for p in sub.pins}  # supplies by name
        lines.append(f'* {name} {master}')
        for dv in sub.devices:
            n = [netmap.get(x, f'{name}.{x}') for x in (dv.d, dv.g, dv.s, dv.b)]
            lines.append(f'M{name}.{dv.name} {" ".join(n)} {dv.model} w={dv.w:.3f}u l={dv.l:.3f}u')
    lines.append('.ENDS')
    Path(path).write_text('\n'.join(lines) + '\n')
    return path
