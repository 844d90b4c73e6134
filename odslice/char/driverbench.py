"""Measured tables of the pad output drivers (odslice/layout/drivers.py blocks): DC test, output swing, supply current,
delay, maximum data rate from a PRBS7 eye, and supply sensitivity S = (dVo/dVDD) / (Vo/VDD) (Yuan, eq. 1.12).

Netlists: the Magic RC extraction of build/drivers/NAME.gds (build/drivers/pex/NAME.spice); the predriver
PREDRV_X1 from its own extraction (build/pex). Benches: odslice/benches/driver_*.j2. Report:
reports/drivers.md (tt_27, ss_125); `make drivers-ff` / `make drivers-150` add the informative corners.

Loads (stated here and in the report):
  INVDRV  50 ohm to a fixed VTT = 1.65 V termination plus 5 pF (pad pin included), data through PREDRV_X1.
  ODDRV   1 kohm pull-up to VDDIO (off-chip, as its CDL states) plus 5 pF, gate from PREDRV_X1's NG.
  CMLDRV  its own on-chip 100 ohm rppd loads plus 2 pF per output; differential input sources around 2.7 V,
          +/- 0.5 V; VBIAS 1.574 V (4 mA at tt 27 C) fixed. Levels and swing are differential, v(OUTP) - v(OUTN).
Eye: PRBS7 (x^7 + x^6 + 1, 127 bits) at each rate of RATES; the eye height at the best sampling phase over
the bits after the first 8, as a fraction of the DC swing; the maximum data rate is the highest rate whose
eye height is at least EYE_FRACTION of the swing.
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
from ..verify.ngspice import kit_models, render, run_ngspice
from .netlists import cell_netlist

REPORT = REPORTS / 'drivers.md'
PEX_DIR = BUILD / 'drivers' / 'pex'
WORK = BUILD / 'drivers' / 'bench'
RATES = (25, 50, 100, 200, 400, 800, 1600)  # Mb/s
EYE_FRACTION = 0.6                      # eye height / DC swing that still counts as open
CURRENT_RATE = 50                        # Mb/s at which the average supply current is quoted
DV_REL = 0.01                            # supply step for S: 1 % of VDDIO
VTT = 1.65                               # INVDRV termination voltage (fixed source)
LOADS = {'INVDRV': dict(r=50.0, to='VTT', c=5.0), 'ODDRV': dict(r=1000.0, to='VDDIO', c=5.0),
         'CMLDRV': dict(c=2.0)}
CML_VBIAS = 1.574      # V: 4.0 mA tail at tt 27 C (cells/drivers/CMLDRV.cdl); held fixed at every corner
CML_VCM, CML_VID = 2.7, 0.5   # input common mode and +/- amplitude (V), scaled with VDDIO / 3.3
CML_SWING = 0.81       # V: stated differential swing (2 x 4 mA x 100 ohm); the DC test requires +/- 10 %
RES_SECTION = {'mos_tt': 'res_typ', 'mos_ss': 'res_wcs', 'mos_ff': 'res_bcs'}  # cornerRES.lib per MOS corner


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


def netlist(name):
    path = PEX_DIR / f'{name}.spice'
    if not path.is_file():
        path = extract(name)
    return path.read_text(), f'extracted netlist build/drivers/pex/{name}.spice'


def prbs7(n=127, seed=0x7F):
    """PRBS7 bits, x^7 + x^6 + 1."""
    s, out = seed, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out.append(b)
    return out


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
                  pins=cdl_pins(name), load=LOADS[name], stop=f'{stop:.6g}', tmax=f'{min(ui_ns / 50, 0.05):.6g}')
    if name == 'CMLDRV':
        k = vddio / 3.3
        cm, a = CML_VCM * k, CML_VID * k
        return render('driver_cml.j2', **common, res_models=kit_file(RES),
                          res_section=RES_SECTION[corner_d['section']], vbias=CML_VBIAS,
                          pwl_p=_pwl(bits, ui_ns, cm - a, cm + a), pwl_n=_pwl(bits, ui_ns, cm + a, cm - a))
    pre_text, pre_src = cell_netlist('PREDRV_X1')
    return render('driver_tran.j2', **common, pre=pre_text, pre_src=pre_src, vtt=VTT,
                      pwl=_pwl(bits, ui_ns, 0.0, vddio))


def _run(deck, workdir):
    run_ngspice(deck, workdir)
    d = np.loadtxt(Path(workdir) / 'drv.dat', skiprows=1)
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


def dc_levels(name, corner_name, vddio=None, workroot=None):
    """(VOL, VOH) at the pad with the stated load, from a slow 0-1-0 pattern (settled levels)."""
    c = corner(corner_name)
    vddio = vddio or c['vddio']
    ui = 200.0
    deck = _deck(name, c, [0, 1, 0], ui, vddio)
    t, _, vpad, _ = _run(deck, Path(workroot or WORK) / f'{name}_{corner_name}_dc_{vddio:g}')
    return float(np.interp(3 * ui - 1, t, vpad)), float(np.interp(2 * ui - 1, t, vpad))


def measure(name, corner_name, workroot=None):
    """The table row of one driver at one corner."""
    c = corner(corner_name)
    v = c['vddio']
    root = Path(workroot or WORK)
    vol, voh = dc_levels(name, corner_name, workroot=root)
    vol2, voh2 = dc_levels(name, corner_name, vddio=v * (1 + DV_REL), workroot=root)
    swing, swing2 = voh - vol, voh2 - vol2
    s = ((swing2 - swing) / (v * DV_REL)) / (swing / v)
    bits = prbs7()
    row = dict(vol=vol, voh=voh, swing=swing, s=s, eyes={})
    for rate in RATES:
        ui = 1e3 / rate
        t, va, vpad, ivdd = _run(_deck(name, c, bits, ui, v), root / f'{name}_{corner_name}_{rate}')
        h, off = eye(t, vpad, bits, ui)
        row['eyes'][rate] = h / swing
        if rate == CURRENT_RATE:
            row['idd_ma'] = float(-np.trapezoid(ivdd, t) / (t[-1] - t[0])) * 1e3
            ta = _cross(t, va, 0.0 if name == 'CMLDRV' else v / 2)
            tp = _cross(t, vpad, (voh + vol) / 2)
            row['delay'] = float(np.mean([min(x for x in tp if x > a) - a for a in ta[1:20] if any(x > a for x in tp)]))
    opened = [r for r in RATES if row['eyes'][r] >= EYE_FRACTION]
    row['max_rate'] = max(opened) if opened else 0
    return row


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
    if name == 'INVDRV':
        ok = voh > VTT + 0.2 and vol < VTT - 0.2
        return ok, f'VOH {voh:.3f} V > {VTT + 0.2:.2f} V and VOL {vol:.3f} V < {VTT - 0.2:.2f} V'
    ok = voh > 0.99 * v and vol < 0.1 * v
    return ok, f'VOH {voh:.3f} V > {0.99 * v:.3f} V and VOL {vol:.3f} V < {0.1 * v:.3f} V'


# ------------------------------------------------------------------------------------------ report

def _job(job):
    return job, measure(*job)


def report(corners=('tt_27', 'ss_125'), names=None, path=REPORT, jobs=0):
    names = names or [n for n in drivers.NAMES if n in LOADS]
    for n in names:  # extract serially before the pool (one Magic run each)
        if not (PEX_DIR / f'{n}.spice').is_file():
            extract(n)
    todo = [(n, c) for c in corners for n in names]
    res = {}
    for _, (job, row), err in parallel.run(_job, todo, jobs, 'drivers '):
        if err:
            raise err
        res[job] = row
    lines = ['# Pad output drivers: measured table', '',
             'Generated by `make drivers` (odslice/char/driverbench.py, benches odslice/benches/driver_tran.j2) on the '
             'extracted netlists (Magic RC) of the driver blocks; PREDRV_X1 drives them (OE = 1), netlist: '
             f"{cell_netlist('PREDRV_X1')[1]}.",
             f"Loads: INVDRV {LOADS['INVDRV']['r']:g} ohm to VTT = {VTT} V plus {LOADS['INVDRV']['c']:g} pF; "
             f"ODDRV {LOADS['ODDRV']['r']:g} ohm pull-up to VDDIO plus {LOADS['ODDRV']['c']:g} pF; "
             f"CMLDRV its on-chip 100 ohm rppd loads plus {LOADS['CMLDRV']['c']:g} pF per output, inputs "
             f"{CML_VCM} V +/- {CML_VID} V (scaled with VDDIO), VBIAS {CML_VBIAS} V fixed; CMLDRV levels, swing "
             'and eye are differential, v(OUTP) - v(OUTN), delay from the input to the output zero crossing. '
             'Resistor models: cornerRES.lib res_typ at tt, res_wcs at ss, res_bcs at ff.',
             f'Swing = VOH - VOL (settled); supply current = average I(VDDIO) over PRBS7 at {CURRENT_RATE} Mb/s; '
             f'delay = predriver input A (50 %) to PAD (mid-swing), mean over edges at {CURRENT_RATE} Mb/s; '
             f'eye = PRBS7 eye height at the best phase / swing; max data rate = highest of '
             f'{", ".join(map(str, RATES))} Mb/s with eye >= {EYE_FRACTION:.0%}; '
             f'S = (dVo/dVDD)/(Vo/VDD) of the swing for a {DV_REL:.0%} VDDIO step (Yuan eq. 1.12).', '',
             '| driver | corner | VOL (V) | VOH (V) | swing (V) | I(VDDIO) (mA) | delay (ns) | eye at '
             + ' / '.join(map(str, RATES)) + ' Mb/s | max rate (Mb/s) | S |',
             '|---|---|---|---|---|---|---|---|---|---|']
    for n in names:
        for c in corners:
            r = res[(n, c)]
            tag = c + (' (informative)' if CORNERS[c]['informative'] else '')
            rate = f'>= {RATES[-1]} (top of the sweep)' if r['max_rate'] == RATES[-1] else str(r['max_rate'])
            eyes = ' / '.join(f'{r["eyes"][x]:.2f}' for x in RATES)
            lines.append(f"| {n} | {tag} | {r['vol']:.3f} | {r['voh']:.3f} | {r['swing']:.3f} | {r['idd_ma']:.2f} | "
                         f"{r['delay']:.2f} | {eyes} | {rate} | {r['s']:.3f} |")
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
