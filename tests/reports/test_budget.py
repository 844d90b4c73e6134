"""The CI budget: the README's cost-model tables are the model's (odslice/reports/budget.py), the model counts the
library it is given, and the CPU of every test goes to the stage the model names."""
import types
from pathlib import Path

import cpu_stages
from odslice.char.arcs import states
from odslice.library import catalog, cdl
from odslice.paths import README
from odslice.reports import budget


def test_readme_budget_tables_are_the_model():
    text = README.read_text()
    assert '<!-- budget-table:begin -->' in text
    assert budget.render(text) == text, 'README CI-budget tables are stale: run `make readme`'


def test_units_count_states_times_devices_of_each_kind():
    u = budget.units()
    devices = {c: len(cdl.parse(catalog.cdl_path(c), c).devices) for c in catalog.CELLS
               if catalog.entry(c)['kind'] in catalog.DEVICE_KINDS}
    comb = sum(len(states(c)) * devices[c] for c, e in catalog.CELLS.items() if e['kind'] == 'logic')
    ls = sum(len(states(c)) * devices[c] for c, e in catalog.CELLS.items() if e['kind'] == 'ls')
    assert (u['comb'], u['ls']) == (comb, ls)
    assert u['seq_grid'] == sum(devices[c] for c, e in catalog.CELLS.items() if e['kind'] == 'seq')
    # DFFR_X1: 6 constraint kinds x 2 x 2 slew pairs, 3 pulse widths, one clear arc; DFF_X1: 4 kinds, 2 pulses
    assert budget.units()['seq_search'] == 24 * devices['DFFR_X1'] + 16 * devices['DFF_X1'] \
        + 16 * devices['DLATCH_X1']
    # the clear cases run for every flip-flop with a clear (DFFR_X1) at tt_27, ss_125, ff_m40 and ss_150
    assert u['clear_corners'] == 4 * sum(bool(e.get('seq', {}).get('clear')) for e in catalog.CELLS.values()) == 4


def test_model_grows_with_the_library_and_the_array_with_pairs():
    u = budget.units()
    two = budget.scaled(2 * u['cells'])
    one, double = budget.predicted_stages(u), budget.predicted_stages(two)
    assert double['char regeneration'] == 2 * one['char regeneration']
    drc_fixed = budget.FIXED['drc']
    assert abs((double['drc'] - drc_fixed) - 4 * (one['drc'] - drc_fixed)) < 1e-6
    assert budget.ci_minutes(u['cells']) < budget.ci_minutes(u['cells'] + 20) < budget.ci_minutes(u['cells'] + 40)
    assert abs(budget.ci_minutes() - sum(one.values()) / budget.CORES / 60) < 1e-9


def test_every_test_folder_is_a_stage_of_the_model():
    tests = Path(cpu_stages.__file__).resolve().parent
    item = lambda p: types.SimpleNamespace(path=tests / p)  # noqa: E731
    assert cpu_stages.stage_of(item('block/test_flow.py')) == 'block'
    assert cpu_stages.stage_of(item('test_cli.py')) == 'top'
    folders = {p.name for p in tests.iterdir() if p.is_dir() and any(p.glob('test_*.py'))}
    assert folders | {'top'} | set(cpu_stages.SESSION_FIXTURES.values()) <= set(budget.predicted_stages())
