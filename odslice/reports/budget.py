"""The CI budget: a cost model of the test session's CPU time, per cell and per corner, from which the README's
CI-time table is written (`make readme`) and against which every CI run prints its own CPU by stage
(tests/cpu_stages.py).

Units are counted from the catalog (cells, their CDL devices, arc states, sequential searches); the coefficients
are CPU seconds measured on this project's `chip` machines (README, CI budget). Characterization cost grows with
(arc states x devices) per corner, the kit checks with the cells and (the abutment array) with the pairs of row
cells, the block flows and reports with their count."""
import re

from ..char import arcs, characterize
from ..char.measure import sequential
from ..library import catalog, cdl
from ..paths import README
from ..tech.corners import CORNERS
from ..verify.cells import abutment_cells

CORES = 2                  # CI's CPUs (developers' guide: a 2-core machine)
TARGET_MIN = 35            # CI budget (minutes on CORES) kept for the cells still to come
CHAR_CORNERS = 2           # tt_27 and ss_125 are characterized again in every CI run

# characterization, CPU s per corner: the per-job CPU of `odslice char --corner tt_27` (50 cells) split the cost by
# kind; the scale is that of the regeneration in a quiet 2-core CI run (3822 CPU s for both corners, 71ea8a8)
CHAR = {
    'comb': 0.83,          # per arc state x device: the 63-point NLDM grid of one sensitizing state
    'ls': 0.97,            # the same for a level shifter (two supplies)
    'seq_grid': 2.32,      # per device: the clock-to-Q grid (plus seq_arc for each clear or data arc)
    'seq_arc': 1.94,       # per device: the clear arc's or a latch's data arc's grid
    'seq_search': 0.24,    # per device per constraint search (one kind at one slew pair, 14 cases)
    'seq_pulse': 0.19,     # per device per minimum-pulse-width search
    'leak': 0.17,          # per cell: leakage in every input state
}
# the rest of the session, CPU s (measured: tests/cpu_stages.py in a quiet 2-core CI run, fresh clone of 71ea8a8)
PER_CELL = {
    'build': 14.7,         # drawing (lclayout or klayout.db), kit DRC in context rows, kit LVS: 735 s / 50 cells
    'pex': 0.84,           # Magic RC extraction and netgen against the CDL
    'verify': 3.5,         # the post-extraction function walk at tt_27 and ss_125
}
CLEAR_CORNER = 31.0        # tests/verify/test_clear.py: the clear cases of one cell with a clear at one corner
DRC_PAIR = 0.042           # the abutment array's kit DRC, per ordered pair of row cells
RESIM = 0.88               # tests/char: the independent re-simulation, per arc state per corner
# the block flows the tests run (each: synthesis or a netlist, OpenROAD or ORFS, kit DRC and LVS, OpenSTA)
FLOWS = ('demo_predrv strip', 'padbank', 'parity_met', 'one_row', 'wheel_mux', 'ORFS gate_row', 'pad slice',
         'reg_fails', 'recovery_fails', 'all_met')
PER_FLOW = 67.1            # 671 CPU s / 10 flows
REPORTS = ('crowbar', 'kit comparison', 'level shifters (off-row)', 'temperature (one cell)')
PER_REPORT = 47.8          # 191 CPU s / 4 reports regenerated
FIXED = {'drc': 22.0,      # one kit DRC run (its start-up on an empty row, measured)
         'verify': 235.0,  # the damaged copies' kit DRC batch and LVS runs (205), the clear cases' damaged copies (30)
         'char': 297.0,    # driver table, datasheets, sequential benches, the loaded-core check
         'layout': 229.0, 'views': 15.0, 'tech': 9.0, 'top': 30.0, 'lvs': 0.0}


def _devices(cell):
    return len(cdl.parse(catalog.cdl_path(cell), cell).devices)


def units():
    """Counts of today's library that the model multiplies: cells, row cells, arc states x devices by kind,
    sequential devices by measurement."""
    u = dict(cells=len(catalog.CELLS), comb=0, ls=0, states=0, seq_grid=0, seq_arc=0, seq_search=0,
             seq_pulse=0, leak=0, row_cells=len(abutment_cells(catalog.CELLS)), clear_corners=0)
    for cell, e in catalog.CELLS.items():
        kind = e['kind']
        if kind in catalog.DEVICE_KINDS + ('antenna',):
            u['leak'] += 1
        if kind in catalog.LOGIC_KINDS:
            n = len(arcs.states(cell))
            u['states'] += n
            u['comb' if kind == 'logic' else 'ls'] += n * _devices(cell)
        if kind == 'seq':
            d = _devices(cell)
            tasks = characterize.seq_tasks(cell)
            u['seq_grid'] += d
            u['seq_arc'] += d * sum(t in ('clear', 'data') for t in tasks)
            searches = len(characterize.constraint_kinds(cell)) * len(sequential.CONSTRAINT_SLEWS) ** 2
            u['seq_search'] += d * searches
            u['seq_pulse'] += d * len(characterize.pulse_kinds(cell))
            u['clear_corners'] += len(CORNERS) if e['seq'].get('clear') else 0
    return u


def char_corner(u=None):
    """CPU s to characterize one corner."""
    u = u or units()
    return sum(CHAR[k] * u[k] for k in CHAR)


def predicted_stages(u=None):
    """{stage: CPU s} of one CI run for the library the units describe (default: today's catalog)."""
    u = u or units()
    out = dict(FIXED)
    for stage, c in PER_CELL.items():
        out[stage] = out.get(stage, 0.0) + c * u['cells']
    out['drc'] += DRC_PAIR * u['row_cells'] ** 2
    out['verify'] += CLEAR_CORNER * u['clear_corners']
    out['block'] = PER_FLOW * len(FLOWS)
    out['reports'] = PER_REPORT * len(REPORTS)
    out['char'] += RESIM * u['states'] * CHAR_CORNERS
    out['char regeneration'] = CHAR_CORNERS * char_corner(u)
    return out


def scaled(n, u=None):
    """The units of a library of n cells with today's mix (every count in proportion)."""
    u = u or units()
    return {k: v * n / u['cells'] for k, v in u.items()}


def ci_minutes(n=None, u=None):
    """Predicted CI minutes on CORES for a library of n cells (default: today's) with the mix of the units u
    (default: today's): CPU over cores."""
    u = u or units()
    return sum(predicted_stages(u if n is None else scaled(n, u)).values()) / CORES / 60


STAGE_UNITS = [  # (stage, what it grows with, unit key, CPU s per unit)
    ('char regeneration', 'arc states x devices, two corners (combinational)', 'comb', CHAR_CORNERS * CHAR['comb']),
    ('char regeneration', 'arc states x devices, two corners (level shifters)', 'ls', CHAR_CORNERS * CHAR['ls']),
    ('char regeneration', 'sequential devices: clock-to-Q grid, two corners', 'seq_grid',
     CHAR_CORNERS * CHAR['seq_grid']),
    ('char regeneration', 'sequential devices x clear / data arcs, two corners', 'seq_arc',
     CHAR_CORNERS * CHAR['seq_arc']),
    ('char regeneration', 'sequential devices x constraint searches, two corners', 'seq_search',
     CHAR_CORNERS * CHAR['seq_search']),
    ('char regeneration', 'sequential devices x pulse-width searches, two corners', 'seq_pulse',
     CHAR_CORNERS * CHAR['seq_pulse']),
    ('char regeneration', 'cells with leakage states, two corners', 'leak', CHAR_CORNERS * CHAR['leak']),
    ('build', 'cells (draw, kit DRC in context, kit LVS)', 'cells', PER_CELL['build']),
    ('drc', 'ordered pairs of row cells (abutment array)', 'pairs', DRC_PAIR),
    ('pex', 'cells', 'cells', PER_CELL['pex']),
    ('verify', 'cells (function walk, two corners)', 'cells', PER_CELL['verify']),
    ('verify', 'cells with a clear x corners (the clear cases)', 'clear_corners', CLEAR_CORNER),
    ('char', 'arc states x two corners (independent re-simulation)', 'resim', RESIM),
    ('block', 'flows: ' + ', '.join(FLOWS), 'flows', PER_FLOW),
    ('reports', 'reports regenerated: ' + ', '.join(REPORTS), 'reports', PER_REPORT),
]


def readme_table():
    """The README's CI-budget tables: the model by stage for today's library, and CI time against cell count."""
    u = units()
    counts = dict(u, pairs=u['row_cells'] ** 2, resim=u['states'] * CHAR_CORNERS, flows=len(FLOWS),
                  reports=len(REPORTS))
    out = ['| stage | grows with | units today | CPU s per unit | CPU s today |', '|---|---|---|---|---|']
    for stage, what, key, coef in STAGE_UNITS:
        out.append(f'| {stage} | {what} | {counts[key]:g} | {coef:g} | {counts[key] * coef:.0f} |')
    for stage, cpu in sorted(FIXED.items()):
        if cpu:
            out.append(f'| {stage} | fixed | - | - | {cpu:.0f} |')
    total = sum(predicted_stages(u).values())
    out.append(f'| all | | | | {total:.0f} CPU s = {total / CORES / 60:.1f} min on {CORES} cores |')
    out += ['', '| cells (today\'s mix) | CPU s | CI minutes on 2 cores |', '|---|---|---|']
    for n in (u['cells'], u['cells'] + 20, u['cells'] + 40, u['cells'] + 60):
        minutes = ci_minutes(n, u)
        out.append(f'| {n:.0f} | {minutes * CORES * 60:.0f} | {minutes:.1f} |')
    return '\n'.join(out)


MARK = 'budget-table'


def render(text):
    """README text with its budget section regenerated."""
    pat = re.compile(rf'(<!-- {MARK}:begin -->\n).*?(<!-- {MARK}:end -->)', re.S)
    return pat.sub(lambda m: m.group(1) + readme_table() + '\n' + m.group(2), text)


def main():
    README.write_text(render(README.read_text()))
    print(f'wrote the CI-budget tables of {README}')


if __name__ == '__main__':
    main()
