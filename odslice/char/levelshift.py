"""Level-shifter evidence (issue 14) from the extracted netlists (build/pex/LSUP_*.spice), bench benches/ls_tran.j2
(cornerMOSlv.lib and cornerMOShv.lib with the same section, so the thin-oxide input stage tracks the HV devices).

Per cell and corner of tech.corners.ls_corners() (the four library corners, mos_sf / mos_fs, and the supply skews
VDD 1.08 / VDDIO 3.6 and VDD 1.32 / VDDIO 3.0):
  * function after extraction: verify.function's walk (every input state and single-input transition) at the
    100 MHz half period (5 ns steps; readings at 60 % and at the end of each step, 90 % / 10 % of VDDIO), and the
    same walk at the library's 2 ns step (reported; a miss goes to reports/unmet.md);
  * delay: A (0..VDD, 50 ps edges) 50 % -> Y 50 %, load LOAD_FF;
  * duty-cycle distortion at 100 MHz: A a 50 % square wave, DCD = Y high time - 5 ns, from the 5th period;
  * VDD min: the lowest VDD (bisection to 10 mV, from the corner's VDD down to 0.5 V) at which Y still switches
    to within 10 % of its rails within a 20 ns half period, at the corner's VDDIO.
Power sequencing (VDDIO on, VDD 0 V), per cell at the four library corners:
  * power-up: VDDIO ramps 0 -> VDDIO in 1 us with VDD = 0, A = 0, EN = 0; Y at 5 us; mean VDDIO current over
    4-5 us and over 8.9-9.9 us (a crowbar that grows with time shows as the second above the first);
  * power-down: Y = 1 (A = 1, EN = 1), EN -> 0 at 1 us (EN cell), then VDD and A ramp to 0 from 2 to 3 us; Y at
    6 us and the mean VDDIO current over 5-6 us;
  * VDD ramp (EN cell held by EN = 0; the others for information): VDDIO on, A follows VDD, VDD ramps 0 -> VDD
    in 1 us and back; the largest Y over the ramps (a glitch is Y above 10 % of VDDIO).

    python -m odslice.char.levelshift [--cells ...] [--corners ...] [--jobs N]   -> build/levelshift/results.json
"""
import argparse
import json
import re
import sys
import time

from .. import parallel
from ..errors import OdsliceError
from ..library import catalog, cdl
from ..paths import BUILD, PEX
from ..tech.corners import CORNERS, ls_corners
from ..verify import function as funccheck
from ..verify.ngspice import kit_models, kit_models_lv, meas, render, run

OUT = BUILD / 'levelshift'
CELLS = tuple(c for c, e in catalog.CELLS.items() if e['kind'] == 'ls')
LOAD_FF = {'LSUP_X1': 10, 'LSUP_EN_X1': 10, 'LSUP_X4': 40}
EDGE = 0.05          # ns, A edges
FUNC_PERIOD = 40.0   # ns: VDD-min bench, half period 20 ns
DCD_PERIOD = 10.0    # ns: 100 MHz
SETTLE = 0.10        # Y within 10 % of its rails
FUNC_STEP_NS = DCD_PERIOD / 2   # the function walk at 100 MHz
VDD_MIN_FLOOR, VDD_MIN_RES = 0.50, 0.01
OFF_CORNERS = tuple(CORNERS)  # power sequencing at the library corners


def netlist(cell):
    p = PEX / f'{cell}.spice'
    if not p.is_file():
        raise OdsliceError(f'{p} missing: run the extraction first (python -m odslice.verify.pex {cell})')
    return p.read_text(), f'extracted netlist build/pex/{cell}.spice'


def _pulse(v, period, delay):
    return f'PULSE(0 {v} {delay}n {EDGE}n {EDGE}n {period / 2 - EDGE}n {period}n)'


def deck(cell, c, vdd, mode, net=None):
    """The bench text of one mode: func (VDD min, delay), dcd, powerup, powerdown, ramp, leak0 / leak1 (A static
    low / high). net: (netlist text, source, pins, load fF) of another netlist with A, Y, VSS, VDDIO, VDD pins
    (the kit comparison's schematics)."""
    if net is None:
        sub = cdl.parse(catalog.cdl_path(cell), cell)
        net = netlist(cell) + (sub.pins, LOAD_FF[cell])
    text, source, pins, load = net
    vddio = c['vddio']
    ctx = dict(cell=cell, corner=c, source=source, netlist=text, lv_models=kit_models_lv(), hv_models=kit_models(),
               vdd=vdd, vddio=vddio, has_en='EN' in pins, pins=pins, load=load, mode=mode,
               step=5, vddio_src=vddio, vdd_src=vdd, en_src=vddio)
    half = vddio / 2
    if mode in ('func', 'dcd'):
        per = FUNC_PERIOD if mode == 'func' else DCD_PERIOD
        n = 3 if mode == 'func' else 6
        ctx.update(a_src=_pulse(vdd, per, per / 4), tstop=per * n + per / 4)
        ms = []
        if mode == 'func':  # samples at the end of every half period after the first period
            for k in range(2, 2 * n):
                ms.append(f'meas tran y{k} FIND v(Y) AT={per / 4 + k * per / 2 - 0.01:g}n')
            ms.append(f'meas tran tr TRIG v(A) VAL={vdd / 2:g} RISE=2 TARG v(Y) VAL={half:g} RISE=2')
            ms.append(f'meas tran tf TRIG v(A) VAL={vdd / 2:g} FALL=2 TARG v(Y) VAL={half:g} FALL=2')
        else:
            ms += [f'meas tran ton WHEN v(Y)={half:g} RISE=5', f'meas tran toff WHEN v(Y)={half:g} FALL=5',
                   f'meas tran ymax MAX v(Y) FROM={per * 4:g}n TO={per * 6:g}n',
                   f'meas tran ymin MIN v(Y) FROM={per * 4:g}n TO={per * 6:g}n']
        ctx['measures'] = ms
    elif mode == 'powerup':
        ctx.update(vddio_src=f'PWL(0 0 1u {vddio})', vdd_src=0, a_src=0, en_src=0, tstop=10500, step=1000)
        ctx['measures'] = ['meas tran y FIND v(Y) AT=5u', 'meas tran i1 AVG i(Vvddio) FROM=4u TO=5u',
                           'meas tran i2 AVG i(Vvddio) FROM=8.9u TO=9.9u', 'meas tran y2 AVG v(Y) FROM=9.8u TO=9.9u']
    elif mode == 'powerdown':
        ramp = f'PWL(0 {vdd} 2u {vdd} 3u 0)'
        ctx.update(vdd_src=ramp, a_src=ramp, en_src=f'PWL(0 {vddio} 1u {vddio} 1.01u 0)', tstop=6000, step=1000)
        ctx['measures'] = ['meas tran y0 FIND v(Y) AT=0.9u', 'meas tran y FIND v(Y) AT=6u',
                           'meas tran i AVG i(Vvddio) FROM=5u TO=6u']
    elif mode in ('leak0', 'leak1'):
        ctx.update(a_src=vdd if mode == 'leak1' else 0, tstop=2000, step=1000)
        ctx['measures'] = ['meas tran iio AVG i(Vvddio) FROM=1u TO=2u', 'meas tran icore AVG i(Vvdd) FROM=1u TO=2u']
    elif mode == 'ramp':
        ramp = f'PWL(0 0 1u 0 2u {vdd} 4u {vdd} 5u 0)'
        ctx.update(vdd_src=ramp, a_src=ramp, en_src=0, tstop=6000, step=500)
        ctx['measures'] = ['meas tran ymax MAX v(Y) FROM=0.5u TO=6u']
    else:
        raise OdsliceError(f'unknown level-shifter bench mode {mode}')
    return render('ls_tran.j2', **ctx)


def sim(cell, c, vdd, mode, tag, net=None):
    work = OUT / 'runs' / cell / c['name'] / tag
    stdout, _ = run(deck(cell, c, vdd, mode, net), work, name=mode)
    return meas(stdout, work)


def compare_row(cell, c, net=None):
    """Delay (A 50 % -> Y 50 %, ps) and leakage (pW, mean of A low / high, both supplies) of a netlist at one
    corner: the kit comparison's numbers."""
    f = sim(cell, c, c['vdd'], 'func', 'cmp_delay', net)
    leak = []
    for mode in ('leak0', 'leak1'):
        m = sim(cell, c, c['vdd'], mode, f'cmp_{mode}', net)
        leak.append(-(c['vddio'] * m['iio'] + c['vdd'] * m['icore']) * 1e12)
    ok = switches(f, c['vddio'])
    return dict(tr_ps=round(f['tr'] * 1e12) if ok else None, tf_ps=round(f['tf'] * 1e12) if ok else None,
                leak_pW=float(f'{sum(leak) / 2:.3g}'))


def switches(m, vddio):
    """The VDD-min bench passed: every half-period sample on the expected rail (A high after odd half periods)."""
    ks = sorted((int(k[1:]), v) for k, v in m.items() if re.fullmatch(r'y\d+', k))
    if len(ks) < 4:
        return False
    return all((v >= (1 - SETTLE) * vddio) if k % 2 else (v <= SETTLE * vddio) for k, v in ks)


def vdd_min(cell, c):
    """Lowest VDD (V) at which Y still switches (see module doc); None when it fails at the corner's VDD."""
    if not switches(sim(cell, c, c['vdd'], 'func', 'vmin_top'), c['vddio']):
        return None
    lo, hi = VDD_MIN_FLOOR, c['vdd']
    while hi - lo > VDD_MIN_RES:
        mid = round((hi + lo) / 2, 4)
        if switches(sim(cell, c, mid, 'func', f'vmin_{mid:.4f}'), c['vddio']):
            hi = mid
        else:
            lo = mid
    return round(hi, 3)


def row(cell, c):
    """Function, delay, DCD and VDD min of one cell at one corner dict."""
    work = OUT / 'runs' / cell / c['name']
    ok5, det5 = funccheck.check(cell, c['name'], workdir=work / 'walk5', corner_d=c, step_ns=FUNC_STEP_NS)
    ok2, det2 = funccheck.check(cell, c['name'], workdir=work / 'walk2', corner_d=c)
    f = sim(cell, c, c['vdd'], 'func', 'delay')
    d = sim(cell, c, c['vdd'], 'dcd', 'dcd')
    vio = c['vddio']
    sw = switches(f, vio)
    dcd_ok = 'ton' in d and 'toff' in d and d.get('ymax', 0) > (1 - SETTLE) * vio and d.get('ymin', 9) < SETTLE * vio
    return dict(cell=cell, corner=c['name'], section=c['section'], temp=c['temp'], vdd=c['vdd'], vddio=vio,
                function=ok5, function_detail=det5, function_2ns=ok2, function_2ns_detail=det2,
                tr_ps=round(f['tr'] * 1e12) if sw and 'tr' in f else None,
                tf_ps=round(f['tf'] * 1e12) if sw and 'tf' in f else None,
                dcd_ps=round(((d['toff'] - d['ton']) - DCD_PERIOD / 2 * 1e-9) * 1e12) if dcd_ok else None,
                vdd_min=vdd_min(cell, c))


def off_row(cell, c, net=None):
    """Power sequencing of one cell at one corner dict (see module doc); net: another netlist (a damaged copy)."""
    up = sim(cell, c, c['vdd'], 'powerup', 'powerup', net)
    down = sim(cell, c, c['vdd'], 'powerdown', 'powerdown', net)
    ramp = sim(cell, c, c['vdd'], 'ramp', 'ramp', net)
    return dict(cell=cell, corner=c['name'], vddio=c['vddio'], up_y=round(up['y'], 3), up_y_10us=round(up['y2'], 3),
                up_i_nA=round(-up['i1'] * 1e9, 4), up_i_10us_nA=round(-up['i2'] * 1e9, 4),
                down_y_before=round(down['y0'], 3), down_y=round(down['y'], 3), down_i_nA=round(-down['i'] * 1e9, 4),
                ramp_ymax=round(ramp['ymax'], 3))


def _job(job):
    kind, cell, name = job
    c = ls_corners()[name]
    return row(cell, c) if kind == 'row' else off_row(cell, c)


def collect(cells=CELLS, corners=None, off_corners=OFF_CORNERS, jobs=0, log=parallel.say):
    """{'rows': [...], 'off': [...]} in report order (cells, then corners)."""
    corners = list(corners or ls_corners())
    jobs_ = [('row', c, k) for c in cells for k in corners] + [('off', c, k) for c in cells for k in off_corners]
    done = {}
    show = lambda r: (f"function {'ok' if r['function'] else 'FAIL'}, VDD min {r['vdd_min']}"  # noqa: E731
                      if 'function' in r else f"Y {r['up_y']} V, {r['up_i_nA']} nA")
    for job, r, err in parallel.run(_job, jobs_, jobs, 'levelshift ', log, show):
        if err:
            raise err
        done[job] = r
    return dict(rows=[done[j] for j in jobs_ if j[0] == 'row'], off=[done[j] for j in jobs_ if j[0] == 'off'])


def main(argv=None):
    ap = argparse.ArgumentParser(prog='python -m odslice.char.levelshift')
    ap.add_argument('--cells', nargs='*', default=list(CELLS))
    ap.add_argument('--corners', nargs='*', default=None)
    ap.add_argument('--jobs', type=int, default=0)
    args = ap.parse_args(argv)
    t0 = time.time()
    try:
        res = collect(args.cells, args.corners, jobs=args.jobs)
    except OdsliceError as e:
        print(f'odslice: error: {e}', file=sys.stderr)
        return 2
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / 'results.json').write_text(json.dumps(res, indent=1) + '\n')
    print(f'[levelshift] {len(res["rows"])} rows, {len(res["off"])} power rows in {time.time() - t0:.0f} s; '
          f'{OUT / "results.json"}')
    return 0 if all(r['function'] for r in res['rows']) else 1


if __name__ == '__main__':
    sys.exit(main())
