"""The timing reader and verdict of odslice/block/sta.py on reports with unequal path groups in both orders
(tests/block/timing_cases.py), its refusals (exit 2, never a pass) on output it cannot read, and planted faults:
copies of the package whose reader takes the first path group instead of the worst must fail the same checks."""
import subprocess
import sys
from pathlib import Path

import pytest

import planted
import timing_cases as cases
import odslice.block.padslice  # noqa: F401  (the package's modules the checks read)
import odslice.block.sta  # noqa: F401
from odslice import block
from odslice.block import padslice, sta
from odslice.errors import OdsliceError

HERE = Path(__file__).resolve().parent
CHECKS = [n for n in dir(cases) if n.startswith('check_')]


@pytest.mark.parametrize('check', CHECKS)
def test_reader(check):
    getattr(cases, check)(block)


# ------------------------------------------------------------------------------------------ refusals
def _met():
    spec = cases.CASES['all met']
    return cases.ordered(spec, 'reg')


@pytest.mark.parametrize('damage, why', [
    (lambda t: '\n'.join(ln for ln in t.splitlines() if not ln.startswith('ODSLICE_WORST\tss_125\tmin')),
     'no hold result for corner ss_125'),
    (lambda t: t.replace('ODSLICE_WORST\ttt_27\tmax\t0.3', 'ODSLICE_WORST\ttt_27\tmax\t-0.3'),
     'is not the worst slack OpenSTA reports'),
    (lambda t: t.replace('ODSLICE_WORST\ttt_27\tmax\t0.3', 'ODSLICE_WORST\ttt_27\tmax\tnan0.3'), 'is not a number'),
    (lambda t: '\n'.join(ln for ln in t.splitlines() if not ln.startswith('ODSLICE_PATH\tss_125\tmax')),
     'is not the worst slack OpenSTA reports'),
    (lambda t: t.replace('ODSLICE_DRV_TOTAL\t0\t0', 'ODSLICE_DRV_TOTAL\t1\t0'), 'not OpenSTA\'s count'),
    (lambda t: '\n'.join(ln for ln in t.splitlines() if not ln.startswith('ODSLICE_DRV_TOTAL')),
     'no max transition / capacitance count'),
    (lambda t: t.split('ODSLICE_DRV_BEGIN\tss_125')[0], 'no max transition / capacitance check for corner ss_125'),
    (lambda t: t + t, 'reported twice'),
    (lambda t: '', 'no setup result for corner tt_27'),
])
def test_unreadable_output_is_an_error(damage, why):
    """Whatever the reader cannot read as a whole is an OdsliceError (odslice exits 2), never a verdict."""
    good = _met()
    assert not sta.timing_failures(sta.read_timing(good, cases.CORNERS), 1.0)
    with pytest.raises(OdsliceError, match=why):
        sta.read_timing(damage(good), cases.CORNERS)


def test_no_constrained_path_is_not_met():
    """A corner where OpenSTA times nothing (sta::worst_slack is INF): nothing to sign off, so not met."""
    text = '\n'.join([f'ODSLICE_WORST\t{c}\t{mm}\t1.0000000433293989e+39' for c in cases.CORNERS
                      for mm in ('max', 'min')] + [ln for c in cases.CORNERS for ln in cases.drv_block(c)]
                     + ['ODSLICE_DRV_TOTAL\t0\t0'])
    res = sta.read_timing(text, cases.CORNERS)
    assert res['tt_27']['slack'] is None and res['ss_125']['hold_slack'] is None
    bad = sta.timing_failures(res, 1.0)
    assert len(bad) == 4 and all('no constrained' in b for b in bad), bad


# ------------------------------------------------------------------------------------------ planted faults
ORIG = "ps = sorted(paths.get((c, mm), []), key=lambda p: p['slack'])"
FIRST = "ps = paths.get((c, mm), [])"
NO_CROSS_CHECK = ("AGREE_NS = 1e-5 ", "AGREE_NS = float('inf') ")
WORST_PAD = "worst = max(r['paths'], key=lambda p: p['delay'], default=None)"
# plant: ([(file under odslice/block, old, new)], checks that must fail)
PLANTS = {
    # the reader takes the first group OpenSTA printed (its cross-check with sta::worst_slack stays)
    'first group': ([('sta.py', ORIG, FIRST)], ['check_worst_of_every_group', 'check_unequal_corners']),
    # the same with the cross-check gone: the checks of the verdict alone must still see it
    'first group, no cross-check': ([('sta.py', ORIG, FIRST), ('sta.py', *NO_CROSS_CHECK)],
                                    ['check_worst_of_every_group', 'check_unequal_corners', 'check_edges']),
    # the best group instead of the worst
    'best group': ([('sta.py', ORIG, "ps = sorted(paths.get((c, mm), []), key=lambda p: -p['slack'])"),
                    ('sta.py', *NO_CROSS_CHECK)], ['check_worst_of_every_group', 'check_unequal_corners']),
    # the verdict lets a slack of -0.001 ns pass (a tolerance below zero)
    'verdict tolerance': ([('sta.py', 'elif r[key] < 0:', 'elif r[key] < -0.001:')], ['check_edges']),
    # the pad slice takes the first path to PAD, or the earliest
    'pad slice first path': ([('padslice.py', WORST_PAD, "worst = r['paths'][0] if r['paths'] else None")],
                             ['check_pad_slice_worst_path']),
    'pad slice earliest path': ([('padslice.py', WORST_PAD,
                                  "worst = min(r['paths'], key=lambda p: p['delay'], default=None)")],
                                ['check_pad_slice_worst_path']),
}

RUNNER = """
import sys, traceback
sys.path.insert(0, {tests!r})
import timing_cases as cases
import odslice.block.sta, odslice.block.padslice
from odslice import block
assert block.sta.__file__.startswith({copy!r}), block.sta.__file__
failed = []
for name in [n for n in dir(cases) if n.startswith('check_')]:
    try:
        getattr(cases, name)(block)
    except Exception as e:
        failed.append(name + ': ' + type(e).__name__ + ': ' + str(e)[:200])
print('\\n'.join(failed))
"""


@pytest.mark.parametrize('plant', sorted(PLANTS))
def test_planted_reader_faults_are_caught(tmp_path, plant):
    """A patched copy of the package (never a switch in odslice/): the named checks fail on it, and the same
    checks pass on the package itself (test_reader)."""
    edits, must_fail = PLANTS[plant]
    pairs = {}
    for name, old, new in edits:
        pairs.setdefault(f'block/{name}', []).append((old, new))
    root = planted.copy(tmp_path, pairs)
    r = subprocess.run([sys.executable, '-c', RUNNER.format(tests=str(HERE), copy=str(root / 'odslice'))],
                       capture_output=True, text=True, cwd=root,
                       env={'PYTHONPATH': str(root), 'PATH': '/usr/bin:/bin', 'PDK_ROOT': '/opt/pdk', 'HOME': str(root)})
    assert r.returncode == 0, r.stderr[-3000:]
    failed = {ln.split(':')[0] for ln in r.stdout.splitlines() if ln}
    assert set(must_fail) <= failed, (plant, r.stdout)


def test_pad_slice_output_that_does_not_read_is_an_error():
    good = cases.pad_report(range(4))
    assert padslice.read_pad_paths(good, cases.CORNERS)['ss_125']['delay'] > 0
    with pytest.raises(OdsliceError, match='did not end'):
        padslice.read_pad_paths(good.replace('ODSLICE_PADPATH_END\tss_125', ''), cases.CORNERS)
    with pytest.raises(OdsliceError, match='is not a number'):
        padslice.read_pad_paths(good.replace('\t1.73\t', '\tx1.73\t'), cases.CORNERS)


def test_pad_slice_missing_path_fails_the_slice():
    """A PAD edge that no input reaches (the driver never pulls that way) fails the slice, each input alone."""
    for drop in range(4):
        text = cases.pad_report([i for i in range(4) if i != drop])
        sta_ = padslice.read_pad_paths(text, cases.CORNERS)
        res = dict(drt_violations=0, antenna_violations=0, drc_total=0, drc={}, lvs_match=True, lvs_problems=[],
                   width=80.0, pad_pitch=80.0, sta=sta_)
        inp, edge = cases.PAD_PATHS[drop][:2]
        bad = padslice.failures(res)
        assert bad == [f'STA {c}: no path to PAD from {inp} {edge}' for c in cases.CORNERS], bad
    res['sta'] = padslice.read_pad_paths(cases.pad_report(range(4)), cases.CORNERS)
    assert padslice.failures(res) == []
