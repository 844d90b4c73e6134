"""What a bench simulates: a cell's extracted netlist (build/pex) or its hand CDL, its pins, and its area."""
import os
import re

from ..errors import OdsliceError
from ..library import catalog, cdl
from ..paths import LEF, PEX, cell_gds
from ..tech import template
from ..verify.ngspice import kit_diodes, kit_models, kit_models_lv
from .grid import SLEW_HI, SLEW_LO

def x_line(dev):
    return f'X{dev.name} {dev.d} {dev.g} {dev.s} {dev.b} {dev.model} w={dev.w:g}u l={dev.l:g}u ng=1 m=1'


def diode_x_line(dd):
    return f'X{dd.name} {dd.anode} {dd.cathode} {dd.model} w={dd.w:g}u l={dd.l:g}u'


def mos_to_x(text):
    """M lines with sg13_hv_* models and D lines with the kit's diode models -> X subcircuit calls (the kit's
    devices are subcircuits in ngspice; the diode subcircuit takes w and l only and derives its area from them)."""
    out = []
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0][0] in 'mM' and len(tok) > 5 and tok[5] in cdl.MODELS:
            line = 'X' + line.lstrip()
        elif tok and tok[0][0] in 'dD' and len(tok) > 3 and tok[3] in cdl.DIODE_MODELS:
            line = ' '.join(['X' + tok[0]] + tok[1:4] + [t for t in tok[4:] if t.split('=')[0].lower() in ('w', 'l')])
        out.append(line)
    return '\n'.join(out)


NETLIST_ENV = 'ODSLICE_NETLIST'  # auto (default), cdl or pex: which netlist cell_netlist() uses


def cell_netlist(cell):
    """(ngspice subckt text, source): build/pex/CELL.spice when it exists (extracted), else the hand CDL.
    ODSLICE_NETLIST=cdl forces the schematic, =pex requires the extracted netlist."""
    mode = os.environ.get(NETLIST_ENV, 'auto')
    if mode not in ('auto', 'cdl', 'pex'):
        raise OdsliceError(f'{NETLIST_ENV}={mode}: use auto, cdl or pex')
    pex = PEX / f'{cell}.spice'
    if mode == 'pex' and not pex.is_file():
        raise OdsliceError(f'{NETLIST_ENV}=pex but {pex} does not exist: run the extraction first')
    if pex.is_file() and mode != 'cdl':
        text = mos_to_x(pex.read_text())
        if not re.search(rf'^\s*\.subckt\s+{re.escape(cell)}\s', text, re.I | re.M):
            raise OdsliceError(f'{pex} holds no .subckt {cell}: re-run the extraction or delete the file')
        return text, f'extracted netlist build/pex/{cell}.spice'
    sub = cdl.parse(catalog.cdl_path(cell), cell)
    lines = [f'.subckt {cell} {" ".join(sub.pins)}'] + [x_line(d) for d in sub.devices] + \
        [diode_x_line(d) for d in sub.diodes] + ['.ends']
    return '\n'.join(lines), f'schematic cells/{cell}.cdl (no parasitics)'


def cell_pins(cell):
    return cdl.parse(catalog.cdl_path(cell), cell).pins


# --- area ---------------------------------------------------------------------------------------------

def _gds_width(path, cell):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(path))
    top = ly.cell(cell)
    li = ly.find_layer(189, 4)
    if top is None or li is None or top.bbox_per_layer(li).empty():
        raise OdsliceError(f'{path}: no prBoundary (189/4) in cell {cell}; rebuild the layout')
    box = top.bbox_per_layer(li).to_dtype(ly.dbu)
    return box.width(), box.height()


def _lef_size(path, cell):
    m = re.search(rf'MACRO\s+{re.escape(cell)}\b(.*?)END\s+{re.escape(cell)}', path.read_text(), re.S)
    size = m and re.search(r'SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)', m.group(1))
    return (float(size.group(1)), float(size.group(2))) if size else None


def _estimate_width(cell):
    t, e = template(), catalog.entry(cell)
    if e['kind'] == 'fill':
        return e['sites'] * t['site_width']
    if e['kind'] == 'tap':
        return t['tap_width']
    sub = cdl.parse(catalog.cdl_path(cell), cell)
    columns = max(sum(d.kind == k for d in sub.devices) for k in 'np')
    return (columns + 1) * t['gate_pitch']


def cell_area(cell):
    """(area um2, source): width from build/gds/CELL.gds prBoundary, else views/odslice.lef, else an estimate
    ((devices per row + 1) gate pitches); height is the row height."""
    gds, lef = cell_gds(cell), LEF
    height = template()['row_height']
    if gds.is_file():
        w, h = _gds_width(gds, cell)
        src = f'prBoundary of build/gds/{cell}.gds'
    elif lef.is_file() and _lef_size(lef, cell):
        w, h = _lef_size(lef, cell)
        src = 'SIZE in views/odslice.lef'
    else:
        w, h = _estimate_width(cell), height
        src = 'ESTIMATE (no layout yet): (devices per row + 1) gate pitches'
    return round(w * h, 4), f'{w:g} x {h:g} um, {src}'


def bench_head(cell, corner_d, title, models=None):
    """The variables every bench's _head.j2 needs: corner, netlist (extracted when it exists), models, levels."""
    netlist, source = cell_netlist(cell)
    v = corner_d['vddio']
    diodes = cdl.parse(catalog.cdl_path(cell), cell).diodes
    pins = cell_pins(cell)
    levels = {p: pin_level(cell, p, corner_d) for p in pins}  # each input's swing (a level shifter's A: VDD)
    return dict(cell=cell, corner=corner_d, title=title, netlist=netlist, source=source,
                diodes=kit_diodes() if diodes else '',   # the kit's diodes.lib, only for a cell with a diode
                klu=source.startswith('extracted'),  # KLU is ~2x faster on RC netlists, slower on schematics
                models=models or kit_models(), pins=pins, half=f'{v / 2:g}',
                lo=f'{SLEW_LO * v:g}', hi=f'{SLEW_HI * v:g}', levels=levels,
                halves={p: f'{x / 2:g}' for p, x in levels.items()},
                models_lv=kit_models_lv() if catalog.is_level_shifter(cell) else '')


def pin_level(cell, pin, corner_d):
    """V: the high level of an input pin at a corner (VDDIO; a level shifter's core-side input: VDD)."""
    return corner_d['vdd'] if catalog.pin_supply(cell, pin) == 'VDD' else corner_d['vddio']
