"""No clock decides a result: every external tool runs through odslice.toolrun with no wall-clock limit, under a
CPU-time hang guard per tool that sits 10x above its measured worst case and ends a run only with an error naming
itself. Gate cases on both sides of a guard, a guard that fires in a grandchild, and a source check of the package."""
import ast
import re
import subprocess
import sys
from pathlib import Path

import pytest

from odslice import toolrun
from odslice.errors import OdsliceError

PKG = Path(__file__).resolve().parents[1] / 'odslice'
SPIN = 'import time\nt = time.process_time()\nwhile time.process_time() - t < {s}: pass\nprint("done")\n'


def _spin(seconds):
    return [sys.executable, '-c', SPIN.format(s=seconds)]


@pytest.fixture
def guard_2s(monkeypatch, tmp_path):
    monkeypatch.setenv('ODSLICE_GUARD_PROBE', '2')
    return 2


def test_run_just_inside_the_guard_passes(guard_2s):
    r = toolrun.run(_spin(1.2), 'probe', label='spin 1.2 CPU-s')
    assert r.returncode == 0 and r.stdout == 'done\n'


def test_run_just_past_the_guard_fails_naming_it(guard_2s):
    with pytest.raises(toolrun.HangGuard, match=r'probe hang guard: a process passed 2 CPU-s .*odslice/toolrun\.py'):
        toolrun.run(_spin(3.0), 'probe', label='spin 3 CPU-s')


def test_guard_counts_cpu_not_wall_clock(guard_2s):
    """A run that sleeps 3 s (wall clock past the guard, no CPU) is not stopped: load and waiting never count."""
    r = toolrun.run([sys.executable, '-c', 'import time; time.sleep(3); print("slept")'], 'probe')
    assert r.returncode == 0 and r.stdout == 'slept\n'


def test_guard_reaches_a_grandchild(guard_2s):
    """The limit is inherited: a spinning child of the tool (as klayout under the kit's run_drc.py) is stopped, and
    the failing tool's error names the guard."""
    script = f'import subprocess, sys\nsys.exit(subprocess.run({_spin(3.0)!r}).returncode and 3)\n'
    with pytest.raises(toolrun.HangGuard, match='probe hang guard'):
        toolrun.run([sys.executable, '-c', script], 'probe')


def test_tool_failure_below_the_guard_is_the_tools_own(guard_2s):
    r = toolrun.run([sys.executable, '-c', 'import sys; sys.exit(4)'], 'probe')
    assert r.returncode == 4


@pytest.mark.parametrize('value', ['0', '-3', 'soon'])
def test_bad_guard_setting_is_a_usage_error(monkeypatch, value):
    monkeypatch.setenv('ODSLICE_GUARD_PROBE', value)
    with pytest.raises(OdsliceError, match='ODSLICE_GUARD_PROBE'):
        toolrun.run(['true'], 'probe')


def test_unknown_tool_has_no_guard():
    with pytest.raises(OdsliceError, match="no hang guard for tool 'nokit'"):
        toolrun.run(['true'], 'nokit')


def test_every_guard_is_ten_times_its_measured_worst_case():
    for tool, (guard, worst, where) in toolrun.GUARDS.items():
        assert worst > 0 and where, tool
        assert guard >= 10 * worst, f'{tool}: guard {guard} CPU-s is not 10x its measured worst case {worst} ({where})'


def test_cpu_time_is_logged(tmp_path, monkeypatch):
    monkeypatch.setattr(toolrun, 'LOGS', tmp_path)
    toolrun.run(_spin(0.3), 'probe', label='spin')
    worst = toolrun.worst_cases(tmp_path / 'tool_cpu.tsv')
    assert 0.25 <= worst['probe'][0] < 2 and worst['probe'][1] == 'spin', worst


# --- the package: no wall-clock limit anywhere --------------------------------------------------------------

def _calls(tree):
    return [n for n in ast.walk(tree) if isinstance(n, ast.Call)]


def wall_clock_findings(pkg):
    """Subprocess calls outside toolrun, `timeout=` arguments, CPU-second budgets and process clocks in a package
    tree: [file:line what]."""
    found = []
    for path in sorted(pkg.rglob('*.py')):
        rel = path.relative_to(pkg).as_posix()
        text = path.read_text()
        tree = ast.parse(text)
        for call in _calls(tree):
            f = call.func
            name = f.attr if isinstance(f, ast.Attribute) else getattr(f, 'id', '')
            owner = f.value.id if isinstance(f, ast.Attribute) and isinstance(f.value, ast.Name) else ''
            if owner == 'subprocess' and rel != 'toolrun.py':
                found.append(f'{rel}:{call.lineno} subprocess.{name}')
            for kw in call.keywords:
                if kw.arg == 'timeout':
                    found.append(f'{rel}:{call.lineno} timeout= in {name}()')
        for word in ('process_time', 'monotonic', 'RLIMIT_CPU', 'setrlimit', 'TimeoutExpired', 'signal.alarm'):
            for m in re.finditer(re.escape(word), text):
                found.append(f'{rel}:{text[:m.start()].count(chr(10)) + 1} {word}')
    return found


def test_no_wall_clock_limit_in_the_package():
    assert wall_clock_findings(PKG) == []


def test_planted_wall_clock_limit_is_found(tmp_path):
    """The source check above catches a planted timeout= (a copy of the package with one added)."""
    import shutil
    copy = tmp_path / 'odslice'
    shutil.copytree(PKG, copy, ignore=shutil.ignore_patterns('__pycache__'))
    p = copy / 'verify' / 'ngspice.py'
    p.write_text(p.read_text().replace("'ngspice', cwd=workdir, env=env,", "'ngspice', cwd=workdir, env=env, timeout=900,"))
    planted = [f for f in wall_clock_findings(copy) if f.startswith('verify/ngspice.py')]
    assert len(planted) == 1 and planted[0].endswith('timeout= in run()'), planted
    assert not [f for f in wall_clock_findings(PKG) if f.startswith('verify/ngspice.py')]


def test_prlimit_is_there():
    """The guard's one dependency (util-linux, which .ci/run installs by name when it is missing)."""
    r = subprocess.run(['prlimit', '--version'], capture_output=True, text=True)
    assert r.returncode == 0 and 'util-linux' in r.stdout, r.stdout + r.stderr


# --- the pool: results in the order of the items, whatever order the workers finish in ----------------------

def _finish_after_the_others(item):
    """Item 0 finishes only once items 1..3 have finished (marker files): an order fixed by events, not times.
    Returns (n, markers seen when it finished)."""
    import time
    n, folder = item
    folder = Path(folder)
    if n == 0:
        while len(list(folder.glob('done_*'))) < 3:
            time.sleep(0.05)
    else:
        (folder / f'done_{n}').write_text('')
    return n, len(list(folder.glob('done_*')))


def test_pool_yields_in_item_order(tmp_path):
    """The first item finishes last: the pool still yields in item order, so no consumer (reports, caches, the
    first error raised) depends on which worker was faster."""
    from odslice import parallel
    items = [(n, str(tmp_path)) for n in range(4)]
    seen = []
    got = [res for it, res, err in parallel.run(_finish_after_the_others, items, 4, log=None,
                                                progress=lambda it, res, err: seen.append(res[0]))]
    assert [n for n, _ in got] == [0, 1, 2, 3]
    assert got[0][1] == 3            # item 0 finished after the three others had
    assert sorted(seen) == [0, 1, 2, 3]
