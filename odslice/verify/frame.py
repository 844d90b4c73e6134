"""The physical frame every cell must have to abut in a row, checked on the GDS (not only the absence of DRC
errors, which a cell without wells or rails would also show): prBoundary one row high and a whole number of sites
wide at the origin; VSS and VDDIO Metal1 rails along the full width, centred on the row edges, with their pin
shapes and labels; the Metal3 core VDD track across the cell; NWell from the template's well edge to mid VDDIO
rail and ThickGateOx over the whole cell (the HV template), DigiBnd over the cell. The one exception is an antenna
diode's ThickGateOx window: it may open only where Recog.diode marks it, TGO.f in from each side (a level
shifter's thin-oxide hole may reach the neighbouring edge) and TGO.f from the top and bottom edges, and no gate (GatPoly over Activ)
may lie in it; DigiBnd may be open inside that window and nowhere else (layout.generator.draw_antenna says why).

Level shifters (catalog kind 'ls') differ by design: their VDDIO NWell band starts right of a core-side zone that
holds an NWell island on VDD, and ThickGateOx has a hole there around the thin-oxide devices. Their frame: the band
from its start to the right edge; every island NW.b1 from the left edge, from the row above (mid VDDIO rail) and
from the band; the ThickGateOx hole off both row edges by at least TGO.f and open only to the left edge."""
import klayout.db as kdb

from ..library import catalog
from ..tech import template
from ..tech.layers import LAYERS, RULES, nm


def _region(ly, cell, name):
    return kdb.Region(cell.begin_shapes_rec(ly.layer(*LAYERS[name]))).merged()


def _covers(region, box):
    return (kdb.Region(box) - region).is_empty()


def _label(ly, cell, layer, text):
    it = cell.begin_shapes_rec(ly.layer(*LAYERS[layer]))
    while not it.at_end():
        sh = it.shape()
        if sh.is_text() and sh.text_string == text:
            return (it.trans() * sh.text.trans.disp.to_p()) if hasattr(sh.text.trans.disp, 'to_p') else \
                it.trans() * kdb.Point(sh.text.trans.disp.x, sh.text.trans.disp.y)
        it.next()
    return None


def check(gds, name):
    """[problem] of a cell's frame (empty: the cell can abut in a row)."""
    t = template()
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(name)
    if cell is None:
        return [f'{gds} has no cell {name}']
    probs = []
    box = _region(ly, cell, 'prBoundary').bbox()
    h, site = nm(t['row_height']), nm(t['site_width'])
    if box.empty() or box.left != 0 or box.bottom != 0 or box.height() != h:
        return [f'prBoundary {box} is not (0, 0) .. (w, {t["row_height"]})']
    w = box.width()
    if w % site:
        probs.append(f'width {w} nm is not a whole number of {site} nm sites')
    rw = nm(t['rail_width'])
    for net, y in (('VSS', 0), ('VDDIO', h)):
        rail = kdb.Box(0, y - rw // 2, w, y + rw // 2)
        if not _covers(_region(ly, cell, 'Metal1'), rail):
            probs.append(f'{net} Metal1 rail does not span the cell at y={y} nm')
        if not _covers(_region(ly, cell, 'Metal1.pin'), rail):
            probs.append(f'{net} rail has no Metal1 pin shape over the full width')
        p = _label(ly, cell, 'Metal1.text', net)
        if p is None or not kdb.Region(rail).interacting(kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).count():
            probs.append(f'{net} label missing or off its rail')
    vy, vw = nm(t['vdd_m3_y']), nm(t['vdd_m3_width'])
    if not _covers(_region(ly, cell, 'Metal3'), kdb.Box(0, vy - vw // 2, w, vy + vw // 2)):
        probs.append('the Metal3 VDD track does not span the cell')
    if _label(ly, cell, 'Metal3.text', 'VDD') is None:
        probs.append('the Metal3 VDD track has no VDD label')
    if name in catalog.CELLS and catalog.entry(name)['kind'] == 'ls':
        return probs + _ls_wells(ly, cell, t, w, h, box)
    well = kdb.Box(0, nm(t['nwell_y']), w, h)
    if not _covers(_region(ly, cell, 'NWell'), well):
        probs.append(f'NWell does not cover y {t["nwell_y"]} .. {t["row_height"]} um across the cell')
    if not (_region(ly, cell, 'NWell') - kdb.Region(well)).is_empty():
        probs.append('NWell outside the template band (would meet the row below)')
    window = kdb.Region(box) - _region(ly, cell, 'ThickGateOx')
    side = nm(RULES['TGO.f'])
    gates = _region(ly, cell, 'GatPoly') & _region(ly, cell, 'Activ')
    if not window.is_empty() and (not (window - _region(ly, cell, 'Recog.diode').sized(nm(RULES['TGO.b']))).is_empty()
                                  or not (window - kdb.Region(kdb.Box(side, side, w - side, h - side))).is_empty()
                                  or not (window & gates).is_empty()):
        probs.append('ThickGateOx does not cover the cell (HV template; only an antenna diode window '
                     'around Recog.diode, TGO.f in from the sides, top and bottom, may open it)')
    # DigiBnd covers the cell; it may be open only inside the antenna window (where ThickGateOx is open, checked
    # above): the kit's Magic reads DigiBnd as an isolated substrate and mis-sizes a diode inside it
    digi_open = kdb.Region(box) - _region(ly, cell, 'DigiBnd')
    if not (digi_open - window).is_empty():
        probs.append('DigiBnd does not cover the cell (only the antenna diode window may open it)')
    return probs


def _ls_wells(ly, cell, t, w, h, box):
    """The well and oxide frame of a level shifter (see the module docstring)."""
    probs = []
    nwell, y0 = _region(ly, cell, 'NWell'), nm(t['nwell_y'])
    a = nm(RULES['NW.a'])
    band = nwell.interacting(kdb.Region(kdb.Box(w - 1, h - 1, w, h)))  # the VDDIO well at the top right corner
    if band.is_empty():
        return probs + ['no VDDIO NWell at the top right corner']
    # NW.a: a VDDIO strip at least NW.a tall along the whole top edge, so rows meet edge to edge as with any cell
    if not _covers(band, kdb.Box(0, h - a, w, h)):
        probs.append(f'the VDDIO NWell does not run along the whole top edge at least NW.a {RULES["NW.a"]} tall')
    x0 = (band & kdb.Region(kdb.Box(0, y0, w, y0 + 1))).bbox().left  # where the full-height band starts
    if not _covers(band, kdb.Box(x0, y0, w, h)):
        probs.append(f'the VDDIO NWell band does not cover x {x0 / 1000:g} .. {w / 1000:g}, y {t["nwell_y"]} .. '
                     f'{t["row_height"]} um')
    if not (band - kdb.Region(kdb.Box(0, y0, w, h))).is_empty():
        probs.append('NWell outside the template band (would meet the row below)')
    b1 = nm(RULES['NW.b1'])  # NW.b1: NWells of different nets (island on VDD, every neighbour's band on VDDIO)
    islands = nwell - band
    for isl in islands.each():
        if isl.bbox().left < b1:
            probs.append(f'NWell island {isl.bbox()} closer than NW.b1 {RULES["NW.b1"]} to the left cell edge')
    if islands.separation_check(band, b1).count():
        probs.append(f'an NWell island is closer than NW.b1 {RULES["NW.b1"]} to the VDDIO NWell')
    f = nm(RULES['TGO.f'])  # TGO.f: the strips left along the row edges stand alone in a flipped pair
    tgo = _region(ly, cell, 'ThickGateOx')
    for hole in (kdb.Region(box) - tgo).each():
        bb = hole.bbox()
        if bb.bottom < f or bb.top > h - f or bb.right >= w:
            probs.append(f'ThickGateOx hole {bb} not kept TGO.f {RULES["TGO.f"]} off the row edges or open to the '
                         'right edge')
    return probs
