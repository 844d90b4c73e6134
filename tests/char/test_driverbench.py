"""The driver table (reports/drivers.md) regenerates from the extracted driver blocks; every rate sweep ends on
a measured closed eye; the stated targets are in the table and every missed one stands in reports/unmet.md;
the DC test holds; the eye measure fails a damaged waveform."""
from pathlib import Path

import numpy as np
import pytest

from odslice.char import driverbench

REPO = Path(__file__).resolve().parents[2]
UNMET = REPO / 'reports' / 'unmet.md'


@pytest.fixture(scope='module')
def table(tmp_path_factory, extracted):
    path = tmp_path_factory.mktemp('drivers') / 'drivers.md'
    path, res = driverbench.report(path=path)
    return path, res


def test_driver_table_regenerates(table):
    path, res = table
    assert path.read_text() == (REPO / 'reports' / 'drivers.md').read_text()
    for (name, corner), row in res.items():
        assert row['swing'] > 0.2 and row['max_rate'] >= driverbench.START_RATE, (name, corner, row)


def test_every_sweep_ends_on_a_closed_eye(table):
    """The maximum rate is a measured figure: the eye at max_rate is open, at the next grid rate closed."""
    _, res = table
    for key, row in res.items():
        assert row['first_closed'] is not None, key
        assert row['eyes'][row['max_rate']] >= driverbench.EYE_FRACTION > row['eyes'][row['first_closed']], key
        assert abs(row['first_closed'] / row['max_rate'] - 2 ** 0.5) < 0.02, key


def test_targets_stated_and_misses_in_unmet(table):
    path, res = table
    text = path.read_text()
    assert '## Targets' in text and '## CMLDRV bias over corners' in text
    rows = [ln for ln in text.splitlines() if ln.endswith('| yes |') or ln.endswith('| NO |')]
    assert len(rows) == 1 + 2 + 2 * len(driverbench.CML_CORNERS)
    for corner in driverbench.CML_CORNERS:
        assert f'| CMLDRV tail current, {corner} |' in text
    unmet = UNMET.read_text()
    for ln in rows:
        if ln.endswith('| NO |'):
            figure = ln.split('|')[1].strip()
            assert figure in unmet, f'missed target not in reports/unmet.md: {figure}'


def test_x8_speed_target_met_and_fails_a_slow_copy(table):
    """INVDRV_X8 with its own predriver is at least as fast as INVDRV_X4 at ss_125 (edge and max rate); the same
    rows with X8's edge and rate worse than X4's (e.g. X8 driven by PREDRV_X4, as before PREDRV_X8) are a miss."""
    _, res = table
    fast, ref, cn = driverbench.SPEED_TARGET
    rows = [t for t in driverbench.targets(res, {}) if t[0].startswith(f'{fast} <- ')]
    assert len(rows) == 2 and all(ok for *_, ok in rows), rows
    slow = dict(res)
    slow[(fast, cn)] = dict(res[(fast, cn)], edge_ns=res[(ref, cn)]['edge_ns'] * 1.5,
                            max_rate=round(res[(ref, cn)]['max_rate'] / 2 ** 0.5))
    bad = [t for t in driverbench.targets(slow, {}) if t[0].startswith(f'{fast} <- ')]
    assert len(bad) == 2 and not any(ok for *_, ok in bad), bad


def test_dc_test_passes(extracted):
    for name in driverbench.LOADS:
        ok, text = driverbench.dc_test(name)
        assert ok, (name, text)


def test_pattern_holds_every_prbs5_window():
    p = driverbench.prbs(5)
    assert len(p) == 31 and sum(p) == 16
    sampled = driverbench.PATTERN[driverbench.SKIP - 4:]
    windows = {tuple(sampled[k:k + 5]) for k in range(len(sampled) - 4)}
    assert len(windows) == 31      # every non-zero 5-bit history is seen by some sampled bit


def test_eye_closes_on_a_stuck_output():
    """An output stuck at its last value has no eye; a clean copy of the bits has a full one."""
    bits, ui = driverbench.PATTERN, 10.0
    t = np.arange(0, len(bits) * ui, ui / 50)
    clean = np.array([bits[int(x // ui)] for x in t], dtype=float)
    assert driverbench.eye(t, clean, bits, ui)[0] > 0.99
    stuck = np.ones_like(clean)
    assert driverbench.eye(t, stuck, bits, ui)[0] <= 0


def test_library_gives_driver_datasheet(extracted):
    from odslice import Library
    text = Library('odslice').cell('CMLDRV').datasheet()
    assert text.startswith('# CMLDRV\n') and '| CMLDRV | tt_27 |' in text and '| CMLDRV | ss_125 |' in text
