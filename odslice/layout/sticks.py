"""From a cell's transistors (its hand CDL) to a stick plan: the order of gate columns, the shared
diffusion slots between them, and a channel routing of every net on Metal1 tracks (or a Metal2 lane
over the diffusion where Metal1 cannot be planar). The layout module draws this plan.

Model (see README, "Cell architecture"): one row of NFETs at the bottom, PFETs at the top, each gate a
vertical GatPoly column shared by one NFET and one PFET; between the two Activ rows a channel of
Metal1 tracks. A diffusion slot's NFET node strap rises from the N Activ to its net's track, the PFET
node strap drops from the P Activ to its net's track: a track crossing that slot must lie between them.

The search is bounded by counts, never by seconds (a slower CPU must draw the same cell): a count past its bound
stops the search with PlanLimit, so a plan is always the answer of the complete search.
"""
import itertools
from dataclasses import dataclass, field

import networkx as nx

from ..errors import OdsliceError

POWER = {'n': 'VSS', 'p': 'VDDIO'}

# Bounds of one cell's search. Measured counts of the complete search per cell (the search before these bounds,
# stopped at 30 s CPU, finished for every cell but DFF_X1 and DFFR_X1, and its plans are the same GDS bytes):
#   column orders examined: NAND2_X4 4608 (the most), PREDRV_X4/X8 1296 stage orders (217 routed), NAND4_X2 512,
#                           every other cell <= 192
#   order-search nodes:     DLATCH_X1 347478 (the most), NAND2_X4 289560, NAND4_X2 57872, MUX2_X1 37684, others less
#   channel assignments:    DLATCH_X1 63411 (the most), PREDRV_X4/X8 23420, NAND2_X4 12672, MUX2_X1 2138, others less
# Each bound sits about 10x (assignments 8x) above that worst case. DFF_X1 and DFFR_X1 never finish: each of their
# stage orders takes 186624 assignments (about 12 s CPU) and none of the ones tried routes. They stop at
# PLAN_MAX_ASSIGNS after 3 orders (about 40 s CPU, as the 30 s limit stopped them after 3 routed orders) with the
# same outcome, no plan (lclayout draws them).
PLAN_MAX_ORDERS = 50_000
PLAN_MAX_NODES = 4_000_000
PLAN_MAX_ASSIGNS = 500_000
COUNTED = {'orders': 'column orders', 'nodes': 'order-search nodes', 'assigns': 'channel assignments'}


class PlanError(OdsliceError):
    pass


class PlanLimit(PlanError):
    """The search met one of its count bounds before it finished."""


@dataclass
class Search:
    """One cell's search counts and their bounds: column orders examined (routed, or skipped as too wide),
    depth-first nodes of the column-order enumeration (_orders) and channel assignments tried (_assign)."""
    cell: str = ''
    max_orders: int = PLAN_MAX_ORDERS
    max_nodes: int = PLAN_MAX_NODES
    max_assigns: int = PLAN_MAX_ASSIGNS
    orders: int = 0
    nodes: int = 0
    assigns: int = 0

    def count(self, what):
        """One more of WHAT ('orders', 'nodes' or 'assigns'); PlanLimit when that passes its bound."""
        n = getattr(self, what) + 1
        setattr(self, what, n)
        bound = getattr(self, 'max_' + what)
        if n > bound:
            raise PlanLimit(f'{self.cell}: the stick search needs more than {bound} {COUNTED[what]} '
                            f'(PLAN_MAX_{what.upper()}); raise the bound, add a channel track or a Metal2 lane, '
                            'or split the cell')


def _search(search, sub):
    """The cell's Search (a new one at the default bounds when none is given), named after the cell."""
    search = Search() if search is None else search
    search.cell = sub.name
    return search


@dataclass
class Column:
    gate: str
    n: tuple  # (left node, right node) of the NFET
    p: tuple  # (left node, right node) of the PFET
    wn: float = 0.0  # device widths (um)
    wp: float = 0.0


@dataclass
class Plan:
    cell: str
    columns: list
    slots: list          # [(x, n_node, p_node)] diffusion slots, x in gate pitches from the cell edge
    gates: list          # [(x, gate net)]
    islands: list        # [(x_first_slot, x_last_slot)] Activ islands
    width: float         # in gate pitches
    contacted: dict = field(default_factory=dict)    # (x, 'n'|'p') -> net, slots that get contacts
    tracks: dict = field(default_factory=dict)       # net -> channel track index (Metal1)
    lanes: dict = field(default_factory=dict)        # net -> ('n'|'p', lane index) Metal2 over diffusion
    gate_contacts: dict = field(default_factory=dict)  # x -> net, gate columns that get a poly contact
    poly_bars: dict = field(default_factory=dict)    # net -> (x_first, x_last) gates joined by GatPoly
    pins: dict = field(default_factory=dict)         # net -> (x, kind) where the Metal2 pin sits
    risers: dict = field(default_factory=dict)       # (x, 'n'|'p') -> output net joined to its track on Metal2


def pairings(sub, cap=24):
    """Ways to pair each NFET with a PFET of the same gate (one column each), up to cap of them."""
    ns = [d for d in sub.devices if d.kind == 'n']
    ps = [d for d in sub.devices if d.kind == 'p']
    per_gate = []
    for g in sorted({d.g for d in sub.devices}):
        gn = [d for d in ns if d.g == g]
        gp = [d for d in ps if d.g == g]
        if len(gn) != len(gp):
            raise PlanError(f'{sub.name}: gate {g} drives {len(gn)} NFETs and {len(gp)} PFETs; '
                            'the stick generator needs them paired (one column each)')
        distinct = {(d.d, d.s, d.w) for d in gn} | {('p',) for _ in gp}
        perms = itertools.permutations(gp) if len(distinct) > 2 else [gp]
        per_gate.append([list(zip([g] * len(gn), gn, q)) for q in itertools.islice(perms, cap)])
    for combo in itertools.islice(itertools.product(*per_gate), cap):
        yield [pair for group in combo for pair in group]


def _orders(pairs, max_breaks, search, cap=4000):
    """Column sequences with at most max_breaks diffusion breaks (depth-first, fewest first); each node of the
    depth-first search counts in search.nodes."""
    n = len(pairs)
    found = []

    def rec(seq, used, breaks):
        search.count('nodes')
        if len(found) >= cap or breaks > max_breaks:
            return
        if len(seq) == n:
            found.append((breaks, list(seq)))
            return
        tried = set()
        cands = []
        for i in range(n):
            if used[i]:
                continue
            g, dn, dp = pairs[i]
            for fn in ((dn.s, dn.d), (dn.d, dn.s)):
                for fp in ((dp.s, dp.d), (dp.d, dp.s)):
                    sig = (g, fn, fp, dn.w, dp.w)
                    if sig in tried:
                        continue
                    tried.add(sig)
                    brk = 0 if not seq or (seq[-1].n[1] == fn[0] and seq[-1].p[1] == fp[0]) else 1
                    cands.append((brk, i, Column(g, fn, fp, dn.w, dp.w)))
        cands.sort(key=lambda c: c[0])
        for brk, i, col in cands:
            used[i] = True
            seq.append(col)
            rec(seq, used, breaks + brk)
            seq.pop()
            used[i] = False

    rec([], [False] * n, 0)
    return [seq for _, seq in sorted(found, key=lambda f: f[0])]


def _geometry(cell, cols):
    """Slots, gate x positions and Activ islands of a column sequence (x in gate pitches)."""
    slots, gates, islands = [], [], []
    x = 0.5
    slots.append((x, cols[0].n[0], cols[0].p[0]))
    start = x
    for i, c in enumerate(cols):
        if i and not (cols[i - 1].n[1] == c.n[0] and cols[i - 1].p[1] == c.p[0]):
            islands.append((start, x))
            x += 1.0
            slots.append((x, c.n[0], c.p[0]))
            start = x
        gates.append((x + 0.5, c.gate))
        x += 1.0
        slots.append((x, c.n[1], c.p[1]))
    islands.append((start, x))
    return Plan(cell, cols, slots, gates, islands, x + 0.5)


def _route(plan, sub, ntracks, nlanes, search, riser_hint=None):
    """Assign nets to channel tracks / diffusion lanes; True on success (plan filled in). Each assignment tried
    counts in search.assigns."""
    pins = set(sub.inputs) | set(sub.outputs)
    # terminals per net: diffusion slots and gate columns
    diff = {}
    for x, nn, pn in plan.slots:
        diff.setdefault(nn, []).append((x, 'n'))
        diff.setdefault(pn, []).append((x, 'p'))
    gcols = {}
    for x, g in plan.gates:
        gcols.setdefault(g, []).append(x)
    nets = (set(diff) | set(gcols)) - {'VSS', 'VDDIO'}
    # which gate nets can be joined by a GatPoly bar (their columns contiguous)
    order = [g for _, g in plan.gates]
    bar_ok = {g for g in gcols if len(gcols[g]) > 1 and
              order[order.index(g):order.index(g) + len(gcols[g])] == [g] * len(gcols[g])}
    # contacted diffusion slots
    contacted = {}
    for x, nn, pn in plan.slots:
        for kind, net in (('n', nn), ('p', pn)):
            if net == POWER[kind]:
                contacted[(x, kind)] = net
            elif net in ('VSS', 'VDDIO'):
                raise PlanError(f'{plan.cell}: {net} on the wrong diffusion ({kind}FET)')
            elif len(diff.get(net, [])) + len(gcols.get(net, [])) > 1 or net in pins:
                contacted[(x, kind)] = net
    # choices: which gate column of a bar net takes the contact
    bar_nets = sorted(bar_ok)
    for choice in itertools.product(*[gcols[g] for g in bar_nets]):
        gate_contacts = {}
        for x, g in plan.gates:
            if g in bar_ok:
                if x == choice[bar_nets.index(g)] and (g in pins or g in diff):
                    gate_contacts[x] = g
            else:
                gate_contacts[x] = g
        terms = {net: [] for net in nets}
        for (x, kind), net in contacted.items():
            if net in terms:
                terms[net].append((x, kind))
        for x, g in gate_contacts.items():
            terms[g].append((x, 'g'))
        terms = {k: v for k, v in terms.items() if v}
        lane_ok = [k for k, v in terms.items() if k not in pins and len({t[1] for t in v}) == 1
                   and v[0][1] in 'np' and len(v) > 1]
        # an output whose NFET and PFET terminals would wall off the channel may reach its track from one
        # side on Metal2 (a riser, which is also its pin)
        outs = [o for o in sorted(terms) if o not in sub.inputs and {'n', 'p'} <= {t[1] for t in terms[o]}]
        if riser_hint is not None:
            choices = [tuple(riser_hint.get(o) for o in outs)]
        else:
            outs = [o for o in outs if o in sub.outputs] + [o for o in outs if o not in sub.outputs]
            choices = itertools.product([None, 'p', 'n'], repeat=len(outs))
        for sides in choices:
            risers = {(x, k): o for o, side in zip(outs, sides) if side for x, k in terms[o] if k == side}
            for nl in range(0, len(lane_ok) + 1):
                for on_lane in itertools.combinations(sorted(lane_ok), nl):
                    search.count('assigns')
                    res = _assign(plan, terms, contacted, set(on_lane), ntracks, nlanes, risers)
                    if res:
                        plan.tracks, plan.lanes = res
                        plan.contacted = contacted
                        plan.gate_contacts = gate_contacts
                        plan.poly_bars = {g: (min(gcols[g]), max(gcols[g])) for g in bar_ok}
                        plan.risers = risers
                        plan.pins = _pins(plan, terms, sub.inputs, sub.outputs, risers)
                        return True
    return False


def _assign(plan, terms, contacted, on_lane, ntracks, nlanes, risers):
    chan = {k: v for k, v in terms.items() if k not in on_lane}
    span = {k: (min(t[0] for t in v), max(t[0] for t in v)) for k, v in chan.items()}
    g = nx.DiGraph()
    g.add_nodes_from(chan)
    for x, nn, pn in plan.slots:
        lo = contacted.get((x, 'n')) if contacted.get((x, 'n')) in chan else None
        hi = contacted.get((x, 'p')) if contacted.get((x, 'p')) in chan else None
        rise = risers.get((x, 'p')) or risers.get((x, 'n'))
        if (x, 'p') in risers:   # Metal2 from the PFET strap down to the net's pad: the N strap stays below
            hi = None
            if lo and lo != rise:
                g.add_edge(lo, rise)
        if (x, 'n') in risers:
            lo = None
            if hi and hi != rise:
                g.add_edge(rise, hi)
        crossing = [k for k, (a, b) in span.items() if a <= x <= b and k not in (lo, hi, rise)]
        if lo and hi:
            if lo == hi:
                if crossing:
                    return None
                continue
            g.add_edge(lo, hi)
        for t in crossing:
            if lo:
                g.add_edge(lo, t)
            if hi:
                g.add_edge(t, hi)
    if not nx.is_directed_acyclic_graph(g):
        return None
    # place nets track by track, lowest first, honouring "below" edges and disjoint spans per track
    tracks = {}
    order = list(nx.lexicographical_topological_sort(g, key=lambda k: (span[k][0], k)))
    for k in order:
        low = max([tracks[p] + 1 for p in g.predecessors(k)], default=0)
        for t in range(low, ntracks):
            if all(not (span[o][0] <= span[k][1] and span[k][0] <= span[o][1])
                   for o, to in tracks.items() if to == t):
                tracks[k] = t
                break
        else:
            return None
    # Metal2 lanes over the diffusion: disjoint spans per lane
    lanes = {}
    for k in sorted(on_lane, key=lambda k: min(t[0] for t in terms[k])):
        side = terms[k][0][1]
        a, b = min(t[0] for t in terms[k]), max(t[0] for t in terms[k])
        if any(k_ == side and a <= xr <= b for xr, k_ in risers):  # a lane would cross a riser's Via1
            return None
        for ln in range(nlanes[side]):
            used = [lanes_k for lanes_k, v in lanes.items() if v == (side, ln)]
            if all(b < min(t[0] for t in terms[o]) or a > max(t[0] for t in terms[o]) for o in used):
                lanes[k] = (side, ln)
                break
        else:
            return None
    return tracks, lanes


def _pins(plan, terms, inputs, outputs, risers):
    """Metal2 pin per pin net: an input on a gate contact; an output on its riser or a contacted slot."""
    out = {}
    for net in sorted(inputs):
        out[net] = next((x, k) for x, k in sorted(terms[net], key=lambda t: (t[1] != 'g', t[0])) if k == 'g')
    for net in sorted(outputs):
        rs = sorted(xk for xk, n in risers.items() if n == net)
        out[net] = rs[0] if rs else sorted(terms[net], key=lambda t: (t[1] == 'g', t[0]))[0]
    # two pins on one column would overlap on Metal2
    xs = [x for x, _ in out.values()]
    if len(xs) != len(set(xs)):
        raise PlanError(f'{plan.cell}: two Metal2 pins on one column')
    return out


def _renamed(col, sfx, keep, mirror):
    r = lambda n: n if n in keep else n + sfx  # noqa: E731
    n, p = (col.n[::-1], col.p[::-1]) if mirror else (col.n, col.p)
    return Column(col.gate if col.gate in keep else col.gate + sfx, tuple(map(r, n)), tuple(map(r, p)),
                  col.wn, col.wp)


def plan_replicated(sub, base_plan, copies, ntracks, nlanes=None, search=None):
    """A drive-k cell as k copies of a base plan, every other one mirrored so that they share their
    boundary slots; internal nets stay per copy, pins and supplies are shared. The order is the base
    plan's; only the channel routing is solved again."""
    nlanes = nlanes or {'n': 1, 'p': 2}
    search = _search(search, sub)
    keep = set(sub.pins)
    cols = []
    for k in range(copies):
        seq = base_plan.columns[::-1] if k % 2 else base_plan.columns
        cols += [_renamed(c, '' if k == 0 else f'_{k}', keep, k % 2 == 1) for c in seq]
    plan = _geometry(sub.name, cols)
    base_sides = {n: k for (x, k), n in base_plan.risers.items()}
    hint = {n + ('' if c == 0 else f'_{c}') if n not in keep else n: side
            for n, side in base_sides.items() for c in range(copies)}
    if not _route(plan, sub, ntracks, nlanes, search, hint):
        raise PlanError(f'{sub.name}: {copies} copies of the base plan do not route in {ntracks} tracks')
    return plan


def _clusters(sub):
    """Devices grouped by the diffusion nets they share (supplies aside): one group per gate stage."""
    parent = {d.name: d.name for d in sub.devices}

    def find(a):
        while parent[a] != a:
            a = parent[a]
        return a
    by_net = {}
    for d in sub.devices:
        for n in (d.d, d.s):
            if n not in ('VSS', 'VDDIO'):
                by_net.setdefault(n, []).append(d.name)
    for names in by_net.values():
        for other in names[1:]:
            parent[find(other)] = find(names[0])
    groups = {}
    for d in sub.devices:
        groups.setdefault(find(d.name), []).append(d)
    return list(groups.values())


def plan_clustered(sub, ntracks, nlanes=None, per_cluster=3, search=None):
    """Large multi-stage cells: order each stage (cluster) on its own, then try the stages in every order
    and orientation and route the whole row."""
    from types import SimpleNamespace
    nlanes = nlanes or {'n': 1, 'p': 2}
    search = _search(search, sub)
    options = []
    for devs in _clusters(sub):
        part = SimpleNamespace(name=sub.name, devices=devs)
        seqs = []
        for pairs in pairings(part):
            for max_breaks in range(0, len(devs) // 2 + 1):
                found = _orders(pairs, max_breaks, search, cap=per_cluster)
                if found:
                    seqs += found
                    break
        if not seqs:
            raise PlanError(f'{sub.name}: a stage has no column order')
        options.append(seqs[:per_cluster])
    flip = lambda seq: [Column(c.gate, c.n[::-1], c.p[::-1], c.wn, c.wp) for c in reversed(seq)]  # noqa: E731
    best = None
    for order in itertools.permutations(range(len(options))):
        for picks in itertools.product(*[options[i] for i in order]):
            for flips in itertools.product((False, True), repeat=len(picks)):
                search.count('orders')
                cols = [c for seq, f in zip(picks, flips) for c in (flip(seq) if f else seq)]
                plan = _geometry(sub.name, cols)
                if best is not None and plan.width >= best[0][0]:
                    continue
                if _route(plan, sub, ntracks, nlanes, search):
                    cost = (plan.width, len(plan.lanes), max(plan.tracks.values(), default=0))
                    if best is None or cost < best[0]:
                        best = (cost, plan)
    if best is None:
        raise PlanError(f'{sub.name}: no routable order of its {len(options)} stages among all {search.orders} '
                        'orders examined')
    return best[1]


def plan_cell(sub, ntracks, nlanes=None, search=None):
    """The narrowest routable stick plan of a cell (fewest breaks, then fewest Metal2 lanes). SEARCH (a Search)
    bounds the search and keeps its counts; PlanLimit when a count passes its bound."""
    nlanes = nlanes or {'n': 1, 'p': 2}
    search = _search(search, sub)
    if not any(d for d in sub.devices):
        raise PlanError(f'{sub.name}: no transistors to place')
    if len(sub.devices) > 20 and len(_clusters(sub)) > 1:  # the flat search space is too large
        return plan_clustered(sub, ntracks, nlanes, search=search)
    best = None
    for max_breaks in range(0, len(sub.devices) // 2 + 1):
        for pairs in pairings(sub):
            for cols in _orders(pairs, max_breaks, search):
                search.count('orders')
                plan = _geometry(sub.name, cols)
                if best is not None and plan.width > best[0][0]:
                    continue
                try:
                    ok = _route(plan, sub, ntracks, nlanes, search)
                except PlanLimit:
                    raise
                except PlanError:
                    ok = False
                if ok:
                    cost = (plan.width, len(plan.lanes), max(plan.tracks.values(), default=0))
                    if best is None or cost < best[0]:
                        best = (cost, plan)
        if best is not None:
            break
    if best is None and len(_clusters(sub)) > 1:
        return plan_clustered(sub, ntracks, nlanes, search=search)
    if best is None:
        raise PlanError(f'{sub.name}: no routable column order among all {search.orders} orders; add a channel '
                        'track or a Metal2 lane, or split the cell')
    return best[1]
