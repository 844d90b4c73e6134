"""What a cell is checked in: its context row (TAP | cell | TAP, the way it sits in a row), the abutment array
(every row cell next to every other, flipped row pairs), and the batch: many rows in one GDS, each row its own
cell, so one kit run checks them all and every violation maps back to its row."""
from pathlib import Path

import klayout.db as kdb

from ..errors import OdsliceError
from ..library import catalog, cdl
from ..paths import cell_gds
from ..tech import template
from ..tech.layers import DBU, LAYERS, nm, write_gds

ROW_GAP_UM = 20.0   # between batch rows: far beyond every spacing rule, so rows cannot interact


def _load(gds_paths):
    ly = kdb.Layout()
    ly.dbu = DBU
    for p in gds_paths:
        ly.read(str(p))
    return ly


def gds_of(name):
    """build/gds/NAME.gds, or an error saying how to make it."""
    p = cell_gds(name)
    if not p.is_file():
        raise OdsliceError(f'no layout for {name} ({p}): run `odslice build {name}` first')
    return p


PROBE = 'INV_X1'  # the device cell that cells without devices (TAP, FILL) are checked beside


def context_row(name):
    """The row a cell is checked in: a cell with devices between two TAPs; the TAP alone beside an
    inverter (whose wells then hang on this TAP only); a FILL between TAPs next to an inverter."""
    kind = catalog.entry(name)['kind']
    if kind == 'tap':
        return [PROBE, 'TAP']
    if kind == 'fill':
        return ['TAP', name, PROBE, 'TAP']
    return ['TAP', name, 'TAP']


def context_gds(name, out_dir, cell_gds=None):
    """The context row as top cell CTX_NAME in out_dir; cell_gds: a (damaged) copy of NAME to use."""
    row = context_row(name)
    ly = _load([gds_of(c) for c in sorted(set(row) - {name})] + [cell_gds or gds_of(name)])
    top = ly.create_cell(f'CTX_{name}')
    prb = ly.layer(*LAYERS['prBoundary'])
    x = 0
    for c in row:
        top.insert(kdb.CellInstArray(ly.cell(c).cell_index(), kdb.Trans(x, 0)))
        x += ly.cell(c).bbox_per_layer(prb).width()
    out = Path(out_dir) / f'CTX_{name}.gds'
    out.parent.mkdir(parents=True, exist_ok=True)
    write_gds(ly, out)
    return out, top.name


def context_cdl(name, out_dir):
    """The schematic of the context row, from the hand CDLs."""
    row = context_row(name)
    subs = {c: cdl.parse(catalog.cdl_path(c), c) for c in row}
    pins = []  # one cell with devices per row: its pins (flat LVS makes its labels top ports)
    for c in row:
        pins += [p for p in subs[c].pins if p not in pins]
    text = [catalog.cdl_path(c).read_text() for c in sorted(subs)]
    lines = [f'.SUBCKT CTX_{name} {" ".join(pins)}']
    lines += [f'X{k} {" ".join(subs[c].pins)} {c}' for k, c in enumerate(row)]
    text.append('\n'.join(lines + ['.ENDS', '']))
    out = Path(out_dir) / f'CTX_{name}.cdl'
    out.write_text('\n'.join(text))
    return out


def abutment_gds(names, out_dir):
    """Every row cell next to every other: row k holds cell k beside itself and each later cell on both of its
    sides (a, a, a, b, a, c, ...), so every ordered pair abuts once, between TAPs at the tap pitch, in flipped
    row pairs sharing rails. Returns (gds, topcell)."""
    t = template()
    ly = _load([gds_of(c) for c in sorted(set(names) | {'TAP'})])
    top = ly.create_cell('ABUT')
    prb = ly.layer(*LAYERS['prBoundary'])
    w = {c: ly.cell(c).bbox_per_layer(prb).width() for c in set(names) | {'TAP'}}
    h = nm(t['row_height'])
    rows = []
    pitch = nm(t['tap_pitch'])  # LU.a/LU.b: the TAP pitch of the template
    for k, a in enumerate(names):   # a, a, a, b, a, c, ...: (a, b) and (b, a) for every later b
        row, x, last_tap = ['TAP'], w['TAP'], 0
        for c in [c for b in names[k:] for c in (a, b)] + [a, None]:
            cw = w[c] if c else 0
            if x + cw > last_tap + pitch or c is None:
                prev = row[-1]
                row.append('TAP')
                last_tap = x
                x += w['TAP']
                # the pair the TAP would part is placed again after it, where both fit within the pitch
                if c and prev != 'TAP' and x + w[prev] + cw <= last_tap + pitch:
                    row.append(prev)
                    x += w[prev]
            if c:
                row.append(c)
                x += cw
        rows.append(row)
    for r, row in enumerate(rows):
        x = 0
        flip = r % 2 == 1
        for c in row:
            tr = kdb.Trans(kdb.Trans.M0, x, (r + 1) * h) if flip else kdb.Trans(x, r * h)
            top.insert(kdb.CellInstArray(ly.cell(c).cell_index(), tr))
            x += w[c]
    out = Path(out_dir) / 'ABUT.gds'
    out.parent.mkdir(parents=True, exist_ok=True)
    write_gds(ly, out)
    return out, 'ABUT'


def batch_gds(rows, out, top='BATCH'):
    """Many row GDS files (path, topcell) in one GDS: each row copied as its own cell tree (no cell shared between
    rows), stacked ROW_GAP_UM apart. Returns (gds, top, owner, bands): owner maps every cell name to its row index,
    bands[k] is row k's (y0, y1) in um in the top cell."""
    ly = kdb.Layout()
    ly.dbu = DBU
    top_cell = ly.create_cell(top)
    owner, bands, y = {}, [], 0
    for k, (path, name) in enumerate(rows):
        src = kdb.Layout()
        src.read(str(path))
        if src.cell(name) is None:
            raise OdsliceError(f'{path} has no cell {name}')
        before = {c.cell_index() for c in ly.each_cell()}
        row = ly.create_cell(f'ROW{k}_{name}')
        row.copy_tree(src.cell(name))
        for c in ly.each_cell():
            if c.cell_index() not in before:
                owner[c.name] = k
        box = row.bbox()
        top_cell.insert(kdb.CellInstArray(row.cell_index(), kdb.Trans(-box.left, y - box.bottom)))
        bands.append((y * DBU, (y + box.height()) * DBU))
        y += box.height() + nm(ROW_GAP_UM)
    return write_gds(ly, out), top, owner, bands
