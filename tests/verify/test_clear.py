"""The asynchronous clear of DFFR_X1 after extraction (README, "Extraction, function and characterization"): while
RN is low no CK edge, either direction, at either end of the library's slew range, moves Q by more than 10 % of
VDDIO, and a release of RN at the Liberty's removal time after a CK edge (every point of the removal table, plus
the sequential re-simulation's tolerance: 10 % of the value, at least 5 ps, as tests/char/test_sequential.py
checks setup) leaves Q at 0 with no pulse, at tt_27, ss_125, ff_m40 and ss_150 (odslice/verify/sequence.py, the
clear cases alone). The circuit whose clear acted only through the clocked keepers
(tests/cases/dffr_clocked_clear.cdl) and a Liberty copy whose removal values are doubled must fail the same test.

The hold windows' gate (Q within 10 % of VDDIO of its rail at every simulated point) is also tried on written
waveforms, just inside and just past its limit on each side of each rail."""
import re
from pathlib import Path

import pytest

from odslice.char import grid, liberty
from odslice.char.measure import sequential
from odslice.char.netlists import x_line
from odslice.library import catalog, cdl
from odslice.tech.corners import CORNERS, corner
from odslice.verify import sequence
from odslice.verify.sequence import BAND, Event, Window

REPO = Path(__file__).resolve().parents[2]
CELL = 'DFFR_X1'
OLD = REPO / 'tests' / 'cases' / 'dffr_clocked_clear.cdl'


TOL, TOL_MIN = 0.10, 0.005   # the sequential re-simulation's tolerance: 10 % of a constraint, at least 5 ps


def removal_points(lib, cell=CELL):
    """[(sep ns, clear slew, clock slew)]: every entry of the cell's removal_rising table in a parsed Liberty, each
    moved later by the tolerance (the earliest release the library guarantees, to the re-simulation's accuracy)."""
    rn = catalog.entry(cell)['seq']['clear'].lstrip('!')
    tg = next(t for t in liberty.group(liberty.group(lib, 'cell', cell), 'pin', rn).get_groups('timing')
              if str(t['timing_type']).strip('"') == 'removal_rising')
    table = tg.get_groups('rise_constraint')[0]
    tmpl = liberty.group(lib, 'lu_table_template', str(table.args[0]).strip('"'))
    assert str(tmpl['variable_1']) == 'constrained_pin_transition'
    idx = [[float(x) for x in str(tmpl[k][0]).strip('"').split(',')] for k in ('index_1', 'index_2')]
    vals = table.get_array('values')
    return [(float(vals[i][j]) + max(TOL * abs(float(vals[i][j])), TOL_MIN), a, b)
            for i, a in enumerate(idx[0]) for j, b in enumerate(idx[1])]


def _lib(corner_name):
    return liberty.read(REPO / 'views' / f'odslice_{corner_name}.lib')


def test_clock_slews_are_the_library_range():
    assert sequence.CLOCK_SLEWS == (grid.SLEWS[0], grid.SLEWS[-1])
    assert sequence.SLEW_SPAN == pytest.approx(grid.SLEW_HI - grid.SLEW_LO)


@pytest.mark.parametrize('corner_name', sorted(CORNERS))
def test_clear_holds_q_after_extraction(corner_name, extracted, tmp_path):
    points = removal_points(_lib(corner_name))
    assert len(points) >= 4
    ok, details = sequence.check(CELL, corner_name, workdir=tmp_path, removal=points, capture=False)
    assert ok, f'{CELL} {corner_name}: {details}'
    assert 'clear held' in details and 'clear released after a clock edge' in details, details


def test_doubled_removal_fails(extracted, tmp_path):
    """A Liberty copy with every DFFR_X1 removal value doubled (they are negative: a release that much earlier
    before the edge, inside recovery): the release at its first point captures."""
    text = (REPO / 'views' / 'odslice_tt_27.lib').read_text()
    start = text.index('timing_type : removal_rising;', text.index(f'cell ({CELL})'))
    end = text.index('}', start)
    block = text[start:end]
    doubled = re.sub(r'-?\d+\.\d+(e[-+]\d+)?', lambda m: f'{2 * float(m.group(0)):.4g}', block)
    assert doubled != block
    first = removal_points(liberty.read_text_group(text[:start] + doubled + text[end:]))[0]
    assert first[0] < removal_points(_lib('tt_27'))[0][0]
    ok, details = sequence.check(CELL, 'tt_27', workdir=tmp_path, removal=[first], capture=False)
    assert not ok and 'clear released after a clock edge' in details, details


def test_clocked_clear_circuit_fails(tmp_path):
    """The old circuit (schematic) at tt_27, the clear cases: the clock edges while RN is low pulse Q."""
    sub = cdl.parse(OLD, CELL)
    assert len(sub.devices) == 28 and sub.pins == cdl.parse(catalog.cdl_path(CELL), CELL).pins
    net = tmp_path / f'{CELL}.spice'
    net.write_text('\n'.join([f'.subckt {CELL} {" ".join(sub.pins)}'] + [x_line(d) for d in sub.devices]
                             + ['.ends', '']))
    ok, details = sequence.check(CELL, 'tt_27', netlist=net, workdir=tmp_path / 'run', capture=False)
    assert not ok and 'clear held' in details, details


# ------------------------------------------------------------------------------- the gate on written waveforms
V = corner('tt_27')['vddio']
EV = [Event(0.0, {'CK': 0}), Event(10.0, {'CK': 1})]


def _judge(level, bumps):
    """A window 2-8 ns at LEVEL on a flat Q with bumps {t_ns: excursion V}; Q sampled at 9.45 ns = rail."""
    ts = [k * 0.1 for k in range(101)]
    q = [level * V + bumps.get(round(t, 1), 0.0) for t in ts]
    return sequence.judge(ts, q, EV, [level], [Window(2.0, 8.0, level, 'clear held')], V)


@pytest.mark.parametrize('level,sign', [(0, 1), (0, -1), (1, -1), (1, 1)])
def test_window_gate_at_its_limit(level, sign):
    eps = 1e-3 * V
    fails, _, peak = _judge(level, {5.0: sign * (BAND * V - eps)})
    assert not fails and peak['clear held'] == pytest.approx(BAND * V - eps)
    fails, _, peak = _judge(level, {5.0: sign * (BAND * V + eps)})
    assert len(fails) == 1 and 'clear held' in fails[0] and '5.00 ns' in fails[0], fails


def test_pulse_between_samples_fails_only_in_a_window():
    """A full-swing pulse that is over before the next sample: the samples pass, the window does not."""
    fails, checks, _ = _judge(0, {5.0: V})
    assert checks == 1 and len(fails) == 1
    ts = [k * 0.1 for k in range(101)]
    q = [V if round(t, 1) == 5.0 else 0.0 for t in ts]
    assert sequence.judge(ts, q, EV, [0], [], V)[0] == []


@pytest.mark.parametrize('first,second', [(0.05, 0.2), (0.2, 0.05)])
def test_window_peak_is_the_greatest(first, second):
    ts = [k * 0.1 for k in range(101)]
    q = [{3.0: first, 7.0: second}.get(round(t, 1), 0.0) for t in ts]
    wins = [Window(2.0, 4.0, 0, 'clear held'), Window(6.0, 8.0, 0, 'clear held')]
    fails, _, peak = sequence.judge(ts, q, EV, [0], wins, V)
    assert not fails and peak['clear held'] == pytest.approx(0.2)


def test_windows_of_the_stimulus():
    """Every clear-low stretch is a hold window, and every release after a clock edge while cleared holds Q to the
    next clock edge; a cell without a clear has none."""
    ev = sequence.stimulus(CELL, removal=[(0.3, 0.05, 2.0), (-0.1, 2.0, 0.05)])
    wins = sequence.windows(CELL, ev)
    lows = sum(1 for x in ev if x.change.get('RN') == 0)
    held = [w for w in wins if w.what == 'clear held']
    released = [w for w in wins if w.what == 'clear released after a clock edge']
    assert len(held) == lows - 1      # the reset while CK high lasts 3 ns: SETTLE leaves 0.9 ns (> 0) of it
    assert len(released) == 4         # after the rising edge in _clear_phases, the held clock, two releases
    assert all(w.t1 > w.t0 and w.level == 0 for w in wins)
    assert sequence.windows('DFF_X1', sequence.stimulus('DFF_X1')) == []
    want = sequence.expected(CELL, ev)
    k = max(i for i, x in enumerate(ev) if x.change.get('RN') == 1 and i > 0 and 'CK' in ev[i - 1].change)
    assert want[k] == 0               # a release after the edge: the edge does not capture


# ----------------------------------------------------------------------- the characterizer's removal criterion
@pytest.mark.parametrize('sign', [1, -1])
def test_removal_peak_gate_at_its_limit(sign):
    v, eps = V, 1e-3 * V
    lim = sequential.SETTLED * v
    assert sequential.passes(dict(v_end=0.0, v_peak=sign * (lim - eps)), 0, None, v)
    assert not sequential.passes(dict(v_end=0.0, v_peak=sign * (lim + eps)), 0, None, v)
    assert not sequential.passes(dict(v_end=0.0, v_peak=-1.0), 0, None, v)   # the failed-measurement value
    assert sequential.passes(dict(v_end=0.0), 0, None, v)                     # no peak measured: the end decides
