"""KLayout Python that writes damaged copies of a cell GDS into tests/cases/damaged/ (never into build/gds).
Each function returns the path of the damaged copy."""
from pathlib import Path

import klayout.db as kdb

from odslice import layout

CASES = Path(__file__).resolve().parent / 'cases' / 'damaged'
L = layout.L


def klayout_db_copy(cell):
    """The klayout.db generator's version of a cell (whose coordinates the damage below names), built into
    tests/cases/damaged/src/ and never into build/gds."""
    src = CASES / 'src'
    if not (src / f'{cell}.gds').exists():
        layout.build_cell(cell, src, force='klayout.db')
    return src / f'{cell}.gds'


def _open(cell, fixed=False):
    """The cell as built (any layout path), or with fixed=True the klayout.db version."""
    ly = kdb.Layout()
    ly.read(str(klayout_db_copy(cell) if fixed else layout.GDS_DIR / f'{cell}.gds'))
    return ly, ly.cell(cell)


def _save(ly, tag, cell):
    CASES.mkdir(parents=True, exist_ok=True)
    out = CASES / f'{cell}__{tag}.gds'
    ly.write(str(out))
    return out


def um(v):
    return int(round(v / layout.DBU))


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
    return tuple(v * layout.DBU for v in (b.left, b.bottom, b.right, b.top))
