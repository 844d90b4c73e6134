"""Delay, output transition, internal energy and input capacitance of one arc over the NLDM grid, in every
sensitizing state of its side inputs: one ngspice run steps a .control loop over the states and grid points (alter
side inputs, load and input pulse, tran, meas); the points whose output did not settle are re-run with a 4x
longer window."""
from pathlib import Path

from ...errors import OdsliceError
from ...library import catalog
from ...paths import BUILD
from ...tech.corners import corner
from ..grid import SLEW_HI, SLEW_LO
from ...verify.ngspice import records, render, run
from ..netlists import bench_head, pin_level
from ..grid import LOADS, SLEWS

RETRIES = 3               # each retry of an unsettled grid point lengthens its window 4x
SETTLED = 0.02            # output within 2 % of the rail before the next edge / the end
# maximum steps per window. Measured against 4000-8000-step references (NAND2_X1, NOR4_X1, NOR4_X2, BUF_X1,
# PREDRV_X4, LSUP_X1; 63 points each, tt_27): 1000 fixed steps with the default CHGTOL 1e-14 C were within 0.06 %
# except at slow inputs into light loads, where a few steps spanned a fast output edge (1.3 % in NOR4_X1 cell_fall,
# 1.9 % in BUF_X1 fall_transition at 1 ns / 2 fF); 150 steps with CHGTOL 1e-17 C stay within 0.5 % everywhere,
# at 1/1.4 to 1/2 of the CPU
STEPS = 150


def n6(x):
    return f'{x:.6g}'


def _point(slew, load, drive, stretch):
    """Timing of one grid point (ns): input ramp, settle time before each edge, window and maximum step.
    The edges are resolved by the simulator's truncation-error control, made effective on fF nodes by the arc
    bench's CHGTOL (arc.j2); the maximum step (STEPS per window) only bounds the flat stretches."""
    tr = slew / (SLEW_HI - SLEW_LO)
    settle = stretch * (0.3 + 2 * tr + 80.0 * load / drive)
    td = 0.05
    t2 = td + tr + settle
    stop = t2 + tr + settle
    step = stop / STEPS
    return dict(slew=slew, load=load, td=n6(td), tr=n6(tr), pw=n6(settle), t2=n6(t2), stop=n6(stop),
                step=n6(step), end=n6(stop - 2 * step), per=n6(10 * stop))


def _good(row, arc, v):
    d1, t1, d2, t2, e1, e2, q1, q2, v1, v2 = row[:10]
    want1 = v if arc.out1 == 'rise' else 0.0
    want2 = v - want1
    # a failed meas leaves -1 (s); delays may be legitimately negative (slow input, light load)
    return (min(d1, d2) > -1e-3 and min(t1, t2) > 0 and abs(v1 - want1) < SETTLED * v and abs(v2 - want2) < SETTLED * v)


def sim_states(cell, states, corner_name, grid=None, workroot=None, name=None):
    """Simulate every state (Arc of one input -> output pair) over the grid [(slew ns, load pF), ...] in one
    ngspice run (the side inputs are altered between grid points); returns ({arc: {(slew, load): values}},
    sims run). values: cell_rise, cell_fall, rise_transition, fall_transition (ns), rise_power, fall_power (pJ),
    cap_rise, cap_fall (pF)."""
    c = corner(corner_name)
    states = list(states)
    first = states[0]
    if any((a.pin, a.out) != (first.pin, first.out) for a in states):
        raise OdsliceError(f'{cell}: one bench simulates the states of one input -> output pair only')
    grid = grid or [(s, l) for s in SLEWS for l in LOADS]
    drive = max(1, catalog.entry(cell)['drive'])
    workdir = Path(workroot or BUILD / 'char' / corner_name) / f'{cell}_{name or first.key}'
    v = c['vddio']
    side_pins = [p for p, _ in first.side]
    todo = [(a, s, l) for a in states for s, l in grid]
    out, sims = {a: {} for a in states}, 0
    for attempt in range(RETRIES + 1):
        pts = [dict(_point(s, l, drive, 4 ** attempt), side=a.side, out1=a.out1, out2=a.out2) for a, s, l in todo]
        deck = render('arc.j2', **bench_head(cell, c, f'arc bench {first.pin} -> {first.out}'), pin=first.pin,
                       out=first.out, states=states, side_pins=side_pins, points=pts)
        stdout, ran = run(deck, workdir, name=f'bench{attempt or ""}', reuse=True)
        rows = records(stdout, 'RES', workdir)
        sims += len(pts) if ran else 0
        retry = []
        for k, (a, s, l) in enumerate(todo):
            row = rows.get(k)
            if row is None or len(row) not in (10, 12) or not _good(row, a, v):
                retry.append((a, s, l))
                continue
            out[a][(s, l)] = _values(row, a, v, l, pin_level(cell, a.pin, c), c['vdd'])
        todo = retry
        if not todo:
            return out, sims
    bad = [(a.when, s, l) for a, s, l in todo[:3]]
    raise OdsliceError(f'{cell} {first.pin}->{first.out} at {corner_name}: no clean edges at (state, slew, load) '
                       f'{bad} after {RETRIES} longer windows; see {workdir}/bench.log')


def sim_arc(cell, arc, corner_name, grid=None, workroot=None):
    """One state of one arc over the grid: ({(slew, load): values}, sims run)."""
    res, sims = sim_states(cell, [arc], corner_name, grid, workroot)
    return res[arc], sims


def _values(row, arc, v, load, vin=None, vdd=None):
    d1, t1, d2, t2, e1, e2, q1, q2, _, _ = row[:10]
    e_out1, e_out2 = -v * e1 * 1e12, -v * e2 * 1e12  # pJ drawn from VDDIO over each edge window
    load_e = load * v * v                            # pJ into the load on a rising output
    first = {'rise': ('cell_rise', 'rise_transition', 'rise_power'),
             'fall': ('cell_fall', 'fall_transition', 'fall_power')}
    res = {}
    for (d, t, e, out) in ((d1, t1, e_out1, arc.out1), (d2, t2, e_out2, arc.out2)):
        kd, kt, kp = first[out]
        res[kd], res[kt] = d * 1e9, t * 1e9
        res[kp] = e - (load_e if out == 'rise' else 0.0)
    if len(row) == 12:  # a level shifter: the core supply's energy per edge (no load term: the load is on VDDIO)
        e3, e4 = row[10:]
        for (e, out) in ((e3, arc.out1), (e4, arc.out2)):
            res[f'{out}_power_vdd'] = -vdd * e * 1e12
    vin = vin or v  # the input's swing: charge / swing (a level shifter's A swings to VDD)
    res['cap_rise'] = -q1 / vin * 1e12
    res['cap_fall'] = q2 / vin * 1e12
    return res
