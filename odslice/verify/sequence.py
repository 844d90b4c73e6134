"""Post-extraction sequence test of the sequential cells: a stimulus of events (capture, hold while the data input
moves, a 100 ns static hold with the clock parked; for a clear: reset in either clock phase and across a rising
edge) against a reference model of the catalog's 'seq' entry. Q (10 fF) is sampled 0.5 ns before every event and
must lie within 10 % of VDDIO of the expected rail. One ngspice run per cell and corner (benches/seq_func.sp.j2)."""
from pathlib import Path

from ..library import catalog, cdl
from ..paths import BUILD, PEX
from ..tech.corners import corner
from .ngspice import kit_models, render, run_wrdata

EDGE = 0.1      # ns, input transition
LOAD_FF = 10    # fF on Q


def stimulus(cell):
    """(events, ports): events [(t_ns, {pin: level})], first event at t=0 sets every input."""
    e = catalog.entry(cell)['seq']
    ev = []
    if e['type'] == 'ff':
        ck, d = e['clocked_on'], e['next_state']
        rn = e.get('clear', '').lstrip('!') or None
        init = {ck: 0, d: 0, **({rn: 1} if rn else {})}
        ev.append((0.0, init))
        t = 0.0
        for k, bit in enumerate((1, 0, 1, 1, 0, 0, 1)):
            ev.append((t + 3, {d: bit}))          # D set in the low phase
            ev.append((t + 10, {ck: 1}))          # capture
            ev.append((t + 14, {d: 1 - bit}))     # D moves in the high phase: Q holds
            ev.append((t + 20, {ck: 0}))
            t += 20
        ev.append((t + 3, {d: 0}))
        ev.append((t + 10, {ck: 1}))              # Q = 0
        ev.append((t + 14, {d: 1}))
        ev.append((t + 20, {ck: 0}))
        ev.append((t + 30, {ck: 1}))              # Q = 1, then a 100 ns static hold with CK high and D moving
        ev.append((t + 60, {d: 0}))
        t += 130
        ev.append((t, {ck: 0}))
        ev.append((t + 50, {d: 1}))               # 100 ns static hold with CK low, D moving
        t += 100
        if rn:
            ev.append((t + 10, {ck: 1}))          # Q = 1 (D = 1)
            ev.append((t + 15, {rn: 0}))          # reset while CK high
            ev.append((t + 18, {rn: 1}))
            ev.append((t + 20, {ck: 0}))
            ev.append((t + 30, {ck: 1}))          # Q = 1 again
            ev.append((t + 40, {ck: 0}))
            ev.append((t + 43, {rn: 0}))          # reset while CK low
            ev.append((t + 46, {rn: 1}))
            ev.append((t + 48, {rn: 0}))          # reset held across a rising edge with D = 1
            ev.append((t + 50, {ck: 1}))
            ev.append((t + 55, {rn: 1}))          # released while CK high: Q stays 0 until the next edge
            ev.append((t + 60, {ck: 0}))
            ev.append((t + 70, {ck: 1}))          # Q = 1
            ev.append((t + 80, {ck: 0}))
            t += 80
        ev.append((t + 10, {}))
    else:
        g, d = e['enable'], e['data_in']
        ev.append((0.0, {g: 0, d: 0}))
        t = 0.0
        for bit in (1, 0, 1):
            ev.append((t + 5, {g: 1}))            # transparent
            ev.append((t + 10, {d: bit}))         # Q follows D
            ev.append((t + 15, {d: 1 - bit}))
            ev.append((t + 18, {d: bit}))
            ev.append((t + 25, {g: 0}))           # latch
            ev.append((t + 30, {d: 1 - bit}))     # Q holds
            ev.append((t + 35, {d: bit}))
            ev.append((t + 38, {d: 1 - bit}))
            t += 40
        ev.append((t + 100, {d: 1}))              # 100 ns static hold with G low
        ev.append((t + 110, {}))
    return ev


def expected(cell, ev):
    """Q after each event by the catalog's model (None while unknown: a flip-flop before its first edge)."""
    e = catalog.entry(cell)['seq']
    state, q, out = {}, None, []
    for _, change in ev:
        prev = dict(state)
        state.update(change)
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


def _interp(ts, vs, t):
    import bisect
    i = min(max(bisect.bisect_left(ts, t), 1), len(ts) - 1)
    t0, t1 = ts[i - 1], ts[i]
    return vs[i - 1] + (vs[i] - vs[i - 1]) * ((t - t0) / (t1 - t0) if t1 > t0 else 0)


def _cross(ts, vs, level, t0, t1):
    for i in range(1, len(ts)):
        if t0 <= ts[i] <= t1 and (vs[i - 1] - level) * (vs[i] - level) <= 0 and vs[i] != vs[i - 1]:
            return ts[i - 1] + (level - vs[i - 1]) * (ts[i] - ts[i - 1]) / (vs[i] - vs[i - 1])
    return None


def check(cell, corner_name, netlist=None, workdir=None):
    """(ok, details) of the sequence test of one cell at one corner on its extracted netlist (or NETLIST)."""
    c = corner(corner_name)
    v = c['vddio']
    ev = stimulus(cell)
    sub = cdl.parse(catalog.cdl_path(cell), cell)
    path = Path(netlist) if netlist else PEX / f'{cell}.spice'
    sources = {}
    for pin in sub.inputs:
        level, pts = ev[0][1][pin], [f'0 {ev[0][1][pin] * v:g}']
        for t, ch in ev[1:]:
            if pin in ch and ch[pin] != level:
                pts += [f'{t:g}n {level * v:g}', f'{t + EDGE:g}n {ch[pin] * v:g}']
                level = ch[pin]
        sources[pin] = ' '.join(pts)
    deck = render('seq_func.sp.j2', cell=cell, corner=c, source=str(path), netlist=path.read_text(),
                  models=kit_models(), pins=sub.pins, out=sub.outputs[0], load=LOAD_FF, sources=sources,
                  stop=f'{ev[-1][0]:g}', ins=sub.inputs)
    work = Path(workdir or BUILD / 'func' / corner_name / cell)
    data = run_wrdata(deck, work, 'seq.dat', name='seq')
    cols = list(zip(*[[float(x) for x in line.split()] for line in data.read_text().splitlines() if line.strip()]))
    ts = [t * 1e9 for t in cols[0]]
    q = cols[2 * len(sub.inputs) + 1]
    exp = expected(cell, ev)
    fails, checks = [], 0
    for k in range(1, len(ev)):
        want = exp[k - 1]
        if want is None:
            continue
        val = _interp(ts, q, ev[k][0] - 0.5)
        checks += 1
        if abs(val - want * v) > 0.1 * v:
            fails.append(f'{ev[k][0] - 0.5:.1f} ns: Q {val:.2f} V, expected {want}')
    if fails:
        return False, f'{len(fails)} of {checks} samples wrong: ' + '; '.join(fails[:3])
    return True, f'{checks} samples of the sequence (capture, hold, static hold{", clear" if "RN" in sub.inputs else ""}) correct'
