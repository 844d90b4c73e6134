"""`odslice block` on clocked RTL of our own with an asynchronous reset (tests/cases/rtl/areset_*.v): the verdict
judges the worst path of every path group (the clock group's register paths and the asynchronous group's
recovery / removal) at every corner, exits 1 naming the path that fails whichever group it lies in, and exits 0
only when every group is met. An independent reading of the same routed design (OpenSTA's report_checks text,
every path group, parsed here without odslice's reader) must agree with the verdict's numbers.

The three flows run at once, each as its own `odslice block` process."""
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from odslice.block import sta
from odslice.paths import BUILD, REPO

RTL = REPO / 'tests' / 'cases' / 'rtl'
ACC = RTL / 'areset_acc.v'          # long register-to-register path, reset straight from its port
DECODE = RTL / 'areset_decode.v'    # long recovery path (decoded clear), short register paths
# measured on the routed strips (ss_125 worst): areset_acc at 2.5 ns: register path -0.96 ns, recovery +2.4 ns;
# at 4.5 ns: every group met (register path +0.91 ns); areset_decode at 1.5 ns: recovery -0.56 ns, register paths
# >= +0.26 ns
REG_FAILS, ALL_MET, RECOVERY_FAILS = 2.5, 4.5, 1.5
ODSLICE = [sys.executable, '-m', 'odslice.cli']


@pytest.fixture(scope='module')
def runs(built):
    jobs = {'reg_fails': (ACC, REG_FAILS), 'all_met': (ACC, ALL_MET), 'recovery_fails': (DECODE, RECOVERY_FAILS)}
    out = {n: BUILD / 'block' / f'pytest_timing_{n}' for n in jobs}
    procs = {n: subprocess.Popen(ODSLICE + ['block', str(src), '--period', str(p), '--out', str(out[n])],
                                 stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, cwd=REPO)
             for n, (src, p) in jobs.items()}
    res = {}
    for n, p in procs.items():
        so, se = p.communicate()
        rj = out[n] / 'result.json'
        res[n] = dict(rc=p.returncode, stdout=so, stderr=se, result=json.loads(rj.read_text()) if rj.is_file() else None)
    return res


def _result(r, rc):
    assert r['rc'] == rc and r['result'], r['stdout'][-3000:] + r['stderr'][-2000:]
    res = r['result']
    # the strip itself is clean: timing is the only thing judged here
    assert res['drc_total'] == 0 and res['lvs_match'] and res['drt_violations'] == 0, (res['drc'], res['lvs_problems'])
    assert set(res['sta']) == set(sta.CORNERS)
    return res


def _groups(res, side):
    """{(corner, group): slack} of one side from the result's per-group list."""
    return {(c, p['group']): p['slack'] for c, r in res['sta'].items() for p in r['paths'] if p['side'] == side}


def test_register_path_fails_while_recovery_passes(runs):
    res = _result(runs['reg_fails'], 1)
    setup = _groups(res, 'setup')
    assert all(setup[(c, 'asynchronous')] > 0 for c in sta.CORNERS), setup
    failing = [c for c in sta.CORNERS if setup[(c, 'clk')] < 0]
    assert failing, setup
    for c in failing:
        p = res['sta'][c]['setup_path']
        assert (p['group'], p['check']) == ('clk', 'setup') and p['start'].endswith('/Q'), p
        assert re.search(rf"FAILED: setup slack {p['slack']:.3f} ns at {c} for a {REG_FAILS:g} ns period: worst path "
                         rf"{re.escape(p['start'])} -> {re.escape(p['end'])} \(clk group, setup\)",
                         runs['reg_fails']['stdout']), runs['reg_fails']['stdout'][-2000:]
    report = Path(res['report']).read_text()
    assert 'NOT signed off' in report and '| asynchronous | recovery |' in report and '| clk | setup |' in report


def test_recovery_fails_while_register_paths_pass(runs):
    res = _result(runs['recovery_fails'], 1)
    setup, hold = _groups(res, 'setup'), _groups(res, 'hold')
    assert all(setup[(c, 'clk')] > 0 and hold[(c, 'clk')] > 0 for c in sta.CORNERS), (setup, hold)
    failing = [c for c in sta.CORNERS if setup[(c, 'asynchronous')] < 0]
    assert failing, setup
    for c in failing:
        p = res['sta'][c]['setup_path']
        assert (p['group'], p['check']) == ('asynchronous', 'recovery') and p['end'].endswith('/RN'), p
        assert f"FAILED: setup slack {p['slack']:.3f} ns at {c} for a {RECOVERY_FAILS:g} ns period: worst path " \
               f"{p['start']} -> {p['end']} (asynchronous group, recovery)" in runs['recovery_fails']['stdout']


def test_every_group_met_exits_0(runs):
    res = _result(runs['all_met'], 0)
    assert res['failures'] == []
    for side in ('setup', 'hold'):
        g = _groups(res, side)
        assert {k[1] for k in g} == {'clk', 'asynchronous'} and all(v >= 0 for v in g.values()), (side, g)
    assert '| verdict | signed off |' in Path(res['report']).read_text()


def _independent_worst(log_text):
    """{(corner, 'max'|'min'): least slack} from plain report_checks text: every 'slack (MET|VIOLATED)' line of
    every path group, the corner from each path's 'Corner:' line."""
    out = {}
    for block in re.split(r'\n(?=Startpoint: )', log_text):
        c = re.search(r'^Corner: (\S+)', block, re.M)
        t = re.search(r'^Path Type: (max|min)', block, re.M)
        s = re.search(r'^\s*(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)', block, re.M)
        if c and t and s:
            key = (c.group(1), t.group(1))
            out[key] = min(out.get(key, float('inf')), float(s.group(1)))
    return out


@pytest.mark.parametrize('name', ['reg_fails', 'recovery_fails', 'all_met'])
def test_verdict_agrees_with_report_checks(runs, name, tmp_path):
    """The same routed strip timed again by OpenSTA's own report_checks (one worst path per group, all groups,
    every corner), read by a parser written here: its least slack per corner and side is the verdict's."""
    res = runs[name]['result']
    assert res, runs[name]['stderr'][-2000:]
    out = Path(res['out'])
    design = res['design_name']
    lines = ['define_corners ' + ' '.join(sta.CORNERS)]
    lines += [f'read_liberty -corner {c} {sta.liberty(c)}' for c in sta.CORNERS]
    lines += [f'read_db {out / (design + ".odb")}', f'read_sdc {out / (design + ".sdc")}',
              'set_wire_rc -signal -layer Metal3', 'set_wire_rc -clock -layer Metal3', 'estimate_parasitics -placement']
    lines += [f'report_checks -corner {c} -path_delay {mm} -group_path_count 1 -digits 4'
              for c in sta.CORNERS for mm in ('max', 'min')]
    (tmp_path / 'check.tcl').write_text('\n'.join(lines) + '\n')
    p = subprocess.run(['openroad', '-no_init', '-no_splash', '-exit', str(tmp_path / 'check.tcl')],
                       capture_output=True, text=True, cwd=tmp_path)
    assert p.returncode == 0, p.stderr[-2000:]
    worst = _independent_worst(p.stdout)
    assert set(worst) == {(c, mm) for c in sta.CORNERS for mm in ('max', 'min')}, sorted(worst)
    for c in sta.CORNERS:
        assert worst[(c, 'max')] == pytest.approx(res['sta'][c]['slack'], abs=1e-4), (c, worst)
        assert worst[(c, 'min')] == pytest.approx(res['sta'][c]['hold_slack'], abs=1e-4), (c, worst)
