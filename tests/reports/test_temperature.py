"""The temperature report: its generator re-run on one cell reproduces that cell's committed rows (the whole
report is `make temperature`, too slow for CI), and the numbers behave physically."""
from pathlib import Path

from odslice import parallel
from odslice.reports import temperature

REPO = Path(__file__).resolve().parents[2]
CELL = 'INV_X1'


def test_temperature_rows_regenerate_for_one_cell(extracted):
    data = temperature.collect([CELL], jobs=parallel.cpus())
    committed = (REPO / 'reports' / 'temperature.md').read_text().splitlines()
    for row in temperature.rows(CELL, data[CELL]):
        assert row in committed, row
    s = temperature.summarize(CELL, data[CELL])
    for t in temperature.TEMPS:
        assert s['worst_delay'][('ss', t)] > s['worst_delay'][('ff', t)], t  # slow model slower at every T
    for m, _ in temperature.MODELS:
        leak = [s['leak'][(m, t)] for t in temperature.TEMPS]
        assert leak == sorted(leak), (m, leak)  # leakage grows with temperature
    assert s['spread'][0] > 1


def test_report_names_an_inversion():
    """Synthetic data where the arc is slowest at ss -40 C: the report must say so."""
    temps = (-40, 27, 125)
    delay = {(m, t): (1.0 if m == 'ss' else 0.5) * (1.5 if t == -40 and m == 'ss' else 1.0)
             for m, _ in temperature.MODELS for t in temps}
    data = {'X': {'delay': {('A', 'cell_rise'): delay, ('A', 'cell_fall'): {k: 0.1 for k in delay}},
                  'leak': {k: 1.0 + k[1] / 1000 for k in delay}}}
    drow, _ = temperature.rows('X', data['X'], temps)
    assert '| ss_m40 | A rise |' in drow
    text = temperature.render(data, temps)
    assert 'Cells with an arc not slowest at ss_125: X.' in text
