"""Pad output-driver hard blocks, drawn with klayout.db (our own geometry, like layout.generator):

  INVDRV_X1/X4/X8  CMOS push-pull output stage: sg13_hv_pmos W=40/160/320u L=0.40u, sg13_hv_nmos
          W=20/80/160u L=0.45u (DRIVES); pins PG, NG, PAD, VDDIO, VSS.
  ODDRV_X1/X4      open-drain pull-down: sg13_hv_nmos W=20/80u L=0.45u; pins NG, PAD, VSS.
  CMLDRV  class A current-mode (CML) driver: NMOS pair sg13_hv_nmos W=40u (4 x 10u) L=0.45u steering a
          sg13_hv_nmos W=80u (8 x 10u) L=1.0u tail, mirrored from a diode-connected 9.8u/1.0u reference (8.16:1)
          (pin IREF takes the stated 0.5 mA reference current), into two rppd loads (w=10u l=3.6u, ~100 ohm)
          to VDDIO; pins INP, INN, OUTP, OUTN, IREF, VDDIO, VSS (see cells/drivers/CMLDRV.cdl).
          The rppd loads come from the kit's own PCell (SG13_dev 'rppd', run in `klayout -zz`), flattened
          into the block; the MOS devices and all wiring are drawn here.

Each device is one multi-finger transistor: a horizontal Activ strip W tall, vertical GatPoly fingers joined
by a poly bar outside the Activ (gate contacts, Metal1 bar = gate pin), a Metal1 strap on every source/drain
contact column, and two Metal2 buses over the Activ (source half, drain half) that pick the straps up with
Via1. The NMOS sits in a p+ substrate-tie ring (VSS), the PMOS in an n+ NWell-tie ring (VDDIO); the rings'
Metal1 carries the supply pins, the Metal2 drain plate the PAD pin. One ThickGateOx rectangle covers the
block. Schematics: cells/drivers/NAME.cdl (hand-written). GDS: build/drivers/NAME.gds.
"""
import os
import shutil
from pathlib import Path

import klayout.db as kdb

from .. import toolrun
from ..errors import OdsliceError
from ..paths import BUILD, DRIVER_CDL as CDL_DIR
from ..tech import kit_root
from ..tech.layers import DBU, RULES as R
from .draw import CellDrawing, contact_column

OUT_DIR = BUILD / 'drivers'
# name: (kind, NMOS fingers, PMOS fingers, finger width um). X1 as first drawn (5u fingers); X4 / X8 with 10u
# fingers (the model's maximum) so the block stays narrow: X8's PMOS row is 32 fingers, ~29 um of Activ.
DRIVES = {
    'INVDRV_X1': ('INV', 4, 8, 5.0),     # N 20u, P 40u
    'INVDRV_X4': ('INV', 8, 16, 10.0),   # N 80u, P 160u
    'INVDRV_X8': ('INV', 16, 32, 10.0),  # N 160u, P 320u
    'ODDRV_X1': ('OD', 4, 0, 5.0),       # N 20u
    'ODDRV_X4': ('OD', 8, 0, 10.0),      # N 80u
}
NAMES = tuple(DRIVES) + ('CMLDRV',)
# the predriver each output stage is benched (and timed) with: the gate load per PREDRV strength
PREDRIVER = {'INVDRV_X1': 'PREDRV_X1', 'INVDRV_X4': 'PREDRV_X4', 'INVDRV_X8': 'PREDRV_X8',
             'ODDRV_X1': 'PREDRV_X1', 'ODDRV_X4': 'PREDRV_X4'}

# ------------------------------------------------------------------------------------------ numbers (um)
L_N = R['Gat.a3']            # Gat.a3: HV NFET L >= 0.45
L_P = R['Gat.a4']            # Gat.a4: HV PFET L >= 0.40
W_FINGER = 5.0               # per finger (model range 0.3..10 um)
SD = 0.50                    # gate-to-gate space: Cnt.a 0.16 + 2 x Cnt.f 0.11 = 0.38 min, Gat.b1 0.25
END = 0.40                   # Activ beyond the outer gates: >= Act.c 0.23 and Cnt.f + Cnt.a + Cnt.c = 0.34
CAP = 0.30                   # GatPoly beyond the Activ before the poly bar: >= Gat.c 0.18
BAR_H = 0.36                 # poly bar: Cnt.a 0.16 + 2 x Cnt.d 0.07 = 0.30 min
STRAP = 0.26                 # Metal1 strap on a contact column: Cnt.a + 2 x 0.05; holds Via1 0.19 + 2 x V1.c
M1_BAR = 0.30                # Metal1 over the poly bar contacts (M1.c1 0.05 at the ends)
RING_W = 0.40                # tie ring Activ width: Cnt.a 0.16 + 2 x Cnt.c 0.07 = 0.30 min
RING_GAP = 1.00              # ring Activ inner edge to device Activ / poly bar: pSD.d 0.18 + pSD.i1/j1 0.40
PSD_ENC = R['pSD.i1']        # pSD.i1: pSD enclosure of HV PFET gate 0.40 (also >= pSD.c 0.18 of P+Activ)
PSD_RING = 0.18              # pSD.c: pSD enclosure of the p+ tie Activ
NW_ENC = R['NW.e1']          # NW.e1: NWell enclosure of the NWell tie (ThickGateOx) 0.62; NW.c1 the PFET
NW_SUB = R['NW.f1']          # NW.f1: NWell space to substrate tie (ThickGateOx) 0.62 (and NW.d1 to N+Activ)
TGO_ENC = 0.50               # ThickGateOx beyond every Activ: >= TGO.a 0.27, TGO.c 0.34
BUS_GAP = 0.50               # Metal2 source bus to drain bus: >= Mn.b 0.21 (and wide-metal space)
BUS_IN = 0.10                # Metal2 bus inside the Activ edge
VIA_P = R['V1.a'] + R['V1.b']   # Via1 pitch: V1.a 0.19 + V1.b 0.22
CNT_P = R['Cnt.a'] + R['Cnt.b']  # Cont pitch: Cnt.a 0.16 + Cnt.b 0.18
BLOCK_GAP = 1.20             # NMOS ring outer edge to PMOS NWell: >= NW.f1 0.62


def _v1_column(c, x, y0, y1):
    """Via1 centred in [y0, y1] at pitch VIA_P (the strap and the bus enclose them)."""
    n = int((y1 - y0 - R['V1.a']) / VIA_P + 1e-9) + 1
    span = (n - 1) * VIA_P
    for k in range(n):
        c.square('Via1', x, (y0 + y1) / 2 - span / 2 + k * VIA_P, R['V1.a'])


def _cont_row(c, x0, x1, y):
    """Cont along x centred in [x0, x1] (inside an enclosing Activ / poly), pitch CNT_P."""
    n = int((x1 - x0 - R['Cnt.a']) / CNT_P + 1e-9) + 1
    span = (n - 1) * CNT_P
    for k in range(n):
        c.square('Cont', (x0 + x1) / 2 - span / 2 + k * CNT_P, y, R['Cnt.a'])


def mos_width(nf, l):
    return 2 * END + nf * l + (nf - 1) * SD


def draw_mos(c, x0, y0, nf, w, l, pmos, bar_below):
    """A multi-finger transistor, Activ from (x0, y0), nf fingers of W=w, L=l. Source columns at both
    ends (even k), drains between (odd k). Returns a dict of the boxes the caller wires up."""
    x1, y1 = x0 + mos_width(nf, l), y0 + w
    c.box('Activ', x0, y0, x1, y1)
    gates = [x0 + END + k * (l + SD) for k in range(nf)]          # left edges
    # contact column centres: half-way in each diffusion gap, and at the same distance in the end regions
    sd_x = [g - SD / 2 for g in gates] + [gates[-1] + l + SD / 2]
    for g in gates:
        gy0, gy1 = (y0 - CAP, y1 + R['Gat.c']) if bar_below else (y0 - R['Gat.c'], y1 + CAP)  # Gat.c end cap
        c.box('GatPoly', g, gy0, g + l, gy1)
    if bar_below:
        by1 = y0 - CAP
        by0 = by1 - BAR_H
    else:
        by0 = y1 + CAP
        by1 = by0 + BAR_H
    bx0, bx1 = gates[0], gates[-1] + l
    c.box('GatPoly', bx0, by0, bx1, by1)
    by = (by0 + by1) / 2
    for g in gates:
        c.square('Cont', g + l / 2, by, R['Cnt.a'])               # Cnt.d: poly encloses by >= 0.07
    m1bar = (gates[0] + l / 2 - R['Cnt.a'] / 2 - R['M1.c1'], by - M1_BAR / 2,
             gates[-1] + l / 2 + R['Cnt.a'] / 2 + R['M1.c1'], by + M1_BAR / 2)
    c.box('Metal1', *m1bar)
    straps = []
    for x in sd_x:
        if x - R['Cnt.a'] / 2 < x0 + R['Cnt.c'] - 1e-9 or x + R['Cnt.a'] / 2 > x1 - R['Cnt.c'] + 1e-9:
            raise OdsliceError('contact column outside the Activ (Cnt.c)')
        c0, c1 = contact_column(c, x, y0, y1)
        strap_y = (c0 - R['M1.c1'], c1 + R['M1.c1'])                                   # M1.c1 end cap
        c.box('Metal1', x - STRAP / 2, strap_y[0], x + STRAP / 2, strap_y[1])
        straps.append(x)
    if pmos:  # pSD.i1 around the gates (and pSD.c around the Activ); the poly bar inside too
        c.box('pSD', x0 - PSD_ENC, min(y0, by0) - PSD_ENC, x1 + PSD_ENC, max(y1, by1) + PSD_ENC)
    return dict(activ=(x0, y0, x1, y1), bar=(bx0, by0, bx1, by1), m1bar=m1bar, straps=straps, strap_y=strap_y,
                sources=straps[0::2], drains=straps[1::2], box=(x0, min(y0, by0), x1, max(y1, by1)))


def draw_ring(c, box, ntie):
    """Tie ring: Activ of width RING_W whose inner edge is RING_GAP around box; contacts and Metal1 on it.
    ntie: n+ NWell tie (NWell around it, NW.e1); else p+ substrate tie (pSD, pSD.c). Returns outer box."""
    ix0, iy0, ix1, iy1 = box[0] - RING_GAP, box[1] - RING_GAP, box[2] + RING_GAP, box[3] + RING_GAP
    ox0, oy0, ox1, oy1 = ix0 - RING_W, iy0 - RING_W, ix1 + RING_W, iy1 + RING_W
    sides = [(ox0, oy0, ox1, iy0), (ox0, iy1, ox1, oy1), (ox0, iy0, ix0, iy1), (ix1, iy0, ox1, iy1)]
    for s in sides:
        c.box('Activ', *s)
        c.box('Metal1', *s)
    # contacts: rows on the bottom/top sides, columns on the left/right sides (clear of the corner rows)
    for y in ((oy0 + iy0) / 2, (iy1 + oy1) / 2):
        _cont_row(c, ox0 + R['Cnt.c'], ox1 - R['Cnt.c'], y)
    for x in ((ox0 + ix0) / 2, (ix1 + ox1) / 2):
        # Cnt.b 0.18 from the corner rows: the column span starts Cnt.b - Cnt.c inside the inner corner
        contact_column(c, x, iy0 + R['Cnt.b'] - R['Cnt.c'], iy1 - R['Cnt.b'] + R['Cnt.c'])
    if ntie:
        c.box('NWell', ox0 - NW_ENC, oy0 - NW_ENC, ox1 + NW_ENC, oy1 + NW_ENC)
    else:
        e = PSD_RING
        for s in ((ox0 - e, oy0 - e, ox1 + e, iy0 + e), (ox0 - e, iy1 - e, ox1 + e, oy1 + e),
                  (ox0 - e, iy0 + e, ix0 + e, iy1 - e), (ix1 - e, iy0 + e, ox1 + e, iy1 - e)):
            c.box('pSD', *s)
    return (ox0, oy0, ox1, oy1)


def _buses(c, dev, lower_net_is_source, x_lo, x_hi, gap=BUS_GAP):
    """Metal2 buses over a device's Activ: (source bus, drain bus) boxes; Via1 on the straps. The source bus
    spans [x_lo, x_hi] (to reach the ring), the drain bus the device width."""
    x0, y0, x1, y1 = dev['activ']
    ym = (y0 + y1) / 2
    lo = (y0 + BUS_IN, ym - gap / 2)
    hi = (ym + gap / 2, y1 - BUS_IN)
    s_span, d_span = (lo, hi) if lower_net_is_source else (hi, lo)
    for x in dev['sources']:
        _v1_column(c, x, *s_span)
    for x in dev['drains']:
        _v1_column(c, x, *d_span)
    e = R['V1.a'] / 2 + R['Mn.c1']
    sbus = (x_lo, s_span[0], x_hi, s_span[1])
    dbus = (min(dev['drains']) - e, d_span[0], max(dev['drains']) + e, d_span[1])
    c.box('Metal2', *sbus)
    c.box('Metal2', *dbus)
    return sbus, dbus


def _ring_vias(c, ring, y0, y1):
    """Via1 columns on the ring's left and right sides over [y0, y1] (where a Metal2 bus crosses)."""
    ox0, _, ox1, _ = ring
    for x in (ox0 + RING_W / 2, ox1 - RING_W / 2):
        _v1_column(c, x, y0, y1)


def draw_block(layout, name, res_gds=None):
    if name == 'CMLDRV':
        return draw_cml(layout, name, res_gds)
    c = CellDrawing(layout, name)
    kind, nf, wp_nf, wf = DRIVES[name]
    wn = wf
    # NMOS: gate bar below, source bus (VSS) in the lower half, drain bus (PAD) in the upper half
    n_x0 = RING_W + RING_GAP + TGO_ENC
    n_y0 = TGO_ENC + RING_W + RING_GAP + CAP + BAR_H
    if kind == 'INV':
        pw = mos_width(wp_nf, L_P)
        nw = mos_width(nf, L_N)
        n_x0 += (pw - nw) / 2     # centre the NMOS under the wider PMOS
    gap = BUS_GAP if wf <= W_FINGER and nf <= 4 else CML_BUS_GAP   # M2.f once the PAD plate is > 5 um wide
    nmos = draw_mos(c, n_x0, n_y0, nf, wn, L_N, pmos=False, bar_below=True)
    nring = draw_ring(c, nmos['box'], ntie=False)
    sbus, dbus = _buses(c, nmos, True, nring[0], nring[2], gap)
    _ring_vias(c, nring, sbus[1], sbus[3])
    c.pin('Metal1', 'NG', *nmos['m1bar'])
    c.pin('Metal1', 'VSS', nring[0], nring[1], nring[2], nring[1] + RING_W)
    top = nring[3]
    pad_boxes = [dbus]
    if kind == 'INV':
        # PMOS above: its NWell starts BLOCK_GAP above the NMOS ring (NW.f1), its ring NW_ENC inside
        p_ring_y0 = top + BLOCK_GAP + NW_ENC
        p_x0 = RING_W + RING_GAP + TGO_ENC
        p_y0 = p_ring_y0 + RING_W + RING_GAP
        pm = draw_mos(c, p_x0, p_y0, wp_nf, wf, L_P, pmos=True, bar_below=False)
        pring = draw_ring(c, pm['box'], ntie=True)
        vbus, pdbus = _buses(c, pm, False, pring[0], pring[2], gap)
        _ring_vias(c, pring, vbus[1], vbus[3])
        c.pin('Metal1', 'PG', *pm['m1bar'])
        c.pin('Metal1', 'VDDIO', pring[0], pring[3] - RING_W, pring[2], pring[3])
        # the PAD plate joins the NMOS drain bus (top half of the NMOS) and the PMOS drain bus (bottom half)
        link = (max(dbus[0], pdbus[0]), dbus[1], min(dbus[2], pdbus[2]), pdbus[3])
        pad_boxes += [pdbus, link]
        c.box('Metal2', *link)
        top = pring[3] + NW_ENC
    # PAD pin: the Metal2 drain plate
    px0, py0, px1, py1 = pad_boxes[-1] if kind == 'INV' else dbus
    c.box('Metal2.pin', px0, py0, px1, py1)
    c.text('Metal2.text', 'PAD', (px0 + px1) / 2, (py0 + py1) / 2)
    # ThickGateOx over everything (TGO.a / TGO.c), prBoundary on the block outline
    act = kdb.Region(c.cell.shapes(c.idx['Activ'])).bbox()
    b = [act.left * DBU - TGO_ENC, act.bottom * DBU - TGO_ENC, act.right * DBU + TGO_ENC, act.top * DBU + TGO_ENC]
    everything = kdb.Box()
    for n, i in c.idx.items():
        everything += c.cell.bbox_per_layer(i)
    b = [min(b[0], everything.left * DBU), min(b[1], everything.bottom * DBU),
         max(b[2], everything.right * DBU), max(b[3], everything.top * DBU)]
    c.box('ThickGateOx', *b)
    c.box('prBoundary', *b)
    c.merge()
    return c.cell


# ------------------------------------------------------------------------------------------ CMLDRV (um)
L_TAIL = 1.0                 # tail current source L (>= Gat.a3 0.45; long for output resistance)
NF_PAIR, NF_TAIL = 4, 8      # pair: 4 x 10u = 40u each; tail: 8 x 10u = 80u
NF_REF = 1                   # mirror reference: one finger of the tail's L, diode-connected on pin IREF
W_REF = 9.8                  # its width: 80u / 9.8u = 8.16, not 8: the reference sits at Vds = Vgs ~1.57 V, the
                             # tail at ~1.4 V, and channel-length modulation made an 8:1 tail 0.3-5.2 % short of
                             # 4 mA from 0.5 mA (tt_27 .. ss_150, extracted); 8.16 centres it over the corners
REF_GAP = 1.20               # tail Activ to reference Activ (>= Act.b 0.21; room for the strap columns)
W_CML = 10.0                 # CMLDRV finger width (model max 10u). HV NMOS are weak: at W=20u the pair
                             # needs ~1.3 V overdrive for 2 mA and does not switch fully at +/-0.5 V, and a
                             # 40u tail is in triode at 4 mA (ngspice tt 27 C); 40u/80u switch fully.
RES_W, RES_L = '10u', '3.6u'  # rppd load: w=10u (Rppd.a >= 0.50), l=3.6u (Rppd.e SalBlock >= 0.50) -> ~100 ohm
RES_GAP = 1.00               # load to load (outer EXTBlock/pSD edges): >= pSD.b 0.31, Gat.b 0.18
ROW_GAP = 1.00               # tail Activ to pair Activ (>= Act.b 0.21); pair gate bar to load EXTBlock
CML_BUS_GAP = 0.80           # Metal2 bus to bus: M2.f 0.60 (a line wider than 5.0 um, parallel run > 10 um)
VDD_EXT = 1.00               # VDDIO Metal1 bar beyond the loads' top terminals (wider supply strap)
VIA_ROW_IN = 0.30            # Via1 row on a load terminal: first/last via this far inside the terminal ends
# Layers of the kit rppd PCell that are copied (its Metal1 pin 8/2 and TEXT 63/0 are left out: the block
# has its own pins). PolyRes 128/0, SalBlock 28/0, EXTBlock 111/0, HeatRes 52/0 are kit layers that
# odslice.layout.L does not name.
RES_LAYERS = ((5, 0), (6, 0), (8, 0), (14, 0), (28, 0), (111, 0), (128, 0), (52, 0))

_PCELL_SCRIPT = r"""
import pya
ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = 'sg13g2'
top = ly.create_cell('RLOAD')
lib = pya.Library.library_by_name('SG13_dev', 'sg13g2') or pya.Library.library_by_name('SG13_dev')
if lib is None:
    raise SystemExit('SG13_dev PCell library not found (KLAYOUT_PATH?)')
cell = ly.create_cell('rppd', 'SG13_dev', {'w': w, 'l': l, 'b': '0', 'ps': '0.18u', 'm': '1'})
if cell is None:
    raise SystemExit('rppd PCell not created')
top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
top.flatten(True)
ly.write(out)
"""


def kit_resistor(work, w=RES_W, l=RES_L):
    """The kit's rppd PCell (SG13_dev) for w, l, flattened into WORK/rppd.gds by `klayout -zz`."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    out = work / 'rppd.gds'
    script = work / 'rppd_pcell.py'
    script.write_text(_PCELL_SCRIPT)
    exe = shutil.which('klayout')
    if not exe:
        raise OdsliceError('klayout not on PATH: the CMLDRV loads come from the kit rppd PCell')
    env = dict(os.environ, KLAYOUT_PATH=str(kit_root() / 'libs.tech' / 'klayout'), PDK='ihp-sg13g2')
    out.unlink(missing_ok=True)
    p = toolrun.run([exe, '-zz', '-rd', f'out={out}', '-rd', f'w={w}', '-rd', f'l={l}', '-r', str(script)],
                    'klayout', env=env, label='rppd PCell')
    if p.returncode or not out.exists():
        raise OdsliceError(f'rppd PCell failed (exit {p.returncode}): {(p.stdout + p.stderr)[-2000:]}')
    return out


def _load_res(res_gds):
    """{(layer, datatype): Region} of the flattened PCell, and its Metal1 terminals (lower, upper)."""
    ly = kdb.Layout()
    ly.read(str(res_gds))
    top = ly.cell('RLOAD')
    regs = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if (info.layer, info.datatype) in RES_LAYERS:
            r = kdb.Region()  # copied polygon by polygon: a Region tied to ly would not outlive it
            it = top.begin_shapes_rec(li)
            while not it.at_end():
                if it.shape().is_box() or it.shape().is_polygon() or it.shape().is_path():
                    r.insert(it.shape().polygon.transformed(it.trans()))
                it.next()
            if ly.dbu != DBU:
                r = r.transformed(kdb.ICplxTrans(ly.dbu / DBU))
            regs[(info.layer, info.datatype)] = r.merged()
    terms = sorted((p.bbox() for p in regs[(8, 0)].each()), key=lambda b: b.bottom)
    if len(terms) != 2:
        raise OdsliceError(f'rppd PCell: expected 2 Metal1 terminals, found {len(terms)}')
    return regs, terms


def draw_cml(layout, name, res_gds):
    if res_gds is None:
        raise OdsliceError('CMLDRV needs the kit rppd PCell (kit_resistor)')
    c = CellDrawing(layout, name)
    regs, terms = _load_res(res_gds)
    full = kdb.Box()
    for r in regs.values():
        full += r.bbox()
    um = lambda v: v * DBU  # noqa: E731
    rw, rh = um(full.width()), um(full.height())
    pw, tw = mos_width(NF_PAIR, L_N), mos_width(NF_TAIL, L_TAIL)
    x0 = TGO_ENC + RING_W + RING_GAP                       # content starts RING_GAP inside the ring
    # rows, bottom up: tail (gate bar below), pair (gate bars above), the two loads
    t_y0 = TGO_ENC + RING_W + RING_GAP + CAP + BAR_H
    p_y0 = t_y0 + W_CML + ROW_GAP
    r_y0 = p_y0 + W_CML + CAP + BAR_H + ROW_GAP          # loads' outer (EXTBlock) bottom edge
    res_x0 = (x0, x0 + rw + RES_GAP)                        # outer left edges: RN (OUTN), RP (OUTP)
    centres = [rx + rw / 2 for rx in res_x0]
    xm = (centres[0] + centres[1]) / 2
    tail = draw_mos(c, xm - tw / 2, t_y0, NF_TAIL, W_CML, L_TAIL, pmos=False, bar_below=True)
    # mirror reference MR (one tail finger, diode-connected, gate = drain = IREF) right of the tail, same row
    ref = draw_mos(c, tail['activ'][2] + REF_GAP, t_y0, NF_REF, W_REF, L_TAIL, pmos=False, bar_below=True)
    rd = ref['drains'][0]
    bar = tail['m1bar']
    c.box('Metal1', rd - STRAP / 2, bar[1], rd + STRAP / 2, ref['activ'][1] + W_CML / 2)   # drain strap down
    c.box('Metal1', bar[0], bar[1], rd + STRAP / 2, bar[3])                                # to both gate bars
    pair = [draw_mos(c, cx - pw / 2, p_y0, NF_PAIR, W_CML, L_N, pmos=False, bar_below=False)
            for cx in centres]                              # pair[0]: gate INP, drain OUTN; pair[1]: INN, OUTP
    res_terms = []
    for rx in res_x0:
        t = kdb.Trans(int(round(rx / DBU)) - full.left, int(round(r_y0 / DBU)) - full.bottom)
        for (ln, dt), r in regs.items():
            layout_li = layout.layer(ln, dt)
            c.cell.shapes(layout_li).insert(r.transformed(t))
        res_terms.append([b.transformed(t) for b in terms])   # (lower -> OUT, upper -> VDDIO)
    # VDDIO: Metal1 strap over both upper terminals, VDD_EXT beyond them
    lo_t, hi_t = res_terms[0][1], res_terms[1][1]
    vdd = (um(lo_t.left), um(lo_t.bottom), um(hi_t.right), um(hi_t.top) + VDD_EXT)
    c.box('Metal1', *vdd)
    # substrate-tie ring (VSS) around everything drawn so far
    inner = kdb.Box()
    for i in c.idx.values():
        inner += c.cell.bbox_per_layer(i)
    for ln, dt in RES_LAYERS:
        inner += c.cell.bbox_per_layer(layout.layer(ln, dt))
    ring = draw_ring(c, (um(inner.left), um(inner.bottom), um(inner.right), um(inner.top)), ntie=False)
    # Metal2: VSS bus (tail sources, to the ring), TAIL plate (tail drains + pair sources), OUT plates
    vss_bus, t_dbus = _buses(c, tail, True, ring[0], ring[2], CML_BUS_GAP)
    # MR source on the VSS bus, its Via1 inside its own Metal1 strap (V1.c1: the strap follows MR's contact
    # column, which starts higher than the tail's at W_REF); its drain stays on Metal1
    for x in ref['sources']:
        _v1_column(c, x, max(vss_bus[1], ref['strap_y'][0] + R['V1.c1']), vss_bus[3])
    _ring_vias(c, ring, vss_bus[1], vss_bus[3])
    outs = []
    for dev in pair:
        sb, db = _buses(c, dev, True, dev['activ'][0], dev['activ'][2], CML_BUS_GAP)
        outs.append((sb, db))
    plate = (min(outs[0][0][0], t_dbus[0]), t_dbus[1], max(outs[1][0][2], t_dbus[2]), outs[0][0][3])
    c.box('Metal2', *plate)
    for (sb, db), rt, pin in zip(outs, res_terms, ('OUTN', 'OUTP')):
        term = rt[0]
        tx0, ty0, tx1, ty1 = um(term.left), um(term.bottom), um(term.right), um(term.top)
        c.box('Metal2', db[0], db[1], db[2], ty1)                  # drain plate up to the load terminal
        c.box('Metal2', tx0, ty0, tx1, ty1)                        # over the whole terminal
        n = int((tx1 - tx0 - 2 * VIA_ROW_IN - R['V1.a']) / VIA_P + 1e-9) + 1
        span = (n - 1) * VIA_P
        for k in range(n):  # V1.c1: Metal1 terminal (0.30 tall) encloses Via1 0.19 by 0.055 top/bottom
            c.square('Via1', (tx0 + tx1) / 2 - span / 2 + k * VIA_P, (ty0 + ty1) / 2, R['V1.a'])
        pb = (db[0], db[3], db[2], ty0)                            # pin: the strip between pair and load
        c.box('Metal2.pin', *pb)
        c.text('Metal2.text', pin, (pb[0] + pb[2]) / 2, (pb[1] + pb[3]) / 2)
    c.pin('Metal1', 'INP', *pair[0]['m1bar'])
    c.pin('Metal1', 'INN', *pair[1]['m1bar'])
    c.pin('Metal1', 'IREF', *tail['m1bar'])
    c.pin('Metal1', 'VDDIO', *vdd)
    c.pin('Metal1', 'VSS', ring[0], ring[1], ring[2], ring[1] + RING_W)
    # ThickGateOx over the MOS rows only, TGO_ENC beyond their Activ and gate bars (TGO.a 0.27 / TGO.c 0.34):
    # the kit LVS does not extract a poly resistor under ThickGateOx (res_derivations: polyres_exclude),
    # so the loads and the tie ring stay outside it (ring Activ RING_GAP - TGO_ENC = 0.50 away).
    mos = kdb.Box()
    for dev in [tail, ref] + pair:
        mos += kdb.Box(*[int(round(v / DBU)) for v in dev['box']])
    c.box('ThickGateOx', um(mos.left) - TGO_ENC, um(mos.bottom) - TGO_ENC, um(mos.right) + TGO_ENC,
          um(mos.top) + TGO_ENC)
    b = (ring[0] - TGO_ENC, ring[1] - TGO_ENC, ring[2] + TGO_ENC, ring[3] + TGO_ENC)
    c.box('prBoundary', *b)
    c.merge()
    return c.cell


# ------------------------------------------------------------------------------------------ public API
def cdl_path(name):
    if name not in NAMES:
        raise OdsliceError(f"unknown driver '{name}': use one of {', '.join(NAMES)}")
    return CDL_DIR / f'{name}.cdl'


def build(name, out_dir=OUT_DIR):
    """Draw NAME into OUT_DIR/NAME.gds; returns the path."""
    cdl_path(name)
    out = Path(out_dir) / f'{name}.gds'
    out.parent.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = DBU
    res_gds = kit_resistor(out.parent / 'pcell') if name == 'CMLDRV' else None
    cell = draw_block(ly, name, res_gds)
    # the prBoundary's lower-left corner at the origin (the LEF ORIGIN 0 0 and the placer's frame)
    b = kdb.Region(cell.shapes(ly.layer(189, 4))).bbox()
    cell.transform(kdb.Trans(-b.left, -b.bottom))
    ly.write(str(out))
    return out


def size(gds, name):
    ly = kdb.Layout()
    ly.read(str(gds))
    b = kdb.Region(ly.cell(name).shapes(ly.layer(189, 4))).bbox()
    return round(b.width() * ly.dbu, 3), round(b.height() * ly.dbu, 3)
