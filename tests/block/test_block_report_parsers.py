"""The OpenROAD log reader of odslice/block/openroad.py (issue 45, item 4): the flow prints each ODSLICE_* count
once, so a count printed twice (unequal, in both orders) or not at all is an OdsliceError naming the log, never the
first or the last. Planted faults: copies of the package whose reader takes one of them fail the check
(tests/planted.py). OpenROAD is not run: a fake tool runner prints the log.
(It mirrors odslice/block/ and belongs in tests/block/, which was another change's while this one was written.)"""
import subprocess

import pytest

import planted
from odslice.block import openroad

LOG = ['ODSLICE_STEP global_route 1700000000000', 'ODSLICE_TIMING before_repair wns -0.12 slew_viol 3 cap_viol 0',
       'ODSLICE_TIMING after_repair wns 0.05 slew_viol 0 cap_viol 0', 'ODSLICE_ANTENNA_GRT 2',
       'ODSLICE_STEP detailed_route 1700000004000', 'ODSLICE_DRT_VIOLATIONS 0', 'ODSLICE_ANTENNA_DRT 0',
       'ODSLICE_STEP done 1700000009000']


def _read(tmp, lines):
    """run_openroad with a fake OpenROAD that prints LINES (exit 0)."""
    def fake_run(cmd, tool, **kw):
        return subprocess.CompletedProcess(cmd, 0, stdout='\n'.join(lines) + '\n', stderr='')
    with planted.patched(openroad.toolrun, 'run', fake_run):
        return openroad.run_openroad(tmp / 'flow.tcl', tmp)


def _twice(mark, good, bad):
    """The log with the MARK line given twice: good then bad, and bad then good (in the place of the original)."""
    k = next(i for i, ln in enumerate(LOG) if ln.startswith(mark + ' '))
    return [LOG[:k] + [a, b] + LOG[k + 1:] for a, b in ((good, bad), (bad, good))]


def check_one_log_reads_as_printed(tmp):
    res = _read(tmp, LOG)
    assert (res['drt_violations'], res['antenna_before_repair'], res['antenna_violations']) == (0, 2, 0), res
    assert res['timing']['after_repair'] == dict(wns=0.05, slew_violations=0, cap_violations=0), res
    assert res['steps'] == {'global_route': 4.0, 'detailed_route': 5.0}, res


def check_router_count_once(tmp):
    """ODSLICE_DRT_VIOLATIONS 0 and 7 (a second routing pass), in both orders; and none."""
    for log in _twice('ODSLICE_DRT_VIOLATIONS', 'ODSLICE_DRT_VIOLATIONS 0', 'ODSLICE_DRT_VIOLATIONS 7'):
        err = planted.refused(lambda: _read(tmp, log))
        assert 'router violation count 2 times' in err and str(tmp / 'openroad.log') in err, err
    err = planted.refused(lambda: _read(tmp, [ln for ln in LOG if not ln.startswith('ODSLICE_DRT_VIOLATIONS')]))
    assert 'router violation count 0 times' in err, err


def check_antenna_count_once(tmp):
    """ODSLICE_ANTENNA_DRT 0 and 3 in both orders: the strip's antenna verdict is not one of them."""
    for log in _twice('ODSLICE_ANTENNA_DRT', 'ODSLICE_ANTENNA_DRT 0', 'ODSLICE_ANTENNA_DRT 3'):
        err = planted.refused(lambda: _read(tmp, log))
        assert 'antenna check (check_antennas) 2 times (ODSLICE_ANTENNA_DRT)' in err, err


def check_timing_tag_once(tmp):
    """ODSLICE_TIMING after_repair with a met and a violated slack, in both orders."""
    met = 'ODSLICE_TIMING after_repair wns 0.05 slew_viol 0 cap_viol 0'
    violated = 'ODSLICE_TIMING after_repair wns -0.3 slew_viol 2 cap_viol 1'
    for log in _twice('ODSLICE_TIMING after_repair', met, violated):
        err = planted.refused(lambda: _read(tmp, log))
        assert 'timing after_repair twice' in err, err


CHECKS = sorted(n for n in dir() if n.startswith('check_'))


@pytest.mark.parametrize('check', CHECKS)
def test_reader(check, tmp_path):
    globals()[check](tmp_path)


# ------------------------------------------------------------------------------------------ planted faults
LAST = [('    if len(found) != 1:\n', '    if not found:\n'),
        ('    return int(found[0])\n', '    return int(found[-1])\n')]
PLANTS = {   # the reader as it was before issue 45 (the last of several), or taking the first
    'router count: the last': ('check_router_count_once', {'block/openroad.py': LAST}),
    'router count: the first': ('check_router_count_once', {'block/openroad.py': LAST[:1]}),
    'antenna count: the last': ('check_antenna_count_once', {'block/openroad.py': LAST}),
    'timing tag: the last': ('check_timing_tag_once', {'block/openroad.py': [
        ('        if m.group(1) in timing:\n', '        if False:\n')]}),
}


@pytest.mark.parametrize('plant', sorted(PLANTS))
def test_planted_fault_is_caught(tmp_path, plant):
    planted.caught(tmp_path, __file__, *PLANTS[plant])


def test_unplanted_copy_passes_every_check(tmp_path):
    """The control: an unedited copy passes every check in the same subprocess."""
    planted.control(tmp_path, __file__, CHECKS)
