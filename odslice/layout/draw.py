"""Drawing primitives on the odslice template (klayout.db): a cell under construction with shapes by kit layer
name in um, the frame every cell has, contact columns and vias. Used by the generator, the lclayout post-pass and
the driver blocks."""
import klayout.db as kdb

from ..tech.layers import LAYERS as L, RULES as R, nm


class CellDrawing:
    """A cell under construction: shapes per kit layer name, in um."""

    def __init__(self, layout, name):
        self.layout, self.cell = layout, layout.create_cell(name)
        self.idx = {n: layout.layer(*ln) for n, ln in L.items()}

    @classmethod
    def over(cls, layout, cell):
        """A drawing into an existing cell (the lclayout post-pass draws the frame into lclayout's cell)."""
        c = cls.__new__(cls)
        c.layout, c.cell = layout, cell
        c.idx = {n: layout.layer(*ln) for n, ln in L.items()}
        return c

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.idx[layer]).insert(kdb.Box(nm(min(x0, x1)), nm(min(y0, y1)),
                                                         nm(max(x0, x1)), nm(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.idx[layer]).insert(kdb.Text(name, kdb.Trans(nm(x), nm(y))))

    def pin(self, metal, name, x0, y0, x1, y1):
        self.box(metal, x0, y0, x1, y1)
        self.box(metal + '.pin', x0, y0, x1, y1)
        self.text(metal + '.text', name, (x0 + x1) / 2, (y0 + y1) / 2)

    def merge(self):
        for i in self.idx.values():
            reg = kdb.Region(self.cell.shapes(i))
            if reg.is_empty() or self.layout.get_info(i).datatype in (2, 25):
                continue
            self.cell.shapes(i).clear()
            self.cell.shapes(i).insert(reg.merged())


def frame(c, width, t, psd=True):
    """What every cell has: boundary, rails, core VDD track, ThickGateOx, NWell (and pSD) to mid-rail."""
    h, rw = t['row_height'], t['rail_width']
    c.box('prBoundary', 0, 0, width, h)
    c.box('DigiBnd', 0, 0, width, h)  # rule manual 8.1: digital cell; NW.c1 0.31 at the mid-rail NWell edge
    c.pin('Metal1', 'VSS', 0, -rw / 2, width, rw / 2)
    c.pin('Metal1', 'VDDIO', 0, h - rw / 2, width, h + rw / 2)
    c.pin('Metal3', 'VDD', 0, t['vdd_m3_y'] - t['vdd_m3_width'] / 2, width, t['vdd_m3_y'] + t['vdd_m3_width'] / 2)
    c.box('ThickGateOx', 0, 0, width, h)
    c.box('NWell', 0, t['nwell_y'], width, h)
    if psd:
        c.box('pSD', 0, t['nwell_y'], width, h)


def contact_column(c, x, y0, y1):
    """Cont stack centred in [y0, y1] (an Activ span), Cnt.a/Cnt.b/Cnt.c. Returns (first, last) cont y."""
    a, b, enc = R['Cnt.a'], R['Cnt.b'], R['Cnt.c']
    n = int((y1 - y0 - 2 * enc + b) / (a + b) + 1e-9)
    span = n * a + (n - 1) * b
    ys = [y0 + (y1 - y0 - span) / 2 + a / 2 + k * (a + b) for k in range(n)]
    for y in ys:
        c.square('Cont', x, y, a)
    return ys[0] - a / 2, ys[-1] + a / 2


def via1(c, x, y):
    c.square('Via1', x, y, R['V1.a'])
