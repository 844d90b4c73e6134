"""Level shifters LSUP_X1, LSUP_X4, LSUP_EN_X1 (1.2 V core VDD -> VDDIO) drawn with klayout.db on the odslice
row template: our own drawing (the kit's sg13g2_LevelUp was studied for the topology only; verify.kitcopy XORs).

Row: height 5.88, VSS Metal1 rail at y=0, VDDIO rail at the top, core VDD on the Metal3 track (y=2.73); signal
pins are Metal2 stripes. What differs from the logic cells (layout.generator):

  * Core side (x < 3.85): a thin-oxide inverter (sg13_lv_nmos / sg13_lv_pmos, L 0.13, Gat.a) outside
    ThickGateOx. Its PFET sits in an NWell island tied to VDD inside the cell (NWell tie + Metal1-Via1-Metal2-
    Via2-Metal3 stack onto the VDD track). Every other cell has NWell (at VDDIO) edge to edge, so the island keeps
    NW.b1 (1.80, NWells of different nets) from the cell's left edge, from this cell's VDDIO NWell band (which starts
    at x = 5.65) and from the VDDIO NWell strip along the top edge (y 4.20 up): all with 0.05 margin. The strip keeps
    the VDDIO well continuous along the row edge as in every other cell (measured: without it the abutment array
    had NW.a, NW.b, pSD.b and LU.a items where level shifters in flipped rows met corner to corner). The kit
    deck's NW.b1 is silent on these cells (verify.wells explains it and checks the rule itself).
  * ThickGateOx covers the cell except a hole x 0..3.85, y 0.88..3.95 around the thin-oxide devices: TGO.b
    0.27 from their Activ and TGO.d 0.34 from their gates; the strips below (0.88) and above (1.93) the hole keep
    ThickGateOx continuous along both row edges (TGO.f 0.86 each; see _frame).
  * VDDIO side (x > 3.85): the HV latch and output stages, drawn from explicit columns (gate pitch 1.0).

Coordinates are written out below (um) with the rule each one keeps; computed sizes use the tech file's rule
values by kit name (RULES['...'])."""
import klayout.db as kdb

from ..tech import template
from ..tech.layers import DBU, RULES as R, nm
from .draw import CellDrawing, contact_column

NAMES = ('LSUP_X1', 'LSUP_X4', 'LSUP_EN_X1')

# core (thin-oxide) side: the LV NFET (left) and the LV PFET in its VDD NWell island (right) side by side near the
# bottom of the cell, so that the island ends low (y 2.35) and a VDDIO NWell strip 1.68 tall can run along the top
# edge over the whole core-side zone (see TOP_STRIP_Y)
XL = 3.05                 # LV PFET gate column
XN = 0.805                # LV NFET gate column
LV_L = R['Gat.a']         # Gat.a: thin-oxide L 0.13
LV_Y0 = 1.24              # LV Activ bottom: TGO.d 0.34 (+0.02) above the 0.88 ThickGateOx strip (TGO.b 0.27 kept)
LV_N = (LV_Y0, LV_Y0 + 0.40)   # LV NFET Activ y (W 0.4)
LV_P = (LV_Y0, LV_Y0 + 0.80)   # LV PFET Activ y (W 0.8)
LV_HALF = 0.405           # Activ half-width around a gate: Cnt.a 0.16 + Cnt.c 0.07 + Cnt.f 0.11 + L / 2 (Act.c)
LV_ACT_X = (XL - LV_HALF, XL + LV_HALF)
LV_NACT_X = (XN - LV_HALF, XN + LV_HALF)   # 0.40 .. 1.21: TGO.b 0.27 from the left neighbour's ThickGateOx
TIE_X = (2.09, 2.39)      # VDD NWell tie Activ: NW.e 0.24 inside the island (from x 1.85)
ISLAND = (1.85, LV_Y0 - 0.31, 3.80, LV_P[1] + 0.31)   # VDD NWell: NW.c 0.31 around the PFET Activ and NW.e 0.24
#                           around the tie; NW.d 0.31 (0.64) from the NFET Activ; NW.b1 1.80 (+0.05) from the cell's
#                           left edge (x 1.85), from the VDDIO band (x 5.65) and from the top strip (y 4.20)
TOP_STRIP_Y = 4.20        # VDDIO NWell + pSD over the whole core-side zone from here to mid rail (1.68 tall): NW.b1
#                           1.85 above the island. The VDDIO well then runs along the VDDIO edge as in every cell, so
#                           rows meet edge to edge (no NW.a / NW.b / pSD.b corners across the rail), the well stays one
#                           region along the row (LU.a to the TAPs), and in a flipped row pair the strips of two level
#                           shifters meet 3.36 tall (>= 2 x 1.495): the nBuLay the kit deck generates from NWell
#                           (sized -1.495 / +0.495) stays one shape without notches (NBL.b 1.5). Measured: a 0.62 strip
#                           gave NBL.b x16 in the abutment array (generated nBuLay pieces 0.76 apart across the rail),
#                           no strip gave NW.a, NW.b, pSD.b and LU.a.
TGO_X0 = 3.85             # ThickGateOx hole x 0 .. 3.85, y 0.88 .. 3.95: TGO.b 0.27 to the LV Activ, TGO.d 0.34 to
#                           the LV gates; TGO.a 0.27 around the HV Activ from x 4.5 - 0.38
TGO_HOLE = (0.0, 0.88, TGO_X0, 3.95)
NW_X0 = 5.65              # VDDIO NWell (and its pSD) from here to the right edge: NW.b1 1.85 from the island
A_PIN_X = 1.55            # A: poly contact on the gate bar and Metal2 pin stripe
A_BAR = (0.76, 1.06)      # GatPoly bar joining the two LV gates below the Activ (Gat.d 0.18 to it)
AB_M1_Y = 3.25            # Metal1 from the NFET drain over the VDD block to the PFET drain (M1.e 0.22 kept)
# VDDIO side
N_Y0 = 0.46               # NFET Activ bottom (as the template)
WN = 0.75                 # latch pull-down fingers
P_Y1 = 5.42               # PFET Activ top (as the template)
FAR_BAR = 1.54            # y of the far pull-down group's poly bar / contact (Metal2 lane)
NEAR_BAR = 1.96           # y of the near pull-down group's poly bar / contact (Metal2 lane)
T_X = 1.97                # Metal1 track of the far group's drain net (and the output stage's gate)
XB_LANE = 2.40            # Metal2 lane of the near group's drain net
XBAR = (2.90, 3.20)       # poly bar joining the PFET gate of column 12 to column 13
PAD = 0.30                # Metal1 / poly pads on contacts: M1.d 0.09 um2, Cnt.d 0.07 around Cnt.a 0.16
SW = 0.30                 # Metal1 strap width over contact columns: Cnt.a 0.16 + 2 x M1.c 0.07 (> M1.a)


class _LS(CellDrawing):
    def poly_contact(self, x, y):
        """Cont on GatPoly with a 0.30 poly pad and a 0.30 Metal1 pad."""
        self.square('GatPoly', x, y, PAD)
        self.square('Cont', x, y, R['Cnt.a'])
        self.square('Metal1', x, y, PAD)

    def via1(self, x, y, m2=True):
        """Via1 with Metal1 0.30 x 0.30 (V1.c1) and, if m2, a Metal2 0.29 x 0.20 landing (Mn.c1 along x)."""
        self.square('Via1', x, y, R['V1.a'])
        self.square('Metal1', x, y, PAD)
        if m2:
            self.box('Metal2', x - 0.145, y - 0.10, x + 0.145, y + 0.10)

    def m2_lane(self, x0, x1, y):
        self.box('Metal2', x0 - 0.145, y - 0.10, x1 + 0.145, y + 0.10)

    def strap(self, x, y0, y1):
        self.box('Metal1', x - SW / 2, y0, x + SW / 2, y1)

    def diff_contacts(self, x, y0, y1):
        """Contact column in Activ y0..y1; returns the Metal1 extent (M1.c1 endcaps) of the column."""
        c0, c1 = contact_column(self, x, y0, y1)
        return c0 - R['M1.c1'], c1 + R['M1.c1']


def _frame(c, width, t):
    h, rw = t['row_height'], t['rail_width']
    c.box('prBoundary', 0, 0, width, h)
    c.box('DigiBnd', 0, 0, width, h)
    c.pin('Metal1', 'VSS', 0, -rw / 2, width, rw / 2)
    c.pin('Metal1', 'VDDIO', 0, h - rw / 2, width, h + rw / 2)
    c.pin('Metal3', 'VDD', 0, t['vdd_m3_y'] - t['vdd_m3_width'] / 2, width, t['vdd_m3_y'] + t['vdd_m3_width'] / 2)
    # ThickGateOx over the whole cell but a hole around the thin-oxide devices, open to the left edge (the left
    # neighbour's ThickGateOx closes it; a mirrored level shifter's hole joins it) and kept off the row edges by
    # strips of >= TGO.f: 0.88 at the bottom, 1.93 at the top. Tried before: a hole open to the bottom edge failed
    # TGO.e in a flipped row pair (holes of two rows overlapping by 0.85 in x put ThickGateOx corners 0.85 apart
    # across the rail); 0.45 strips failed TGO.f alone in a single row.
    tgo = kdb.Region(kdb.Box(0, 0, nm(width), nm(h)))
    tgo -= kdb.Region(kdb.Box(*[nm(v) for v in TGO_HOLE]))
    c.cell.shapes(c.idx['ThickGateOx']).insert(tgo)
    c.box('NWell', NW_X0, t['nwell_y'], width, h)
    c.box('pSD', NW_X0, t['nwell_y'], width, h)
    c.box('NWell', 0, TOP_STRIP_Y, NW_X0, h)
    c.box('pSD', 0, TOP_STRIP_Y, NW_X0, h)


def _core(c, t, a_lane_y, ab_lane_y):
    """Thin-oxide inverter A -> AB on VDD, the NWell island, the VDD stack, the A pin. The A and AB Metal2
    lanes start here at y a_lane_y / ab_lane_y (the caller draws them on to the HV bars); returns the x where the AB
    lane starts (the PFET drain)."""
    xs, xd = XL - 0.255, XL + 0.255   # PFET source (VDD) / drain (AB) contact columns
    ns, nd = XN - 0.255, XN + 0.255   # NFET source (VSS) / drain (AB)
    ext = R['Gat.c']
    # devices: gates joined by a GatPoly bar below the Activ, which carries the A contact
    c.box('Activ', *LV_NACT_X[:1], LV_N[0], LV_NACT_X[1], LV_N[1])
    c.box('Activ', LV_ACT_X[0], LV_P[0], LV_ACT_X[1], LV_P[1])
    c.box('GatPoly', XN - LV_L / 2, A_BAR[0], XN + LV_L / 2, LV_N[1] + ext)
    c.box('GatPoly', XL - LV_L / 2, A_BAR[0], XL + LV_L / 2, LV_P[1] + ext)
    c.box('GatPoly', XN - LV_L / 2, A_BAR[0], XL + LV_L / 2, A_BAR[1])
    c.box('NWell', *ISLAND)
    # pSD.c 0.18 around the PFET Activ (x), pSD.i 0.30 around its gate (y)
    c.box('pSD', LV_ACT_X[0] - 0.18, LV_P[0] - 0.30, LV_ACT_X[1] + 0.18, LV_P[1] + 0.30)
    # NWell tie (N+ Activ in the island, no pSD: pSD.d1 0.03 kept)
    c.box('Activ', TIE_X[0], LV_P[0], TIE_X[1], LV_P[1])
    tie_y = c.diff_contacts((TIE_X[0] + TIE_X[1]) / 2, *LV_P)
    # NFET: source down to the VSS rail; drain up to the AB Metal1 over the VDD block, down to the PFET drain
    _, n1 = c.diff_contacts(ns, *LV_N)
    c.strap(ns, 0, n1)
    nd0, _ = c.diff_contacts(nd, *LV_N)
    c.strap(nd, nd0, AB_M1_Y + SW / 2)
    p0, _ = c.diff_contacts(xd, *LV_P)
    c.strap(xd, p0, AB_M1_Y + SW / 2)
    c.box('Metal1', nd - SW / 2, AB_M1_Y - SW / 2, xd + SW / 2, AB_M1_Y + SW / 2)
    # PFET source + tie -> VDD: one Metal1 block, Via1 + Metal2 pad + Via2 onto the Metal3 track
    ps0, ps1 = c.diff_contacts(xs, *LV_P)
    yv = t['vdd_m3_y']
    c.box('Metal1', TIE_X[0] + 0.02, min(ps0, tie_y[0]), xs + SW / 2, max(ps1, tie_y[1]))
    c.box('Metal1', xs - SW / 2, ps1 - 0.1, xs + SW / 2, yv + R['V1.a'] / 2 + R['V1.c1'])   # V1.c1 at the via
    c.square('Via1', xs, yv, R['V1.a'])
    c.square('Metal2', xs, yv, 0.38)   # Mn.d 0.144 um2 (0.38 x 0.38)
    c.square('Via2', xs, yv, R['Vn.a'])
    # A: contact on the gate bar (Cnt.e 0.14 to the Activ above), Via1, Metal2 pin stripe up to the A lane
    ya = (A_BAR[0] + A_BAR[1]) / 2
    c.square('Cont', A_PIN_X, ya, R['Cnt.a'])
    c.square('Metal1', A_PIN_X, ya, PAD)
    c.square('Via1', A_PIN_X, ya, R['V1.a'])
    c.pin('Metal2', 'A', A_PIN_X - 0.10, ya - 0.145, A_PIN_X + 0.10, max(a_lane_y + 0.10, ya + 0.72))
    # AB onto its lane at the PFET drain
    c.square('Via1', xd, ab_lane_y, R['V1.a'])
    return xd


def _bar_group(c, gates, y, contact_x, y_activ_top):
    """Poly bar joining the N gates of `gates` at y (0.30 tall), extended to contact_x, with a contact."""
    xa = min(gates + [contact_x]) - (R['Gat.a3'] / 2 if contact_x > min(gates) else PAD / 2)
    xb = max(gates) + R['Gat.a3'] / 2
    c.box('GatPoly', xa, y - PAD / 2, xb, y + PAD / 2)
    for g in gates:
        c.box('GatPoly', g - R['Gat.a3'] / 2, N_Y0 - R['Gat.c'], g + R['Gat.a3'] / 2, y + PAD / 2)
    c.poly_contact(contact_x, y)


def _nact(c, x0, x1, w, end0, end1):
    ext = R['Cnt.c'] + R['Cnt.a'] / 2
    c.box('Activ', x0 - (ext if end0 else 0), N_Y0, x1 + (ext if end1 else 0), N_Y0 + w)


def _pact(c, x0, x1, w, end0, end1):
    ext = R['Cnt.c'] + R['Cnt.a'] / 2
    c.box('Activ', x0 - (ext if end0 else 0), P_Y1 - w, x1 + (ext if end1 else 0), P_Y1)


def _ngate(c, x, y_top):
    c.box('GatPoly', x - R['Gat.a3'] / 2, N_Y0 - R['Gat.c'], x + R['Gat.a3'] / 2, y_top)


def _pgate(c, x, y_bot, w):
    c.box('GatPoly', x - R['Gat.a4'] / 2, y_bot, x + R['Gat.a4'] / 2, P_Y1 + R['Gat.c'])


def _latch(c, t, swap):
    """Pull-downs: near group (gates 5..8, drains 5.5/7.5 -> the Metal2 lane at XB_LANE), far group (gates
    9..12, drains 9.5/11.5 -> Metal1 track T_X). Latch PFETs W 0.30: column 10 (drain 9.5, gate = lane net),
    column 12 (drain 11.5 = lane net, gate = T_X net through the poly bar to column 13).
    Returns nothing; column 13 onwards belongs to the output stage (its gate at column 13 is the T_X net)."""
    h = t['row_height']
    # NFET strip slots 4.5 .. 12.5 (W 0.75); the output stage continues it from 12.5
    _nact(c, 4.5, 12.5, WN, True, False)
    n_lo, n_hi = None, None
    ncon = {}
    for s in (4.5, 5.5, 6.5, 7.5, 8.5, 9.5, 10.5, 11.5, 12.5):
        ncon[s] = c.diff_contacts(s, N_Y0, N_Y0 + WN)
    for s in (4.5, 6.5, 8.5, 10.5, 12.5):                 # VSS
        c.strap(s, 0, ncon[s][1])
    # near group gates 5..8, bar at NEAR_BAR, contact at 4.5; far group gates 9..12, bar at FAR_BAR, contact 10.5
    _bar_group(c, [5, 6, 7, 8], NEAR_BAR, 4.5, N_Y0 + WN)
    _bar_group(c, [9, 10, 11, 12], FAR_BAR, 10.5, N_Y0 + WN)
    c.via1(4.5, NEAR_BAR)
    c.via1(10.5, FAR_BAR)
    # near drains 5.5, 7.5 -> Via1 onto the lane
    for s in (5.5, 7.5):
        c.strap(s, ncon[s][0], XB_LANE + 0.145)
        c.via1(s, XB_LANE)
    # far drains: 9.5 is a full strap to the PFET drain at 9.5; 11.5 rises to T_X
    c.strap(11.5, ncon[11.5][0], T_X + 0.08)
    # PFETs W 0.30: strip [9.5, 10.5] (gate 10) and [11.5, 12.5] (gate 12, continued by the output stage)
    wl = 0.30
    _pact(c, 9.5, 10.5, wl, True, True)
    pcon = {s: c.diff_contacts(s, P_Y1 - wl, P_Y1) for s in (9.5, 10.5, 11.5, 12.5)}
    c.strap(9.5, ncon[9.5][0], pcon[9.5][1])
    for s in (10.5, 12.5):
        c.strap(s, pcon[s][0], h)
    c.strap(11.5, XB_LANE - 0.145, pcon[11.5][1])
    c.via1(11.5, XB_LANE)
    c.m2_lane(5.5, 11.5, XB_LANE)
    # column 10 PFET gate: down to a contact on the lane net
    _pgate(c, 10, XB_LANE - PAD / 2, wl)
    c.poly_contact(10, XB_LANE)
    c.via1(10, XB_LANE)
    # column 12 PFET gate: down to the bar to column 13
    _pgate(c, 12, XBAR[0], wl)
    c.box('GatPoly', 12 - R['Gat.a4'] / 2, XBAR[0], 13, XBAR[1])
    # T_X track from the strap at 9.5 to the column 13 contact
    c.box('Metal1', 9.5, T_X - 0.08, 13, T_X + 0.08)
    c.poly_contact(13, T_X)
    return pcon


def _col_full(c, x, n_top_w, p_w, y_split):
    """A gate column shared by NFET and PFET: L 0.45 up to y_split, L 0.40 above."""
    c.box('GatPoly', x - R['Gat.a3'] / 2, N_Y0 - R['Gat.c'], x + R['Gat.a3'] / 2, y_split)
    c.box('GatPoly', x - R['Gat.a4'] / 2, y_split, x + R['Gat.a4'] / 2, P_Y1 + R['Gat.c'])


def draw(layout_, name):
    """Draw NAME into layout_; returns the cell."""
    t = template()
    h = t['row_height']
    width = {'LSUP_X1': 14.0, 'LSUP_EN_X1': 17.0, 'LSUP_X4': 19.0}[name]
    c = _LS(layout_, name)
    _frame(c, width, t)
    swap = name == 'LSUP_X4'   # X4: A drives the near group, AB the far one (the output follows the far node)
    a_lane, ab_lane = (NEAR_BAR, FAR_BAR) if swap else (FAR_BAR, NEAR_BAR)
    xd = _core(c, t, a_lane, ab_lane)
    # lanes from the core to the two pull-down bars (near contact 4.5, far contact 10.5)
    near_from, far_from = (A_PIN_X, xd) if swap else (xd, A_PIN_X)
    c.m2_lane(near_from, 4.5, NEAR_BAR)
    c.m2_lane(far_from, 10.5, FAR_BAR)
    _latch(c, t, swap)
    ystep = XBAR[1]   # L 0.45 -> 0.40 step of full columns, at the top of the X bar (no notch)
    if name in ('LSUP_X1', 'LSUP_X4'):
        # column 13: inverter of the T_X net, N W 1.0 / P W 2.0, output at 13.5
        _nact(c, 12.5, 13.5, 1.0, False, True)
        _pact(c, 11.5, 12.5, 0.30, True, False)
        _pact(c, 12.5, 13.5, 2.0, False, True)
        _col_full(c, 13, 1.0, 2.0, ystep)
        n0, _ = c.diff_contacts(13.5, N_Y0, N_Y0 + 1.0)
        _, p1 = c.diff_contacts(13.5, P_Y1 - 2.0, P_Y1)
        c.strap(13.5, n0, p1)
        if name == 'LSUP_X1':
            c.via1(13.5, 3.0, m2=False)
            c.pin('Metal2', 'Y', 13.4, 2.6, 13.6, 3.4)
        else:
            # n1 (13.5) -> bar of columns 15..18 (contact at 14.5); output stage X4: slots 14.5 .. 18.5
            _nact(c, 14.5, 18.5, 1.0, True, True)
            _pact(c, 14.5, 18.5, 2.0, True, True)
            yb = 2.52
            for g in (15, 16, 17, 18):
                _col_full(c, g, 1.0, 2.0, yb)
            c.box('GatPoly', 14.5 - PAD / 2, yb - PAD / 2, 18 + R['Gat.a3'] / 2, yb + PAD / 2)
            c.poly_contact(14.5, yb)
            c.box('Metal1', 13.5, yb - 0.08, 14.5, yb + 0.08)
            for s in (14.5, 16.5, 18.5):
                _, n1 = c.diff_contacts(s, N_Y0, N_Y0 + 1.0)
                c.strap(s, 0, n1)
                p0, _ = c.diff_contacts(s, P_Y1 - 2.0, P_Y1)
                c.strap(s, p0, h)
            for s in (15.5, 17.5):
                n0, _ = c.diff_contacts(s, N_Y0, N_Y0 + 1.0)
                _, p1 = c.diff_contacts(s, P_Y1 - 2.0, P_Y1)
                c.strap(s, n0, p1)
            yy = 3.0
            c.box('Metal1', 15.5, yy - 0.15, 17.5, yy + 0.15)
            c.via1(16.5, yy, m2=False)
            c.pin('Metal2', 'Y', 16.4, yy - 0.4, 16.6, yy + 0.4)
    else:
        # NOR2(X, ENB): N  VSS 12.5 [13 X] Y 13.5 [14 ENB] VSS 14.5 [15 EN] ENB 15.5
        #               P  VDDIO 12.5 [13 X] p1 13.5 [14 ENB] Y 14.5 | ENB 15.5 [16 EN] VDDIO 16.5
        _nact(c, 12.5, 15.5, 1.0, False, True)
        _pact(c, 11.5, 12.5, 0.30, True, False)
        _pact(c, 12.5, 14.5, 2.0, False, True)
        _pact(c, 15.5, 16.5, 2.0, True, True)
        _col_full(c, 13, 1.0, 2.0, ystep)
        _col_full(c, 14, 1.0, 2.0, ystep)
        yj = (2.37, 2.67)   # EN jog from the N gate (15) to the P gate (16)
        _ngate(c, 15, yj[1])
        c.box('GatPoly', 15 - R['Gat.a3'] / 2, yj[0], 16 + R['Gat.a4'] / 2, yj[1])
        _pgate(c, 16, yj[0], 2.0)
        ye = 3.10
        c.poly_contact(16, ye)
        c.via1(16, ye, m2=False)
        c.pin('Metal2', 'EN', 15.9, ye - 0.4, 16.1, ye + 0.4)
        ncon = {s: c.diff_contacts(s, N_Y0, N_Y0 + 1.0) for s in (13.5, 14.5, 15.5)}
        pcon = {s: c.diff_contacts(s, P_Y1 - 2.0, P_Y1) for s in (14.5, 15.5, 16.5)}
        c.strap(14.5, 0, ncon[14.5][1])
        c.strap(16.5, pcon[16.5][0], h)
        yy = 2.90   # Y: N 13.5 up, P 14.5 down, joined at yy (0.30 wide: Via1 for the pin)
        c.strap(13.5, ncon[13.5][0], yy + 0.15)
        c.strap(14.5, yy - 0.15, pcon[14.5][1])
        c.box('Metal1', 13.5, yy - 0.15, 14.5, yy + 0.15)
        c.via1(14.0, yy, m2=False)
        c.pin('Metal2', 'Y', 13.9, yy - 0.4, 14.1, yy + 0.4)
        # ENB: strap 15.5 N to P, contact on column 14 at T_X height, Metal1 from 14 to 15.5
        c.strap(15.5, ncon[15.5][0], pcon[15.5][1])
        c.poly_contact(14, T_X)
        c.box('Metal1', 14, T_X - 0.08, 15.5, T_X + 0.08)
    c.merge()
    return c.cell


def generate(name):
    """The klayout.db drawing of a level shifter: (kdb.Layout holding NAME, one-line note)."""
    if name not in NAMES:
        raise KeyError(name)
    ly = kdb.Layout()
    ly.dbu = DBU
    draw(ly, name)
    return ly, 'level shifter: lv inverter in a VDD NWell island outside ThickGateOx, HV latch'
