"""The stick planner (layout.sticks) is bounded by counts, never by the clock: a clock running 100x faster draws
the same cells, each count bound fails just past what a cell needs and passes at it, and no module of
odslice/layout reads a clock for a decision."""
import ast
import dataclasses
import time
from pathlib import Path

import pytest

from odslice.layout import generator, sticks
from odslice.library import catalog, cdl
from odslice.tech import template
from odslice.tech.layers import write_gds

LAYOUT = Path(sticks.__file__).parent
CLOCKS = ('process_time', 'time', 'monotonic', 'perf_counter')
FAST = 100.0        # the fake clocks run this much faster than the real ones
STEP = 3600.0       # and advance this much more at every reading
# plan_cell's flat search (AOI22_X1 routes a Metal2 lane, MUX2_X1 three stages, NAND2_X4 the most column orders of
# the library) and plan_clustered (BUF_X16, PREDRV_X4: over 20 devices in several stages)
DRAWN = ('AOI22_X1', 'MUX2_X1', 'BUF_X8', 'NAND2_X4', 'BUF_X16', 'PREDRV_X4')
GATED = ('MUX2_X1', 'PREDRV_X4')   # one cell per search: plan_cell flat, plan_clustered
_full = {}


def _sub(name):
    """(the cell's parsed CDL, its channel track count)."""
    return cdl.parse(catalog.cdl_path(name), name), template()['channel_tracks']


def _key(plan):
    """Everything a plan holds, comparable."""
    return dataclasses.asdict(plan)


def _draw(name, path):
    """generator.generate(NAME) written to PATH: (GDS bytes, the plan it drew)."""
    plans = []
    plan_cell = sticks.plan_cell

    def keep(*args, **kw):
        plans.append(plan_cell(*args, **kw))
        return plans[-1]
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(sticks, 'plan_cell', keep)
        layout, _ = generator.generate(name)
    assert len(plans) == 1
    return write_gds(layout, path).read_bytes(), plans[0]


def _complete(name):
    """A cell's complete search at the default bounds (cached): (plan, the Search with the counts it took,
    whether it went through plan_clustered)."""
    if name not in _full:
        sub, ntracks = _sub(name)
        search, clustered = sticks.Search(), []
        plan_clustered = sticks.plan_clustered

        def spy(*args, **kw):
            clustered.append(True)
            return plan_clustered(*args, **kw)
        with pytest.MonkeyPatch.context() as mp:
            mp.setattr(sticks, 'plan_clustered', spy)
            plan = sticks.plan_cell(sub, ntracks, search=search)
        _full[name] = (plan, search, bool(clustered))
    return _full[name]


@pytest.fixture
def fast_clocks(monkeypatch):
    """time.process_time, time.time, time.monotonic and time.perf_counter run FAST x the real clock and advance
    STEP seconds more at every reading: a search bounded by seconds stops at its first look at the clock."""
    real = {k: getattr(time, k) for k in CLOCKS}
    start = {k: f() for k, f in real.items()}
    reads = [0]

    def fake(k):
        def clock():
            reads[0] += 1
            return start[k] + FAST * (real[k]() - start[k]) + STEP * reads[0]
        return clock
    for k in CLOCKS:
        monkeypatch.setattr(time, k, fake(k))
    return reads


# ---------------------------------------------------------------------------------------------- (a) clock speed
@pytest.mark.parametrize('name', DRAWN)
def test_plan_and_gds_do_not_depend_on_the_clock(name, tmp_path, request):
    gds, plan = _draw(name, tmp_path / 'real' / f'{name}.gds')
    fast = request.getfixturevalue('fast_clocks')
    for k in CLOCKS:  # the fake clocks are in place: two readings lie more than the old 30 s limit apart
        t0 = getattr(time, k)()
        assert getattr(time, k)() - t0 >= STEP > 30.0
    gds_fast, plan_fast = _draw(name, tmp_path / 'fast' / f'{name}.gds')
    assert _key(plan_fast) == _key(plan), f'{name}: another plan with a faster clock'
    assert gds_fast == gds, f'{name}: other GDS bytes with a faster clock'
    assert fast[0] >= 2 * len(CLOCKS)


def test_cells_cover_both_searches():
    """DRAWN and GATED each hold cells of the flat search (plan_cell) and of plan_clustered."""
    assert {_complete(n)[2] for n in GATED} == {False, True}
    assert {_complete(n)[2] for n in DRAWN} == {False, True}


# ---------------------------------------------------------------------------------------------- (b) count gates
@pytest.mark.parametrize('what', ('orders', 'nodes', 'assigns'))
@pytest.mark.parametrize('name', GATED)
def test_count_bound_gate(name, what):
    """At what the complete search needed, the same plan; one below, PlanError naming the count."""
    plan, full, _ = _complete(name)
    need = getattr(full, what)
    assert 0 < need <= getattr(full, 'max_' + what)
    sub, ntracks = _sub(name)
    at = sticks.Search(**{'max_' + what: need})
    assert _key(sticks.plan_cell(sub, ntracks, search=at)) == _key(plan)
    assert getattr(at, what) == need
    below = sticks.Search(**{'max_' + what: need - 1})
    with pytest.raises(sticks.PlanError) as info:
        sticks.plan_cell(sub, ntracks, search=below)
    msg = str(info.value)
    assert isinstance(info.value, sticks.PlanLimit), msg
    assert f'more than {need - 1} {sticks.COUNTED[what]}' in msg and f'PLAN_MAX_{what.upper()}' in msg, msg
    assert name in msg and ' s ' not in msg and 'second' not in msg, msg
    assert getattr(below, what) == need  # stopped at the first count past the bound


def test_default_bounds_pass_the_gate_cells():
    """The default bounds are the module's constants and hold every gated cell's complete search."""
    for name in GATED:
        _, full, _ = _complete(name)
        for what in sticks.COUNTED:
            bound = getattr(sticks, f'PLAN_MAX_{what.upper()}')
            assert getattr(full, 'max_' + what) == bound
            assert getattr(full, what) < bound


def test_no_routable_order_names_the_count():
    """A search that finishes without a plan (no channel track for INV_X1's output) names the orders it tried."""
    sub, _ = _sub('INV_X1')
    search = sticks.Search()
    with pytest.raises(sticks.PlanError) as info:
        sticks.plan_cell(sub, 0, search=search)
    assert not isinstance(info.value, sticks.PlanLimit)
    assert search.orders > 0 and f'all {search.orders} orders' in str(info.value), str(info.value)


# ---------------------------------------------------------------------------------------------- (c) no clock
def _is_clock(node):
    """A reading of a clock: time.<clock> / datetime.now-like attributes, or a name imported from time."""
    if isinstance(node, ast.ImportFrom) and node.module == 'time':
        return True
    if isinstance(node, ast.Attribute) and isinstance(node.value, ast.Name):
        if node.value.id == 'time' and node.attr not in ('sleep', 'strftime', 'struct_time'):
            return True
        if node.value.id in ('datetime', 'date') and node.attr in ('now', 'utcnow', 'today'):
            return True
    return False


def _clock_decisions(source, filename='<source>'):
    """'file:line' of each clock reading that reaches more than a formatted string (a log line): a reading used
    directly in an f-string, or kept in a name that only f-strings read, is a report; anything else may decide."""
    tree = ast.parse(source)
    parent = {c: p for p in ast.walk(tree) for c in ast.iter_child_nodes(p)}

    def in_fstring(node):
        while node in parent:
            node = parent[node]
            if isinstance(node, ast.JoinedStr):
                return True
        return False

    def kept_for_logs(node):
        call = parent.get(node)
        stmt = parent.get(call)
        if not (isinstance(call, ast.Call) and isinstance(stmt, ast.Assign) and len(stmt.targets) == 1
                and isinstance(stmt.targets[0], ast.Name)):
            return False
        uses = [u for u in ast.walk(tree) if isinstance(u, ast.Name) and u.id == stmt.targets[0].id
                and isinstance(u.ctx, ast.Load)]
        return all(in_fstring(u) for u in uses)
    return [f'{filename}:{n.lineno}' for n in ast.walk(tree)
            if _is_clock(n) and not isinstance(n, ast.ImportFrom) and not in_fstring(n) and not kept_for_logs(n)] + \
           [f'{filename}:{n.lineno}' for n in ast.walk(tree) if isinstance(n, ast.ImportFrom) and _is_clock(n)]


def test_clock_check_sees_a_time_bound():
    """The check below flags the former bound of sticks.py and passes a duration written to a log."""
    bounded = 'import time\nt0 = time.process_time()\nif time.process_time() - t0 > 30.0:\n    pass\n'
    assert len(_clock_decisions(bounded)) == 2
    assert _clock_decisions('from time import monotonic\n')
    logged = 'import time\nt0 = time.monotonic()\nlog.write(f"{time.monotonic() - t0:.1f} s")\n'
    assert _clock_decisions(logged) == []


def test_no_layout_module_decides_by_the_clock():
    modules = sorted(LAYOUT.glob('*.py'))
    assert {'sticks.py', 'generator.py'} <= {p.name for p in modules}
    bad = [hit for p in modules for hit in _clock_decisions(p.read_text(), p.name)]
    assert not bad, f'clock readings that may decide a result: {bad}'
    for p in (LAYOUT / 'sticks.py', LAYOUT / 'generator.py'):
        tree = ast.parse(p.read_text())
        imported = {a.name for n in ast.walk(tree) if isinstance(n, (ast.Import, ast.ImportFrom)) for a in n.names}
        assert 'time' not in imported and 'datetime' not in imported, p.name
        assert not [n for n in ast.walk(tree) if _is_clock(n)], p.name
        assert 'limit_s' not in p.read_text() and 'TIMEOUT' not in p.read_text(), p.name
