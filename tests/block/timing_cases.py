"""Timing reports written for the tests of odslice/block/sta.py (read_timing, timing_failures): the lines that
odslice_report_corner_timing (odslice/tcl/util.tcl) prints, with unequal path groups given in both orders.

Each check_* function takes the package under test (the project's odslice.block, or a patched copy's, with its
sta and padslice modules imported) and raises AssertionError when it reads a report wrong; test_timing_reader.py
runs them on both."""
import itertools

CORNERS = ('tt_27', 'ss_125')
REG = ('clk', 'setup', 'r_reg[3]', 'p_reg', 'hold', 'r_reg[2]', 'p_reg')    # group, check, start, end (both sides)
ASYNC = ('asynchronous', 'recovery', 'rst_n', 'r_reg[0]', 'removal', 'rst_n', 'r_reg[0]')


def path_line(corner, mm, group, check, start, end, slack, arrival=1.0):
    return '\t'.join(['ODSLICE_PATH', corner, mm, group, check, start, end, repr(slack), repr(arrival)])


def drv_block(corner, slew=(), cap=()):
    lines = [f'ODSLICE_DRV_BEGIN\t{corner}']
    if slew:
        lines += ['max slew', '', 'Pin                                    Limit    Slew   Slack',
                  '-' * 60] + [f'{p:<38} 2.00    2.50   -0.50 (VIOLATED)' for p in slew] + ['']
    if cap:
        lines += ['max capacitance', '', 'Pin                                    Limit     Cap   Slack',
                  '-' * 60] + [f'{p:<38} 0.24    0.30   -0.06 (VIOLATED)' for p in cap] + ['']
    return lines + [f'ODSLICE_DRV_END\t{corner}']


def report(groups, drv=None, total=None, worst=None):
    """groups: {corner: [(group, check, start, end, setup slack, hold check, hold start, hold end, hold slack)]} in
    the order OpenSTA would print them; worst: {(corner, 'max'|'min'): slack} when it is not the groups' least
    (a planted disagreement). drv: {corner: (slew pins, cap pins)}; total: the union counts."""
    drv = drv or {}
    out = []
    for c, gs in groups.items():
        for mm, i in (('max', 0), ('min', 1)):
            ws = (worst or {}).get((c, mm), min(g[4] if mm == 'max' else g[8] for g in gs))
            out.append(f'ODSLICE_WORST\t{c}\t{mm}\t{ws!r}')
            for g in gs:
                if mm == 'max':
                    out.append(path_line(c, mm, g[0], g[1], g[2], g[3], g[4]))
                else:
                    out.append(path_line(c, mm, g[0], g[5], g[6], g[7], g[8]))
        out += drv_block(c, *drv.get(c, ((), ())))
    if total is None:
        total = tuple(len(set().union(*[set(drv.get(c, ((), ()))[k]) for c in groups])) for k in (0, 1))
    out.append(f'ODSLICE_DRV_TOTAL\t{total[0]}\t{total[1]}')
    return '\n'.join(out) + '\n'


def group(kind, setup, hold):
    g = REG if kind == 'reg' else ASYNC
    return (g[0], g[1], g[2], g[3], setup, g[4], g[5], g[6], hold)


# (name, {corner: {kind: (setup slack, hold slack)}}): the expected worst per corner is the least of each side
CASES = {
    # the reported design: recovery met, register-to-register violated, at both corners
    'register path fails, recovery passes': {'tt_27': {'async': (2.149, 0.31), 'reg': (-0.115, 0.12)},
                                             'ss_125': {'async': (2.267, 0.35), 'reg': (-1.452, 0.09)}},
    'recovery fails, register paths pass': {'tt_27': {'async': (-0.21, 0.40), 'reg': (0.88, 0.12)},
                                            'ss_125': {'async': (-0.64, 0.44), 'reg': (0.35, 0.10)}},
    'removal fails, hold passes': {'tt_27': {'async': (1.0, -0.05), 'reg': (0.5, 0.2)},
                                   'ss_125': {'async': (1.1, 0.02), 'reg': (0.4, 0.3)}},
    'hold fails, removal passes': {'tt_27': {'async': (1.0, 0.25), 'reg': (0.5, -0.03)},
                                   'ss_125': {'async': (1.1, 0.30), 'reg': (0.4, 0.01)}},
    # one corner fails alone (the other corner met on every group)
    'setup fails at ss_125 alone': {'tt_27': {'async': (0.9, 0.2), 'reg': (0.3, 0.1)},
                                    'ss_125': {'async': (0.7, 0.2), 'reg': (-0.02, 0.1)}},
    'hold fails at tt_27 alone': {'tt_27': {'async': (0.9, 0.2), 'reg': (0.3, -0.004)},
                                  'ss_125': {'async': (0.7, 0.2), 'reg': (0.2, 0.1)}},
    'all met': {'tt_27': {'async': (0.9, 0.2), 'reg': (0.3, 0.1)},
                'ss_125': {'async': (0.7, 0.2), 'reg': (0.2, 0.1)}},
}


def ordered(spec, first):
    """The report of SPEC with group FIRST ('reg' or 'async') printed first at every corner."""
    return report({c: [group(k, *v[k]) for k in sorted(v, key=lambda k: k != first)] for c, v in spec.items()})


def expected(spec):
    """{corner: (setup, setup group, hold, hold group)}: the least slack of each side over the groups."""
    out = {}
    for c, v in spec.items():
        s = min(v, key=lambda k: v[k][0])
        h = min(v, key=lambda k: v[k][1])
        out[c] = (v[s][0], (REG if s == 'reg' else ASYNC)[0], v[h][1], (REG if h == 'reg' else ASYNC)[0])
    return out


def check_worst_of_every_group(blk):
    """Every case in both orders: the reader's worst per corner and side is the least slack of all groups, with
    the group that binds; the verdict fails exactly the sides that have a negative least slack, naming the path."""
    for name, spec in CASES.items():
        for first in ('reg', 'async'):
            res = blk.sta.read_timing(ordered(spec, first), CORNERS)
            for c, (s, sg, h, hg) in expected(spec).items():
                r = res[c]
                got = (r['slack'], r['setup_path']['group'], r['hold_slack'], r['hold_path']['group'])
                assert got == (s, sg, h, hg), f'{name}, {first} first, {c}: read {got}, expected {(s, sg, h, hg)}'
                assert len(r['paths']) == 4, (name, first, c, r['paths'])
            bad = blk.sta.timing_failures(res, 2.5)
            want = [(side, c) for c, (s, _, h, _) in expected(spec).items() for side, v in (('setup', s), ('hold', h))
                    if v < 0]
            got = [(b.split()[0], b.split(' at ')[1].split()[0]) for b in bad]
            assert got == want, f'{name}, {first} first: verdict {bad}, expected failures {want}'
            for b in bad:
                assert ' -> ' in b and ' group, ' in b, b


def check_unequal_corners(blk):
    """Two corners whose worst paths lie in different groups, the corners given in both orders: each corner keeps
    its own worst (no corner's value leaks into the other's)."""
    spec = CASES['register path fails, recovery passes']
    for corners in itertools.permutations(CORNERS):
        text = report({c: [group(k, *spec[c][k]) for k in ('async', 'reg')] for c in corners})
        res = blk.sta.read_timing(text, corners)
        assert [res[c]['slack'] for c in CORNERS] == [-0.115, -1.452], res
        assert [res[c]['hold_slack'] for c in CORNERS] == [0.12, 0.09], res


def check_edges(blk):
    """The gate at its edge: a worst slack of exactly 0 is met, -0.001 ns is not; each side and corner alone."""
    for c_bad in CORNERS:
        for side in ('setup', 'hold'):
            for v, fails in ((0.0, False), (-0.001, True)):
                spec = {c: {'async': (1.0, 0.5), 'reg': (0.5, 0.2)} for c in CORNERS}
                a, r_ = spec[c_bad]['reg']
                spec[c_bad]['reg'] = (v, r_) if side == 'setup' else (a, v)
                bad = blk.sta.timing_failures(blk.sta.read_timing(ordered(spec, 'async'), CORNERS), 1.0)
                assert bool(bad) == fails and all(side in b and c_bad in b for b in bad), (c_bad, side, v, bad)


def check_violators(blk):
    """Max transition and capacitance violators per corner: one corner alone, each kind alone, both orders of the
    corners; the count is the corner's own, and any violator fails the verdict."""
    spec = CASES['all met']
    groups = {c: [group(k, *spec[c][k]) for k in ('reg', 'async')] for c in CORNERS}
    for c_bad in CORNERS:
        for kind in (0, 1):
            pins = (['u1/Y', 'u2/Y'], [])[::1 if kind == 0 else -1]
            res = blk.sta.read_timing(report(groups, drv={c_bad: pins}), CORNERS)
            for c in CORNERS:
                want = (2, 0)[::1 if kind == 0 else -1] if c == c_bad else (0, 0)
                assert (res[c]['slew_violations'], res[c]['cap_violations']) == want, (c_bad, kind, c, res[c])
            bad = blk.sta.timing_failures(res, 1.0)
            assert len(bad) == 1 and c_bad in bad[0], bad


# ------------------------------------------------------------------------------------------ the pad slice
PAD_PATHS = [('A', 'rise', 1.21, 'pre/A pre/PG drv/PG'), ('A', 'fall', 1.48, 'pre/A pre/NG drv/NG'),
             ('OE', 'rise', 1.73, 'pre/OE pre/PG drv/PG'), ('OE', 'fall', 1.05, 'pre/OE pre/NG drv/NG')]


def pad_report(order):
    out = []
    for c in CORNERS:
        scale = 1.0 if c == 'tt_27' else 1.6
        for i in order:
            inp, edge, d, pins = PAD_PATHS[i]
            out.append('\t'.join(['ODSLICE_PADPATH', c, inp, edge, repr(round(d * scale, 4)), inp]
                                 + pins.split() + ['PAD']))
        out.append(f'ODSLICE_PADPATH_END\t{c}')
    return '\n'.join(out) + '\n'


def check_pad_slice_worst_path(blk):
    """The pad slice's delay is the latest arrival over every input and PAD edge, whatever order the paths come
    in, with the pins of that path."""
    for order in itertools.permutations(range(len(PAD_PATHS))):
        res = blk.padslice.read_pad_paths(pad_report(order), CORNERS)
        for c in CORNERS:
            scale = 1.0 if c == 'tt_27' else 1.6
            assert res[c]['delay'] == round(1.73 * scale, 4), (order, c, res[c])
            assert res[c]['through'] == ['pre/OE', 'pre/PG', 'drv/PG'], (order, c, res[c])
            assert res[c]['missing'] == [] and len(res[c]['paths']) == 4
