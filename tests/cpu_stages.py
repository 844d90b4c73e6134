"""CPU time of the test session by stage, printed at its end beside what the README's cost model predicts for
today's library (odslice/reports/budget.py), so every CI run checks the model.

A test's CPU (this process and every child it waited for: pool workers, ngspice, KLayout, Magic, OpenROAD) goes
to the stage of its folder (tests/<stage>/); the session fixtures that build, check and extract the library, and
the background Liberty regeneration, are stages of their own and are taken out of the test that first needed them.
"""
import resource
import time
from pathlib import Path

import pytest

from odslice.reports import budget

SESSION_FIXTURES = {'built': 'build', 'drc_results': 'drc', 'lvs_results': 'lvs', 'extracted': 'pex'}
CPU, WALL = {}, {}
ITEMS = []            # (CPU s, test id) of every test, its own stage's fixtures included
_claimed = [0.0]      # CPU of the fixtures and the regeneration set up inside the running test (its own stage)
_t0 = []


def cpu_now():
    """CPU seconds of this process and of every child (and their children) it has waited for."""
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def add(stage, cpu, wall=0.0):
    CPU[stage] = CPU.get(stage, 0.0) + cpu
    WALL[stage] = WALL.get(stage, 0.0) + wall


def claim(stage, cpu, wall=0.0):
    """CPU that a stage of its own used inside the running test (taken out of the test's stage)."""
    add(stage, cpu, wall)
    _claimed[0] += cpu


TESTS = Path(__file__).resolve().parent


def stage_of(item):
    """The test's folder under tests/ ('top' for tests/test_*.py)."""
    rel = Path(item.path).resolve().relative_to(TESTS)
    return rel.parts[0] if len(rel.parts) > 1 else 'top'


def pytest_sessionstart(session):
    _t0[:] = [cpu_now(), time.time()]


@pytest.hookimpl(hookwrapper=True)
def pytest_fixture_setup(fixturedef, request):
    stage = SESSION_FIXTURES.get(fixturedef.argname)
    if stage is None:
        yield
        return
    c0, t0, claimed0 = cpu_now(), time.time(), _claimed[0]
    yield
    claim(stage, cpu_now() - c0 - (_claimed[0] - claimed0), time.time() - t0)  # less what it claimed inside


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    c0, t0 = cpu_now(), time.time()
    _claimed[0] = 0.0
    yield
    cpu = cpu_now() - c0 - _claimed[0]
    add(stage_of(item), cpu, time.time() - t0)
    ITEMS.append((cpu, item.nodeid))
    _claimed[0] = 0.0


def pytest_terminal_summary(terminalreporter):
    if not _t0:
        return
    total, wall = cpu_now() - _t0[0], time.time() - _t0[1]
    units = budget.units()
    model = budget.predicted_stages(units)
    w = terminalreporter.write_line
    w('')
    w('CPU by stage (this run) against the cost model (README, CI budget; odslice/reports/budget.py):')
    w(f'  {"stage":<24}{"CPU s":>9}{"model s":>9}{"ratio":>7}{"wall s":>9}')
    for stage in sorted(set(CPU) | set(model), key=lambda s: -max(CPU.get(s, 0), model.get(s, 0))):
        got, want = CPU.get(stage, 0.0), model.get(stage)
        ratio = f'{got / want:7.2f}' if want else '      -'
        w(f'  {stage:<24}{got:9.0f}{want or 0:9.0f}{ratio}{WALL.get(stage, 0.0):9.0f}')
    want = sum(model.values())
    ratio = f'{total / want:7.2f}' if want else '      -'
    w(f'  {"total":<24}{total:9.0f}{want:9.0f}{ratio}{wall:9.0f}')
    w(f'  model: {want / budget.CORES / 60:.1f} min on {budget.CORES} cores for {units["cells"]} cells '
      f'(CPU / cores; the budget is {budget.TARGET_MIN} min); this run: {total / max(wall, 1):.2f} CPUs busy on '
      f'average')
    w('  the tests that used the most CPU (with their module fixtures):')
    for cpu, nodeid in sorted(ITEMS, reverse=True)[:15]:
        w(f'  {cpu:9.0f}  {nodeid}')
