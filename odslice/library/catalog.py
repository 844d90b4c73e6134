"""The cell list: one short entry per cell. The transistors live in the cell's hand CDL (cells/NAME.cdl);
every view (layout, LEF, Verilog, Liberty, datasheet) is generated from the CDL plus this entry."""
from ..paths import CELLS as CELLS_DIR

# function: Liberty/Verilog-style boolean of the output Y ('' where the cell has no logic output).
_GATES = {
    'NAND2': '!(A&B)', 'NAND3': '!(A&B&C)', 'NAND4': '!(A&B&C&D)',
    'NOR2': '!(A|B)', 'NOR3': '!(A|B|C)', 'NOR4': '!(A|B|C|D)',
}
_COMPLEX = {
    'AOI21': '!((A1&A2)|B)', 'AOI22': '!((A1&A2)|(B1&B2))', 'AOI211': '!((A1&A2)|B|C)',
    'OAI21': '!((A1|A2)&B)', 'OAI22': '!((A1|A2)&(B1|B2))', 'OAI211': '!((A1|A2)&B&C)',
}

CELLS = {}
for base, fn in _GATES.items():
    for drive in (1, 2):
        CELLS[f'{base}_X{drive}'] = dict(kind='logic', function=fn, drive=drive,
                                          sizing='X1 network' if drive == 1 else 'two X1 networks in parallel')
for base, fn in _COMPLEX.items():
    CELLS[f'{base}_X1'] = dict(kind='logic', function=fn, drive=1, sizing='X1 network')
for drive in (1, 2, 4):
    CELLS[f'INV_X{drive}'] = dict(kind='logic', function='!A', drive=drive, sizing=f'{drive} parallel X1 devices')
    CELLS[f'BUF_X{drive}'] = dict(kind='logic', function='A', drive=drive,
                                  sizing=f'stage 1 X{1 if drive < 4 else 2}, stage 2 X{drive}')
CELLS['TIEHI'] = dict(kind='tie', function='1', drive=1, sizing='NFET diode + PFET pull-up')
CELLS['TIELO'] = dict(kind='tie', function='0', drive=1, sizing='PFET diode + NFET pull-down')
CELLS['TAP'] = dict(kind='tap', function='', drive=0, sizing='NWell tie to VDDIO, substrate tie to VSS')
# Tri-state predrivers (two outputs): PG drives the output PFET gate, NG the output NFET gate; OE = 0 turns both
# output devices off. reference=True: kept out of the block (the crowbar report's balanced comparison only).
_PREDRV = {'PG': '!(A&OE)', 'NG': '!(A|!OE)'}
CELLS['PREDRV_X1'] = dict(kind='logic', function=_PREDRV, drive=1,
                          sizing='pre-skewed: PG NAND2 Wp 2.0 / Wn 0.5 series, NG NOR2 Wn 1.0 / Wp 1.0 series; '
                                 'for an output pair Wp 40 / Wn 20 um')
CELLS['PREDRV_X4'] = dict(kind='logic', function=_PREDRV, drive=4,
                          sizing='four PREDRV_X1 networks in parallel; for an output pair Wp 160 / Wn 80 um',
                          layout='lclayout finds no placement within 60 s CPU (36 devices): klayout.db sticks')
CELLS['PREDRV_X8'] = dict(kind='logic', function=_PREDRV, drive=8,
                          sizing='eight PREDRV_X1 networks in parallel; for an output pair Wp 320 / Wn 160 um',
                          layout='lclayout finds no placement within 60 s CPU (72 devices): klayout.db sticks')
CELLS['PREDRV_BAL_X1'] = dict(kind='logic', function=_PREDRV, drive=1, reference=True,
                              sizing='balanced (no skew) reference: NAND2 Wn 1.0 series / Wp 1.5, '
                                     'NOR2 Wn 0.35 / Wp 2.0 series')
# antenna diode for the router's repair_antennas (CLASS CORE ANTENNACELL): the diode is in the CDL
CELLS['ANTENNA_X1'] = dict(kind='antenna', function='', drive=0, sites=6,  # TGO.f window margins: 3.0 um
                           sizing='one N+/pwell antenna diode (kit dantenna) from A to VSS')
for n in (1, 2, 4, 8):
    CELLS[f'FILL{n}'] = dict(kind='fill', function='', drive=0, sizing=f'{n} site(s)', sites=n)

# strong drives (parallel X1 devices / X1 networks; BUF first stage at fan-out 4)
# 'layout': the measured path choice. The cell is never offered to lclayout (build._plan), whatever the machine;
# the text (recorded in views/layout_paths.json) names the measurement behind the choice, made when lclayout still
# ran under a 60 s CPU budget. No CPU or wall time decides a path any more (lclayout runs to its end).
_NO_LCL = 'lclayout times out (60 s CPU, measured): klayout.db sticks'
CELLS['INV_X8'] = dict(kind='logic', function='!A', drive=8, sizing='8 parallel X1 devices', layout=_NO_LCL)
CELLS['BUF_X8'] = dict(kind='logic', function='A', drive=8, sizing='stage 1 X2, stage 2 X8', layout=_NO_LCL)
CELLS['BUF_X16'] = dict(kind='logic', function='A', drive=16, sizing='stage 1 X4, stage 2 X16', layout=_NO_LCL)
CELLS['NAND2_X4'] = dict(kind='logic', function=_GATES['NAND2'], drive=4, sizing='four X1 networks in parallel',
                         layout=_NO_LCL)
CELLS['NOR2_X4'] = dict(kind='logic', function=_GATES['NOR2'], drive=4, sizing='four X1 networks in parallel',
                        layout=_NO_LCL)  # lclayout: 37.7 s CPU when idle, over 60 s CPU at load ~23 (measured)
# MUX2 (pins A B S Y as our other cells; the kit's sg13g2_mux2 names them A0 A1 S X), XOR2, XNOR2
CELLS['MUX2_X1'] = dict(kind='logic', function='(A&!S)|(B&S)', drive=1,
                        sizing='S inverter, AOI22 X1 network, output inverter X1')
CELLS['XOR2_X1'] = dict(kind='logic', function='(A&!B)|(!A&B)', drive=1, sizing='NOR2 X1 + AOI21 X1 network')
CELLS['XNOR2_X1'] = dict(kind='logic', function='(A&B)|(!A&!B)', drive=1, sizing='NAND2 X1 + OAI21 X1 network')
# sequential cells (kind 'seq'): 'seq' names the state element in Liberty ff()/latch() terms; the output Q is IQ.
# Static, clocked inverters and clocked keepers with local clock inverters, X1 devices.
CELLS['DFF_X1'] = dict(kind='seq', function='', drive=1, seq=dict(type='ff', next_state='D', clocked_on='CK'),
                       sizing='master-slave, clocked inverters and keepers, two local clock inverters')
CELLS['DFFR_X1'] = dict(kind='seq', function='', drive=1,
                        seq=dict(type='ff', next_state='D', clocked_on='CK', clear='!RN'),
                        sizing='master-slave as DFF_X1; RN sets both latches through unclocked paths')
CELLS['DLATCH_X1'] = dict(kind='seq', function='', drive=1, seq=dict(type='latch', data_in='D', enable='G'),
                          sizing='clocked inverter in, clocked keeper, one local clock inverter')

# Level shifters 1.2 V core (VDD) -> VDDIO (README, Level shifters), kind 'ls': a thin-oxide input stage on the
# Metal3 core VDD (sg13_lv devices outside ThickGateOx, PFET in an NWell island tied to VDD), a cross-coupled HV latch
# and an HV output stage on VDDIO. 'domain' names the supply of each input pin that is not on VDDIO (A swings 0..VDD).
# Layout: odslice/layout/levelshifter.py (klayout.db, our own drawing).
_LS_NOTE = 'lv inverter 0.4/0.8 on VDD, HV pull-downs 4 x 0.75, latch PFETs 0.30'
CELLS['LSUP_X1'] = dict(kind='ls', function='A', drive=1, domain={'A': 'VDD'},
                        sizing=f'{_LS_NOTE}, output X1')
CELLS['LSUP_X4'] = dict(kind='ls', function='A', drive=4, domain={'A': 'VDD'},
                        sizing=f'{_LS_NOTE}, output X1 then X4 from the other latch node')
CELLS['LSUP_EN_X1'] = dict(kind='ls', function='A&EN', drive=1, domain={'A': 'VDD'},
                           sizing=f'{_LS_NOTE}, output NOR2(X, !EN): EN = 0 holds Y = 0 (also with VDD off)')

SUPPLIES = ('VSS', 'VDDIO', 'VDD')
DEVICE_KINDS = ('logic', 'tie', 'seq', 'ls')  # cells drawn from their CDL's devices (the others are templates)
LOGIC_KINDS = ('logic', 'ls')  # combinational cells with timing arcs


class UnknownCell(KeyError):
    def __str__(self):
        return (f"unknown cell '{self.args[0]}': known cells are {', '.join(sorted(CELLS))} "
                "(see odslice/library/catalog.py)")


def entry(name):
    """The catalog entry of a cell; UnknownCell names the cell and lists the known ones."""
    if name not in CELLS:
        raise UnknownCell(name)
    return CELLS[name]


def outputs(name):
    """{output pin: function string} ({} for a cell without logic); single-output cells drive Y."""
    e = entry(name)
    if e['kind'] == 'seq':
        return {'Q': 'IQ'}
    fn = e['function']
    if isinstance(fn, dict):
        return dict(fn)
    return {'Y': fn} if fn else {}


def synthesis_cell(name):
    """True for a cell synthesis and the resizer may map onto: a single-output logic cell that is not a reference
    cell, or a flip-flop / latch. PREDRV*, TAP, FILL*, TIEHI/TIELO (ties come from hilomap only), reference cells
    and names the catalog does not know are not."""
    e = CELLS.get(name)
    return bool(e) and not e.get('reference') and (e['kind'] == 'seq' or
                                                   (e['kind'] == 'logic' and isinstance(e['function'], str)))


def cdl_path(name):
    entry(name)
    return CELLS_DIR / f'{name}.cdl'


def pin_supply(name, pin):
    """The supply a signal pin swings to: 'VDD' for a level shifter's core-side input, else 'VDDIO'."""
    return entry(name).get('domain', {}).get(pin, 'VDDIO')


def is_level_shifter(name):
    return entry(name)['kind'] == 'ls'
