"""odslice technology file for IHP SG13G2, 3.3 V (thick-oxide) logic.

One file, two readers:
  * lclayout (LibreCell) imports it as its --tech file: the lower-case module variables below
    (db_unit, output_map, min_spacing, unit_cell_width, ...) follow lclayout's tech-file format;
  * odslice.template imports it for the template and the rule values that the klayout.db generator,
    the LEF writer and `odslice tech check` use.

Every rule value is in micrometres and carries the kit's rule name (rule manual
libs.doc/doc/SG13G2_os_layout_rules.pdf); `odslice tech check` compares each one, by name, with the
kit's own JSON (libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json).
The pad pitch is not typed in here: odslice.template reads it from the kit's sg13g2_io LEF.
"""
try:  # lclayout is only needed when lclayout itself reads this file
    from lclayout.layout.layers import (l_abutment_box, l_metal1, l_metal1_label, l_metal1_pin, l_metal2,
                                        l_metal2_label, l_metal2_pin, l_ndiff_contact, l_ndiffusion, l_nplus,
                                        l_nwell, l_pdiff_contact, l_pdiffusion, l_poly, l_poly_contact, l_pplus,
                                        l_pwell, l_via1)
except ImportError:  # pragma: no cover - odslice.template works without lclayout
    (l_abutment_box, l_metal1, l_metal1_label, l_metal1_pin, l_metal2, l_metal2_label, l_metal2_pin,
     l_ndiff_contact, l_ndiffusion, l_nplus, l_nwell, l_pdiff_contact, l_pdiffusion, l_poly, l_poly_contact,
     l_pplus, l_pwell, l_via1) = ['lclayout_' + str(i) for i in range(18)]

# ---------------------------------------------------------------------------------------------
# Kit design rules we design to (um). Key = kit rule name. Kind: 'min' (ours >= kit),
# 'max' (ours <= kit), 'exact' (ours == kit).
# ---------------------------------------------------------------------------------------------
RULES = {
    # rule      value   kind     meaning
    'Act.a':   (0.15, 'min'),   # Activ width
    'Act.b':   (0.21, 'min'),   # Activ space
    'Act.c':   (0.23, 'min'),   # Activ source/drain extension beyond GatPoly
    'Act.d':   (0.122, 'min'),  # Activ area (um2)
    'TGO.a':   (0.27, 'min'),   # ThickGateOx extension over Activ
    'TGO.b':   (0.27, 'min'),   # ThickGateOx space to Activ outside it
    'TGO.c':   (0.34, 'min'),   # ThickGateOx extension over GatPoly over Activ
    'TGO.e':   (0.86, 'min'),   # ThickGateOx space
    'TGO.f':   (0.86, 'min'),   # ThickGateOx width
    'Gat.a3':  (0.45, 'min'),   # GatPoly width = L of 3.3 V NFET
    'Gat.a4':  (0.40, 'min'),   # GatPoly width = L of 3.3 V PFET
    'Gat.b':   (0.18, 'min'),   # GatPoly space
    'Gat.b1':  (0.25, 'min'),   # GatPoly space, unrelated 3.3 V gates over Activ
    'Gat.c':   (0.18, 'min'),   # GatPoly end cap over Activ
    'Gat.d':   (0.07, 'min'),   # GatPoly space to Activ
    'Gat.e':   (0.09, 'min'),   # GatPoly area (um2)
    'NW.a':    (0.62, 'min'),   # NWell width
    'NW.b':    (0.62, 'min'),   # NWell space
    'NW.c1':   (0.62, 'min'),   # NWell enclosure of P+Activ inside ThickGateOx
    'NW.d1':   (0.62, 'min'),   # NWell space to N+Activ inside ThickGateOx
    'NW.e1':   (0.62, 'min'),   # NWell enclosure of NWell tie (ThickGateOx)
    'NW.f1':   (0.62, 'min'),   # NWell space to substrate tie (ThickGateOx)
    'pSD.a':   (0.31, 'min'),   # pSD width
    'pSD.b':   (0.31, 'min'),   # pSD space
    'pSD.c':   (0.18, 'min'),   # pSD enclosure of P+Activ in NWell
    'pSD.d':   (0.18, 'min'),   # pSD space to N+Activ in PWell
    'pSD.i1':  (0.40, 'min'),   # pSD enclosure of PFET gate inside ThickGateOx
    'pSD.j1':  (0.40, 'min'),   # pSD space to NFET gate inside ThickGateOx
    'pSD.k':   (0.25, 'min'),   # pSD area (um2)
    'Cnt.a':   (0.16, 'exact'),  # Cont width (min and max)
    'Cnt.b':   (0.18, 'min'),   # Cont space
    'Cnt.c':   (0.07, 'min'),   # Activ enclosure of Cont
    'Cnt.d':   (0.07, 'min'),   # GatPoly enclosure of Cont
    'Cnt.e':   (0.14, 'min'),   # Cont on GatPoly space to Activ
    'Cnt.f':   (0.11, 'min'),   # Cont on Activ space to GatPoly
    'M1.a':    (0.16, 'min'),   # Metal1 width
    'M1.b':    (0.18, 'min'),   # Metal1 space
    'M1.c1':   (0.05, 'min'),   # Metal1 endcap enclosure of Cont
    'M1.d':    (0.09, 'min'),   # Metal1 area (um2)
    'M1.e':    (0.22, 'min'),   # Metal1 space when one line is wider than 0.3
    'V1.a':    (0.19, 'exact'),  # Via1 width (min and max)
    'V1.b':    (0.22, 'min'),   # Via1 space
    'V1.c':    (0.01, 'min'),   # Metal1 enclosure of Via1
    'V1.c1':   (0.05, 'min'),   # Metal1 endcap enclosure of Via1
    'Mn.a':    (0.20, 'min'),   # Metal2..5 width
    'Mn.b':    (0.21, 'min'),   # Metal2..5 space
    'Mn.c':    (0.005, 'min'),  # Metal2..5 enclosure of Via(n-1)
    'Mn.d':    (0.144, 'min'),  # Metal2..5 area (um2)
    'Vn.a':    (0.19, 'exact'),  # Via2..4 width
    'Vn.b':    (0.22, 'min'),   # Via2..4 space
    # thin-oxide (1.2 V) devices of the level shifters' core-side stage, outside ThickGateOx
    'Gat.a':   (0.13, 'min'),   # GatPoly width = L of the 1.2 V devices
    'TGO.b':   (0.27, 'min'),   # ThickGateOx space to Activ (the thin-oxide devices)
    'TGO.d':   (0.34, 'min'),   # ThickGateOx space to GatPoly over Activ (thin-oxide gates)
    'NW.b1':   (1.80, 'min'),   # PWell width between NWell regions of different nets (VDD island vs VDDIO)
    'NW.c':    (0.31, 'min'),   # NWell enclosure of P+Activ outside ThickGateOx
    'NW.e':    (0.24, 'min'),   # NWell enclosure of NWell tie outside ThickGateOx
    'pSD.i':   (0.30, 'min'),   # pSD enclosure of PFET gate outside ThickGateOx
    'LU.a':    (20.0, 'max'),   # max space P+Activ in NWell to an NWell tie
    'LU.b':    (20.0, 'max'),   # max space N+Activ in PWell to a substrate tie
}

# Rules in the rule manual that the kit's rule JSON does not carry (tech check lists them apart).
MANUAL_RULES = {
    'Mn.c1':   (0.05, 'min'),   # Metal2..5 endcap enclosure of Via(n-1), manual 5.17
    'NW.c1.DigiBnd': (0.31, 'min'),  # NWell enclosure of P+Activ in ThickGateOx inside DigiBnd, manual 8.1
}


def rule(name):
    """Value of a kit rule in um (KeyError names the rule)."""
    return RULES[name][0] if name in RULES else MANUAL_RULES[name][0]


# ---------------------------------------------------------------------------------------------
# Kit layers (GDS layer, datatype): libs.tech/klayout/tech/sg13g2.lyp
# ---------------------------------------------------------------------------------------------
LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'nSD': (7, 0), 'Metal1': (8, 0),
    'Metal1.pin': (8, 2), 'Metal1.text': (8, 25), 'pSD': (14, 0), 'DigiBnd': (16, 0), 'Via1': (19, 0),
    'Metal2': (10, 0), 'Metal2.pin': (10, 2), 'Metal2.text': (10, 25), 'Via2': (29, 0), 'Metal3': (30, 0),
    'Metal3.pin': (30, 2), 'Metal3.text': (30, 25), 'NWell': (31, 0), 'Substrate': (40, 0),
    'ThickGateOx': (44, 0), 'Recog.diode': (99, 31), 'prBoundary': (189, 4),
}

# ---------------------------------------------------------------------------------------------
# Template (um). Chosen here; odslice.template derives the rest and checks the arithmetic.
# ---------------------------------------------------------------------------------------------
TEMPLATE = {
    'site_width': 0.50,        # SITE odslice_hvSite width: 160 sites = one 80 um pad pitch; = M2 pitch
    'row_height': 5.88,        # 14 Metal1/Metal3 tracks of 0.42; fits Wn 1.0 + Wp 2.0 + a 4-track channel
    'gate_pitch': 1.00,        # 2 sites; contacted HV pitch needs >= Gat.a3 + 2*Cnt.f + Cnt.a = 0.83
    'm1_pitch': 0.42,          # Metal1 horizontal tracks
    'm1_offset': 0.21,
    'm2_pitch': 0.50,          # Metal2 vertical tracks (= site width)
    'm2_offset': 0.00,
    'm3_pitch': 0.42,          # Metal3 horizontal tracks
    'm3_offset': 0.21,
    'rail_width': 0.48,        # VSS (y=0) and VDDIO (y=row_height) Metal1 rails, centred on the row edges
    'vdd_m3_y': 2.73,          # 1.2 V core VDD on Metal3 track 6 (centre, from the row bottom)
    'vdd_m3_width': 0.42,      # blocks Metal3 tracks 5..7 of the row
    'nmos_y0': 0.46,           # NMOS Activ bottom (rail inner edge 0.24 + M1.b + strap endcap)
    'wn_x1': 1.00,             # X1 NFET width (every NFET of an X1 cell)
    'wp_x1': 2.00,             # X1 PFET width (every PFET of an X1 cell)
    'pmos_y1': 5.42,           # PFET Activ top (row_height - 0.46)
    'channel_tracks': 4,       # Metal1 tracks between N and P Activ: y = 1.89, 2.31, 2.73, 3.15
    'nwell_y': 2.52,           # NWell and pSD bottom edge; top edge at mid VDDIO rail (row_height)
    'pin_width': 0.20,         # Metal2 pin stripes (Mn.a)
    'pin_length': 0.80,        # Metal2 pin stripes: area 0.16 >= Mn.d
    'strap_width': 0.30,       # Metal1 over diffusion contact columns (fits Via1 + V1.c1)
    'track_width': 0.16,       # Metal1 channel tracks (M1.a)
    'tap_width': 2.00,         # TAP cell: 4 sites
    'tap_tie_margin': 0.65,    # tie Activ starts this far inside the TAP cell (>= NW.e1 0.62)
    'vdd_io': 3.3,             # IO supply, V
    'vdd_core': 1.2,           # core supply, V
}

# ---------------------------------------------------------------------------------------------
# lclayout tech-file variables (database unit: 1 nm), for lclayout 0.0.18.
# lclayout draws only what these variables can express: no ThickGateOx, no pSD/nSD around the
# transistors, no DigiBnd, no HV NWell spacing to NFETs; a klayout.db post-pass adds those.
# Every value below is either a kit rule from RULES/TEMPLATE or an lclayout-only knob (commented).
# ---------------------------------------------------------------------------------------------
try:  # layer names and the writer used only by lclayout
    from lclayout.layout.layers import l_border_horizontal, l_border_vertical
    # lclayout's DRC cleaner reads tech.via_layers and its standalone DRC tech.layermap: the LibreCell
    # example gets both from `from lclayout.layout.layers import *`; re-export them here.
    from lclayout.layout.layers import layermap, via_layers  # noqa: F401
    from lclayout.writer.gds_writer import GdsWriter
except ImportError:  # pragma: no cover
    l_border_horizontal, l_border_vertical, GdsWriter = 'lclayout_bh', 'lclayout_bv', None
import math  # noqa: E402

db_unit = 1e-9


def _nm(um):
    return int(round(um * 1000))


transistor_channel_width_sizing = 1.0

output_map = {
    l_ndiffusion: LAYERS['Activ'], l_pdiffusion: LAYERS['Activ'],
    # lclayout's pwell is a helper (template half below the NWell); SG13G2 has no PWell layer.
    l_nwell: LAYERS['NWell'], l_pwell: [],
    # lclayout puts nplus/pplus only on well taps (disabled below); the post-pass draws pSD.
    l_nplus: LAYERS['nSD'], l_pplus: LAYERS['pSD'],
    l_poly: LAYERS['GatPoly'], l_poly_contact: LAYERS['Cont'], l_ndiff_contact: LAYERS['Cont'],
    l_pdiff_contact: LAYERS['Cont'],
    l_metal1: LAYERS['Metal1'], l_metal1_label: LAYERS['Metal1.text'], l_metal1_pin: LAYERS['Metal1.pin'],
    l_via1: LAYERS['Via1'], l_metal2: LAYERS['Metal2'], l_metal2_label: LAYERS['Metal2.text'],
    l_metal2_pin: LAYERS['Metal2.pin'], l_abutment_box: LAYERS['prBoundary'],
}
# lclayout 0.0.18 writes nothing unless a writer is listed here. GDS only: odslice writes its own LEF
# (lclayout's LEF writer marks every pin INOUT/ABUTMENT and puts the rails in OBS).
output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)] if GdsWriter else []

routing_layers = {l_ndiffusion: '', l_pdiffusion: '', l_poly: 'v', l_metal1: 'hv', l_metal2: 'hv'}
min_spacing = {
    (l_ndiffusion, l_ndiffusion): _nm(rule('Act.b')),
    (l_pdiffusion, l_pdiffusion): _nm(rule('Act.b')),
    (l_ndiffusion, l_pdiffusion): _nm(rule('NW.c1') + rule('NW.d1')),
    (l_nwell, l_nwell): _nm(rule('NW.b')),
    (l_nwell, l_ndiffusion): _nm(rule('NW.d1')),
    # lclayout-only: draw_cell_template puts the NWell bottom at row_height/2 + this/2 (and its helper
    # pwell top at row_height/2 - this/2). Negative so that the NWell starts at TEMPLATE['nwell_y']
    # (2.52 = 2.94 - 0.42); the pwell helper is not written to GDS.
    (l_nwell, l_pwell): -2 * _nm(TEMPLATE['row_height'] / 2 - TEMPLATE['nwell_y']),
    (l_poly, l_ndiffusion): _nm(rule('Gat.d')),
    (l_poly, l_pdiffusion): _nm(rule('Gat.d')),
    (l_poly, l_poly): _nm(rule('Gat.b1')),
    (l_poly, l_ndiff_contact): _nm(rule('Cnt.f')),
    (l_poly, l_pdiff_contact): _nm(rule('Cnt.f')),
    (l_ndiff_contact, l_ndiff_contact): _nm(rule('Cnt.b')),
    (l_pdiff_contact, l_pdiff_contact): _nm(rule('Cnt.b')),
    (l_poly_contact, l_poly_contact): _nm(rule('Cnt.b')),
    (l_poly_contact, l_ndiffusion): _nm(rule('Cnt.e')),
    (l_poly_contact, l_pdiffusion): _nm(rule('Cnt.e')),
    (l_metal1, l_metal1): _nm(rule('M1.b')),
    (l_via1, l_via1): _nm(rule('V1.b')),
    (l_metal2, l_metal2): _nm(rule('Mn.b')),
    # Half spacings to the left/right cell edges, so that abutted cells keep the full spacing.
    (l_metal1, l_border_horizontal): _nm(rule('M1.b') / 2),
    (l_metal2, l_border_horizontal): _nm(rule('Mn.b') / 2),
    (l_poly, l_border_horizontal): _nm(rule('Gat.b1') / 2),
}
pin_layer = l_metal2
power_layer = [l_metal1]  # must be a list in 0.0.18
connectable_layers = {l_nwell}
unit_cell_width = _nm(TEMPLATE['gate_pitch'])
unit_cell_height = _nm(TEMPLATE['row_height'])
gate_length = _nm(rule('Gat.a3'))         # fallback
gate_length_nmos = _nm(rule('Gat.a3'))    # 0.45 (lclayout >= 0.0.18 reads per-type lengths)
gate_length_pmos = _nm(rule('Gat.a4'))    # 0.40
gate_extension = _nm(rule('Gat.c'))
transistor_offset_y = _nm(TEMPLATE['nmos_y0'])
routing_grid_pitch_x = _nm(TEMPLATE['site_width'])
routing_grid_pitch_y = _nm(TEMPLATE['m1_pitch'])
grid_offset_x = routing_grid_pitch_x
grid_offset_y = _nm(TEMPLATE['m1_offset'])
# Horizontal routing tracks (0.0.18 reads this list, not pitch/offset): the 14 Metal1 tracks of the row.
grid_ys = [grid_offset_y + i * routing_grid_pitch_y
           for i in range(round(TEMPLATE['row_height'] / TEMPLATE['m1_pitch']))]
power_rail_width = _nm(TEMPLATE['rail_width'])
minimum_gate_width_nfet = _nm(0.30)   # >= Act.a, >= one Cont + 2 * Cnt.c
minimum_gate_width_pfet = _nm(0.30)
minimum_pin_width = _nm(rule('Mn.a'))


def _pad_enclosure(via, enclosure_rule, area_rule, grid=5):
    """Enclosure (nm) of a square via pad: at least the kit enclosure rule, and large enough that a
    lone pad meets the kit area rule. lclayout 0.0.18 cannot grow pads afterwards: its min-area
    fixer marks every metal layer immutable (it reads tech.via_layers.nodes(), the routing layers)
    and always ends UNSAT, so the pads must be born legal."""
    side = math.ceil(math.sqrt(rule(area_rule)) * 1000 / (2 * grid)) * 2 * grid
    return max(_nm(rule(enclosure_rule)), (side - _nm(via)) // 2)


_M1_CONT_ENC = _pad_enclosure(rule('Cnt.a'), 'M1.c1', 'M1.d')   # 70: 0.30 x 0.30 pad = 0.090 um2
_M1_VIA1_ENC = _pad_enclosure(rule('V1.a'), 'V1.c1', 'M1.d')    # 55
_M2_VIA1_ENC = _pad_enclosure(rule('V1.a'), 'Mn.c1', 'Mn.d')    # 95: 0.38 x 0.38 pad = 0.144 um2
# Wire widths = via pad widths. lclayout 0.0.18 checks spacing between routing *nodes* using only
# wire_width (vias are graph edges, so via pads never enter its conflict check): a wire narrower
# than the pad lets two pads of different nets land 0.20 apart (M2.b hit in OAI22_X1 with 0.20 M2
# wires and 0.38 pads). Poly: Gat.a4, so a gate wire never widens the 0.40 PFET gate.
wire_width = {l_poly: _nm(rule('Gat.a4')),
              l_metal1: max(_nm(rule('M1.a')), _nm(rule('Cnt.a')) + 2 * _M1_CONT_ENC),  # 0.30
              l_metal2: max(_nm(rule('Mn.a')), _nm(rule('V1.a')) + 2 * _M2_VIA1_ENC)}   # 0.38
wire_width_horizontal = dict(wire_width)
via_size = {l_poly_contact: _nm(rule('Cnt.a')), l_ndiff_contact: _nm(rule('Cnt.a')),
            l_pdiff_contact: _nm(rule('Cnt.a')), l_via1: _nm(rule('V1.a'))}
minimum_width = {l_poly: _nm(rule('Gat.a4')), l_metal1: _nm(rule('M1.a')), l_metal2: _nm(rule('Mn.a'))}
# lclayout-only: well taps. odslice ties wells in the TAP cell (LU.a/LU.b), not inside logic cells,
# and an in-cell HV tap could not meet NW.e1/NW.f1 in this row anyway. An enclosure of the whole
# row height leaves lclayout no tap location, so it draws none.
_NO_TAPS = 2 * _nm(TEMPLATE['row_height'])
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): _nm(rule('Cnt.c')),
    (l_pdiffusion, l_pdiff_contact): _nm(rule('Cnt.c')),
    (l_poly, l_poly_contact): _nm(rule('Cnt.d')),
    (l_metal1, l_ndiff_contact): _M1_CONT_ENC,
    (l_metal1, l_pdiff_contact): _M1_CONT_ENC,
    (l_metal1, l_poly_contact): _M1_CONT_ENC,
    (l_metal1, l_via1): _M1_VIA1_ENC,
    (l_metal2, l_via1): _M2_VIA1_ENC,
    (l_nwell, l_pdiffusion): _nm(rule('NW.c1')),
    (l_nplus, l_ndiff_contact): _nm(rule('Cnt.c')),   # tap implant around a tap contact (unused)
    (l_pplus, l_pdiff_contact): _nm(rule('Cnt.c')),
    (l_nwell, l_nplus): _NO_TAPS,
    (l_pwell, l_pplus): _NO_TAPS,
}
minimum_notch = {l_ndiffusion: _nm(rule('Act.b')), l_pdiffusion: _nm(rule('Act.b')),
                 l_poly: _nm(rule('Gat.b')), l_metal1: _nm(rule('M1.b')), l_metal2: _nm(rule('Mn.b')),
                 l_nwell: _nm(rule('NW.b'))}
min_area = {l_metal1: _nm(1) * _nm(rule('M1.d')), l_metal2: _nm(1) * _nm(rule('Mn.d'))}
orientation_change_penalty = 100
weights_horizontal = {l_poly: 2, l_metal1: 1, l_metal2: 2}
weights_vertical = {l_poly: 2, l_metal1: 1, l_metal2: 1}
via_weights = {(l_metal1, l_ndiffusion): 500, (l_metal1, l_pdiffusion): 500, (l_metal1, l_poly): 500,
               (l_metal1, l_metal2): 400}
multi_via = {(l_metal1, l_poly): 1, (l_metal1, l_metal2): 1}
