"""Crowbar report: the predriver driving its intended output pair and a pad load. Crowbar charge is the
charge that flows from VDDIO to VSS through both output devices at once: the integral of min(I_p, I_n)
over each output transition. With pre-skew (PREDRV_X1) and without (PREDRV_BAL_X1), per corner; and each
predriver with its extracted output stage (PAIRS: PREDRV_Xn + INVDRV_Xn), where the output devices' currents
are sensed at their supply-side terminals inside the extracted driver netlist."""
import re
from pathlib import Path

import numpy as np

from .. import parallel
from ..errors import OdsliceError
from ..paths import BUILD, REPORTS
from ..tech.corners import CORNERS, corner
from ..verify.ngspice import render, run_wrdata
from . import driverbench
from .netlists import bench_head, cell_netlist

REPORT = REPORTS / 'crowbar.md'
PAIR = dict(wp=40, ngp=8, wn=20, ngn=4)      # intended output pair of PREDRV_X1 (its CDL comment)
C_LOAD_PF = 5.0                               # external pad load
C_PAD_PF = 0.22                               # sg13g2_IOPadIn pad pin, kit typ Liberty (0.220657 pF)
DRIVERS = {'pre-skew': 'PREDRV_X1', 'balanced': 'PREDRV_BAL_X1'}
PAIRS = (('PREDRV_X1', 'INVDRV_X1'), ('PREDRV_X4', 'INVDRV_X4'), ('PREDRV_X8', 'INVDRV_X8'))
PAIR_CORNERS = ('tt_27', 'ss_125', 'ff_m40')  # the two signed-off corners and the fastest (largest overlap)
TIMING = dict(td=1.0, tr=0.1, pw=20.0)        # ns: A edges 100 ps, 20 ns per half period


def _cross(t, v, level, t0, rising):
    """First time after t0 at which v crosses level in the given direction (linear interpolation)."""
    m = t >= t0
    tt, vv = t[m], v[m]
    s = (vv >= level) if rising else (vv <= level)
    k = int(np.argmax(s))
    if not s[k] or k == 0:
        return float('nan')
    return float(tt[k - 1] + (level - vv[k - 1]) * (tt[k] - tt[k - 1]) / (vv[k] - vv[k - 1]))


def simulate(driver, corner_name, workroot=None):
    """{'rise'|'fall': dict(q_crowbar pC, non_overlap ns, delay ns)} for one driver cell at one corner."""
    c = corner(corner_name)
    head = bench_head(driver, c, 'crowbar bench')
    head['pins'] = ['A', 'OE', 'PG', 'NG', 'VSS', 'VDDIO', 'VDD']
    stop = TIMING['td'] + 2 * (TIMING['pw'] + TIMING['tr'])
    deck = render('crowbar.j2', **head, **PAIR, cpad=C_LOAD_PF + C_PAD_PF, stop=stop, step=0.005, **TIMING)
    work = Path(workroot or BUILD / 'crowbar') / f'{driver}_{corner_name}'
    d = np.loadtxt(run_wrdata(deck, work, 'crowbar.dat'), skiprows=1)
    t, va, vpg, vng, vpad, ip, inn = (d[:, k] for k in range(7))
    # VDDIO -> PFET source and NFET source -> VSS: each enters its sense source's + node, positive when conducting
    return _analyse(t * 1e9, va, vpg, vng, vpad, ip, inn, c, stop)


def _analyse(t, va, vpg, vng, vpad, i_p, i_n, c, stop):
    """Per edge: crowbar charge q (pC), peak min(I_p, I_n) (mA), gate non-overlap (ns), A -> PAD delay (ns)."""
    both = np.minimum(np.clip(i_p, 0, None), np.clip(i_n, 0, None))
    half = c['vddio'] / 2
    out = {}
    for edge, t0, t1 in (('rise', TIMING['td'], TIMING['td'] + TIMING['pw']),
                         ('fall', TIMING['td'] + TIMING['pw'] + TIMING['tr'], stop)):
        m = (t >= t0) & (t <= t1)
        q = float(np.trapezoid(both[m], t[m] * 1e-9)) * 1e12  # pC
        a_rise = edge == 'rise'
        t_pg = _cross(t, vpg, half, t0, rising=not a_rise)   # A rises: PG falls (PFET on)
        t_ng = _cross(t, vng, half, t0, rising=not a_rise)   # A rises: NG falls (NFET off)
        t_in = _cross(t, va, half, t0 - 0.5, rising=a_rise)
        t_pad = _cross(t, vpad, half, t0, rising=a_rise)
        # the device that turns off must cross first: NG before PG when A rises, PG before NG when A falls
        non_overlap = (t_pg - t_ng) if a_rise else (t_ng - t_pg)
        out[edge] = dict(q=q, peak_ma=float(both[m].max()) * 1e3, non_overlap=non_overlap, delay=t_pad - t_in)
    return out


def sensed_driver(text, name):
    """The extracted driver subcircuit with a 0 V sense source on the supply-side terminal (VDDIO.* of a PMOS,
    VSS.* of an NMOS) of every output device, its current copied onto the global node cbp / cbn."""
    out, k = [], 0
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].upper().startswith('X') and len(tok) > 5 and tok[5] in ('sg13_hv_pmos', 'sg13_hv_nmos'):
            rail, node = ('VDDIO', 'cbp') if tok[5] == 'sg13_hv_pmos' else ('VSS', 'cbn')
            side = [j for j in (1, 3) if re.match(rf'{rail}(\.|$)', tok[j])]
            if len(side) != 1:
                raise OdsliceError(f'{name}: device {tok[0]} has {len(side)} terminals on {rail} (expected 1)')
            j, k = side[0], k + 1
            sup, inner = tok[j], f'{tok[j]}_cb{k}'
            tok[j] = inner
            out.append(' '.join(tok))
            # sense source from the rail to the device (PMOS: current out of VDDIO) or from the device to the rail
            out.append(f'Vcb{k} {sup} {inner} 0' if rail == 'VDDIO' else f'Vcb{k} {inner} {sup} 0')
            out.append(f'Fcb{k} 0 {node} Vcb{k} 1')
        else:
            out.append(line)
    if not k:
        raise OdsliceError(f'{name}: no output device found in the extracted netlist')
    return '\n'.join(out)


def simulate_pair(pre, drv, corner_name, workroot=None, damage=None):
    """simulate() for PREDRV + its extracted output stage. damage='overlap': the driver's NG tied to PG (both
    output gates driven by one command, no non-overlap): the damaged copy the report must flag."""
    c = corner(corner_name)
    head = bench_head(pre, c, 'crowbar bench, predriver + output stage')
    head['pins'] = ['A', 'OE', 'PG', 'NG', 'VSS', 'VDDIO', 'VDD']
    text, src = driverbench.netlist(drv)
    pins = driverbench.cdl_pins(drv)
    if damage == 'overlap':
        pins = ['PG' if p == 'NG' else p for p in pins]
    elif damage:
        raise OdsliceError(f'unknown damage {damage}')
    stop = TIMING['td'] + 2 * (TIMING['pw'] + TIMING['tr'])
    deck = render('crowbar_pair.j2', **head, drv=sensed_driver(text, drv), drv_source=src, drv_cell=drv,
                  drv_pins=pins, cpad=C_LOAD_PF + C_PAD_PF, stop=stop, step=0.005, **TIMING)
    work = Path(workroot or BUILD / 'crowbar') / f'{pre}_{drv}_{corner_name}{"_" + damage if damage else ""}'
    d = np.loadtxt(run_wrdata(deck, work, 'crowbar.dat'), skiprows=1)
    t, va, vpg, vng, vpad, ip, inn = (d[:, k] for k in range(7))
    if damage == 'overlap':
        vng = vpg       # the driver's NFET gate is the PG net
    # v(cbp) = sum of the PMOS sense currents (F drives it into the global node, 1 ohm to 0), v(cbn) likewise;
    # positive when conducting from VDDIO (PMOS) or into VSS (NMOS)
    return _analyse(t * 1e9, va, vpg, vng, vpad, ip, inn, c, stop)


def _job(args):
    return args, simulate(*args)


def pair_table(pairs=PAIRS, corners=PAIR_CORNERS, jobs=0, damage=None):
    """(markdown lines, {(pre, drv, corner): result}, [rows where the gate commands overlap]) of the pairs."""
    for d in dict.fromkeys(d for _, d in pairs):   # extract serially before the pool (one Magic run each)
        if driverbench.stale(d):
            driverbench.extract(d)
    todo = [(p, d, c, None, damage) for p, d in pairs for c in corners]
    res = {}
    for _, ((p, d, c, _w, _d), r), err in parallel.run(_pair_job, todo, jobs, 'crowbar pair '):
        if err:
            raise err
        res[(p, d, c)] = r
    lines = ['## Predriver + output stage pairs', '',
             f"Bench (`odslice/benches/crowbar_pair.j2`): each predriver (extracted netlist) drives its output stage "
             f"(the driver block's extracted netlist, build/drivers/pex) into {C_LOAD_PF:g} pF plus {C_PAD_PF} pF "
             "of pad; OE = 1, A edges as above. I_p and I_n are the sums of the currents through a 0 V source at "
             "the VDDIO-side terminal of every PMOS finger and the VSS-side terminal of every NMOS finger of the "
             "block. Q / load = crowbar charge over the charge the load takes per edge, C x VDDIO. Gates apart: "
             "the non-overlap of the gate commands at the block's gate pins is positive."
             + (f' DAMAGED COPY ({damage}): the block\'s NG pin tied to PG.' if damage else ''), '',
             '| pair | corner | edge | Q (pC) | Q / load | peak min(I_p, I_n) (mA) | non-overlap (ns) '
             '| pad delay (ns) | gates apart |', '|---|---|---|---|---|---|---|---|---|']
    overlap = []
    for p, d in pairs:
        for c in corners:
            q_load = (C_LOAD_PF + C_PAD_PF) * corner(c)['vddio']      # pC
            for edge in ('rise', 'fall'):
                r = res[(p, d, c)][edge]
                ok = r['non_overlap'] > 0
                if not ok:
                    overlap.append(f'{p}+{d} {c} {edge}')
                lines.append(f"| {p} + {d} | {c} | data {edge} | {r['q']:.3g} | {100 * r['q'] / q_load:.3g} % | "
                             f"{r['peak_ma']:.3g} | {r['non_overlap']:.3f} | {r['delay']:.3f} | "
                             f"{'yes' if ok else 'NO'} |")
    worst = max(res.items(), key=lambda kv: max(e['q'] for e in kv[1].values()))
    (wp, wd, wc), wr = worst
    we = max(wr, key=lambda e: wr[e]['q'])
    lines += ['', ('The gate commands never overlap; ' if not overlap else
                   'The gate commands OVERLAP (crowbar) at: ' + ', '.join(overlap) + '; ')
              + f"largest crowbar charge {wr[we]['q']:.3g} pC ({wp} + {wd}, {wc}, data {we}).", '']
    return lines, res, overlap


def _pair_job(args):
    p, d, c, workroot, damage = args
    return args, simulate_pair(p, d, c, workroot, damage)


def report(corners=('tt_27', 'ss_125', 'ff_m40', 'ss_150'), jobs=0, path=REPORT, pairs=PAIRS,
           pair_corners=PAIR_CORNERS):
    todo = [(drv, c) for c in corners for drv in DRIVERS.values()]
    res = {}
    for _, ((drv, c), r), err in parallel.run(_job, todo, jobs, 'crowbar '):
        if err:
            raise err
        res[(drv, c)] = r
    lines = ['# Crowbar charge: predriver with pre-skew vs balanced', '',
             f"Bench (`odslice/benches/crowbar.j2`, `make crowbar`): the predriver (netlist: "
             f"{cell_netlist('PREDRV_X1')[1].split(' build')[0]}) drives the intended output pair of PREDRV_X1, "
             f"sg13_hv_pmos W={PAIR['wp']}u L=0.40u ng={PAIR['ngp']} and sg13_hv_nmos W={PAIR['wn']}u L=0.45u "
             f"ng={PAIR['ngn']}, into {C_LOAD_PF:g} pF plus the pad's own {C_PAD_PF} pF (sg13g2_IOPadIn, kit "
             f"typ Liberty); OE = 1, A edges {TIMING['tr'] * 1e3:g} ps. Crowbar charge Q = integral of "
             'min(I_p, I_n) over each output transition (pC). Non-overlap: time from the crossing (50 %) of the '
             'gate that turns its device off to the crossing of the gate that turns the other on (ns, '
             'positive = no overlap of the gate commands). ss_150 is informative.', '',
             '| corner | edge | Q pre-skew (pC) | Q balanced (pC) | lower with skew | non-overlap skew / bal (ns) '
             '| pad delay skew / bal (ns) |', '|---|---|---|---|---|---|---|']
    worse = []
    for c in corners:
        for edge in ('rise', 'fall'):
            s, b = res[(DRIVERS['pre-skew'], c)][edge], res[(DRIVERS['balanced'], c)][edge]
            ok = s['q'] < b['q']
            if not ok:
                worse.append(f'{c} {edge}')
            tag = c + (' (informative)' if CORNERS[c]['informative'] else '')
            lines.append(f"| {tag} | data {edge} | {s['q']:.3g} | {b['q']:.3g} | {'yes' if ok else 'NO'} | "
                         f"{s['non_overlap']:.3f} / {b['non_overlap']:.3f} | {s['delay']:.3f} / {b['delay']:.3f} |")
    lines += ['', 'With pre-skew the crowbar charge is lower at every corner and edge.' if not worse else
              'Pre-skew does NOT lower the crowbar charge at: ' + ', '.join(worse) + '.', '']
    if pairs:
        pair_lines, pair_res, _ = pair_table(pairs, pair_corners, jobs)
        lines += pair_lines
        res.update(pair_res)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text('\n'.join(lines))
    return path, res


if __name__ == '__main__':
    print(report()[0])
