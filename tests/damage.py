"""KLayout Python that writes damaged copies of a cell GDS into tests/cases/damaged/ (never into build/gds).
Each function returns the path of the damaged copy."""
from pathlib import Path

import klayout.db as kdb

from odslice.layout import generator
from odslice.paths import GDS
from odslice.tech.layers import DBU, LAYERS as L
from odslice.tech.layers import write_gds

CASES = Path(__file__).resolve().parent / 'cases' / 'damaged'


def klayout_db_copy(cell):
    """The klayout.db generator's version of a cell (whose coordinates the damage below names), built into
    tests/cases/damaged/src/ and never into build/gds."""
    src = CASES / 'src'
    if not (src / f'{cell}.gds').exists():
        write_gds(generator.generate(cell)[0], src / f'{cell}.gds')
    return src / f'{cell}.gds'


def _open(cell, fixed=False):
    """The cell as built (any layout path), or with fixed=True the klayout.db version."""
    ly = kdb.Layout()
    ly.read(str(klayout_db_copy(cell) if fixed else GDS / f'{cell}.gds'))
    return ly, ly.cell(cell)


def _save(ly, tag, cell):
    CASES.mkdir(parents=True, exist_ok=True)
    out = CASES / f'{cell}__{tag}.gds'
    ly.write(str(out))
    return out


def um(v):
    return int(round(v / DBU))


def add_box(cell_name, layer, box_um, tag):
    """A new shape (e.g. a sliver too close to existing metal or poly), in the klayout.db version."""
    ly, c = _open(cell_name, fixed=True)
    c.shapes(ly.layer(*L[layer])).insert(kdb.Box(*[um(v) for v in box_um]))
    return _save(ly, tag, cell_name)


def move_edge(cell_name, layer, box_um, tag):
    """Replace the layer by itself minus box (cuts a piece away), in the klayout.db version."""
    ly, c = _open(cell_name, fixed=True)
    li = ly.layer(*L[layer])
    reg = kdb.Region(c.shapes(li)) - kdb.Region(kdb.Box(*[um(v) for v in box_um]))
    c.shapes(li).clear()
    c.shapes(li).insert(reg)
    return _save(ly, tag, cell_name)


def swap_labels(cell_name, a, b, tag):
    """Exchange two pin labels on Metal2 (inputs swapped in the layout)."""
    ly, c = _open(cell_name)
    li = ly.layer(*L['Metal2.text'])
    for sh in list(c.shapes(li).each()):
        if sh.text_string in (a, b):
            sh.text_string = b if sh.text_string == a else a
    return _save(ly, tag, cell_name)


def remove_contacts_in(cell_name, box_um, tag):
    """Delete every Cont inside box (e.g. the only contact of a node)."""
    ly, c = _open(cell_name)
    li = ly.layer(*L['Cont'])
    sel = kdb.Box(*[um(v) for v in box_um])
    n = 0
    for sh in list(c.shapes(li).each()):
        if sel.contains(sh.bbox().center()):
            c.shapes(li).erase(sh)
            n += 1
    assert n, 'no contact in the box: the damage script no longer matches the layout'
    return _save(ly, tag, cell_name)


def gate_contact_box(cell_name):
    """Box (um) around the cell's first Cont that is not on Activ (a GatPoly contact)."""
    ly, c = _open(cell_name)
    act = kdb.Region(c.shapes(ly.layer(*L['Activ'])))
    cont = kdb.Region(c.shapes(ly.layer(*L['Cont']))).not_interacting(act)
    assert not cont.is_empty(), 'no GatPoly contact: the damage script no longer matches the layout'
    b = sorted((p.bbox() for p in cont.each()), key=lambda b: (b.left, b.bottom))[0].enlarged(20)
    return tuple(v * DBU for v in (b.left, b.bottom, b.right, b.top))


def short_vdd_to_vddio(cell_name, tag='vdd_vddio_short'):
    """A Via1 + Metal2 + Via2 stack from the VDDIO Metal1 rail (top edge) to the Metal3 core VDD track, at the
    first x where the new Metal2 keeps M2.b (0.21 um) from the cell's own Metal2: VDD shorted to VDDIO."""
    from odslice.tech import template
    t = template()
    ly, c = _open(cell_name)
    rail, vdd = t['row_height'], t['vdd_m3_y']
    m2 = kdb.Region(c.shapes(ly.layer(*L['Metal2'])))
    width = c.bbox().width() * DBU
    x = 0.3
    while x < width - 0.3:
        col = kdb.Box(um(x - 0.15), um(vdd - 0.15), um(x + 0.15), um(rail + 0.15))
        if m2.interacting(kdb.Region(col.enlarged(um(0.21)))).is_empty():
            break
        x += 0.05
    else:
        raise AssertionError(f'{cell_name}: no Metal2-free column for the short: pick another cell')
    c.shapes(ly.layer(*L['Metal2'])).insert(col)
    c.shapes(ly.layer(*L['Via1'])).insert(kdb.Box(um(x - 0.095), um(rail - 0.095), um(x + 0.095), um(rail + 0.095)))
    c.shapes(ly.layer(*L['Via2'])).insert(kdb.Box(um(x - 0.095), um(vdd - 0.095), um(x + 0.095), um(vdd + 0.095)))
    return _save(ly, tag, cell_name)


def cut_series_node(cell_name, kind, tag='series_cut'):
    """Cut the Activ of a contactless series node (the diffusion shared by two adjacent gates with no Cont
    between them) in the NFET ('n') or PFET ('p') row: a 0.10 um gap across the Activ, which splits the node.
    Returns (path, cut box um)."""
    ly, c = _open(cell_name)
    act = kdb.Region(c.shapes(ly.layer(*L['Activ'])))
    nwell = kdb.Region(c.shapes(ly.layer(*L['NWell'])))
    row = (act & nwell) if kind == 'p' else (act - nwell)
    gates = (kdb.Region(c.shapes(ly.layer(*L['GatPoly']))) & row).merged()
    cont = kdb.Region(c.shapes(ly.layer(*L['Cont'])))
    boxes = sorted((g.bbox() for g in gates.each()), key=lambda b: b.left)
    for a, b in zip(boxes, boxes[1:]):
        gap = kdb.Box(a.right, max(a.bottom, b.bottom), b.left, min(a.top, b.top))
        if gap.width() <= 0 or gap.height() <= 0:
            continue
        shared = row & kdb.Region(gap)
        if not shared.is_empty() and (cont & kdb.Region(gap)).is_empty() and shared.bbox().width() == gap.width():
            xm = (gap.left + gap.right) // 2
            cut = kdb.Box(xm - um(0.05), gap.bottom - um(0.5), xm + um(0.05), gap.top + um(0.5))
            li = ly.layer(*L['Activ'])
            reg = kdb.Region(c.shapes(li)) - kdb.Region(cut)
            c.shapes(li).clear()
            c.shapes(li).insert(reg)
            return _save(ly, tag, cell_name), tuple(v * DBU for v in (cut.left, cut.bottom, cut.right, cut.top))
    raise AssertionError(f'{cell_name}: no contactless series node in the {kind} row: pick another cell')


def widen(cell_name, layer, dx_um, tag):
    """Every shape of the layer widened by dx_um on each side in x (e.g. every gate made longer), in the cell as
    built."""
    ly, c = _open(cell_name)
    li = ly.layer(*L[layer])
    reg = kdb.Region(c.begin_shapes_rec(li)).merged().sized(kdb.Vector(um(dx_um), 0))
    c.shapes(li).clear()
    c.shapes(li).insert(reg)
    return _save(ly, tag, cell_name)


# ------------------------------------------------------------------ level shifters (layout.levelshifter)
def _ls_save(cell_name, tag, edit):
    """A level shifter as built (klayout.db is its only path), edited by edit(ly, cell)."""
    ly, c = _open(cell_name)
    edit(ly, c)
    return _save(ly, tag, cell_name)


def _replace(c, li, reg):
    c.shapes(li).clear()
    c.shapes(li).insert(reg)


def ls_add(cell_name, layer, box_um, tag):
    return _ls_save(cell_name, tag, lambda ly, c: c.shapes(ly.layer(*L[layer])).insert(
        kdb.Box(*[um(v) for v in box_um])))


def ls_cut(cell_name, layer, box_um, tag):
    def edit(ly, c):
        li = ly.layer(*L[layer])
        before = kdb.Region(c.shapes(li))
        after = before - kdb.Region(kdb.Box(*[um(v) for v in box_um]))
        assert after.area() < before.area(), f'nothing of {layer} in the box: the damage no longer matches'
        _replace(c, li, after)
    return _ls_save(cell_name, tag, edit)


def ls_shift(cell_name, layer, dx, tag):
    def edit(ly, c):
        li = ly.layer(*L[layer])
        _replace(c, li, kdb.Region(c.shapes(li)).moved(um(dx), 0))
    return _ls_save(cell_name, tag, edit)


def ls_move_island(cell_name, dx, tag):
    """The VDD NWell island (the NWell left of the VDDIO band) moved by dx um."""
    from odslice.layout import levelshifter as ls

    def edit(ly, c):
        li = ly.layer(*L['NWell'])
        reg = kdb.Region(c.shapes(li))
        isl = reg & kdb.Region(kdb.Box(0, 0, um(ls.NW_X0 - 0.01), um(ls.TOP_STRIP_Y - 0.01)))
        assert not isl.is_empty(), 'no island: the damage no longer matches the layout'
        _replace(c, li, (reg - isl) + isl.moved(um(dx), 0))
    return _ls_save(cell_name, tag, edit)
