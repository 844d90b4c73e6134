"""Delay, output transition, internal energy and input capacitance of one arc over the NLDM grid: one ngspice run
steps a .control loop over the grid points (alter load and input pulse, tran, meas); a point whose output did
not settle is re-run with a 4x longer window."""
from pathlib import Path

from ...errors import OdsliceError
from ...library import catalog
from ...paths import BUILD
from ...tech.corners import corner
from ..grid import SLEW_HI, SLEW_LO
from ...verify.ngspice import records, render, run
from ..netlists import bench_head
from ..grid import LOADS, SLEWS

RETRIES = 3               # each retry of an unsettled grid point lengthens its window 4x
SETTLED = 0.02            # output within 2 % of the rail before the next edge / the end


def n6(x):
    return f'{x:.6g}'


def _point(slew, load, drive, stretch):
    """Timing of one grid point (ns): input ramp, settle time before each edge, window and maximum step.
    The step resolves the faster of the input ramp and a rough output transition (~25 steps across it)."""
    tr = slew / (SLEW_HI - SLEW_LO)
    settle = stretch * (0.3 + 2 * tr + 80.0 * load / drive)
    td = 0.05
    t2 = td + tr + settle
    stop = t2 + tr + settle
    step = stop / 1000
    return dict(slew=slew, load=load, td=n6(td), tr=n6(tr), pw=n6(settle), t2=n6(t2), stop=n6(stop),
                step=n6(step), end=n6(stop - 2 * step), per=n6(10 * stop))


def _good(row, arc, v):
    d1, t1, d2, t2, e1, e2, q1, q2, v1, v2 = row
    want1 = v if arc.out1 == 'rise' else 0.0
    want2 = v - want1
    # a failed meas leaves -1 (s); delays may be legitimately negative (slow input, light load)
    return (min(d1, d2) > -1e-3 and min(t1, t2) > 0 and abs(v1 - want1) < SETTLED * v and abs(v2 - want2) < SETTLED * v)


def sim_arc(cell, arc, corner_name, grid=None, workroot=None):
    """Simulate one arc over the grid [(slew ns, load pF), ...]; returns ({(slew, load): values}, sims run).
    values: cell_rise, cell_fall, rise_transition, fall_transition (ns), rise_power, fall_power (pJ),
    cap_rise, cap_fall (pF)."""
    c = corner(corner_name)
    grid = grid or [(s, l) for s in SLEWS for l in LOADS]
    drive = max(1, catalog.entry(cell)['drive'])
    workdir = Path(workroot or BUILD / 'char' / corner_name) / f'{cell}_{arc.key}'
    v = c['vddio']
    todo, out, sims = list(grid), {}, 0
    for attempt in range(RETRIES + 1):
        pts = [_point(s, l, drive, 4 ** attempt) for s, l in todo]
        deck = render('arc.j2', **bench_head(cell, c, f'arc bench {arc.pin} -> {arc.out}'), pin=arc.pin,
                       sense=arc.sense, side=dict(arc.side), points=pts, out=arc.out, out1=arc.out1, out2=arc.out2)
        stdout, ran = run(deck, workdir, name=f'bench{attempt or ""}')
        rows = records(stdout, 'RES', workdir)
        sims += len(pts) if ran else 0
        retry = []
        for k, (s, l) in enumerate(todo):
            row = rows.get(k)
            if row is None or len(row) != 10 or not _good(row, arc, v):
                retry.append((s, l))
                continue
            out[(s, l)] = _values(row, arc, v, l)
        todo = retry
        if not todo:
            return out, sims
    raise OdsliceError(f'{cell} {arc.pin}->{arc.out} at {corner_name}: no clean edges at (slew, load) {todo[:3]} after '
                       f'{RETRIES} longer windows; see {workdir}/bench.log')


def _values(row, arc, v, load):
    d1, t1, d2, t2, e1, e2, q1, q2, _, _ = row
    e_out1, e_out2 = -v * e1 * 1e12, -v * e2 * 1e12  # pJ drawn from VDDIO over each edge window
    load_e = load * v * v                            # pJ into the load on a rising output
    first = {'rise': ('cell_rise', 'rise_transition', 'rise_power'),
             'fall': ('cell_fall', 'fall_transition', 'fall_power')}
    res = {}
    for (d, t, e, out) in ((d1, t1, e_out1, arc.out1), (d2, t2, e_out2, arc.out2)):
        kd, kt, kp = first[out]
        res[kd], res[kt] = d * 1e9, t * 1e9
        res[kp] = e - (load_e if out == 'rise' else 0.0)
    res['cap_rise'] = -q1 / v * 1e12
    res['cap_fall'] = q2 / v * 1e12
    return res
