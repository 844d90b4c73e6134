"""Crowbar report: the predriver driving its intended output pair and a pad load. Crowbar charge is the
charge that flows from VDDIO to VSS through both output devices at once: the integral of min(I_p, I_n)
over each output transition. With pre-skew (PREDRV_X1) and without (PREDRV_BAL_X1), per corner."""
from pathlib import Path

import numpy as np

from .. import parallel
from ..paths import BUILD, REPORTS
from ..tech.corners import CORNERS, corner
from ..verify.ngspice import render, run_ngspice
from .netlists import bench_head, cell_netlist

REPORT = REPORTS / 'crowbar.md'
PAIR = dict(wp=40, ngp=8, wn=20, ngn=4)      # intended output pair of PREDRV_X1 (its CDL comment)
C_LOAD_PF = 5.0                               # external pad load
C_PAD_PF = 0.22                               # sg13g2_IOPadIn pad pin, kit typ Liberty (0.220657 pF)
DRIVERS = {'pre-skew': 'PREDRV_X1', 'balanced': 'PREDRV_BAL_X1'}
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
    run_ngspice(deck, work)
    d = np.loadtxt(work / 'crowbar.dat', skiprows=1)
    t, va, vpg, vng, vpad, ip, inn = (d[:, k] for k in range(7))
    t = t * 1e9
    i_p = ip            # VDDIO -> PFET source: enters the sense source's + node, positive when conducting
    i_n = inn           # NFET source -> VSS: enters the sense source's + node, positive when conducting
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
        out[edge] = dict(q=q, non_overlap=non_overlap, delay=t_pad - t_in)
    return out


def _job(args):
    return args, simulate(*args)


def report(corners=('tt_27', 'ss_125', 'ff_m40', 'ss_150'), jobs=0, path=REPORT):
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
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text('\n'.join(lines))
    return path, res


if __name__ == '__main__':
    print(report()[0])
