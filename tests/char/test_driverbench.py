"""The driver table (reports/drivers.md) regenerates from the extracted driver blocks; the DC test holds; the
eye measure fails a damaged waveform."""
from pathlib import Path

import numpy as np

from odslice.char import driverbench

REPO = Path(__file__).resolve().parents[2]


def test_driver_table_regenerates(tmp_path, extracted):
    path, res = driverbench.report(path=tmp_path / 'drivers.md')
    assert path.read_text() == (REPO / 'reports' / 'drivers.md').read_text()
    for (name, corner), row in res.items():
        assert row['swing'] > 0.2 and row['max_rate'] >= driverbench.RATES[0], (name, corner, row)


def test_dc_test_passes(extracted):
    for name in driverbench.LOADS:
        ok, text = driverbench.dc_test(name)
        assert ok, (name, text)


def test_eye_closes_on_a_stuck_output():
    """An output stuck at its last value has no eye; a clean copy of the bits has a full one."""
    bits, ui = driverbench.prbs7(), 10.0
    t = np.arange(0, len(bits) * ui, ui / 50)
    clean = np.array([bits[int(x // ui)] for x in t], dtype=float)
    assert driverbench.eye(t, clean, bits, ui)[0] > 0.99
    stuck = np.ones_like(clean)
    assert driverbench.eye(t, stuck, bits, ui)[0] <= 0


def test_library_gives_driver_datasheet(extracted):
    from odslice import Library
    text = Library('odslice').cell('CMLDRV').datasheet()
    assert text.startswith('# CMLDRV\n') and '| CMLDRV | tt_27 |' in text and '| CMLDRV | ss_125 |' in text
