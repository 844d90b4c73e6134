"""Temperature sweep of one cell: delay, output slew and leakage from -40 to 150 C at the tt and ss models, one
grid point, with a plot in build/sweep."""
import time

from .. import parallel
from ..errors import OdsliceError
from ..library import catalog
from ..paths import BUILD
from .arcs import arcs
from ..tech.corners import CORNERS
from .measure.delay import sim_arc
from .measure.leakage import sim_leakage

SWEEP_POINT = (0.1, 0.015)  # (slew ns, load pF) for the sweep table
SWEEP_SECTIONS = (('tt', 'tt_27'), ('ss', 'ss_125'))  # model section and supplies from these corners


def _sweep_job(job):
    cell, base, temp = job
    name = f'sweep_{base}_{temp:g}'
    CORNERS.setdefault(name, dict(CORNERS[base], temp=temp, informative=temp > 125))
    arc = arcs(cell)[0]
    root = BUILD / 'sweep' / 'runs' / name  # one folder per temperature: parallel runs never share one
    grid, n1 = sim_arc(cell, arc, name, grid=[SWEEP_POINT], workroot=root)
    leak, n2 = sim_leakage(cell, name, workroot=root)
    return job, (grid[SWEEP_POINT], sum(leak.values()) / len(leak)), n1 + n2


def sweep_main(cell, temps, jobs=0):
    """Print delay, output slew and leakage against temperature at mos_tt and mos_ss; plot build/sweep/CELL.png."""
    if catalog.entry(cell)['kind'] != 'logic':
        raise OdsliceError(f'{cell} has no timing arc to sweep; pick a logic cell (e.g. INV_X1)')
    todo = [(cell, base, float(t)) for _, base in SWEEP_SECTIONS for t in temps]
    n_jobs, jobs = jobs, todo
    rows, t0 = {}, time.time()
    for _, (job, val, _), err in parallel.run(_sweep_job, todo, n_jobs, 'sweep ', log=None):
        if err:
            raise err
        rows[job] = val
    arc = arcs(cell)[0]
    print(f'{cell} {arc.pin}->{arc.out} at slew {SWEEP_POINT[0]} ns, load {SWEEP_POINT[1]} pF '
          f'({time.time() - t0:.1f} s); * = informative (above 125 C)')
    print(f'{"models":7} {"VDDIO":>5} {"T/C":>6} {"rise/ns":>8} {"fall/ns":>8} {"tr/ns":>7} {"tf/ns":>7} {"leak/pW":>9}')
    for job in jobs:
        (g, leak), (_, base, t) = rows[job], job
        mark = '*' if t > 125 else ' '
        print(f'{CORNERS[base]["section"]:7} {CORNERS[base]["vddio"]:5.2f} {t:6.1f}{mark}{g["cell_rise"]:8.4f} '
              f'{g["cell_fall"]:8.4f} {g["rise_transition"]:7.4f} {g["fall_transition"]:7.4f} {leak:9.4g}')
    path = _sweep_plot(cell, jobs, rows)
    print(f'wrote {path}')
    return 0


def _sweep_plot(cell, jobs, rows):
    import matplotlib
    matplotlib.use('Agg')
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 3, figsize=(12, 3.6))
    for _, base in SWEEP_SECTIONS:
        js = [j for j in jobs if j[1] == base]
        ts = [j[2] for j in js]
        lab = f'{CORNERS[base]["section"]} {CORNERS[base]["vddio"]} V'
        axes[0].plot(ts, [rows[j][0]['cell_rise'] for j in js], 'o-', label=f'{lab} rise')
        axes[0].plot(ts, [rows[j][0]['cell_fall'] for j in js], 's--', label=f'{lab} fall')
        axes[1].plot(ts, [rows[j][0]['rise_transition'] for j in js], 'o-', label=f'{lab} rise')
        axes[1].plot(ts, [rows[j][0]['fall_transition'] for j in js], 's--', label=f'{lab} fall')
        axes[2].semilogy(ts, [max(rows[j][1], 1e-6) for j in js], 'o-', label=lab)
    for ax, title in zip(axes, ('delay / ns', 'output slew 20-80 % / ns', 'leakage / pW (mean of states)')):
        ax.set_title(title, fontsize=9)
        ax.set_xlabel('temperature / C')
        ax.axvspan(125, max(max(j[2] for j in jobs), 125) + 1, color='0.9', label='informative')
        ax.legend(fontsize=7)
    fig.suptitle(f'{cell}: slew {SWEEP_POINT[0]} ns, load {SWEEP_POINT[1]} pF', fontsize=10)
    fig.tight_layout()
    path = BUILD / 'sweep' / f'{cell}.png'
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return path
