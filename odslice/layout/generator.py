"""Cell layout with klayout.db: draws a stick plan (layout.sticks) on the odslice template, plus the TAP,
FILL and antenna diode cells.

Every number comes from the tech file (rule values by kit rule name) or the template."""
import klayout.db as kdb

from ..errors import OdsliceError
from ..library import catalog, cdl
from ..tech import template
from ..tech.layers import DBU, RULES as R, nm
from . import sticks
from .draw import CellDrawing, contact_column, frame, via1


def draw_logic(layout, sub, plan, t):
    """Draw a plan: Activ rows, GatPoly columns, contacts, Metal1 straps/tracks, Metal2 lanes and pins."""
    gp = t['gate_pitch']
    width = plan.width * gp
    c = CellDrawing(layout, sub.name)
    frame(c, width, t)
    yn0, yn1, yp0, yp1 = t['nmos_y0'], t['nmos_y1'], t['pmos_y0'], t['pmos_y1']
    ext = R['Cnt.c'] + R['Cnt.a'] / 2  # Activ beyond the last contact column centre
    # Activ per gate column, slot centre to slot centre, at the column's device W: NFETs bottom-aligned at
    # nmos_y0, PFETs top-aligned at pmos_y1 (template maxima wn_x1 / wp_x1)
    ends = {x for isl in plan.islands for x in isl}
    wcol = {}  # (slot x, 'n'|'p') -> W of the narrowest column touching it (its contact stack fits)
    for (xg, _), col in zip(plan.gates, plan.columns):
        if col.wn > t['wn_x1'] + 1e-9 or col.wp > t['wp_x1'] + 1e-9:
            raise OdsliceError(f'{sub.name}: W {col.wn}/{col.wp} exceeds the row maximum '
                               f"{t['wn_x1']}/{t['wp_x1']}; use parallel devices")
        xl, xr = xg - 0.5, xg + 0.5
        el = ext if xl in ends else 0
        er = ext if xr in ends else 0
        c.box('Activ', xl * gp - el, yn0, xr * gp + er, yn0 + col.wn)
        c.box('Activ', xl * gp - el, yp1 - col.wp, xr * gp + er, yp1)
        for xs in (xl, xr):
            wcol[(xs, 'n')] = min(wcol.get((xs, 'n'), 99), col.wn)
            wcol[(xs, 'p')] = min(wcol.get((xs, 'p'), 99), col.wp)
    ymid = t['nwell_y']
    for xg, _ in plan.gates:
        x = xg * gp
        c.box('GatPoly', x - R['Gat.a3'] / 2, yn0 - R['Gat.c'], x + R['Gat.a3'] / 2, ymid)   # NFET L
        c.box('GatPoly', x - R['Gat.a4'] / 2, ymid, x + R['Gat.a4'] / 2, yp1 + R['Gat.c'])   # PFET L
    ty = t['channel_y']
    bar_h = 0.30
    for net, (xa, xb) in plan.poly_bars.items():
        yb = ymid  # over the L step, so the step leaves no Gat.b notch
        c.box('GatPoly', xa * gp - R['Gat.a3'] / 2, yb - bar_h / 2, xb * gp + R['Gat.a3'] / 2, yb + bar_h / 2)
    sw, tw, pad = t['strap_width'], t['track_width'], 0.30  # pad: 0.30 x 0.30 = M1.d
    lane_y = {('n', 0): (yn0 + yn1) / 2, ('p', 0): yp0 + 0.58, ('p', 1): yp1 - 0.52}
    rail_in = t['rail_width'] / 2
    # diffusion contacts and their Metal1 straps
    risers = {}  # (slot, side) -> (Via1 y on the strap, track y)
    for (xs, kind), net in sorted(plan.contacted.items()):
        x = xs * gp
        y0, y1 = (yn0, yn0 + wcol[(xs, 'n')]) if kind == 'n' else (yp1 - wcol[(xs, 'p')], yp1)
        c0, c1 = contact_column(c, x, y0, y1)
        s0, s1 = c0 - R['M1.c1'], c1 + R['M1.c1']
        if net in plan.lanes:  # reach the Metal2 lane's Via1 (V1.c1 along x, V1.c along y)
            yl = lane_y[plan.lanes[net]]
            s0, s1 = min(s0, yl - R['V1.a'] / 2 - R['V1.c1']), max(s1, yl + R['V1.a'] / 2 + R['V1.c1'])
        if net == 'VSS':
            s0 = 0
        elif net == 'VDDIO':
            s1 = t['row_height']
        elif (xs, kind) in plan.risers:  # Metal2 riser from this strap down (up) to the net's track
            end = R['V1.a'] / 2 + R['V1.c']
            yv = s0 + end if kind == 'p' else s1 - end
            risers[(xs, kind)] = (yv, ty[plan.tracks[net]])
        elif net in plan.tracks:
            yt, end = ty[plan.tracks[net]], R['V1.a'] / 2 + R['V1.c']  # room for a pin Via1 (V1.c1 along x)
            s0, s1 = (s0, yt + end) if kind == 'n' else (yt - end, s1)
        c.box('Metal1', x - sw / 2, s0, x + sw / 2, s1)
        if net in plan.lanes:
            via1(c, x, lane_y[plan.lanes[net]])
    # gate contacts with a Metal1 pad on their net's track
    for xg, net in sorted(plan.gate_contacts.items()):
        x, y = xg * gp, ty[plan.tracks[net]]
        c.square('Cont', x, y, R['Cnt.a'])
        c.square('Metal1', x, y, pad)
    # channel tracks
    for net, k in sorted(plan.tracks.items()):
        xs = [x for (x, _), n in plan.contacted.items() if n == net] + \
             [x for x, n in plan.gate_contacts.items() if n == net]
        y = ty[k]
        if len(set(xs)) > 1:
            c.box('Metal1', min(xs) * gp - pad / 2, y - tw / 2, max(xs) * gp + pad / 2, y + tw / 2)
    # Metal2 lanes (horizontal, over the diffusion)
    for net, lane in sorted(plan.lanes.items()):
        xs = [x for (x, _), n in plan.contacted.items() if n == net]
        y, hw = lane_y[lane], R['Mn.a'] / 2
        e = R['V1.a'] / 2 + R['Mn.c1']
        c.box('Metal2', min(xs) * gp - e, y - hw, max(xs) * gp + e, y + hw)
    # Metal2 risers: Via1 on the strap, Via1 on a Metal1 pad on the track, a vertical stripe between
    e2 = R['V1.a'] / 2 + R['Mn.c1']
    riser_shape = {}
    for (xs, kind), (yv, yt) in sorted(risers.items()):
        x = xs * gp
        via1(c, x, yv)
        via1(c, x, yt)
        c.square('Metal1', x, yt, pad)
        lo, hi = min(yv, yt) - e2, max(yv, yt) + e2
        if hi - lo < t['pin_length']:  # Mn.d: lengthen on the track side
            lo, hi = (hi - t['pin_length'], hi) if yt < yv else (lo, lo + t['pin_length'])
        riser_shape[(xs, kind)] = (x - t['pin_width'] / 2, lo, x + t['pin_width'] / 2, hi)
        if plan.pins.get(plan.risers[(xs, kind)]) != (xs, kind):
            c.box('Metal2', *riser_shape[(xs, kind)])
    # Metal2 pins: a Via1 on the net's track and a vertical stripe (Mn.a wide, area >= Mn.d), or the riser
    for net, (xp, kind) in sorted(plan.pins.items()):
        if (xp, kind) in riser_shape:
            c.pin('Metal2', net, *riser_shape[(xp, kind)])
            continue
        x, y = xp * gp, ty[plan.tracks[net]]
        via1(c, x, y)
        c.pin('Metal2', net, x - t['pin_width'] / 2, y - t['pin_length'] / 2,
              x + t['pin_width'] / 2, y + t['pin_length'] / 2)
    assert rail_in + R['M1.e'] <= yn0 + R['Cnt.c'] - R['M1.c1'] + 1e-9  # M1.e strap to rail
    c.merge()
    return c.cell


def draw_tap(layout, name, t):
    """TAP: substrate tie (pSD Activ under VSS) and NWell tie (Activ in NWell under VDDIO), no devices."""
    w, m = t['tap_width'], t['tap_tie_margin']
    c = CellDrawing(layout, name)
    frame(c, w, t, psd=False)
    h = t['row_height']
    # substrate tie: TGO.a keeps it 0.27 above the ThickGateOx edge at y=0; pSD.c1 encloses it
    py0, py1 = 0.50, 1.20
    c.box('Activ', m, py0, w - m, py1)
    c.box('pSD', m - 0.20, py0 - 0.20, w - m + 0.20, py1 + 0.20)
    # NWell tie: NW.e1 keeps it 0.62 inside the NWell top edge (mid VDDIO rail) and the cell sides
    ny1 = h - R['NW.e1'] - 0.01
    ny0 = ny1 - 0.70
    c.box('Activ', m, ny0, w - m, ny1)
    # pSD over the upper half like every cell (rows meet corner to corner without pSD.a/pSD.b slivers),
    # with a window around the NWell tie (pSD.d spacing kept to it)
    g, top = R['pSD.d'], t['nwell_y']
    for box in ((0, top, w, ny0 - g), (0, ny1 + g, w, h), (0, ny0 - g, m - g, ny1 + g), (w - m + g, ny0 - g, w, ny1 + g)):
        c.box('pSD', *box)
    for y0, y1, rail in ((py0, py1, 'VSS'), (ny0, ny1, 'VDDIO')):
        xs = [m + R['Cnt.c'] + R['Cnt.a'] / 2, w - m - R['Cnt.c'] - R['Cnt.a'] / 2]
        for x in xs:
            c0, c1 = contact_column(c, x, y0, y1)
        if rail == 'VSS':
            c.box('Metal1', m - 0.05, 0, w - m + 0.05, c1 + R['M1.c1'])
        else:
            c.box('Metal1', m - 0.05, c0 - R['M1.c1'], w - m + 0.05, h)
    c.merge()
    return c.cell


def draw_antenna(layout, sub, sites, t):
    """ANTENNA_X1: the CDL's dantenna diode as N+ Activ (w along x, l along y) under Recog.diode, in a ThickGateOx
    window (the kit's Magic extracts ndiode outside ThickGateOx only), contacted and strapped up to a Metal2 pin
    on the first channel track. The window keeps TGO.f of ThickGateOx to the cell sides (a level shifter's
    thin-oxide hole reaches its left edge: TGO.f / 2 gave TGO.f x2 in the abutment array) and TGO.f below it (a row at the core edge has
    no ThickGateOx beneath).

    DigiBnd is opened by the same window. The kit's Magic tech reads DigiBnd as `digisub`, an isolated substrate
    region (`substrate ... -dnwell,digisub`): a dantenna inside it gets that region as its anode terminal, the
    terminal has no boundary with the ndiode, and Magic writes the diode as the equivalent square of the whole
    region (`extract: Can't get capacitor L and W`; measured 2.245 x 2.245 um instead of 0.60 x 0.76). Outside
    DigiBnd the anode is the global substrate and Magic measures the ndiode (N+ Activ AND Recog.diode AND NOT
    ThickGateOx, cifin `layer ndiode`) as drawn. The window lies below the NWell edge (NW.d1 from it), so the
    NWell edge and every neighbour's PFET stay inside DigiBnd (rule manual 8.1 relaxation unchanged)."""
    if len(sub.diodes) != 1 or sub.devices:
        raise OdsliceError(f'{sub.name}: an antenna cell holds one diode and no transistors in its CDL')
    d = sub.diodes[0]
    w = sites * t['site_width']
    c = CellDrawing(layout, sub.name)
    frame(c, w, t)
    side = R['TGO.f']                 # TGO.f: ThickGateOx kept at the sides of the window
    bottom = R['TGO.f']               # TGO.f: and below it
    xa0, xa1 = (w - d.w) / 2, (w + d.w) / 2
    ya0 = bottom + R['TGO.b']         # TGO.b: window edge to the Activ
    ya1 = ya0 + d.l
    if xa0 < side + R['TGO.b'] - 1e-9 or ya1 > t['nwell_y'] - R['NW.d1'] + 1e-9:  # NW.d1: NWell to N+Activ
        raise OdsliceError(f'{sub.name}: diode {d.w:g} x {d.l:g} um does not fit {sites} sites '
                           f"(max w {w - 2 * (side + R['TGO.b']):g}, max l {t['nwell_y'] - R['NW.d1'] - ya0:g})")
    c.box('Activ', xa0, ya0, xa1, ya1)
    c.box('Recog.diode', xa0 - R['TGO.b'], ya0 - R['TGO.b'], xa1 + R['TGO.b'], ya1 + R['TGO.b'])
    x = w / 2
    c0, c1 = contact_column(c, x, ya0, ya1)
    yt = t['channel_y'][0]
    end = R['V1.a'] / 2 + R['V1.c']
    sw = t['strap_width']
    c.box('Metal1', xa0 + R['Cnt.c'] - R['M1.c1'], c0 - R['M1.c1'], xa1 - R['Cnt.c'] + R['M1.c1'], c1 + R['M1.c1'])
    c.box('Metal1', x - sw / 2, c0 - R['M1.c1'], x + sw / 2, max(c1 + R['M1.c1'], yt + end))
    via1(c, x, yt)
    c.pin('Metal2', d.cathode, x - t['pin_width'] / 2, yt - t['pin_length'] / 2,
          x + t['pin_width'] / 2, yt + t['pin_length'] / 2)
    assert t['rail_width'] / 2 + R['M1.e'] <= c0 - R['M1.c1'] + 1e-9  # M1.e strap to the VSS rail
    c.merge()
    window = kdb.Box(nm(side), nm(bottom), nm(w - side), nm(ya1 + R['TGO.b']))
    for layer in ('ThickGateOx', 'DigiBnd'):
        idx = c.idx[layer]
        reg = kdb.Region(c.cell.shapes(idx)) - kdb.Region(window)
        c.cell.shapes(idx).clear()
        c.cell.shapes(idx).insert(reg)
    return c.cell


def draw_fill(layout, name, sites, t):
    c = CellDrawing(layout, name)
    frame(c, sites * t['site_width'], t)
    c.merge()
    return c.cell


def generate(name):
    """The klayout.db drawing of a catalog cell: (kdb.Layout holding NAME, one-line note)."""
    e = catalog.entry(name)
    t = template()
    layout = kdb.Layout()
    layout.dbu = DBU
    if e['kind'] == 'tap':
        draw_tap(layout, name, t)
        return layout, 'TAP template'
    if e['kind'] == 'fill':
        draw_fill(layout, name, e['sites'], t)
        return layout, 'FILL template'
    if e['kind'] == 'antenna':
        draw_antenna(layout, cdl.parse(catalog.cdl_path(name), name), e['sites'], t)
        return layout, 'antenna diode template'
    sub = cdl.parse(catalog.cdl_path(name), name)
    plan = sticks.plan_cell(sub, t['channel_tracks'])  # bounded by count: sticks.PLAN_MAX_*
    draw_logic(layout, sub, plan, t)
    note = (f"gates {' '.join(c.gate for c in plan.columns)}; {len(set(plan.tracks.values()))} tracks"
            + (f"; Metal2 lane for {', '.join(sorted(plan.lanes))}" if plan.lanes else ''))
    return layout, note
