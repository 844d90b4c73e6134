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
    for pre, drv in crowbar.PAIRS:
        for corner in crowbar.PAIR_CORNERS:
            for edge in ('rise', 'fall'):
                assert res[(pre, drv, corner)][edge]['non_overlap'] > 0, (pre, drv, corner, edge)
    assert 'The gate commands never overlap;' in fresh


def test_crowbar_table_flags_a_corner_where_skew_does_not_help(tmp_path, monkeypatch):
    """Swap the two drivers: the report must name the corners where the 'pre-skew' one is worse."""
    monkeypatch.setattr(crowbar, 'DRIVERS', {'pre-skew': 'PREDRV_BAL_X1', 'balanced': 'PREDRV_X1'})
    path, _ = crowbar.report(corners=('tt_27',), path=tmp_path / 'crowbar.md', pairs=())
    assert 'Pre-skew does NOT lower the crowbar charge at: tt_27 rise, tt_27 fall.' in path.read_text()


def test_crowbar_pair_flags_overlapping_gate_commands(extracted):
    """A damaged pair: INVDRV_X1's NG pin tied to PG (one command for both output gates, no non-overlap). The
    pair table must name the overlap and show a crowbar charge far above the intact pair's."""
    pair = [('PREDRV_X1', 'INVDRV_X1')]
    lines, bad, overlap = crowbar.pair_table(pair, ('tt_27',), damage='overlap')
    _, good, ok = crowbar.pair_table(pair, ('tt_27',))
    assert not ok and overlap == ['PREDRV_X1+INVDRV_X1 tt_27 rise', 'PREDRV_X1+INVDRV_X1 tt_27 fall']
    assert any(ln.startswith('The gate commands OVERLAP (crowbar) at:') for ln in lines)
    key = ('PREDRV_X1', 'INVDRV_X1', 'tt_27')
    for edge in ('rise', 'fall'):
        assert bad[key][edge]['q'] > 100 * good[key][edge]['q'], edge
