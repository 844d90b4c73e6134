"""Temperature report: per logic cell, delay and leakage from -40 to 150 C at the slow and the fast models (each
with its corner's supplies: mos_ss at the ss_125 supplies, mos_ff at the ff_m40 supplies), one grid point, every
arc in every sensitizing state; the slowest corner named per cell, the arcs whose slowest signed-off corner is not
ss_125 (inversion), and the ff_m40 -> ss_125 delay spread. reports/temperature.md (committed) and
build/temperature/temperature.png. `make temperature`; a test regenerates one cell's rows."""
import argparse
import sys
import time
from pathlib import Path

from .. import parallel
from ..char.arcs import timings
from ..char.measure.delay import sim_states
from ..char.measure.leakage import sim_leakage
from ..char.sweep import SWEEP_POINT
from ..errors import OdsliceError
from ..library import catalog
from ..paths import BUILD, REPORTS
from ..tech.corners import CORNERS

REPORT = REPORTS / 'temperature.md'
PLOT = BUILD / 'temperature' / 'temperature.png'
POINT = SWEEP_POINT                      # (input slew ns, load pF)
TEMPS = (-40, 0, 27, 85, 125, 150)       # C; above 125 C informative
MODELS = (('ff', 'ff_m40'), ('ss', 'ss_125'))  # model -> the corner whose section and supplies it uses
SIGNED_OFF_MAX = 125                     # C: the highest signed-off temperature


def corner_name(model, temp):
    return f'temp_{model}_{temp:g}'


def _register(model, temp):
    """A corner for (model, temp) in this process (the workers register their own)."""
    base = dict(MODELS)[model]
    name = corner_name(model, temp)
    CORNERS.setdefault(name, dict(CORNERS[base], temp=temp, informative=temp > SIGNED_OFF_MAX))
    return name


def _job(job):
    cell, model, temp, what = job
    name = _register(model, temp)
    root = BUILD / 'temperature' / 'runs' / name
    if what == 'leak':
        leak, _ = sim_leakage(cell, name, workroot=root)
        return job, sum(leak.values()) / len(leak)
    tm = next(t for t in timings(cell) if t.key == what)
    res, _ = sim_states(cell, tm.states, name, grid=[POINT], workroot=root)
    # the arc's worst state per output edge
    return job, {k: max(r[POINT][k] for r in res.values()) for k in ('cell_rise', 'cell_fall')}


def logic_cells():
    return [c for c, e in sorted(catalog.CELLS.items()) if e['kind'] == 'logic']


def collect(cells=None, jobs=0, temps=TEMPS):
    """{cell: {'delay': {(arc key, edge): {(model, temp): ns}}, 'leak': {(model, temp): pW}}}."""
    cells = cells or logic_cells()
    todo = [(c, m, t, w) for c in cells for m, _ in MODELS for t in temps
            for w in ['leak'] + [tm.key for tm in timings(c)]]
    out = {c: {'delay': {}, 'leak': {}} for c in cells}
    for _, (job, val), err in parallel.run(_job, todo, jobs, 'temperature ', log=None):
        if err:
            raise err
        cell, model, temp, what = job
        if what == 'leak':
            out[cell]['leak'][(model, temp)] = val
        else:
            for edge in ('cell_rise', 'cell_fall'):
                out[cell]['delay'].setdefault((what, edge), {})[(model, temp)] = val[edge]
    return out


def summarize(cell, data, temps=TEMPS):
    """The numbers of one cell's report rows."""
    d = data['delay']
    corners = [(m, t) for m, _ in MODELS for t in temps]
    worst_delay = {k: max(v[k] for v in d.values()) for k in corners}  # the cell's slowest arc edge per corner
    slowest = max(corners, key=lambda k: worst_delay[k])
    signed = [k for k in corners if k[1] <= SIGNED_OFF_MAX]
    inverted = sorted(f'{a} {e.replace("cell_", "")}' for (a, e), v in d.items()
                      if any(v[k] > v[('ss', SIGNED_OFF_MAX)] for k in signed))
    spread = [v[('ss', SIGNED_OFF_MAX)] / v[('ff', -40)] for v in d.values()]
    return dict(worst_delay=worst_delay, slowest=slowest, inverted=inverted, spread=(min(spread), max(spread)),
                leak=data['leak'], worst_leak=max(corners, key=lambda k: data['leak'][k]))


def _name(k):
    m, t = k
    return f'{m}_{"m" if t < 0 else ""}{abs(t):g}'


def rows(cell, data, temps=TEMPS):
    """(delay row, leakage row) of the report's two tables for one cell."""
    s = summarize(cell, data, temps)
    corners = [(m, t) for m, _ in MODELS for t in temps]
    inv = ', '.join(s['inverted']) or 'none'
    lo, hi = s['spread']
    drow = (f'| {cell} | ' + ' | '.join(f'{s["worst_delay"][k] * 1e3:.0f}' for k in corners)
            + f' | {_name(s["slowest"])} | {inv} | {lo:.2f}-{hi:.2f} |')
    lrow = (f'| {cell} | ' + ' | '.join(f'{s["leak"][k]:.3g}' for k in corners) + f' | {_name(s["worst_leak"])} |')
    return drow, lrow


def render(data, temps=TEMPS):
    corners = [(m, t) for m, _ in MODELS for t in temps]
    head = ' | '.join(_name(k) for k in corners)
    sep = '|---' * (len(corners) + 1)
    ff, ss = (CORNERS[b] for _, b in MODELS)
    d_rows, l_rows = zip(*(rows(c, data[c], temps) for c in data))
    inv = [c for c in data if summarize(c, data[c], temps)['inverted']]
    text = ['# Temperature: delay and leakage from -40 to 150 C, slow and fast models', '',
            'Generated by `make temperature` (odslice/reports/temperature.py) on the extracted netlists; the plot is '
            'build/temperature/temperature.png. '
            f'Models: ss = {ss["section"]} at VDDIO {ss["vddio"]} V, ff = {ff["section"]} at VDDIO {ff["vddio"]} V '
            f'(the supplies of ss_125 and ff_m40); above {SIGNED_OFF_MAX} C informative. Delay: 50 % in -> 50 % '
            f'out at input slew {POINT[0]} ns (20-80 %) and load {POINT[1] * 1e3:g} fF; every arc in every '
            'sensitizing side-input state, the worst state per arc and output edge. Leakage: mean over the input '
            'states (pW).', '',
            '## Delay (ps): the cell\'s slowest arc edge', '',
            f'Columns: model_temperature. Slowest: the corner of the largest delay (-40..150 C). Not slowest at ss_125: '
            f'the arc edges (pin, output edge) whose slowest signed-off corner (-40..{SIGNED_OFF_MAX} C, both '
            'models) is not ss_125 (a temperature or process inversion). Spread: delay at ss_125 / delay at ff_m40, '
            'smallest-largest over the arc edges.', '',
            f'| cell | {head} | slowest | not slowest at ss_125 | spread ss_125 / ff_m40 |',
            f'{sep}|---|---|---|', *d_rows, '',
            f'Cells with an arc not slowest at ss_125: {", ".join(inv) or "none"}.', '',
            '## Leakage (pW, mean of the input states)', '',
            f'| cell | {head} | largest |', f'{sep}|---|', *l_rows, '']
    return '\n'.join(text)


def plot(data, temps=TEMPS, path=PLOT):
    import matplotlib
    matplotlib.use('Agg')
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(13, 5))
    for cell in data:
        s = summarize(cell, data[cell], temps)
        for (m, _), style in zip(MODELS, ('--', '-')):
            line, = axes[0].plot(temps, [s['worst_delay'][(m, t)] * 1e3 for t in temps], style,
                                 label=cell if m == 'ss' else None)
            axes[1].semilogy(temps, [max(s['leak'][(m, t)], 1e-6) for t in temps], style, color=line.get_color())
    for ax, title in zip(axes, ('slowest arc delay / ps (solid ss, dashed ff)', 'leakage / pW (solid ss, dashed ff)')):
        ax.set_title(title, fontsize=9)
        ax.set_xlabel('temperature / C')
        ax.axvspan(SIGNED_OFF_MAX, max(temps) + 1, color='0.9')
    axes[0].legend(fontsize=6, ncol=2)
    fig.suptitle(f'odslice: input slew {POINT[0]} ns, load {POINT[1] * 1e3:g} fF', fontsize=10)
    fig.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return path


def report(path=REPORT, cells=None, jobs=0):
    t0 = time.time()
    data = collect(cells, jobs)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(data))
    png = plot(data)
    print(f'wrote {path} and {png} in {time.time() - t0:.0f} s')
    return path, data


def main(argv=None):
    ap = argparse.ArgumentParser(prog='python -m odslice.reports.temperature', description=__doc__.split('\n')[0])
    ap.add_argument('--jobs', type=int, default=0)
    args = ap.parse_args(argv)
    try:
        report(jobs=args.jobs)
    except OdsliceError as e:
        print(f'odslice: error: {e}', file=sys.stderr)
        return 2
    return 0


if __name__ == '__main__':
    sys.exit(main())
