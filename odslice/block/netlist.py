"""The block's netlist: the Module (ports and cell instances; read and written by block/synth.py with yosys), its
checks, and the flat CDL that LVS compares."""
from collections import Counter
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
    renamed: dict = field(default_factory=dict)     # reader: original name -> new name (nets and instances)
    inserted: list = field(default_factory=list)    # reader: instances added for assigns (BUF_X1, TIEHI, TIELO)

    def cell_counts(self):
        return dict(sorted(Counter(m for m, _, _ in self.instances).items()))

    def port_bits(self, direction=None):
        out = []
        for n, d, bits in self.ports:
            if direction and d != direction:
                continue
            out += [f'{n}[{b}]' for b in bits] if bits else [n]
        return out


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
    """Cells the demo block must use: every logic, tie and sequential cell except the reference-only ones."""
    return [n for n, e in catalog.CELLS.items() if e['kind'] in catalog.DEVICE_KINDS and not e.get('reference')]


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
    lines = [f'* {mod.name}: written by odslice/block from the netlist of {mod.name} and cells/*.cdl (flattened)',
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
        for dd in sub.diodes:   # the antenna diode: A and P are what the kit's LVS compares
            n = [netmap.get(x, f'{name}.{x}') for x in (dd.anode, dd.cathode)]
            lines.append(f'D{name}.{dd.name} {" ".join(n)} {dd.model} w={dd.w:.3f}u l={dd.l:.3f}u '
                         f'a={dd.area:.4f}p p={dd.perimeter:.3f}u')
    lines.append('.ENDS')
    Path(path).write_text('\n'.join(lines) + '\n')
    return path
