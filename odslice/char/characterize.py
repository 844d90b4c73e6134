"""Characterization of the library: every arc over the NLDM grid and every leakage state, at each corner, in one
process pool sized from the usable CPUs; then one Liberty file per corner (views/odslice_<corner>.lib).

Conventions (also written into each Liberty header):
  delay 50 % input -> 50 % output; slew 20-80 % (index_1 is the 20-80 % input slew, the ramp is linear);
  internal energy (pJ) = VDDIO supply energy over the edge window minus C_load * VDDIO^2 on a rising output;
  input capacitance (pF) = charge delivered by the input source over an edge / VDDIO (at slew GRID_CAP);
  leakage (pW) = VDDIO * I(VDDIO) per input state (VDD has no devices).
Each arc (input -> output, every output the input affects) is simulated in every side-input state that makes
the output follow (or invert) the pin, all states of one arc in one ngspice run; the Liberty has a `when` arc
per state and an unconditional worst-case arc (odslice/char/liberty.py).
"""
import os
import resource
import time
from pathlib import Path

from .. import parallel
from ..errors import OdsliceError
from ..library import catalog
from ..paths import VIEWS
from .arcs import timings
from ..tech.corners import corner
from .grid import LOADS, SLEWS
from .liberty import write_liberty
from .measure import sequential
from .measure.delay import sim_states
from .measure.leakage import sim_leakage
from .measure.pincap import sim_pincap
from .netlists import NETLIST_ENV, cell_netlist
from ..verify.ngspice import REUSE_ENV


def seq_tasks(cell):
    """The measurements of a sequential cell (each one job): clock-to-Q, constraints, pulse widths, and the clear
    arc (ff with clear), the data arc (latch) or the data pin capacitance (ff)."""
    r = sequential.roles(cell)
    out = ['leak', 'c2q', 'constraints', 'mpw']
    out += ['clear'] if r['clear'] else []
    out += ['data'] if r['type'] == 'latch' else ['dcap']
    return out[1:]  # 'leak' is added with the logic cells


def constraint_kinds(cell):
    """The constraint searches of a sequential cell: setup and hold for both data edges, and recovery and removal of
    its clear."""
    r = sequential.roles(cell)
    return ['setup_r', 'setup_f', 'hold_r', 'hold_f'] + (['recovery', 'removal'] if r['clear'] else [])


def pulse_kinds(cell):
    """The minimum pulse widths of a sequential cell: clock high (latch: enable), clock low (ff) and clear low."""
    r = sequential.roles(cell)
    return ['clock_high'] + ([] if r['type'] == 'latch' else ['clock_low']) + (['clear_low'] if r['clear'] else [])


SEQ_TASKS = {
    'c2q': sequential.sim_c2q,
    'constraints': lambda cell, c: sequential.constraints(cell, c, constraint_kinds(cell)),
    'mpw': lambda cell, c: sequential.pulse_widths(cell, c, pulse_kinds(cell)),
    'clear': lambda cell, c: sequential.sim_arc_grid(cell, c, 'clear'),
    'data': lambda cell, c: sequential.sim_arc_grid(cell, c, 'data'),
    'dcap': sequential.data_pin_cap,
}


def _task(job):
    corner_name, cell, what = job
    if what == 'leak':
        return job, sim_leakage(cell, corner_name)
    if what == 'pincap':
        return job, sim_pincap(cell, corner_name)
    if what in SEQ_TASKS:
        res = SEQ_TASKS[what](cell, corner_name)
        return job, (res, 0)
    timing = next(t for t in timings(cell) if t.key == what)
    return job, sim_states(cell, timing.states, corner_name)


def corner_jobs(corner_name, cells=None):
    """One leakage run per cell and one run per (input, output) pair with all its sensitizing states; the
    longest runs first (states x netlist size), so that the pool does not end waiting on a long one. cells: a
    subset of the catalog (default: every cell)."""
    jobs = []
    for cell in sorted(cells or catalog.CELLS):
        kind = catalog.entry(cell)['kind']
        if kind in catalog.DEVICE_KINDS + ('antenna',):
            jobs.append((0, (corner_name, cell, 'leak')))
        if kind == 'antenna':  # no timing arcs: the input capacitance has its own bench
            jobs.append((0, (corner_name, cell, 'pincap')))
        if kind in catalog.LOGIC_KINDS:
            size = len(cell_netlist(cell)[0])
            jobs += [(len(t.states) * size, (corner_name, cell, t.key)) for t in timings(cell)]
        if kind == 'seq':  # the searches run longest: first
            size = 100 * len(cell_netlist(cell)[0])
            jobs += [(size, (corner_name, cell, what)) for what in seq_tasks(cell)]
    return [j for _, j in sorted(jobs, key=lambda x: -x[0])]


def run_pool(jobs, n_jobs, label=''):
    """Run jobs in the process pool; print progress per finished cell as it finishes. Returns ({job: result},
    sims); the results come in the order of jobs, whatever order the runs finish in."""
    results, sims, t0 = {}, 0, time.time()
    left = {}
    for j in jobs:
        left[j[:2]] = left.get(j[:2], 0) + 1
    cells = {'total': len(left), 'done': 0}

    def progress(job, _res, err):
        left[job[:2]] -= 1
        if left[job[:2]] == 0 and not err:
            cells['done'] += 1
            parallel.say(f'{label}[{job[0]}] cell {cells["done"]} of {cells["total"]} {job[1]} done, '
                         f'elapsed {time.time() - t0:.1f} s')

    for _, out, err in parallel.run(_task, jobs, n_jobs, log=None, progress=progress):
        if err:
            raise err
        job, (res, n) = out
        results[job], sims = res, sims + n
    return results, sims


def main(corners, jobs=0, outdir=None):
    """Characterize the library at each corner and write <outdir>/odslice_<corner>.lib. Returns 0.
    The committed Liberty (outdir views/) is written only from extracted netlists of every cell."""
    names = [corner(c)['name'] for c in dict.fromkeys(corners)]
    outdir = Path(outdir or VIEWS)
    if outdir.resolve() == VIEWS.resolve():
        schematic = [c for c, e in sorted(catalog.CELLS.items())
                     if e['kind'] in catalog.DEVICE_KINDS + ('antenna',)
                     and not cell_netlist(c)[1].startswith('extracted')]
        if schematic:
            raise OdsliceError(f'no extracted netlist for {", ".join(schematic[:5])}'
                               f'{" ..." if len(schematic) > 5 else ""}: the committed Liberty is characterized '
                               'from extracted netlists only; run `make pex` first (or give --out DIR for a '
                               'Liberty from the schematics)')
    n_jobs = parallel.jobs(jobs)
    t0 = time.time()
    all_jobs = [j for name in names for j in corner_jobs(name)]
    print(f'characterizing {len(catalog.CELLS)} cells at {", ".join(names)}: {len(all_jobs)} ngspice runs '
          f'on {n_jobs} processes; grid {len(SLEWS)}x{len(LOADS)}', flush=True)
    by_src = {}
    for cell in sorted(catalog.CELLS):
        by_src.setdefault(cell_netlist(cell)[1].split()[0], []).append(cell)
    for src, cells in sorted(by_src.items()):
        print(f'  {src} netlist ({NETLIST_ENV}={os.environ.get(NETLIST_ENV, "auto")}): {" ".join(cells)}')
    if os.environ.get(REUSE_ENV) == '1':
        print(f'{REUSE_ENV}=1: runs whose deck is unchanged in build/char are reused, not re-simulated')
    results, sims = run_pool(all_jobs, n_jobs)
    for name in names:
        path = Path(outdir) / f'odslice_{name}.lib'
        write_liberty(path, name, {j: r for j, r in results.items() if j[0] == name})
        print(f'wrote {path}')
    dt = time.time() - t0
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = cpu.ru_utime + cpu.ru_stime
    print(f'{sims} simulations (transient grid points + operating points) in {dt:.1f} s: '
          f'{sims / dt:.1f} simulations/s on {n_jobs} processes; ngspice CPU {cpu:.0f} s '
          f'({cpu / n_jobs:.0f} s per process; load average {os.getloadavg()[0]:.1f})')
    return 0
