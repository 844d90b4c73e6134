"""The committed reports regenerate from source: the kit comparison (from the committed tt_27 Liberty) and the
crowbar report (predriver benches on the extracted netlists, four corners)."""
import re
from pathlib import Path

from odslice.char import crowbar
from odslice.reports import kitcompare

REPO = Path(__file__).resolve().parents[2]


def test_kit_comparison_regenerates(tmp_path):
    fresh = kitcompare.report(tmp_path / 'kit_comparison.md').read_text()
    assert fresh == (REPO / 'reports' / 'kit_comparison.md').read_text()
    assert re.search(r'Geometric mean: area ratio [0-9.]+ over \d+ cells, delay ratio [0-9.]+', fresh)


def test_crowbar_report_regenerates_and_skew_helps(tmp_path, extracted):
    path, res = crowbar.report(path=tmp_path / 'crowbar.md')
    fresh = path.read_text()
    assert fresh == (REPO / 'reports' / 'crowbar.md').read_text()
    for corner in ('tt_27', 'ss_125', 'ff_m40', 'ss_150'):
        for edge in ('rise', 'fall'):
            skew, bal = res[('PREDRV_X1', corner)][edge], res[('PREDRV_BAL_X1', corner)][edge]
            assert skew['q'] < bal['q'], (corner, edge)
            assert skew['non_overlap'] > 0, (corner, edge)


def test_crowbar_table_flags_a_corner_where_skew_does_not_help(tmp_path, monkeypatch):
    """Swap the two drivers: the report must name the corners where the 'pre-skew' one is worse."""
    monkeypatch.setattr(crowbar, 'DRIVERS', {'pre-skew': 'PREDRV_BAL_X1', 'balanced': 'PREDRV_X1'})
    path, _ = crowbar.report(corners=('tt_27',), path=tmp_path / 'crowbar.md')
    assert 'Pre-skew does NOT lower the crowbar charge at: tt_27 rise, tt_27 fall.' in path.read_text()
