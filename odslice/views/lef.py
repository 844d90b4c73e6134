"""Library LEF written from the generated geometry: SITE, then one MACRO per cell with Metal2 signal pins,
VSS/VDDIO Metal1 rails (SHAPE ABUTMENT), the Metal3 core VDD track and OBS for the internal metal.
Layer names are the kit's routing layers (its tech LEF: libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef).

Antenna data (for OpenROAD's check_antennas / repair_antennas against the kit tech LEF's OXIDE1 ratios), from the
layout with the kit antenna deck's own definitions (libs.tech/klayout/tech/drc/rule_decks/antenna.drc):
  ANTENNAGATEAREA  area of gate = GatPoly AND Activ of every gate whose GatPoly the pin's net reaches;
  ANTENNADIFFAREA  area of diffusion = Activ NOT GatPoly (N+ or P+) contacted by the pin's net (the drains an
                   output connects to; the diode of ANTENNA_X1).
Each is written on every signal pin where it is not zero (every input has a gate area, every output a diffusion
area), with LAYER Metal2 (the pin layer) as the kit's LEF names its pin layer."""
import re
from pathlib import Path

import klayout.db as kdb

from ..errors import OdsliceError
from ..layout import drivers
from ..library import catalog, cdl
from ..paths import DRIVER_LEF, GDS, LEF as LEF_PATH
from ..tech import SITE_NAME, template
from ..tech.layers import DBU, LAYERS
CLASS = {'logic': 'CORE', 'ls': 'CORE', 'seq': 'CORE', 'tie': None, 'tap': 'CORE WELLTAP', 'fill': 'CORE SPACER',
         'antenna': 'CORE ANTENNACELL'}
# the conducting stack from diffusion and GatPoly up to the pins (Metal2) and the core VDD (Metal3)
_STACK = (('sd', 'Cont'), ('GatPoly', 'Cont'), ('Cont', 'Metal1'), ('Metal1', 'Via1'), ('Via1', 'Metal2'),
          ('Metal2', 'Via2'), ('Via2', 'Metal3'))


def _f(v):
    return f'{v:.3f}'


def _rects(region):
    """Manhattan region -> sorted rectangles (um)."""
    out = []
    for poly in region.merged().each():
        for tr in poly.decompose_trapezoids():
            b = tr.bbox()
            out.append((b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU))
    return sorted(out)


def _obs(ly, cell, pin_shapes, metals):
    """OBS lines: every shape of each metal that is not one of the pin shapes [(metal, Region)]."""
    obs = []
    for metal in metals:
        reg = kdb.Region(cell.begin_shapes_rec(ly.layer(*LAYERS[metal])))
        for m, r in pin_shapes:
            if m == metal:
                reg -= r
        rects = _rects(reg)
        if rects:
            obs += [f'    LAYER {metal} ;'] + [f'      RECT {_f(a)} {_f(b)} {_f(c)} {_f(d)} ;' for a, b, c, d in rects]
    return ['  OBS'] + obs + ['  END'] if obs else []


def _pin_shapes(ly, cell, metal):
    """{net: Region} for pin shapes (.pin datatype) named by a text label on the .text layer."""
    pins = kdb.Region(cell.begin_shapes_rec(ly.layer(*LAYERS[metal + '.pin'])))
    out = {}
    it = cell.begin_shapes_rec(ly.layer(*LAYERS[metal + '.text']))
    while not it.at_end():
        sh = it.shape()
        if sh.is_text():
            pt = sh.text.trans.disp.to_p() if hasattr(sh.text.trans.disp, 'to_p') else kdb.Point(
                sh.text.trans.disp.x, sh.text.trans.disp.y)
            hit = pins.interacting(kdb.Region(kdb.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1)))
            out.setdefault(sh.text.string, kdb.Region()).insert(hit)
        it.next()
    return out


def _f4(v):
    return f'{v:.4f}'


def antenna_areas(ly, cell, pins):
    """{pin: (gate area, diffusion area) um2} of the signal pins {pin: Metal2 pin Region}, from the layout:
    the nets are extracted (Activ NOT GatPoly and GatPoly through Cont, Metal1, Via1, Metal2, Via2, Metal3), and a
    pin's net is the one under its pin shape."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    lay = {n: l2n.make_layer(ly.layer(*LAYERS[n]), n) for n in
           ('Activ', 'GatPoly', 'Cont', 'Metal1', 'Via1', 'Metal2', 'Via2', 'Metal3')}
    gate = lay['Activ'] & lay['GatPoly']   # antenna.drc: gate = gatpoly_drw.and(activ_drw)
    lay['sd'] = lay['Activ'] - lay['GatPoly']  # antenna.drc: diode = activ not gatpoly (nactiv_con + pactiv_con)
    l2n.register(lay['sd'], 'sd')
    for n in lay:
        l2n.connect(lay[n])
    for a, b in _STACK:
        l2n.connect(lay[a], lay[b])
    l2n.extract_netlist()
    out = {}
    for pin, reg in sorted(pins.items()):
        x0, y0, x1, y1 = _rects(reg)[0]   # a rectangle of the pin: its centre lies on the pin's Metal2
        net = l2n.probe_net(lay['Metal2'], kdb.DPoint((x0 + x1) / 2, (y0 + y1) / 2))
        if net is None:
            raise OdsliceError(f'{cell.name}: no net under the Metal2 pin {pin}')
        poly = l2n.shapes_of_net(net, lay['GatPoly'], True)
        sd = l2n.shapes_of_net(net, lay['sd'], True)
        out[pin] = ((poly & gate.merged()).area() * DBU * DBU, sd.area() * DBU * DBU)
    return out


def read_antenna(lef_text):
    """{(macro, pin): {'gate': um2, 'diff': um2}} of the ANTENNAGATEAREA / ANTENNADIFFAREA lines of a LEF."""
    out, macro, pin = {}, None, None
    for line in lef_text.splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0] == 'MACRO':
            macro, pin = tok[1], None
        elif tok[0] == 'PIN' and macro:
            pin = tok[1]
        elif tok[0] in ('ANTENNAGATEAREA', 'ANTENNADIFFAREA') and pin:
            out.setdefault((macro, pin), {})['gate' if tok[0] == 'ANTENNAGATEAREA' else 'diff'] = float(tok[1])
    return out


def macro(name, gds_path):
    """LEF text of one MACRO from its GDS."""
    e = catalog.entry(name)
    sub = cdl.parse(catalog.cdl_path(name), name)
    ly = kdb.Layout()
    ly.read(str(gds_path))
    cell = ly.cell(name)
    prb = kdb.Region(cell.begin_shapes_rec(ly.layer(*LAYERS['prBoundary']))).bbox()
    w, h = prb.width() * DBU, prb.height() * DBU
    lines = [f'MACRO {name}']
    cls = CLASS[e['kind']] or ('CORE TIEHIGH' if e['function'] == '1' else 'CORE TIELOW')
    lines += [f'  CLASS {cls} ;', '  ORIGIN 0.000 0.000 ;', f'  FOREIGN {name} 0.000 0.000 ;',
              f'  SIZE {_f(w)} BY {_f(h)} ;', '  SYMMETRY X Y ;', f'  SITE {SITE_NAME} ;']
    m1 = _pin_shapes(ly, cell, 'Metal1')
    m2 = _pin_shapes(ly, cell, 'Metal2')
    m3 = _pin_shapes(ly, cell, 'Metal3')
    signal = {p: m2[p] for p in sub.pins if p not in catalog.SUPPLIES and p in m2}
    ant = antenna_areas(ly, cell, signal)
    for pin in sub.pins:
        if pin in ('VSS', 'VDDIO'):
            layer, shapes, use, d = 'Metal1', m1.get(pin), 'GROUND' if pin == 'VSS' else 'POWER', 'INOUT'
        elif pin == 'VDD':
            layer, shapes, use, d = 'Metal3', m3.get(pin), 'POWER', 'INOUT'
        else:
            layer, shapes, use, d = 'Metal2', m2.get(pin), 'SIGNAL', 'OUTPUT' if pin in sub.outputs else 'INPUT'
        if shapes is None or shapes.is_empty():
            raise OdsliceError(f'{name}: no {layer} pin shape labelled {pin} in {gds_path}; rebuild the cell')
        lines += [f'  PIN {pin}', f'    DIRECTION {d} ;', f'    USE {use} ;']
        if pin in ('VSS', 'VDDIO'):
            lines.append('    SHAPE ABUTMENT ;')
        if pin in ant:
            gate, diff = ant[pin]
            if diff > 0:
                lines.append(f'    ANTENNADIFFAREA {_f4(diff)} LAYER {layer} ;')
            if gate > 0:
                lines += ['    ANTENNAMODEL OXIDE1 ;', f'      ANTENNAGATEAREA {_f4(gate)} LAYER {layer} ;']
        lines += ['    PORT', f'      LAYER {layer} ;']
        lines += [f'        RECT {_f(a)} {_f(b)} {_f(c)} {_f(d_)} ;' for a, b, c, d_ in _rects(shapes)]
        lines += ['    END', f'  END {pin}']
    lines += _obs(ly, cell, [(metal, r) for metal, pins in (('Metal1', m1), ('Metal2', m2)) for r in pins.values()],
                  ('Metal1', 'Metal2'))
    lines.append(f'END {name}')
    return '\n'.join(lines)


def write_lef(path=LEF_PATH, gds_dir=GDS):
    """Write the library LEF (deterministic: cells in catalog order, 3 decimals)."""
    t = template()
    head = ['VERSION 5.8 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', 'UNITS', '  DATABASE MICRONS 1000 ;',
            'END UNITS', '', f'SITE {SITE_NAME}', '  CLASS CORE ;', '  SYMMETRY X Y ;',
            f"  SIZE {_f(t['site_width'])} BY {_f(t['row_height'])} ;", f'END {SITE_NAME}', '']
    body = []
    for name in catalog.CELLS:
        gds = Path(gds_dir) / f'{name}.gds'
        if not gds.exists():
            raise OdsliceError(f'no layout for {name} ({gds}): run `odslice build --all` before writing the LEF')
        body += [macro(name, gds), '']
    text = '\n'.join(head + body + ['END LIBRARY', ''])
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix('.lef.tmp')
    tmp.write_text(text)
    tmp.replace(path)
    return path


def read_pins(lef_text):
    """{(macro, pin): [(layer, (x0, y0, x1, y1) um), ...]} from a LEF text (PIN ... PORT ... RECT)."""
    out, macro, pin, layer = {}, None, None, None
    for line in lef_text.splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0] == 'MACRO':
            macro, pin = tok[1], None
        elif tok[0] == 'PIN' and macro:
            pin = tok[1]
            out[(macro, pin)] = []
        elif tok[0] == 'END' and len(tok) > 1 and tok[1] == pin:
            pin = None
        elif tok[0] in ('OBS', 'END'):
            layer = None if tok[0] == 'OBS' else layer
        elif tok[0] == 'LAYER' and pin:
            layer = tok[1]
        elif tok[0] == 'RECT' and pin and layer:
            out[(macro, pin)].append((layer, tuple(float(v) for v in tok[1:5])))
    return out


def check_pins(lef_path=LEF_PATH, gds_dir=GDS):
    """[(macro, pin, problem)]: every LEF pin rectangle must lie on the GDS pin shape (.pin datatype, named by
    its .text label) of the same name and layer; every pin of the CDL must be in the LEF."""
    pins = read_pins(Path(lef_path).read_text())
    problems = []
    for name in catalog.CELLS:
        sub = cdl.parse(catalog.cdl_path(name), name)
        ly = kdb.Layout()
        ly.read(str(Path(gds_dir) / f'{name}.gds'))
        cell = ly.cell(name)
        shapes = {m: _pin_shapes(ly, cell, m) for m in ('Metal1', 'Metal2', 'Metal3')}
        for pin in sub.pins:
            rects = pins.get((name, pin))
            if not rects:
                problems.append((name, pin, 'no PIN rectangle in the LEF'))
                continue
            for lay, (x0, y0, x1, y1) in rects:
                gds = shapes.get(lay, {}).get(pin)
                box = kdb.Region(kdb.Box(*(int(round(v / DBU)) for v in (x0, y0, x1, y1))))
                if gds is None or not (box - gds).is_empty():
                    problems.append((name, pin, f'{lay} RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} is not on '
                                                f'the GDS {lay} pin shape {pin}'))
    return problems


# ---------------------------------------------------------------------------------------------- driver blocks
DRIVER_USE = {'VSS': 'GROUND', 'VDDIO': 'POWER', 'IREF': 'ANALOG'}
DIRECTION = {'I': 'INPUT', 'O': 'OUTPUT', 'B': 'INOUT'}
PIN_METALS = ('Metal1', 'Metal2', 'Metal3')


def driver_pins(name):
    """[(pin, 'I' | 'O' | 'B')] of a driver block, from the *.PININFO line of its hand CDL."""
    for line in drivers.cdl_path(name).read_text().splitlines():
        if line.upper().startswith('*.PININFO'):
            return [tuple(tok.split(':')) for tok in line.split()[1:]]
    raise OdsliceError(f'{drivers.cdl_path(name)} has no *.PININFO line')


def _block_pin_shapes(ly, cell):
    """{pin: [(metal, Region)]} over Metal1..Metal3."""
    out = {}
    for metal in PIN_METALS:
        for pin, reg in _pin_shapes(ly, cell, metal).items():
            out.setdefault(pin, []).append((metal, reg))
    return out


def driver_macro(name, gds_path):
    """LEF text of one driver block (CLASS BLOCK) from its GDS: pins on the labelled pin shapes, every other
    Metal1/Metal2 shape as OBS."""
    ly = kdb.Layout()
    ly.read(str(gds_path))
    cell = ly.cell(name)
    if cell is None:
        raise OdsliceError(f'{gds_path} holds no cell {name}')
    prb = kdb.Region(cell.begin_shapes_rec(ly.layer(*LAYERS['prBoundary']))).bbox()
    if prb.left != 0 or prb.bottom != 0:
        raise OdsliceError(f'{name}: prBoundary does not start at the origin ({prb}); the LEF ORIGIN is 0 0')
    w, h = prb.width() * DBU, prb.height() * DBU
    pitch = template()['pad_pitch']
    if w > pitch + 1e-9:
        raise OdsliceError(f'{name} is {w:.3f} um wide: more than one pad pitch ({pitch} um, kit IO LEF)')
    shapes = _block_pin_shapes(ly, cell)
    lines = [f'MACRO {name}', '  CLASS BLOCK ;', '  ORIGIN 0.000 0.000 ;', f'  FOREIGN {name} 0.000 0.000 ;',
             f'  SIZE {_f(w)} BY {_f(h)} ;', '  SYMMETRY X Y ;']
    for pin, d in driver_pins(name):
        if pin not in shapes:
            raise OdsliceError(f'{name}: no pin shape labelled {pin} in {gds_path}; rebuild the block')
        lines += [f'  PIN {pin}', f'    DIRECTION {DIRECTION[d]} ;', f"    USE {DRIVER_USE.get(pin, 'SIGNAL')} ;",
                  '    PORT']
        for metal, reg in shapes[pin]:
            lines.append(f'      LAYER {metal} ;')
            lines += [f'        RECT {_f(a)} {_f(b)} {_f(c)} {_f(d_)} ;' for a, b, c, d_ in _rects(reg)]
        lines += ['    END', f'  END {pin}']
    lines += _obs(ly, cell, [mr for per_pin in shapes.values() for mr in per_pin], PIN_METALS)
    lines.append(f'END {name}')
    return '\n'.join(lines)


def write_driver_lef(path=DRIVER_LEF, gds_dir=drivers.OUT_DIR):
    """views/odslice_drivers.lef: one CLASS BLOCK MACRO per driver block (drivers.NAMES order), from the GDS."""
    body = []
    for name in drivers.NAMES:
        gds = drivers.build(name, gds_dir)  # drawn now: a block left in build/ by an older source is never read
        body += [driver_macro(name, gds), '']
    head = ['VERSION 5.8 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', 'UNITS', '  DATABASE MICRONS 1000 ;',
            'END UNITS', '']
    text = '\n'.join(head + body + ['END LIBRARY', ''])
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def check_driver_pins(lef_path=DRIVER_LEF, gds_dir=drivers.OUT_DIR, names=None):
    """[(macro, pin, problem)]: every LEF pin rectangle of a driver block must lie on the GDS pin shape of the
    same name and layer, every GDS pin shape must be covered by the LEF rectangles, and every CDL pin must be
    in the LEF; the MACRO SIZE must be the prBoundary and fit one pad pitch."""
    text = Path(lef_path).read_text()
    pins = read_pins(text)
    sizes = {m.group(1): (float(m.group(2)), float(m.group(3))) for m in
             re.finditer(r'MACRO (\S+)\n(?:.*\n)*?\s*SIZE ([0-9.]+) BY ([0-9.]+) ;', text)}
    pitch = template()['pad_pitch']
    problems = []
    for name in names or drivers.NAMES:
        ly = kdb.Layout()
        ly.read(str(Path(gds_dir) / f'{name}.gds'))
        cell = ly.cell(name)
        prb = kdb.Region(cell.begin_shapes_rec(ly.layer(*LAYERS['prBoundary']))).bbox()
        size = sizes.get(name)
        if size is None or abs(size[0] - prb.width() * DBU) > 1e-3 or abs(size[1] - prb.height() * DBU) > 1e-3:
            problems.append((name, None, f'SIZE {size} is not the prBoundary {prb.width() * DBU:.3f} x '
                                         f'{prb.height() * DBU:.3f}'))
        if size and size[0] > pitch + 1e-9:
            problems.append((name, None, f'width {size[0]} exceeds the pad pitch {pitch}'))
        shapes = {pin: dict(per) for pin, per in _block_pin_shapes(ly, cell).items()}
        for pin, _ in driver_pins(name):
            rects = pins.get((name, pin))
            if not rects:
                problems.append((name, pin, 'no PIN rectangle in the LEF'))
                continue
            covered = {}
            for lay, (x0, y0, x1, y1) in rects:
                gds = shapes.get(pin, {}).get(lay)
                box = kdb.Region(kdb.Box(*(int(round(v / DBU)) for v in (x0, y0, x1, y1))))
                covered.setdefault(lay, kdb.Region()).insert(box)
                if gds is None or not (box - gds).is_empty():
                    problems.append((name, pin, f'{lay} RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} is not on '
                                                f'the GDS {lay} pin shape {pin}'))
            for lay, gds in shapes.get(pin, {}).items():
                if not (gds - covered.get(lay, kdb.Region())).is_empty():
                    problems.append((name, pin, f'GDS {lay} pin shape {pin} not covered by the LEF'))
    return problems


# ------------------------------------------------------------------------------------------ LEF = GDS
def lef_macros(lef):
    """{name: MACRO text} of a LEF file (as lef.macro writes it)."""
    text = Path(lef).read_text()
    return {m.group(1): m.group(0).strip()
            for m in re.finditer(r'^MACRO (\S+)\n.*?^END \1$', text, re.M | re.S)}


def check_views(names, gds_dir, lef):
    """The router sees the LEF, DRC and LVS see the GDS: they must describe the same cells. Compares, per
    cell, the MACRO that odslice.lef.macro() writes from the GDS with the one in the LEF. Returns problems."""
    have = lef_macros(lef)
    problems = []
    for n in sorted(names):
        gds = Path(gds_dir) / f'{n}.gds'
        if n not in have:
            problems.append(f'{n}: no MACRO in {lef}')
            continue
        want = macro(n, gds).strip()
        if want != have[n]:
            diff = [f'{a.strip()} | {b.strip()}' for a, b in zip(want.splitlines(), have[n].splitlines()) if a != b]
            problems.append(f'{n}: {gds.name} and the LEF MACRO differ (GDS | LEF: {diff[0] if diff else "length"})')
    return problems
