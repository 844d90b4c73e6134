"""Sequential cells (flip-flops and latches): clock-to-Q tables, setup/hold and recovery/removal by bisection,
minimum pulse widths, the asynchronous clear arc, pin capacitances and clock power, all from our own ngspice runs
(benches/seq.j2: one transient per case, PWL inputs).

Criterion (also in the Liberty header): a constraint is the smallest separation at which the cell still captures
the intended value with its clock-to-Q (or D-to-Q for a latch's closing edge) no more than PUSH_OUT (10 %) above
the value with a generous separation, and the output holds that value to the end of the case. Found by bisection
to BISECT_STEPS halvings of the search range; all open searches of a cell advance together in one ngspice run per
step. A minimum pulse width is the narrowest pulse after which the output holds the intended value.

The catalog's 'seq' entry names the roles: ff(next_state, clocked_on, clear) or latch(data_in, enable).
"""
from dataclasses import dataclass, field
from pathlib import Path

from ...errors import OdsliceError
from ...library import catalog
from ...paths import BUILD
from ...tech.corners import corner
from ...verify.ngspice import records, render, run
from ..grid import LOADS, SLEW_HI, SLEW_LO, SLEWS
from ..netlists import bench_head

PUSH_OUT = 0.10             # 10 % clock-to-Q push-out defines setup, hold, recovery and removal
BISECT_STEPS = 11           # halvings of the search range (1.3 ps at 0.05 ns slews, 6 ps at 2 ns)
SEARCH_STEP = 0.05          # ns, largest time step of a search case (changed clock-to-Q by < 0.1 ps, measured)
CONSTRAINT_SLEWS = (0.05, 2.0)   # ns, 20-80 %: the grid ends of the constraint tables (linear between; 3x3 cost 2.3x)
CONSTRAINT_LOAD = 0.01      # pF on Q during constraint and pulse-width searches
DATA_SLEW = 0.1             # ns, data input slew in the clock-to-Q tables
SETTLED = 0.1               # output within 10 % of the rail at the end of a case


def roles(cell):
    """{'type', 'clock', 'data', 'clear' (pin or None), 'out'} from the catalog entry."""
    s = catalog.entry(cell).get('seq')
    if not s:
        raise OdsliceError(f'{cell} is not a sequential cell (no seq entry in odslice/library/catalog.py)')
    if s['type'] == 'ff':
        clear = s.get('clear', '')
        return dict(type='ff', clock=s['clocked_on'], data=s['next_state'], clear=clear.lstrip('!') or None,
                    out='Q')
    return dict(type='latch', clock=s['enable'], data=s['data_in'], clear=None, out='Q')


def ramp(slew):
    """Full 0-100 % ramp (ns) of a 20-80 % slew."""
    return slew / (SLEW_HI - SLEW_LO)


def _n(x):
    return f'{x:.6g}'


@dataclass
class Wave:
    """A PWL source built edge by edge: level changes with a linear ramp, 50 % crossing at the given time."""
    v: float
    level: int
    pts: list = field(default_factory=list)

    def __post_init__(self):
        self.pts = [(0.0, self.level * self.v)]

    def edge(self, t50, level, tr):
        if level == self.level:
            return
        t0 = max(t50 - tr / 2, self.pts[-1][0] + 1e-4)
        self.pts += [(t0, self.level * self.v), (t0 + tr, level * self.v)]
        self.level = level

    def text(self, stop, n):
        pts = list(self.pts)
        t = max(stop, pts[-1][0]) + 1.0
        while len(pts) < n:  # every case of a run has the same number of points per source (alter)
            pts.append((t, pts[-1][1]))
            t += 1.0
        return ' '.join(f'{_n(a)}n {_n(b)}' for a, b in pts)


@dataclass
class Case:
    waves: dict
    load: float
    stop: float
    step: float
    meas: list          # [(name, meas text)]


def _run_cases(cell, corner_name, cases, workdir, what):
    """[{name: value}] per case (-1 where a measurement failed)."""
    c = corner(corner_name)
    pins = list(cases[0].waves)
    n = {p: max(len(k.waves[p].pts) for k in cases) + 1 for p in pins}
    rendered = [dict(load=_n(k.load), stop=_n(k.stop), step=_n(k.step), meas=k.meas,
                     pwl={p: k.waves[p].text(k.stop, n[p]) for p in pins}) for k in cases]
    first = {p: cases[0].waves[p].text(cases[0].stop, n[p]) for p in pins}
    r = roles(cell)
    deck = render('seq.j2', **bench_head(cell, c, f'sequential bench {what}'), what=what, inputs=pins,
                  first=first, cases=rendered, out=r['out'])
    stdout, _ = run(deck, workdir, name=what, reuse=True)
    rows = records(stdout, 'RES', workdir)
    out = []
    for k, case in enumerate(cases):
        if k not in rows or len(rows[k]) != len(case.meas):
            raise OdsliceError(f'{cell} {what} at {corner_name}: case {k} gave no result; see {workdir}/{what}.log')
        out.append(dict(zip((m for m, _ in case.meas), rows[k])))
    return out


# ---------------------------------------------------------------------------------------------- sequences
class Seq:
    """One case under construction: the cell's inputs as waves, a time cursor, measurements."""

    def __init__(self, cell, corner_name, load, ck_slew=0.1, d_slew=DATA_SLEW):
        self.r = roles(cell)
        self.v = corner(corner_name)['vddio']
        self.tck, self.td = ramp(ck_slew), ramp(d_slew)
        self.load = load
        self.settle = 1.0 + 1.2 * max(self.tck, self.td) + 80.0 * load  # the ramp ends 0.5 ramp after its 50 %
        ins = [self.r['clock'], self.r['data']] + ([self.r['clear']] if self.r['clear'] else [])
        self.w = {p: Wave(self.v, 1 if p == self.r['clear'] else 0) for p in ins}
        self.t = 0.3
        self.meas = []

    def edge(self, pin, level, t50=None, tr=None):
        t50 = self.t if t50 is None else t50
        tr = tr if tr is not None else (self.tck if pin == self.r['clock'] else self.td)
        self.w[pin].edge(t50, level, tr)
        return t50

    def wait(self, dt=None):
        self.t += self.settle if dt is None else dt
        return self.t

    def init(self, q):
        """Capture Q = q: data at q, one clock pulse (ff: rise and fall; latch: open and close). The set-up edges
        are fast whatever slews the case measures: only the edges that are measured use the case's slews."""
        ck, d = self.r['clock'], self.r['data']
        fast, settle = ramp(0.05), 0.8 + 80.0 * self.load
        self.edge(d, q, tr=fast)
        self.wait(fast + 0.2)
        self.edge(ck, 1, tr=fast)
        self.wait(settle)
        self.edge(ck, 0, tr=fast)
        self.wait(settle)

    def m(self, name, text):
        self.meas.append((name, text))

    def delay(self, name, trig_pin, trig_dir, out_dir, t_from):
        h = self.v / 2
        q = self.r['out']
        self.m(name, f'trig v({trig_pin}) val={_n(h)} {trig_dir}=1 td={_n(t_from)}n '
                     f'targ v({q}) val={_n(h)} {out_dir}=1 td={_n(t_from)}n')

    def slew(self, name, out_dir, t_from):
        lo, hi, q = SLEW_LO * self.v, SLEW_HI * self.v, self.r['out']
        a, b = (lo, hi) if out_dir == 'rise' else (hi, lo)
        self.m(name, f'trig v({q}) val={_n(a)} {out_dir}=1 td={_n(t_from)}n targ v({q}) val={_n(b)} {out_dir}=1 '
                     f'td={_n(t_from)}n')

    def level_at(self, name, t):
        self.m(name, f'find v({self.r["out"]}) at={_n(t)}n')

    def case(self, stop=None, step=None):
        stop = (stop or self.t) + 0.05  # a measurement at the cursor lies inside the transient
        # the grid benches' rule: at most 1/1500 of the case, and no coarser than a tenth of the fastest ramp
        # where the case is short (adaptive stepping refines every edge)
        step = step or max(min(0.01, max(0.001, min(self.tck, self.td) / 10)), stop / 1500)
        return Case(dict(self.w), self.load, stop, step, self.meas)


# ---------------------------------------------------------------------------------------------- clock to Q
def c2q_case(cell, corner_name, ck_slew, load, clock_power=True):
    """Clock edge -> Q rise, then Q fall; energies; clock pin charge and clock power without an output change."""
    s = Seq(cell, corner_name, load, ck_slew=ck_slew)
    ck, d = s.r['clock'], s.r['data']
    s.init(0)
    s.edge(d, 1)
    s.wait(s.td + 1.0 + s.tck)
    e2 = s.edge(ck, 1)
    s.delay('cq_r', ck, 'rise', 'rise', e2 - s.tck)
    s.slew('tq_r', 'rise', e2 - s.tck)
    s.m('q_ck_r', f'integ i(V{ck}) from={_n(e2 - s.tck)}n to={_n(e2 + s.settle * 0.9)}n')
    f2 = s.wait()
    s.m('e_r', f'integ i(Vvddio) from={_n(e2 - s.tck)}n to={_n(f2 - s.tck)}n')
    s.edge(ck, 0)
    s.level_at('v_hi', f2 - s.tck / 2 - 0.02)
    s.wait(s.tck + 0.3)
    s.edge(d, 0)
    s.wait(s.td + 1.0 + s.tck)
    e3 = s.edge(ck, 1)
    s.delay('cq_f', ck, 'rise', 'fall', e3 - s.tck)
    s.slew('tq_f', 'fall', e3 - s.tck)
    f3 = s.wait()
    s.m('e_f', f'integ i(Vvddio) from={_n(e3 - s.tck)}n to={_n(f3 - s.tck)}n')
    s.level_at('v_lo', f3 - s.tck / 2 - 0.02)
    if not clock_power:
        return s.case()
    # the clock toggling with nothing to change (D = Q = 0): clock internal power, clock falling charge
    s.edge(ck, 0)
    s.m('e_ckf', f'integ i(Vvddio) from={_n(f3 - s.tck)}n to={_n(f3 + s.settle - s.tck)}n')
    s.m('q_ck_f', f'integ i(V{ck}) from={_n(f3 - s.tck)}n to={_n(f3 + s.settle - s.tck)}n')
    e4 = s.wait()
    s.edge(ck, 1)
    s.m('e_ckr', f'integ i(Vvddio) from={_n(e4 - s.tck)}n to={_n(e4 + s.settle - s.tck)}n')
    s.wait()
    return s.case()


def sim_c2q(cell, corner_name, workroot=None, slews=SLEWS, loads=LOADS):
    """{(clock slew, load): values} of the clock(enable)-to-Q arc: cell_rise/fall, rise/fall_transition (ns),
    rise/fall_power (pJ), clock pin rise/fall capacitance (pF), clock rise/fall internal energy (pJ)."""
    v = corner(corner_name)['vddio']
    grid = [(s, l) for s in slews for l in loads]
    cases = [c2q_case(cell, corner_name, s, l, clock_power=(l == loads[0])) for s, l in grid]
    workdir = Path(workroot or BUILD / 'char' / corner_name) / f'{cell}_c2q'
    rows = _run_cases(cell, corner_name, cases, workdir, 'c2q')
    out = {}
    for (s, l), r in zip(grid, rows):
        bad = [k for k in ('cq_r', 'cq_f', 'tq_r', 'tq_f') if r[k] <= 0]
        if bad or abs(r['v_hi'] - v) > SETTLED * v or r['v_lo'] > SETTLED * v:
            raise OdsliceError(f'{cell} clock-to-Q at {corner_name}, slew {s} ns, load {l} pF: no clean capture '
                               f'({", ".join(bad) or "output not settled"}); see {workdir}/c2q.log')
        out[(s, l)] = dict(cell_rise=r['cq_r'] * 1e9, cell_fall=r['cq_f'] * 1e9, rise_transition=r['tq_r'] * 1e9,
                           fall_transition=r['tq_f'] * 1e9, rise_power=-v * r['e_r'] * 1e12 - l * v * v,
                           fall_power=-v * r['e_f'] * 1e12, cap_rise=-r['q_ck_r'] / v * 1e12)
        if l == loads[0]:  # the clock-only part (clock power, falling clock charge) runs at the lightest load
            out[(s, l)].update(cap_fall=r['q_ck_f'] / v * 1e12, clk_rise_power=-v * r['e_ckr'] * 1e12,
                               clk_fall_power=-v * r['e_ckf'] * 1e12)
    return out


# ---------------------------------------------------------------------------------------------- constraints
def constraint_case(cell, corner_name, kind, sep, ck_slew, d_slew, load=CONSTRAINT_LOAD):
    """One trial of a constraint search at separation sep (ns, 50 % to 50 %).
    kind: setup_r/setup_f (data edge sep before the capturing clock edge), hold_r/hold_f (data edge sep after it;
    the old value must be captured), recovery/removal (clear release vs the clock edge; ff with clear), and for a
    latch the closing (falling) enable edge instead of the rising clock."""
    s = Seq(cell, corner_name, load, ck_slew=ck_slew, d_slew=d_slew)
    r = s.r
    ck, d, clr = r['clock'], r['data'], r['clear']
    latch = r['type'] == 'latch'
    if kind in ('setup_r', 'setup_f', 'hold_r', 'hold_f'):
        new = 1 if kind in ('setup_r', 'hold_f') else 0      # the value that must end up in Q
        s.init(1 - new)
        if kind.startswith('hold'):                          # the value to capture is set early ...
            s.edge(d, new)
        if latch:                                            # open the latch, then close it at the checked edge
            s.wait(s.td + 0.3)
            s.edge(ck, 1)
            s.wait()
        s.wait(max(sep, 0) + s.td + 1.0 + s.tck + (s.settle if kind.startswith('hold') else 0))
        t_edge = s.t
        if kind.startswith('setup'):
            s.edge(d, new, t_edge - sep)
            s.edge(ck, 0 if latch else 1, t_edge)
        else:                                                # ... and moves away sep after the edge
            s.edge(ck, 0 if latch else 1, t_edge)
            s.edge(d, 1 - new, t_edge + sep)
        trig_pin, trig_dir = (d, 'rise' if new else 'fall') if latch else (ck, 'rise')
        if latch and kind.startswith('hold'):
            trig_pin = None                                  # Q already holds the value: only its level counts
        if trig_pin:
            s.delay('dly', trig_pin, trig_dir, 'rise' if new else 'fall', t_edge - sep - s.tck - s.td
                    if kind.startswith('setup') else t_edge - s.tck)
        s.wait(max(0, sep) + s.settle + s.td)
        s.level_at('v_end', s.t)
        want = new
    elif kind in ('recovery', 'removal'):
        s.init(1)
        s.edge(clr, 0)                                       # cleared: Q = 0, D = 1
        s.wait()
        t_edge = s.t + max(sep, 0) + 1.0 + s.tck
        if kind == 'recovery':                               # release sep before the edge: the edge captures 1
            s.edge(clr, 1, t_edge - sep, s.td)
            s.edge(ck, 1, t_edge)
            s.delay('dly', ck, 'rise', 'rise', t_edge - s.tck)
            want = 1
        else:                                                # release sep after the edge: the edge must not capture
            s.edge(ck, 1, t_edge)
            s.edge(clr, 1, t_edge + sep, s.td)
            want = 0
        s.t = t_edge + max(sep, 0) + s.settle + s.td
        s.level_at('v_end', s.t)
        if kind == 'removal':                                # and Q holds 0 throughout: no pulse, even one that ends
            s.m('v_peak', f'max v({r["out"]}) from={_n(t_edge - s.tck / 2)}n to={_n(s.t)}n')
    else:
        raise OdsliceError(f'unknown constraint {kind}')
    return s.case(step=SEARCH_STEP), want


def passes(row, want, ref, v):
    """The criterion of every search case: Q within SETTLED of the wanted rail at the end (v_end), in a removal case
    also at its peak from the clock edge on (v_peak), and where a delay and its reference are measured, clock-to-Q
    above 0 and at most PUSH_OUT above the reference."""
    end_ok = abs(row['v_end'] - want * v) < SETTLED * v
    if 'v_peak' in row:                                      # a removal case: Q held 0 from the edge to the end
        end_ok = end_ok and abs(row['v_peak'] - want * v) < SETTLED * v  # (a failed meas. reads -1 V: fails)
    if ref is None or 'dly' not in row:
        return end_ok
    return end_ok and 0 < row['dly'] <= (1 + PUSH_OUT) * ref


def _search_range(ck_slew, d_slew):
    """(lo, hi) ns: beyond any constraint of these cells at these slews (a range that is too narrow shows: the
    lower end passes, and the table then holds that end, a bound on the safe side)."""
    return -(1.0 + ramp(ck_slew)), 1.5 + ramp(d_slew) + ramp(ck_slew)


def constraints(cell, corner_name, kinds, workroot=None, slews=CONSTRAINT_SLEWS):
    """{kind: {(constrained slew, related slew): ns}} by bisection, every open search advanced in one run per step."""
    v = corner(corner_name)['vddio']
    workdir = Path(workroot or BUILD / 'char' / corner_name) / f'{cell}_constraints'
    keys = [(k, sd, sc) for k in kinds for sd in slews for sc in slews]
    lo, hi = {}, {}
    for key in keys:
        lo[key], hi[key] = _search_range(key[2], key[1])
    # references (generous separation) and the bracket ends
    cases, tags = [], []
    for key in keys:
        k, sd, sc = key
        for tag, sep in (('ref', hi[key] + 0.5), ('lo', lo[key]), ('hi', hi[key])):
            case, want = constraint_case(cell, corner_name, k, sep, sc, sd)
            cases.append(case)
            tags.append((key, tag, want))
    rows = _run_cases(cell, corner_name, cases, workdir, 'bracket')
    ref = {}
    for (key, tag, want), row in zip(tags, rows):
        if tag == 'ref':
            if not passes(row, want, None, v) or ('dly' in row and row['dly'] <= 0):
                raise OdsliceError(f'{cell} {key[0]} at {corner_name}: the reference case (generous separation) '
                                   f'does not capture; see {workdir}/bracket.log')
            ref[key] = row.get('dly')
    for (key, tag, want), row in zip(tags, rows):
        ok = passes(row, want, ref[key], v)
        if tag == 'hi' and not ok:
            raise OdsliceError(f'{cell} {key[0]} at {corner_name} (slews {key[1]}, {key[2]} ns): fails even at '
                               f'{hi[key]:.2f} ns; see {workdir}/bracket.log')
        if tag == 'lo' and ok:
            hi[key] = lo[key]  # passes across the whole range: the constraint is at most its lower end
    for step in range(BISECT_STEPS):
        open_ = [key for key in keys if hi[key] - lo[key] > 1e-4]
        if not open_:
            break
        cases, wants = [], []
        for key in open_:
            case, want = constraint_case(cell, corner_name, key[0], (lo[key] + hi[key]) / 2, key[2], key[1])
            cases.append(case)
            wants.append(want)
        rows = _run_cases(cell, corner_name, cases, workdir, f'bisect{step}')
        for key, row, want in zip(open_, rows, wants):
            mid = (lo[key] + hi[key]) / 2
            if passes(row, want, ref[key], v):
                hi[key] = mid
            else:
                lo[key] = mid
    out = {}
    for k, sd, sc in keys:
        out.setdefault(k, {})[(sd, sc)] = hi[(k, sd, sc)]
    return out


# ---------------------------------------------------------------------------------------------- pulse widths
PULSE_SLEW = 0.01           # ns, 20-80 % edges of a tested pulse: a pulse narrower than its ramps is not a pulse


def pulse_case(cell, corner_name, kind, width, load=CONSTRAINT_LOAD):
    """clock_high / clock_low / clear_low pulse of the given width (50 % to 50 %, PULSE_SLEW edges); returns
    (case, wanted Q)."""
    s = Seq(cell, corner_name, load, ck_slew=PULSE_SLEW, d_slew=PULSE_SLEW)
    ck, d, clr = s.r['clock'], s.r['data'], s.r['clear']
    if kind == 'clock_high':          # Q = 0, D = 1, one high pulse: Q must become 1 (latch: transparent pulse)
        s.init(0)
        s.edge(d, 1)
        s.wait(s.td + 1.0)
        t = s.t
        s.edge(ck, 1, t)
        s.edge(ck, 0, t + width)
        want = 1
    elif kind == 'clock_low':         # ff: CK high with Q = 0, D = 1; a low pulse, then the capturing rise
        s.init(0)
        s.edge(ck, 1)
        s.wait()
        s.edge(d, 1)
        s.wait(s.td + 1.0)
        t = s.t
        s.edge(ck, 0, t)
        s.edge(ck, 1, t + width)
        want = 1
    elif kind == 'clear_low':         # Q = 1, a clear pulse: Q must become 0 and stay
        s.init(1)
        s.edge(d, 0)
        s.wait(s.td + 0.5)
        t = s.t
        s.edge(clr, 0, t, s.td)
        s.edge(clr, 1, t + width, s.td)
        want = 0
    else:
        raise OdsliceError(f'unknown pulse {kind}')
    s.t = t + width + s.settle + s.tck
    s.level_at('v_end', s.t)
    return s.case(step=SEARCH_STEP), want


def pulse_widths(cell, corner_name, kinds, workroot=None):
    """{kind: minimum width ns} by bisection between 0 and a width that passes."""
    v = corner(corner_name)['vddio']
    workdir = Path(workroot or BUILD / 'char' / corner_name) / f'{cell}_mpw'
    lo = {k: ramp(PULSE_SLEW) for k in kinds}  # narrower than a ramp there is no pulse
    hi = {k: 6.0 for k in kinds}
    rows = _run_cases(cell, corner_name, [pulse_case(cell, corner_name, k, hi[k])[0] for k in kinds], workdir, 'mpw')
    for k, row in zip(kinds, rows):
        if not passes(row, pulse_case(cell, corner_name, k, hi[k])[1], None, v):
            raise OdsliceError(f'{cell} {k} pulse of {hi[k]} ns at {corner_name} does not act; see {workdir}/mpw.log')
    for step in range(BISECT_STEPS):
        trial = [pulse_case(cell, corner_name, k, (lo[k] + hi[k]) / 2) for k in kinds]
        rows = _run_cases(cell, corner_name, [c for c, _ in trial], workdir, f'mpw{step}')
        for k, row, (_, want) in zip(kinds, rows, trial):
            if passes(row, want, None, v):
                hi[k] = (lo[k] + hi[k]) / 2
            else:
                lo[k] = (lo[k] + hi[k]) / 2
    return hi


# ---------------------------------------------------------------------------------------------- clear and data arcs
def arc_case(cell, corner_name, kind, slew, load):
    """clear: clear falls with Q = 1 (Q falls); data (latch, enable high): D rises then falls, Q follows."""
    s = Seq(cell, corner_name, load, d_slew=slew)
    ck, d, clr = s.r['clock'], s.r['data'], s.r['clear']
    if kind == 'clear':
        s.init(1)
        s.wait(0.5)
        t = s.edge(clr, 0)
        s.delay('d_f', clr, 'fall', 'fall', t - s.td)
        s.slew('t_f', 'fall', t - s.td)
        s.m('q_in', f'integ i(V{clr}) from={_n(t - s.td)}n to={_n(t + s.settle)}n')
        s.wait()
        s.m('e_f', f'integ i(Vvddio) from={_n(t - s.td)}n to={_n(s.t - s.td)}n')
        s.level_at('v_end', s.t)
        s.edge(clr, 1)
        s.wait()
        return s.case()
    s.init(0)
    s.edge(ck, 1)
    s.wait()
    t1 = s.edge(d, 1)
    s.delay('d_r', d, 'rise', 'rise', t1 - s.td)
    s.slew('t_r', 'rise', t1 - s.td)
    s.m('q_r', f'integ i(V{d}) from={_n(t1 - s.td)}n to={_n(t1 + s.settle)}n')
    t2 = s.wait()
    s.m('e_r', f'integ i(Vvddio) from={_n(t1 - s.td)}n to={_n(t2 - s.td)}n')
    s.edge(d, 0)
    s.delay('d_f', d, 'fall', 'fall', t2 - s.td)
    s.slew('t_f', 'fall', t2 - s.td)
    s.m('q_f', f'integ i(V{d}) from={_n(t2 - s.td)}n to={_n(t2 + s.settle)}n')
    s.wait()
    s.m('e_f', f'integ i(Vvddio) from={_n(t2 - s.td)}n to={_n(s.t - s.td)}n')
    return s.case()


def sim_arc_grid(cell, corner_name, kind, workroot=None, slews=SLEWS, loads=LOADS):
    """{(slew, load): values} of the clear arc (cell_fall, fall_transition, fall_power) or the latch's data arc."""
    v = corner(corner_name)['vddio']
    grid = [(s, l) for s in slews for l in loads]
    workdir = Path(workroot or BUILD / 'char' / corner_name) / f'{cell}_{kind}'
    rows = _run_cases(cell, corner_name, [arc_case(cell, corner_name, kind, s, l) for s, l in grid], workdir, kind)
    out = {}
    for (s, l), r in zip(grid, rows):
        if kind == 'clear':
            if r['d_f'] <= 0 or r['t_f'] <= 0 or r['v_end'] > SETTLED * v:
                raise OdsliceError(f'{cell} clear arc at {corner_name} ({s} ns, {l} pF) did not clear; '
                                   f'see {workdir}/{kind}.log')
            out[(s, l)] = dict(cell_fall=r['d_f'] * 1e9, fall_transition=r['t_f'] * 1e9,
                               fall_power=-v * r['e_f'] * 1e12, cap_fall=r['q_in'] / v * 1e12)
        else:
            if min(r['d_r'], r['d_f'], r['t_r'], r['t_f']) <= 0:
                raise OdsliceError(f'{cell} data arc at {corner_name} ({s} ns, {l} pF): Q did not follow D; '
                                   f'see {workdir}/{kind}.log')
            out[(s, l)] = dict(cell_rise=r['d_r'] * 1e9, cell_fall=r['d_f'] * 1e9, rise_transition=r['t_r'] * 1e9,
                               fall_transition=r['t_f'] * 1e9, rise_power=-v * r['e_r'] * 1e12 - l * v * v,
                               fall_power=-v * r['e_f'] * 1e12, cap_rise=-r['q_r'] / v * 1e12,
                               cap_fall=r['q_f'] / v * 1e12)
    return out


def data_pin_cap(cell, corner_name, workroot=None):
    """(rise, fall) input capacitance (pF) of the data pin of a flip-flop, clock low (master open)."""
    s = Seq(cell, corner_name, 0.01, d_slew=SLEWS[3])
    d = s.r['data']
    s.init(0)
    t1 = s.edge(d, 1)
    s.m('q_r', f'integ i(V{d}) from={_n(t1 - s.td)}n to={_n(t1 + s.settle)}n')
    t2 = s.wait()
    s.edge(d, 0)
    s.m('q_f', f'integ i(V{d}) from={_n(t2 - s.td)}n to={_n(t2 + s.settle)}n')
    s.wait()
    workdir = Path(workroot or BUILD / 'char' / corner_name) / f'{cell}_dcap'
    r = _run_cases(cell, corner_name, [s.case()], workdir, 'dcap')[0]
    v = s.v
    return -r['q_r'] / v * 1e12, r['q_f'] / v * 1e12
