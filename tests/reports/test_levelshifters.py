"""The level-shifter report (reports/levelshifters.md, .json): regenerated rows equal the committed ones, the
enable cell is held low with VDD off and without glitches on a VDD ramp, every corner switches at 100 MHz, and
every miss of the library's 2 ns function step stands in reports/unmet.md. A damaged LSUP_EN_X1 (its NOR gated by
EN instead of !EN) must fail the power-sequencing check."""
import re
from pathlib import Path

import pytest

from odslice.char import levelshift
from odslice.char.netlists import x_line
from odslice.library import catalog, cdl
from odslice.reports import levelshifters
from odslice.tech.corners import ls_corners

REPO = Path(__file__).resolve().parents[2]
DATA = levelshifters.committed()


def test_report_covers_every_cell_and_corner():
    assert DATA is not None, 'reports/levelshifters.json missing: make levelshifters'
    got = {(r['cell'], r['corner']) for r in DATA['rows']}
    assert got == {(c, k) for c in levelshift.CELLS for k in ls_corners()}
    assert levelshifters.markdown(DATA) == (REPO / 'reports' / 'levelshifters.md').read_text()


def test_every_corner_switches_at_100_mhz():
    bad = [(r['cell'], r['corner'], r['function_detail']) for r in DATA['rows'] if not r['function']]
    assert bad == []
    assert all(r['vdd_min'] is not None and r['vdd_min'] < r['vdd'] for r in DATA['rows'])


def test_two_ns_misses_are_recorded_in_unmet():
    """A miss of the library's 2 ns function step is a target missed: reports/unmet.md names cell and corner."""
    unmet = (REPO / 'reports' / 'unmet.md').read_text()
    row = next((ln for ln in unmet.splitlines() if ln.startswith('| Level shifters: post-extraction function')), '')
    for r in DATA['rows']:
        if not r['function_2ns']:
            assert re.search(rf"{r['cell']}[^|]*\b{re.escape(r['corner'])}\b", row), (r['cell'], r['corner'])


def test_enable_cell_held_low_with_vdd_off():
    rows = [r for r in DATA['off'] if r['cell'] == 'LSUP_EN_X1']
    assert rows
    for r in rows:
        v = levelshifters.off_verdict(r)
        assert v['held_low'] and not v['glitch'] and not v['grows'], r


def test_off_row_regenerates(extracted, tmp_path, monkeypatch):
    monkeypatch.setattr(levelshift, 'OUT', tmp_path)
    fresh = levelshift.off_row('LSUP_EN_X1', ls_corners()['tt_27'])
    assert fresh == next(r for r in DATA['off'] if (r['cell'], r['corner']) == ('LSUP_EN_X1', 'tt_27'))


def _schematic(swap_enable):
    sub = cdl.parse(catalog.cdl_path('LSUP_EN_X1'), 'LSUP_EN_X1')
    lines = []
    for d in sub.devices:
        if swap_enable and d.name in ('MN4', 'MP4'):   # the NOR's enable input: EN instead of !EN
            d = type(d)(**{**d.__dict__, 'g': 'EN'})
        lines.append(x_line(d))
    text = '\n'.join([f'.subckt LSUP_EN_X1 {" ".join(sub.pins)}'] + lines + ['.ends'])
    return text, 'schematic' + (' (damaged: NOR gated by EN)' if swap_enable else ''), sub.pins, 10


@pytest.mark.parametrize('damaged', [False, True])
def test_enable_damage_fails_power_sequencing(tmp_path, monkeypatch, damaged):
    monkeypatch.setattr(levelshift, 'OUT', tmp_path)
    r = levelshift.off_row('LSUP_EN_X1', ls_corners()['tt_27'], net=_schematic(damaged))
    v = levelshifters.off_verdict(r)
    assert (v['held_low'] and not v['glitch']) is (not damaged), r
