"""Post-extraction sequence test of the sequential cells: a stimulus of events (capture, hold while the data input
moves, a 100 ns static hold with the clock parked; for a clear: reset in either clock phase and across a rising
edge, clock edges while the clear is held at both ends of the library's slew range, and on request releases of the
clear a given time after a clock edge) against a reference model of the catalog's 'seq' entry. Q (10 fF) is sampled
0.5 ns before every event and must lie within 10 % of VDDIO of the expected rail; inside every window where Q must
hold (the clear held low, a release after its removal time) every simulated point of Q must lie within that band: a
pulse on Q that settles back before the next sample fails. One ngspice run per cell and corner
(benches/seq_func.sp.j2)."""
import bisect
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import OdsliceError
from ..library import catalog, cdl
from ..paths import BUILD, PEX
from ..tech.corners import corner
from .ngspice import kit_models, render, run_wrdata

EDGE = 0.1      # ns, 0-100 % ramp of an input edge of the capture and hold sequence
LOAD_FF = 10    # fF on Q
BAND = 0.1      # Q within 10 % of VDDIO of its expected rail (samples and hold windows)
# ns, 20-80 %: the ends of the library's input slew range (char.grid.SLEWS[0], SLEWS[-1]; a test holds them equal).
# While the clear is held, the clock toggles at each of them.
CLOCK_SLEWS = (0.02, 2.0)
SLEW_SPAN = 0.6  # the 20-80 % part of a ramp (char.grid.SLEW_LO, SLEW_HI)
SETTLE = 2.0     # ns after the clear falls before Q must hold 0


def ramp(slew):
    """Full 0-100 % ramp (ns) of a 20-80 % slew."""
    return slew / SLEW_SPAN


@dataclass(frozen=True)
class Event:
    """Inputs that change together: each crosses 50 % at t (ns) on a linear ramp of `ramp` ns (0-100 %)."""
    t: float
    change: dict = field(default_factory=dict)
    ramp: float = EDGE

    @property
    def start(self):
        return self.t - self.ramp / 2


@dataclass(frozen=True)
class Window:
    """Q must stay within BAND of `level` (0 or 1) at every simulated point from t0 to t1 (ns)."""
    t0: float
    t1: float
    level: int
    what: str


def _ff_capture_and_hold(ck, d, ev, t):
    for bit in (1, 0, 1, 1, 0, 0, 1):
        ev.append(Event(t + 3, {d: bit}))          # D set in the low phase
        ev.append(Event(t + 10, {ck: 1}))          # capture
        ev.append(Event(t + 14, {d: 1 - bit}))     # D moves in the high phase: Q holds
        ev.append(Event(t + 20, {ck: 0}))
        t += 20
    ev.append(Event(t + 3, {d: 0}))
    ev.append(Event(t + 10, {ck: 1}))              # Q = 0
    ev.append(Event(t + 14, {d: 1}))
    ev.append(Event(t + 20, {ck: 0}))
    ev.append(Event(t + 30, {ck: 1}))              # Q = 1, then a 100 ns static hold with CK high and D moving
    ev.append(Event(t + 60, {d: 0}))
    t += 130
    ev.append(Event(t, {ck: 0}))
    ev.append(Event(t + 50, {d: 1}))               # 100 ns static hold with CK low, D moving
    return t + 100


def _clear_phases(ck, rn, ev, t):
    ev.append(Event(t + 10, {ck: 1}))              # Q = 1 (D = 1)
    ev.append(Event(t + 15, {rn: 0}))              # reset while CK high
    ev.append(Event(t + 18, {rn: 1}))
    ev.append(Event(t + 20, {ck: 0}))
    ev.append(Event(t + 30, {ck: 1}))              # Q = 1 again
    ev.append(Event(t + 40, {ck: 0}))
    ev.append(Event(t + 43, {rn: 0}))              # reset while CK low
    ev.append(Event(t + 46, {rn: 1}))
    ev.append(Event(t + 48, {rn: 0}))              # reset held across a rising edge with D = 1
    ev.append(Event(t + 50, {ck: 1}))
    ev.append(Event(t + 55, {rn: 1}))              # released while CK high: Q stays 0 until the next edge
    ev.append(Event(t + 60, {ck: 0}))
    ev.append(Event(t + 70, {ck: 1}))              # Q = 1
    ev.append(Event(t + 80, {ck: 0}))
    return t + 80


def _clock_during_clear(ck, d, rn, ev, t):
    """Q = 1, the clear falls with CK high, then CK falls and rises twice with D = 1 and once with D = 0 at each
    slew of CLOCK_SLEWS, the clear is released with CK low and the next edge captures D = 1."""
    ev.append(Event(t + 3, {d: 1}))
    ev.append(Event(t + 6, {ck: 1}))               # Q = 1
    ev.append(Event(t + 10, {rn: 0}))              # cleared with CK high
    t += 10
    for slew in CLOCK_SLEWS:
        r = ramp(slew)
        gap = r + 4.0
        for level, data in ((0, None), (1, None), (0, None), (1, None), (0, 0), (1, None), (0, 1)):
            t += gap
            ev.append(Event(t, {ck: level, **({d: data} if data is not None else {})}, r))
    ev.append(Event(t + 4, {rn: 1}))               # released with CK low
    ev.append(Event(t + 8, {ck: 1}))               # Q = 1
    ev.append(Event(t + 13, {ck: 0}))
    return t + 13


def _releases(ck, d, rn, ev, t, removal):
    """For each (sep, clear slew, clock slew) of REMOVAL: cleared with CK low and D = 1, CK rises at the clock slew
    and the clear is released sep ns (50 % to 50 %) after it at the clear slew: the edge must not capture, Q holds 0
    until CK falls; then an edge captures D = 1 and the clear falls again."""
    ev.append(Event(t + 3, {d: 1}))
    ev.append(Event(t + 6, {rn: 0}))
    t += 6
    for sep, clear_slew, clock_slew in removal:
        rc, rr = ramp(clock_slew), ramp(clear_slew)
        t_edge = t + 4 + rc + rr + max(0.0, -sep)
        ev.append(Event(t_edge, {ck: 1}, rc))
        ev.append(Event(t_edge + sep, {rn: 1}, rr))
        t = t_edge + max(sep, 0) + rr / 2 + rc / 2 + 8
        ev.append(Event(t, {ck: 0}, rc))           # the hold window ends where CK starts to fall
        ev.append(Event(t + rc + 4, {ck: 1}))      # Q = 1
        ev.append(Event(t + rc + 9, {ck: 0}))
        ev.append(Event(t + rc + 12, {rn: 0}))     # Q = 0
        t += rc + 12
    return t


def stimulus(cell, removal=(), capture=True):
    """[Event] in the order the model takes them (their 50 % times, but for a release at a negative removal time,
    listed after its clock edge); the first at t = 0 sets every input. removal: [(sep ns, clear slew ns, clock slew
    ns)] of releases after a clock edge to add (a cell with a clear only). capture=False: a flip-flop with a clear
    without the capture, hold and static-hold part (the clear cases alone)."""
    e = catalog.entry(cell)['seq']
    ev = []
    if e['type'] == 'ff':
        ck, d = e['clocked_on'], e['next_state']
        rn = e.get('clear', '').lstrip('!') or None
        if not (capture or rn):
            raise OdsliceError(f'{cell} has no clear: its sequence is the capture part')
        ev.append(Event(0.0, {ck: 0, d: 0 if capture else 1, **({rn: 1} if rn else {})}))
        t = _ff_capture_and_hold(ck, d, ev, 0.0) if capture else 0.0
        if rn:
            t = _clear_phases(ck, rn, ev, t)
            t = _clock_during_clear(ck, d, rn, ev, t)
            if removal:
                t = _releases(ck, d, rn, ev, t, removal)
        elif removal:
            raise OdsliceError(f'{cell} has no clear: no release cases')
        ev.append(Event(t + 10, {}))
    else:
        if removal or not capture:
            raise OdsliceError(f'{cell} has no clear: no release cases, and its sequence is the capture part')
        g, d = e['enable'], e['data_in']
        ev.append(Event(0.0, {g: 0, d: 0}))
        t = 0.0
        for bit in (1, 0, 1):
            ev.append(Event(t + 5, {g: 1}))            # transparent
            ev.append(Event(t + 10, {d: bit}))         # Q follows D
            ev.append(Event(t + 15, {d: 1 - bit}))
            ev.append(Event(t + 18, {d: bit}))
            ev.append(Event(t + 25, {g: 0}))           # latch
            ev.append(Event(t + 30, {d: 1 - bit}))     # Q holds
            ev.append(Event(t + 35, {d: bit}))
            ev.append(Event(t + 38, {d: 1 - bit}))
            t += 40
        ev.append(Event(t + 100, {d: 1}))              # 100 ns static hold with G low
        ev.append(Event(t + 110, {}))
    return ev


def expected(cell, ev):
    """Q after each event by the catalog's model (None while unknown: a flip-flop before its first edge)."""
    e = catalog.entry(cell)['seq']
    state, q, out = {}, None, []
    for x in ev:
        prev = dict(state)
        state.update(x.change)
        if e['type'] == 'ff':
            rn = e.get('clear', '').lstrip('!')
            if rn and state[rn] == 0:
                q = 0
            elif prev.get(e['clocked_on']) == 0 and state[e['clocked_on']] == 1:
                q = state[e['next_state']]
        elif state[e['enable']] == 1:
            q = state[e['data_in']]
        out.append(q)
    return out


def windows(cell, ev):
    """[Window] where Q must hold: for a clear, every stretch it is held low (from SETTLE after it crosses 50 % to
    the start of its release) and after every release that follows a clock edge while cleared, to the start of the
    next clock edge (the clear's removal: that edge must not capture)."""
    e = catalog.entry(cell)['seq']
    rn = e.get('clear', '').lstrip('!')
    if e['type'] != 'ff' or not rn:
        return []
    ck = e['clocked_on']
    out, low_since, edge_in_clear = [], None, False
    for k, x in enumerate(ev):
        if x.change.get(rn) == 0:
            low_since, edge_in_clear = x.t, False
        elif low_since is not None and x.change.get(ck) == 1:
            edge_in_clear = True
        elif x.change.get(rn) == 1 and low_since is not None:
            if x.start > low_since + SETTLE:
                out.append(Window(low_since + SETTLE, x.start, 0, 'clear held'))
            if edge_in_clear:
                nxt = next((y for y in ev[k + 1:] if ck in y.change), None)
                if nxt is not None:
                    out.append(Window(x.start, nxt.start, 0, 'clear released after a clock edge'))
            low_since = None
    return out


def _interp(ts, vs, t):
    i = min(max(bisect.bisect_left(ts, t), 1), len(ts) - 1)
    t0, t1 = ts[i - 1], ts[i]
    return vs[i - 1] + (vs[i] - vs[i - 1]) * ((t - t0) / (t1 - t0) if t1 > t0 else 0)


def sources(ev, pins, v):
    """{pin: PWL text} of the events (each input at 0 or v)."""
    out = {}
    for pin in pins:
        level, pts = ev[0].change[pin], [f'0 {ev[0].change[pin] * v:g}']
        for x in ev[1:]:
            if pin in x.change and x.change[pin] != level:
                pts += [f'{x.start:.6g}n {level * v:g}', f'{x.start + x.ramp:.6g}n {x.change[pin] * v:g}']
                level = x.change[pin]
        out[pin] = ' '.join(pts)
    return out


def judge(ts, q, ev, want, wins, v):
    """(fails, samples checked, worst excursion in V of each window kind) of Q (ts in ns) against the samples
    0.5 ns before each event's ramp (while the previous event's ramp has ended) and the hold windows."""
    fails, checks, peak = [], 0, {}
    for k in range(1, len(ev)):
        t = ev[k].start - 0.5
        if want[k - 1] is None or t < ev[k - 1].start + ev[k - 1].ramp:
            continue
        val = _interp(ts, q, t)
        checks += 1
        if abs(val - want[k - 1] * v) > BAND * v:
            fails.append(f'{t:.1f} ns: Q {val:.2f} V, expected {want[k - 1]}')
    for w in wins:
        i0, i1 = bisect.bisect_left(ts, w.t0), bisect.bisect_right(ts, w.t1)
        dev = max([abs(x - w.level * v) for x in q[i0:i1]] + [abs(_interp(ts, q, t) - w.level * v)
                                                               for t in (w.t0, w.t1)])
        peak[w.what] = max(peak.get(w.what, 0.0), dev)
        if dev > BAND * v:
            at = ts[i0 + max(range(i1 - i0), key=lambda j: abs(q[i0 + j] - w.level * v))] if i1 > i0 else w.t0
            fails.append(f'{w.what} {w.t0:.1f}-{w.t1:.1f} ns: Q moves {dev:.2f} V from {w.level} (at {at:.2f} ns)')
    return fails, checks, peak


def check(cell, corner_name, netlist=None, workdir=None, removal=(), capture=True):
    """(ok, details) of the sequence test of one cell at one corner on its extracted netlist (or NETLIST).
    removal: [(sep ns, clear slew ns, clock slew ns)] releases of the clear after a clock edge to add; capture=False:
    the clear cases alone (stimulus)."""
    c = corner(corner_name)
    v = c['vddio']
    ev = stimulus(cell, removal, capture)
    sub = cdl.parse(catalog.cdl_path(cell), cell)
    path = Path(netlist) if netlist else PEX / f'{cell}.spice'
    deck = render('seq_func.sp.j2', cell=cell, corner=c, source=str(path), netlist=path.read_text(),
                  models=kit_models(), pins=sub.pins, out=sub.outputs[0], load=LOAD_FF,
                  sources=sources(ev, sub.inputs, v), stop=f'{ev[-1].t:g}', ins=sub.inputs)
    work = Path(workdir or BUILD / 'func' / corner_name / cell)
    data = run_wrdata(deck, work, 'seq.dat', name='seq')
    cols = list(zip(*[[float(x) for x in line.split()] for line in data.read_text().splitlines() if line.strip()]))
    ts = [t * 1e9 for t in cols[0]]
    q = cols[2 * len(sub.inputs) + 1]
    fails, checks, peak = judge(ts, q, ev, expected(cell, ev), windows(cell, ev), v)
    if fails:
        return False, f'{len(fails)} wrong: ' + '; '.join(fails[:3])
    held = ''.join(f'; {what}: Q within {dev:.3f} V' for what, dev in sorted(peak.items()))
    parts = (['capture, hold, static hold'] if capture else []) + (['clear'] if peak else [])
    return True, f'{checks} samples of the sequence ({", ".join(parts)}) correct{held}'
