"""Measured tables of the pad output drivers (odslice/layout/drivers.py blocks): DC test, output swing, supply current,
delay, maximum data rate from a PRBS7 eye, and supply sensitivity S = (dVo/dVDD) / (Vo/VDD) (Yuan, eq. 1.12).

Netlists: the Magic RC extraction of build/drivers/NAME.gds (build/drivers/pex/NAME.spice); the predriver
drivers.PREDRIVER[NAME] from its own extraction (build/pex). Benches: odslice/benches/driver_*.j2. Report:
reports/drivers.md (tt_27, ss_125, and CMLDRV's bias at all four corners); `make drivers-ff` /
`make drivers-150` give the full table at the others, into build/.

Loads (stated here and in the report):
  INVDRV_Xn  50 ohm to a fixed VTT = 1.65 V termination plus 5 pF (pad pin included).
  ODDRV_X1   1 kohm pull-up to VDDIO (off-chip, as its CDL states) plus 5 pF; ODDRV_X4 250 ohm plus 5 pF.
  CMLDRV     its own on-chip 100 ohm rppd loads plus 2 pF per output; differential input sources around 2.7 V,
             +/- 0.5 V; bias: CML_IREF sunk into IREF, mirrored on chip into the tail. Levels and swing are
             differential, v(OUTP) - v(OUTN).
Eye: PATTERN (PRBS5 plus the start-up bits again) at rates on a sqrt(2) grid until the eye closes, see
measure(); the eye height at the best sampling phase, as a fraction of the DC swing; the maximum data rate is
the highest rate whose eye height is at least EYE_FRACTION of the swing, and the next grid rate is measured
closed. Targets (targets()): INVDRV_X8 swing at ss_125, CMLDRV tail current and swing at four corners.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

from .. import parallel
from ..errors import OdsliceError
from ..layout import drivers
from ..paths import BUILD, DATASHEETS, REPORTS
from ..tech import kit_file
from ..tech.corners import CORNERS, corner
from ..tech.kit import RES
from ..verify import pex
from ..verify.ngspice import kit_models, render, run_wrdata
from .netlists import cell_netlist

REPORT = REPORTS / 'drivers.md'
PEX_DIR = BUILD / 'drivers' / 'pex'
WORK = BUILD / 'drivers' / 'bench'
START_RATE = 50                         # Mb/s: the sweep doubles from here until the eye closes
GUESS_UI = 1.5                          # first guess of the closing UI, in 10-90 % edge times
MAX_RATE = 12800                        # Mb/s: the sweep stops here even if the eye is still open
EYE_FRACTION = 0.6                      # eye height / DC swing that still counts as open
CURRENT_RATE = START_RATE                        # Mb/s at which the average supply current is quoted
DV_REL = 0.01                            # supply step for S: 1 % of VDDIO
VTT = 1.65                               # INVDRV termination voltage (fixed source)
RELTOL = 1e-3                            # ngspice reltol of the driver benches (its default)
DC_UI = 50.0                             # ns per bit of the 0-1-0 pattern the settled levels come from
_INV = dict(r=50.0, to='VTT', c=5.0)
LOADS = {'INVDRV_X1': _INV, 'INVDRV_X4': _INV, 'INVDRV_X8': _INV,
         'ODDRV_X1': dict(r=1000.0, to='VDDIO', c=5.0), 'ODDRV_X4': dict(r=250.0, to='VDDIO', c=5.0),
         'CMLDRV': dict(c=2.0)}
CML_IREF = 0.5         # mA: stated reference current into IREF
CML_TAIL = 4.0         # mA: stated tail current from CML_IREF (the on-chip mirror, 80u / 9.8u: cells/drivers/CMLDRV.cdl)
CML_MIRROR = '80u / 9.8u'   # tail / reference device widths, as the report names them
CML_VCM, CML_VID = 2.7, 0.5   # input common mode and +/- amplitude (V), scaled with VDDIO / 3.3
CML_SWING = 0.81       # V: stated differential swing (2 x 4 mA x 100 ohm); the DC test requires +/- 10 %
CML_CORNERS = ('tt_27', 'ss_125', 'ff_m40', 'ss_150')   # tail current and swing reported at all four
RES_SECTION = {'mos_tt': 'res_typ', 'mos_ss': 'res_wcs', 'mos_ff': 'res_bcs'}  # cornerRES.lib per MOS corner
# Stated targets (the Targets table of the report; a miss goes into reports/unmet.md):
INV_TARGET = ('INVDRV_X8', 'ss_125', 0.80)   # swing >= 80 % of the ideal VDDIO / 2 into 50 ohm (double-terminated)
SPEED_TARGET = ('INVDRV_X8', 'INVDRV_X4', 'ss_125')  # X8 with its predriver at least as fast as X4 (issue 18)
CML_TAIL_TOL = 0.05    # tail current within +/- 5 % of CML_TAIL at all four corners
CML_SWING_TOL = 0.10   # differential swing within +/- 10 % of CML_SWING at all four corners


# ------------------------------------------------------------------------------------------ netlists

def extract(name):
    """Magic RC extraction of the block -> build/drivers/pex/NAME.spice (MOS as X calls, R/C sorted)."""
    gds = drivers.OUT_DIR / f'{name}.gds'
    if not gds.is_file():
        drivers.build(name)
    pins = cdl_pins(name)
    raw, _, ext = pex.run_magic(gds, name, PEX_DIR / 'work' / name, pins)
    text, _ = pex.postprocess(raw.read_text(), name, pins, pex.well_nets(ext), gds=f'build/drivers/{name}.gds')
    PEX_DIR.mkdir(parents=True, exist_ok=True)
    out = PEX_DIR / f'{name}.spice'
    out.write_text(text)
    return out


def cdl_pins(name):
    """Pins of the block's hand CDL, in order."""
    for line in drivers.cdl_path(name).read_text().splitlines():
        tok = line.split()
        if tok and tok[0].upper() == '.SUBCKT' and tok[1] == name:
            return tok[2:]
    raise OdsliceError(f'{drivers.cdl_path(name)} holds no .SUBCKT {name}')


def stale(name):
    """The block's extracted netlist is missing or older than its GDS (a redrawn block is extracted again)."""
    path, gds = PEX_DIR / f'{name}.spice', drivers.OUT_DIR / f'{name}.gds'
    return not path.is_file() or (gds.is_file() and gds.stat().st_mtime > path.stat().st_mtime)


def netlist(name):
    path = PEX_DIR / f'{name}.spice'
    if stale(name):
        path = extract(name)
    return path.read_text(), f'extracted netlist build/drivers/pex/{name}.spice'


def prbs(order=5, n=None, seed=None):
    """PRBS bits: order 7 is x^7 + x^6 + 1 (127 bits), order 5 is x^5 + x^3 + 1 (31 bits)."""
    taps = {7: (6, 5), 5: (4, 2)}[order]
    mask = (1 << order) - 1
    s, out = seed or mask, []
    for _ in range(n or mask):
        b = ((s >> taps[0]) ^ (s >> taps[1])) & 1
        s = ((s << 1) | b) & mask
        out.append(b)
    return out


def prbs7(n=127, seed=0x7F):
    return prbs(7, n, seed)


SKIP = 8                                   # bits before the eye is sampled (start-up)
PATTERN = prbs(5) + prbs(5)[:SKIP + 1]     # PRBS5 (runs of up to 5 equal bits), then SKIP + 1 bits again: the
                                           # sampled bits SKIP..39 hold the whole 31-bit period


# ------------------------------------------------------------------------------------------ benches

def _pwl(bits, ui_ns, lo, hi):
    tr = min(0.1, ui_ns / 10)
    pts = [(0.0, hi if bits[0] else lo)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = k * ui_ns
            pts += [(t, hi if bits[k - 1] else lo), (t + tr, hi if bits[k] else lo)]
    pts.append((len(bits) * ui_ns, hi if bits[-1] else lo))
    return ' '.join(f'{t:.6g}n {x:.6g}' for t, x in pts)


def _deck(name, corner_d, bits, ui_ns, vddio):
    drv_text, drv_src = netlist(name)
    stop = len(bits) * ui_ns
    common = dict(cell=name, corner=corner_d, vddio=vddio, models=kit_models(), drv=drv_text, drv_src=drv_src,
                  pins=cdl_pins(name), load=LOADS[name], reltol=RELTOL, stop=f'{stop:.6g}', tmax=f'{min(ui_ns / 50, 0.2):.6g}')
    if name == 'CMLDRV':
        k = vddio / 3.3
        cm, a = CML_VCM * k, CML_VID * k
        return render('driver_cml.j2', **common, res_models=kit_file(RES),
                          res_section=RES_SECTION[corner_d['section']], iref=CML_IREF,
                          pwl_p=_pwl(bits, ui_ns, cm - a, cm + a), pwl_n=_pwl(bits, ui_ns, cm + a, cm - a))
    pre = drivers.PREDRIVER[name]
    pre_text, pre_src = cell_netlist(pre)
    return render('driver_tran.j2', **common, pre=pre_text, pre_src=pre_src, pre_cell=pre, vtt=VTT,
                      pwl=_pwl(bits, ui_ns, 0.0, vddio))


def _run(deck, workdir):
    d = np.loadtxt(run_wrdata(deck, workdir, 'drv.dat'), skiprows=1)
    return d[:, 0] * 1e9, d[:, 1], d[:, 2], d[:, 3]  # t ns, v(A), v(PAD), I(VDDIO) A (into the supply +)


def eye(t, v, bits, ui, skip=8):
    """(eye height V, best offset ns): sample v at k*ui + offset for bits k >= skip, scanning offset over 4 UI."""
    best = (-1e9, 0.0)
    for off in np.arange(0, 4 * ui, ui / 20):
        ks = [k for k in range(skip, len(bits)) if k * ui + off < t[-1]]
        vals = np.interp([k * ui + off for k in ks], t, v)
        ones = [x for k, x in zip(ks, vals) if bits[k]]
        zeros = [x for k, x in zip(ks, vals) if not bits[k]]
        if ones and zeros:
            best = max(best, (min(ones) - max(zeros), float(off)))
    return best


def _cross(t, v, level):
    s = np.sign(v - level)
    idx = np.nonzero(np.diff(s) != 0)[0]
    return [t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]) for i in idx]


def dc_levels(name, corner_name, vddio=None, workroot=None, with_current=False):
    """(VOL, VOH) at the pad with the stated load, from a slow 0-1-0 pattern (settled levels); with_current:
    also the settled supply current (mA) in the data-1 and data-0 states."""
    c = corner(corner_name)
    vddio = vddio or c['vddio']
    ui = DC_UI
    deck = _deck(name, c, [0, 1, 0], ui, vddio)
    t, _, vpad, ivdd = _run(deck, Path(workroot or WORK) / f'{name}_{corner_name}_dc_{vddio:g}')
    at1, at0 = 2 * ui - 1, 3 * ui - 1
    levels = float(np.interp(at0, t, vpad)), float(np.interp(at1, t, vpad))
    if not with_current:
        return levels
    i1, i0 = (-float(np.interp(x, t, ivdd)) * 1e3 for x in (at1, at0))
    return levels, (i1, i0)


def measure(name, corner_name, workroot=None):
    """The table row of one driver at one corner: settled levels (and for CMLDRV the tail current), S, then
    the eye of PATTERN at START_RATE (average supply current, delay, edge time) and on the sqrt(2) rate grid
    until an open and a closed rate (below EYE_FRACTION of the swing) are neighbours, or MAX_RATE."""
    c = corner(corner_name)
    v = c['vddio']
    root = Path(workroot or WORK)
    (vol, voh), (i1, i0) = dc_levels(name, corner_name, workroot=root, with_current=True)
    vol2, voh2 = dc_levels(name, corner_name, vddio=v * (1 + DV_REL), workroot=root)
    swing, swing2 = voh - vol, voh2 - vol2
    s = ((swing2 - swing) / (v * DV_REL)) / (swing / v)
    row = dict(vol=vol, voh=voh, swing=swing, s=s, eyes={})
    if name == 'CMLDRV':
        row['tail_ma'] = (i1 + i0) / 2 - CML_IREF
    bits = PATTERN

    def run(rate):
        ui = 1e3 / rate
        t, va, vpad, ivdd = _run(_deck(name, c, bits, ui, v), root / f'{name}_{corner_name}_{rate:g}')
        row['eyes'][rate] = eye(t, vpad, bits, ui, SKIP)[0] / swing
        if rate == CURRENT_RATE:
            row['idd_ma'] = float(-np.trapezoid(ivdd, t) / (t[-1] - t[0])) * 1e3
            ta = _cross(t, va, 0.0 if name == 'CMLDRV' else v / 2)
            tp = _cross(t, vpad, (voh + vol) / 2)
            row['delay'] = float(np.mean([min(x for x in tp if x > a) - a for a in ta[1:20] if any(x > a for x in tp)]))
            lo, hi = vol + 0.1 * swing, vol + 0.9 * swing
            c_lo, c_hi = _cross(t, vpad, lo), _cross(t, vpad, hi)
            edges = [min(abs(x - y) for y in c_hi) for x in c_lo[2:] if c_hi]
            row['edge_ns'] = float(np.median(edges))
        return row['eyes'][rate] >= EYE_FRACTION

    # the sweep: START_RATE first (current, delay, edge time), then rates on the grid START_RATE x sqrt(2)^k
    # from a first guess (UI = GUESS_UI x the 10-90 % edge time at START_RATE) up while the eye is open and
    # down while it is closed, until the last open and the first closed rate are neighbours (or MAX_RATE).
    if not run(START_RATE):
        row.update(max_rate=0, first_closed=START_RATE)
        return row
    k = max(1, round(2 * np.log2(1e3 / (GUESS_UI * row['edge_ns']) / START_RATE)))
    grid = lambda k: int(round(START_RATE * 2 ** (k / 2)))  # noqa: E731
    kmax = round(2 * np.log2(MAX_RATE / START_RATE))
    k = min(k, kmax)
    opened = {0: True}
    while True:
        opened[k] = run(grid(k))
        if opened[k]:
            if k >= kmax or opened.get(k + 1) is False:
                break
            k += 1
        else:
            if opened.get(k - 1):
                break
            k -= 1
    last = max(j for j, o in opened.items() if o)
    row['max_rate'] = grid(last)
    row['first_closed'] = grid(last + 1) if last < kmax else None
    return row


def cml_bias(corner_name, workroot=None):
    """CMLDRV's settled tail current (mA) and differential swing (V) at a corner (DC run only)."""
    (vol, voh), (i1, i0) = dc_levels('CMLDRV', corner_name, workroot=workroot, with_current=True)
    return dict(tail_ma=(i1 + i0) / 2 - CML_IREF, swing=voh - vol)


def dc_test(name, corner_name='tt_27'):
    """Stated DC test at the stated load, data 1 and data 0 settled:
    INVDRV drives the 50 ohm line at least 0.2 V above and below VTT (VOH > VTT + 0.2, VOL < VTT - 0.2);
    ODDRV releases the pad to within 1 % of VDDIO and pulls it below 10 % of VDDIO;
    CMLDRV reaches its stated differential swing CML_SWING within 10 %. Returns (ok, text)."""
    c = corner(corner_name)
    v = c['vddio']
    vol, voh = dc_levels(name, corner_name)
    if name == 'CMLDRV':
        sw = voh - vol
        ok = abs(sw - CML_SWING) <= 0.1 * CML_SWING
        return ok, f'differential swing {sw:.3f} V within 10 % of {CML_SWING} V'
    if name.startswith('INVDRV'):
        ok = voh > VTT + 0.2 and vol < VTT - 0.2
        return ok, f'VOH {voh:.3f} V > {VTT + 0.2:.2f} V and VOL {vol:.3f} V < {VTT - 0.2:.2f} V'
    ok = voh > 0.99 * v and vol < 0.1 * v
    return ok, f'VOH {voh:.3f} V > {0.99 * v:.3f} V and VOL {vol:.3f} V < {0.1 * v:.3f} V'


# ------------------------------------------------------------------------------------------ report

def _job(job):
    if job[0] == 'bias':
        return job, cml_bias(job[1])
    return job, measure(*job)


def targets(res, bias):
    """[(figure, target, measured, met)] of the stated targets from the measured rows and the CML bias runs."""
    out = []
    name, cn, frac = INV_TARGET
    if (name, cn) in res:
        ideal = corner(cn)['vddio'] / 2
        sw = res[(name, cn)]['swing']
        out.append((f'{name} swing into 50 ohm to VTT, {cn}', f'>= {frac:.0%} of the ideal VDDIO/2 = {ideal:.2f} V '
                    '(matched 50 ohm source, double-terminated line)', f'{sw:.3f} V ({sw / ideal:.0%})',
                    sw >= frac * ideal))
    fast, ref, cn = SPEED_TARGET
    if (fast, cn) in res and (ref, cn) in res:
        a, b = res[(fast, cn)], res[(ref, cn)]
        out.append((f'{fast} <- {drivers.PREDRIVER[fast]} 10-90 % edge, {cn}', f'<= {ref} ({b["edge_ns"]:.2f} ns)',
                    f'{a["edge_ns"]:.2f} ns', a['edge_ns'] <= b['edge_ns']))
        out.append((f'{fast} <- {drivers.PREDRIVER[fast]} max rate, {cn}', f'>= {ref} ({b["max_rate"]} Mb/s)',
                    f'{a["max_rate"]} Mb/s', a['max_rate'] >= b['max_rate']))
    i0 = CML_TAIL
    for cn, b in bias.items():
        out.append((f'CMLDRV tail current, {cn}', f'{i0:.2f} mA +/- {CML_TAIL_TOL:.0%} (IREF {CML_IREF} mA, '
                    f'mirror {CML_MIRROR})', f"{b['tail_ma']:.3f} mA", abs(b['tail_ma'] - i0) <= CML_TAIL_TOL * i0))
        out.append((f'CMLDRV differential swing, {cn}', f'{CML_SWING} V +/- {CML_SWING_TOL:.0%}',
                    f"{b['swing']:.3f} V", abs(b['swing'] - CML_SWING) <= CML_SWING_TOL * CML_SWING))
    return out


def report(corners=('tt_27', 'ss_125'), names=None, path=REPORT, jobs=0, cml_corners=CML_CORNERS):
    names = names or [n for n in drivers.NAMES if n in LOADS]
    for n in names:  # extract serially before the pool (one Magic run each)
        if stale(n):
            extract(n)
    todo = [(n, c) for c in corners for n in names]
    if 'CMLDRV' in names:   # DC-only bias runs at the corners the table does not sweep
        todo += [('bias', c) for c in cml_corners if c not in corners]
    res, bias = {}, {}
    for _, (job, row), err in parallel.run(_job, todo, jobs, 'drivers '):
        if err:
            raise err
        if job[0] == 'bias':
            bias[job[1]] = row
        else:
            res[job] = row
    if 'CMLDRV' in names:
        for c in corners:
            if c in cml_corners:
                bias[c] = dict(tail_ma=res[('CMLDRV', c)]['tail_ma'], swing=res[('CMLDRV', c)]['swing'])
        bias = {c: bias[c] for c in cml_corners}
    inv = LOADS['INVDRV_X1']
    lines = ['# Pad output drivers: measured table', '',
             'Generated by `make drivers` (odslice/char/driverbench.py, benches odslice/benches/driver_tran.j2 and '
             'driver_cml.j2) on the extracted netlists (Magic RC) of the driver blocks; the predriver (OE = 1) '
             'from its extracted netlist (build/pex): '
             + ', '.join(f'{n} <- {drivers.PREDRIVER[n]}' for n in names if n in drivers.PREDRIVER) + '.',
             f"Loads: INVDRV_Xn {inv['r']:g} ohm to VTT = {VTT} V plus {inv['c']:g} pF; "
             + '; '.join(f"{n} {LOADS[n]['r']:g} ohm pull-up to VDDIO plus {LOADS[n]['c']:g} pF"
                         for n in names if n.startswith('ODDRV')) + '; '
             f"CMLDRV its on-chip 100 ohm rppd loads plus {LOADS['CMLDRV']['c']:g} pF per output, inputs "
             f'{CML_VCM} V +/- {CML_VID} V (scaled with VDDIO), bias: {CML_IREF} mA sunk into IREF (the stated '
             f'reference current), on-chip mirror {CML_MIRROR}; CMLDRV levels, swing '
             'and eye are differential, v(OUTP) - v(OUTN), delay from the input to the output zero crossing. '
             'Resistor models: cornerRES.lib res_typ at tt, res_wcs at ss, res_bcs at ff.',
             f'Swing = VOH - VOL (settled, 0-1-0 at {DC_UI:g} ns per bit); supply current = average I(VDDIO) over '
             f'the pattern at {CURRENT_RATE} Mb/s (CMLDRV: including IREF); '
             f'delay = input (predriver A, 50 %) to PAD (mid-swing), mean over edges at {CURRENT_RATE} Mb/s; '
             f'eye = eye height of the pattern (PRBS5, x^5 + x^3 + 1, all 31 bits sampled after {SKIP} start-up '
             f'bits) at the best phase / swing, at {START_RATE} Mb/s and on the grid {START_RATE} x sqrt(2)^k Mb/s '
             f'from a first guess (UI = {GUESS_UI} x the 10-90 % edge at {START_RATE} Mb/s) until an open rate '
             f'and a closed one are neighbours; max rate = highest rate with eye >= {EYE_FRACTION:.0%}, first '
             f'closed = the next grid rate (measured, not the end of a list); S = (dVo/dVDD)/(Vo/VDD) of the '
             f'swing for a {DV_REL:.0%} VDDIO step (Yuan eq. 1.12); ngspice reltol {RELTOL:g}.', '',
             '| driver | corner | VOL (V) | VOH (V) | swing (V) | I(VDDIO) (mA) | delay (ns) | 10-90 % edge (ns) '
             '| eye (Mb/s: eye/swing) | max rate (Mb/s) | first closed (Mb/s) | S |',
             '|---|---|---|---|---|---|---|---|---|---|---|---|']
    for n in names:
        for c in corners:
            r = res[(n, c)]
            tag = c + (' (informative)' if CORNERS[c]['informative'] else '')
            closed = str(r['first_closed']) if r['first_closed'] else f'none up to {MAX_RATE}'
            eyes = ' / '.join(f'{x:g}: {r["eyes"][x]:.3f}' for x in sorted(r['eyes']))
            lines.append(f"| {n} | {tag} | {r['vol']:.3f} | {r['voh']:.3f} | {r['swing']:.3f} | {r['idd_ma']:.2f} | "
                         f"{r['delay']:.2f} | {r['edge_ns']:.2f} | {eyes} | {r['max_rate']} | {closed} | {r['s']:.3f} |")
    if bias:
        lines += ['', f'## CMLDRV bias over corners (IREF = {CML_IREF} mA, on-chip mirror {CML_MIRROR})', '',
                  'Tail current = settled I(VDDIO) - IREF (mean of the two data states); swing = settled '
                  'differential swing.', '', '| corner | tail current (mA) | differential swing (V) |', '|---|---|---|']
        lines += [f"| {c}{' (informative)' if CORNERS[c]['informative'] else ''} | {b['tail_ma']:.3f} | "
                  f"{b['swing']:.3f} |" for c, b in bias.items()]
    tg = targets(res, bias)
    if tg:
        lines += ['', '## Targets', '', 'Every target not met also stands in reports/unmet.md.', '',
                  '| figure | target | measured | met |', '|---|---|---|---|']
        lines += [f"| {f} | {t} | {m} | {'yes' if ok else 'NO'} |" for f, t, m, ok in tg]
    lines.append('')
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text('\n'.join(lines))
    return path, res


def write_datasheet(name):
    """views/datasheets/NAME.md of a driver block: CDL comment, pins, block size, its rows of the report."""
    cdl_text = drivers.cdl_path(name).read_text()
    notes = [ln[1:].strip() for ln in cdl_text.splitlines() if ln.startswith('*') and not ln.startswith('*.')]
    gds = drivers.OUT_DIR / f'{name}.gds'
    if not gds.is_file():
        drivers.build(name)
    w, h = drivers.size(gds, name)
    rows = [ln for ln in REPORT.read_text().splitlines() if ln.startswith(f'| {name} |')] if REPORT.is_file() else []
    head = [ln for ln in REPORT.read_text().splitlines() if ln.startswith('| driver |')][:1] if rows else []
    out = [f'# {name}', '', *notes, '', f'Pins: {" ".join(cdl_pins(name))}. Hard block {w:.2f} x {h:.2f} um '
           f'(build/drivers/{name}.gds, odslice/layout/drivers.py); kit DRC and LVS in tests/test_drivers.py.', '']
    if rows:
        out += ['Measured (reports/drivers.md, extracted netlists):', '', head[0],
                '|' + '---|' * (head[0].count('|') - 1), *rows, '']
    else:
        out += ['Not yet measured: run `make drivers`.', '']
    path = DATASHEETS / f'{name}.md'
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text('\n'.join(out))
    return path


def main(argv=None):
    ap = argparse.ArgumentParser(prog='python -m odslice.char.driverbench')
    ap.add_argument('--corner', action='append')
    ap.add_argument('--out', default=str(REPORT))
    args = ap.parse_args(argv)
    try:
        path, _ = report(tuple(args.corner or ('tt_27', 'ss_125')), path=args.out)
    except OdsliceError as e:
        print(f'odslice: error: {e}', file=sys.stderr)
        return 2
    print(f'wrote {path}')
    for n in drivers.NAMES:
        if n in LOADS:
            print(f'wrote {write_datasheet(n)}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
