"""Reader for the hand-written cell CDL (one .SUBCKT per file, M devices with sg13_hv_* models, D devices with the
kit's antenna diode)."""
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import OdsliceError

MODELS = {'sg13_hv_nmos': 'n', 'sg13_hv_pmos': 'p',
          # thin-oxide 1.2 V devices: only the core-side input stage of the level shifters (LSUP_*)
          'sg13_lv_nmos': 'n', 'sg13_lv_pmos': 'p'}
# the kit model's geometry range per model, um: (L min, W min, W max per finger); L min is the drawn-gate rule
MODEL_RANGE = {'sg13_hv_nmos': (0.45, 0.30, 10.0),   # Gat.a3: HV NFET L >= 0.45
               'sg13_hv_pmos': (0.40, 0.30, 10.0),   # Gat.a4: HV PFET L >= 0.40
               'sg13_lv_nmos': (0.13, 0.15, 10.0),   # Gat.a: 1.2 V L >= 0.13; Act.a: W >= 0.15
               'sg13_lv_pmos': (0.13, 0.15, 10.0)}

# diode models: the kit's N+/pwell antenna diode (LVS deck rule_decks/diode_extraction.lvs, ngspice diodes.lib).
# Terminal order as the kit's CDL (sg13g2_antennanp: DD1 VSS A dantenna): anode (pwell), cathode (N+ Activ).
DIODE_MODELS = ('dantenna',)


class CdlError(OdsliceError, ValueError):
    """Malformed CDL: the message names the file, the line and what to fix."""


@dataclass
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float  # um
    l: float  # um
    kind: str = ''  # 'n' or 'p'


@dataclass
class Diode:
    name: str
    anode: str    # pwell / substrate
    cathode: str  # N+ Activ
    model: str
    w: float  # um (drawn Activ along x)
    l: float  # um (drawn Activ along y)

    @property
    def area(self):
        return self.w * self.l

    @property
    def perimeter(self):
        return 2 * (self.w + self.l)


@dataclass
class Subckt:
    name: str
    pins: list
    devices: list = field(default_factory=list)
    path: str = ''
    diodes: list = field(default_factory=list)

    directions: dict = field(default_factory=dict)  # from *.PININFO: pin -> 'I' | 'O' | 'B'

    @property
    def inputs(self):
        if self.directions:
            return [p for p in self.pins if self.directions.get(p) == 'I']
        return [p for p in self.pins if p not in ('Y', 'VSS', 'VDDIO', 'VDD')]

    @property
    def outputs(self):
        if self.directions:
            return [p for p in self.pins if self.directions.get(p) == 'O']
        return [p for p in self.pins if p == 'Y']


def um_value(text, where):
    m = re.fullmatch(r'([0-9.]+(?:e-?\d+)?)([unm]?)', text.lower())
    if not m:
        raise CdlError(f'{where}: cannot read the value "{text}" (write e.g. w=1.00u)')
    return float(m.group(1)) * {'u': 1.0, 'n': 1e-3, 'm': 1e-3 * 1e-3, '': 1e6}[m.group(2)]


def _diode(tok, where):
    """A D line: NAME ANODE CATHODE MODEL w=.. l=.. [a=.. p=..] (a, p, when given, must be w*l and 2(w+l))."""
    if len(tok) < 4 or tok[3] not in DIODE_MODELS:
        raise CdlError(f'{where}: a diode line needs NAME ANODE CATHODE MODEL w=.. l=.. with MODEL one of '
                       f'{", ".join(DIODE_MODELS)}; got "{" ".join(tok)}"')
    params = {}
    for t in tok[4:]:
        if '=' not in t:
            raise CdlError(f'{where}: parameter "{t}" is not NAME=VALUE')
        k, v = t.split('=', 1)
        params[k.lower()] = v
    if 'w' not in params or 'l' not in params:
        raise CdlError(f'{where}: w= and l= are required')
    d = Diode(tok[0], tok[1], tok[2], tok[3], um_value(params['w'], where), um_value(params['l'], where))
    if 'a' in params:  # square metres: 1p = 1 um2, 608.4f = 0.6084 um2
        m = re.fullmatch(r'([0-9.]+(?:e-?\d+)?)([pf]?)', params['a'].lower())
        if not m:
            raise CdlError(f'{where}: cannot read the area "{params["a"]}" (write e.g. a=0.6p)')
        a = float(m.group(1)) * {'p': 1.0, 'f': 1e-3, '': 1e12}[m.group(2)]
        if abs(a - d.area) > 1e-3 * d.area:
            raise CdlError(f'{where}: a={params["a"]} is not w*l = {d.area:g} um2 (write a={d.area:g}p)')
    if 'p' in params:
        p = um_value(params['p'], where)
        if abs(p - d.perimeter) > 1e-3 * d.perimeter:
            raise CdlError(f'{where}: p={params["p"]} is not 2(w+l) = {d.perimeter:g} um (write p={d.perimeter:g}u)')
    return d


def parse(path, expect_name=None):
    """Parse one cell CDL. Raises CdlError naming the file and line on any problem."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as e:
        raise CdlError(f'{path}: cannot read the CDL ({e.strerror}); check the cell name and cells/') from None
    sub = None
    for no, raw in enumerate(lines, 1):
        where = f'{path}:{no}'
        line = raw.strip()
        if line.upper().startswith('*.PININFO') and sub is not None:
            for item in line.split()[1:]:
                pin, _, d = item.partition(':')
                if pin not in sub.pins or d not in ('I', 'O', 'B'):
                    raise CdlError(f'{where}: PININFO entry "{item}" names no pin of {sub.name} or no I/O/B')
                sub.directions[pin] = d
            continue
        if not line or line.startswith('*'):
            continue
        tok = line.split()
        head = tok[0].upper()
        if head == '.SUBCKT':
            if sub is not None or len(tok) < 2:
                raise CdlError(f'{where}: one .SUBCKT NAME PINS... per file expected')
            sub = Subckt(tok[1], tok[2:], path=str(path))
        elif head == '.ENDS':
            if sub is None:
                raise CdlError(f'{where}: .ENDS without .SUBCKT')
            break
        elif head.startswith('M'):
            if sub is None:
                raise CdlError(f'{where}: device outside .SUBCKT')
            if len(tok) < 6:
                raise CdlError(f'{where}: a MOS line needs NAME D G S B MODEL w=.. l=..; got "{line}"')
            params = {}
            for t in tok[6:]:
                if '=' not in t:
                    raise CdlError(f'{where}: parameter "{t}" is not NAME=VALUE')
                k, v = t.split('=', 1)
                params[k.lower()] = v
            model = tok[5]
            if model not in MODELS:
                raise CdlError(f'{where}: model "{model}" is not one of {", ".join(MODELS)}')
            if 'w' not in params or 'l' not in params:
                raise CdlError(f'{where}: w= and l= are required')
            w, l = um_value(params['w'], where), um_value(params['l'], where)
            lmin, wmin, wmax = MODEL_RANGE[model]
            if l < lmin - 1e-9:
                raise CdlError(f'{where}: {model} l={l:g}u is below the kit minimum {lmin:g}u; draw L >= {lmin:g}u')
            if not wmin - 1e-9 <= w <= wmax + 1e-9:
                raise CdlError(f'{where}: {model} w={w:g}u is outside the model range {wmin:g}..{wmax:g}u; '
                               'use parallel devices for more')
            sub.devices.append(Device(tok[0], tok[1], tok[2], tok[3], tok[4], model, w, l, MODELS[model]))
        elif head.startswith('D'):
            if sub is None:
                raise CdlError(f'{where}: device outside .SUBCKT')
            sub.diodes.append(_diode(tok, where))
        else:
            raise CdlError(f'{where}: cannot read "{line}" (expected .SUBCKT, M..., D..., .ENDS or a * comment)')
    else:
        raise CdlError(f'{path}: no .ENDS; the .SUBCKT is not closed')
    if sub is None:
        raise CdlError(f'{path}: no .SUBCKT found')
    if expect_name and sub.name != expect_name:
        raise CdlError(f'{path}: .SUBCKT is named {sub.name}, expected {expect_name}')
    for sup in ('VSS', 'VDDIO', 'VDD'):
        if sup not in sub.pins:
            raise CdlError(f'{path}: pin {sup} missing from .SUBCKT {sub.name} (every cell has VSS VDDIO VDD)')
    nets = {n for d in sub.devices for n in (d.d, d.g, d.s, d.b)} | {n for d in sub.diodes for n in (d.anode, d.cathode)}
    for p in sub.pins:
        if p not in nets and p not in ('VSS', 'VDDIO', 'VDD'):
            raise CdlError(f'{path}: pin {p} of {sub.name} connects to no device')
    if sub.devices and not sub.outputs:
        raise CdlError(f'{path}: {sub.name} has devices but no output pin (Y, or a pin marked :O in *.PININFO)')
    return sub
