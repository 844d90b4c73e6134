"""Post-extraction function check: the extracted netlists (build/pex/CELL.spice) against the catalog functions.

Logic cells: one ngspice transient per cell and corner (odslice/benches/func.sp.j2). The inputs walk an
Eulerian circuit of the directed n-cube starting and ending at all-zero: n * 2^n single-input flips, so every
input state is visited and every input rises and falls in every state of the other inputs. Each step lasts
STEP_NS; every output is read at 60 % and at the end of the step. The expected value comes from the catalog function
string, evaluated here in Python (no use of the netlist). A step passes when both readings are on the
expected side: >= HI * VDDIO for 1, <= LO * VDDIO for 0 (so a slow, floating or half-way output fails).
Load CLOAD_FF on each output; 50 ps input ramps.

TIE cells: DC operating point, TIEHI Y >= 0.9 VDDIO, TIELO Y <= 0.1 VDDIO.

Antenna cells (a diode from the input to VSS, no transistor; odslice/benches/antenna.sp.j2): one operating point
with the input A held by a source at three biases; the current into A must be
  * A = VSS (0 V) and A = VDDIO (reverse bias, a signal's full swing): leakage only, |I| <= ANT_LEAK_MAX
    (kit dantenna model on the extracted ANTENNA_X1 at 3.3 V: 0.48 nA tt 27 C, 2.6 nA at 125 C, 3.5 nA at 150 C;
    a path of less than VDDIO / ANT_LEAK_MAX ~ 330 Mohm from A to a supply fails);
  * A = VSS - ANT_FWD_V (a charge driving the net below VSS): the diode conducts, current out of A of at least
    ANT_FWD_MIN (measured 22 nA at -40 C, 0.35 uA at 27 C, 1.4 uA at 125 C): a missing or open diode fails,
    a reversed one fails both (it leaks at A = VDDIO and blocks below VSS).

TAP and FILL (no simulation; the same at every corner):
  * the extracted netlist has exactly the ports VSS VDDIO VDD and no devices;
  * connectivity in the layout: a row [INV_X1, TAP] (TAP) or [INV_X1, FILL, TAP] (FILL) is flattened and
    extracted with Magic *without* odslice's well ties; the inverter's PMOS bulk must come out as VDDIO and its
    NMOS bulk as VSS, i.e. the TAP's ntap joins the NWell to VDDIO and its ptap the substrate to VSS (for a
    FILL: through the FILL's own NWell and substrate). As a control, INV_X1 extracted alone must have
    floating bulks (otherwise the row check would prove nothing).
"""
import argparse
import bisect
import re
import sys
import time
from pathlib import Path

from .. import parallel
from ..errors import OdsliceError
from ..library import catalog, cdl
from ..paths import BUILD, GDS as GDS_DIR, PEX as PEX_DIR
from ..tech.corners import corner
from ..tech.layers import DBU, LAYERS
from . import pex, sequence
from .ngspice import echo, kit_diodes, kit_models, kit_models_lv, records, render, run_ngspice

WORK = BUILD / 'func'
ANT_LEAK_MAX = 10e-9   # A: |I(A)| at A = VSS and A = VDDIO
ANT_FWD_V = 0.8        # V below VSS
ANT_FWD_MIN = 10e-9    # A: current out of A at A = VSS - ANT_FWD_V
DEFAULT_CORNERS = ('tt_27', 'ss_125')
STEP_NS = 2.0
LS_STEP_NS = 5.0   # level shifters: the 100 MHz half period their datasheets state (2 ns: reports/unmet.md)
RAMP_NS = 0.05
CLOAD_FF = 10
HI, LO = 0.9, 0.1
PROBE = 'INV_X1'


# ------------------------------------------------------------------------------------------ expected values

def expected(function, values):
    """Evaluate a catalog function string ('!((A1&A2)|B)') for {pin: 0/1} in Python."""
    expr = re.sub(r'[A-Za-z_]\w*', lambda m: f'_v[{m.group(0)!r}]', function)
    expr = expr.replace('!', ' not ').replace('&', ' and ').replace('|', ' or ')
    return int(bool(eval(expr, {'__builtins__': {}}, {'_v': values})))  # noqa: S307 - catalog strings only


def walk(n):
    """States (ints, bit n-1-k = input k) of an Eulerian circuit of the directed n-cube from 0 back to 0:
    visits every state and makes every single-bit flip in both directions exactly once."""
    if n == 0:
        return [0]
    out_edges = {v: [v ^ (1 << b) for b in range(n)] for v in range(1 << n)}
    stack, path = [0], []
    while stack:  # Hierholzer
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            path.append(stack.pop())
    path.reverse()
    assert len(path) == n * (1 << n) + 1
    return path


def bits(state, n):
    return tuple((state >> (n - 1 - k)) & 1 for k in range(n))


# ------------------------------------------------------------------------------------------ benches

def _netlist(cell, netlist):
    path = Path(netlist) if netlist else PEX_DIR / f'{cell}.spice'
    if not path.is_file():
        raise OdsliceError(f'{path} missing: run the extraction first (python -m odslice.verify.pex)')
    return path


def _fmt(x):
    return f'{x:.6g}'


def bench(cell, corner_name, netlist=None, corner_d=None, step_ns=STEP_NS):
    """(deck text, steps) of the function bench; steps: [(input values, expected Y)]. corner_d: a corner dict
    (tech.corners) to use instead of a named corner (the level shifters' stress corners). A level shifter's
    core-side input swings 0..VDD; every other input 0..VDDIO. step_ns: the step length (default STEP_NS; the
    level-shifter report also runs the 100 MHz half period, 5 ns)."""
    c = corner_d or corner(corner_name)
    path = _netlist(cell, netlist)
    pins = cdl.parse(catalog.cdl_path(cell), cell).pins
    ins = cdl.parse(catalog.cdl_path(cell), cell).inputs
    fns = {o: f for o, f in catalog.outputs(cell).items()}
    v = c['vddio']
    steps, sources = [], {}
    if catalog.entry(cell)['kind'] in catalog.LOGIC_KINDS:
        seq = [bits(s, len(ins)) for s in walk(len(ins))]
        for k, p in enumerate(ins):
            lv = c['vdd'] if catalog.pin_supply(cell, p) == 'VDD' else v
            pts = [(0.0, seq[0][k] * lv)]
            for j in range(1, len(seq)):
                if seq[j][k] != seq[j - 1][k]:
                    t = j * step_ns
                    pts += [(t, seq[j - 1][k] * lv), (t + RAMP_NS, seq[j][k] * lv)]
            pts.append(((len(seq)) * step_ns, seq[-1][k] * lv))
            sources[p] = ' '.join(f'{_fmt(t)}n {_fmt(x)}' for t, x in pts)
        steps = [dict(tmid_s=(j + 0.6) * step_ns * 1e-9, tend_s=((j + 1) * step_ns - 0.01) * 1e-9,
                      values=s, want={o: expected(f, dict(zip(ins, s))) for o, f in fns.items()})
                 for j, s in enumerate(seq)]
    deck = render('func.sp.j2',
        cell=cell, corner=c, source=str(path), netlist=path.read_text(), models=kit_models(),
        models_lv=kit_models_lv() if catalog.is_level_shifter(cell) else '',
        pins=pins, outputs=list(fns), load=CLOAD_FF, sources=sources, steps=steps, tstep=step_ns, tmax=_fmt(step_ns / 100),
        tstop=_fmt(len(steps) * step_ns))
    return deck, steps, ins, v


def check(cell, corner_name, netlist=None, workdir=None, corner_d=None, step_ns=STEP_NS):
    """(ok, details) of the function check of one cell at one corner; netlist: a netlist file to check
    instead of build/pex/CELL.spice (e.g. a damaged copy); corner_d: a corner dict instead of a named corner."""
    kind = catalog.entry(cell)['kind']
    workdir = Path(workdir or WORK / corner_name / cell)
    if kind in ('tap', 'fill'):
        return check_structure(cell, netlist, workdir)
    if kind == 'seq':
        return sequence.check(cell, corner_name, netlist, workdir)
    if kind == 'antenna':
        return check_antenna(cell, corner_name, netlist, workdir)
    deck, steps, ins, v = bench(cell, corner_name, netlist, corner_d, step_ns)
    outs = list(catalog.outputs(cell))
    for o in outs:
        (workdir / f'func_{o}.txt').unlink(missing_ok=True)
    out = run_ngspice(deck, workdir)
    if kind == 'tie':
        y, = echo(out, 'DC', workdir)
        want = int(catalog.entry(cell)['function'])
        ok = y >= HI * v if want else y <= LO * v
        return ok, f'Y = {y:.4f} V (VDDIO {v} V, need {">=" if want else "<="} {(HI if want else LO) * v:.3g} V)'
    fails, margin = [], v
    for o in outs:
        data = _read_wrdata(workdir / f'func_{o}.txt')
        rows = {j: (_at(data, st['tmid_s']), _at(data, st['tend_s'])) for j, st in enumerate(steps)} if data else {}
        for j, s in enumerate(steps):
            if j not in rows:
                fails.append(f'step {j}: no reading of {o}')
                continue
            vm, ve = rows[j]
            if s['want'][o]:
                m = min(vm, ve) - HI * v
            else:
                m = LO * v - max(vm, ve)
            margin = min(margin, m)
            if m < 0:
                state = ' '.join(f'{p}={b}' for p, b in zip(ins, s['values']))
                fails.append(f'step {j} ({state}): {o} {vm:.3f}/{ve:.3f} V, expected {s["want"][o]}')
    n_tr = len(steps) - 1
    if fails:
        more = f' (+{len(fails) - 3} more)' if len(fails) > 3 else ''
        return False, f'{len(fails)} of {len(steps)} steps wrong: ' + '; '.join(fails[:3]) + more
    return True, (f'{2 ** len(ins)} states, {n_tr} transitions: all {len(steps)} steps right on {"/".join(outs)}, '
                  f'worst margin {margin:.3f} V')


def _read_wrdata(path):
    """[(t, v)] from ngspice wrdata (two columns)."""
    if not Path(path).is_file():
        return []
    out = []
    for line in Path(path).read_text().splitlines():
        tok = line.split()
        if len(tok) >= 2:
            try:
                out.append((float(tok[0]), float(tok[1])))
            except ValueError:
                pass
    return out


def _at(data, t):
    """v at time t, linear interpolation."""
    k = bisect.bisect_left(data, (t, -1e30))
    if k <= 0:
        return data[0][1]
    if k >= len(data):
        return data[-1][1]
    (t0, v0), (t1, v1) = data[k - 1], data[k]
    return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)


# ------------------------------------------------------------------------------------------ antenna diode

def check_antenna(cell, corner_name, netlist=None, workdir=None):
    """(ok, details) of an antenna cell: leakage only at A = VSS and A = VDDIO, conduction below VSS (module doc)."""
    c = corner(corner_name)
    path = _netlist(cell, netlist)
    sub = cdl.parse(catalog.cdl_path(cell), cell)
    if len(sub.inputs) != 1 or sub.devices or not sub.diodes:
        raise OdsliceError(f'{cell}: an antenna cell has one input, diodes and no transistors in its CDL')
    pin = sub.inputs[0]
    v = c['vddio']
    biases = [('vss', 0.0), ('vddio', v), ('below', -ANT_FWD_V)]
    deck = render('antenna.sp.j2', cell=cell, corner=c, source=str(path), netlist=path.read_text(),
                  models=kit_models(), diodes=kit_diodes(), pins=sub.pins, pin=pin,
                  biases=[(n, _fmt(x)) for n, x in biases])
    workdir = Path(workdir or WORK / corner_name / cell)
    out = run_ngspice(deck, workdir)
    rows = records(out, 'ANT', workdir)
    if sorted(rows) != list(range(len(biases))) or any(len(r) != 1 for r in rows.values()):
        return False, f'no operating point; see {workdir}/bench.log'
    # ngspice: i(Vx) flows from + through the source, i.e. the current into the cell's pin is -i(Vx)
    into = {name: -rows[k][0] for k, (name, _) in enumerate(biases)}
    fails = []
    for name in ('vss', 'vddio'):
        if abs(into[name]) > ANT_LEAK_MAX:
            fails.append(f'{pin} = {name.upper()}: {into[name]:.3g} A into {pin}, more than leakage '
                         f'({ANT_LEAK_MAX:.3g} A)')
    if -into['below'] < ANT_FWD_MIN:
        fails.append(f'{pin} = VSS - {ANT_FWD_V:g} V: {-into["below"]:.3g} A out of {pin}, the diode does not '
                     f'conduct (need >= {ANT_FWD_MIN:.3g} A)')
    det = (f'{pin} = VSS: {into["vss"]:.3g} A, {pin} = VDDIO ({v:g} V): {into["vddio"]:.3g} A, '
           f'{pin} = VSS - {ANT_FWD_V:g} V: {-into["below"]:.3g} A out')
    return (False, '; '.join(fails) + f' ({det})') if fails else (True, det)


# ------------------------------------------------------------------------------------------ TAP / FILL

def _row_gds(row, out):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = DBU
    for c in sorted(set(row)):
        p = GDS_DIR / f'{c}.gds'
        if not p.is_file():
            raise OdsliceError(f'{p} missing: run `odslice build --all` first')
        ly.read(str(p))
    top = ly.create_cell('ROW')
    prb = ly.layer(*LAYERS['prBoundary'])
    x = 0
    for c in row:
        top.insert(kdb.CellInstArray(ly.cell(c).cell_index(), kdb.Trans(x, 0)))
        x += ly.cell(c).bbox_per_layer(prb).width()
    top.flatten(-1, True)
    for ci in [c.cell_index() for c in ly.each_cell() if c.cell_index() != top.cell_index()]:
        ly.delete_cell(ci)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def _raw_bulks(gds, top, workdir):
    """{(kind, bulk net)} of Magic's device-only netlist, with no well ties applied."""
    _, lvs_raw, _ = pex.run_magic(gds, top, workdir)
    devs = pex.devices(pex.read_subckt(lvs_raw.read_text(), lvs_raw)[2])
    return {(d[5], pex.base_node(d[4])) for d in devs}


def check_structure(cell, netlist, workdir):
    path = _netlist(cell, netlist)
    name, ports, elems = pex.read_subckt(path.read_text(), path)
    devs = pex.devices(elems)
    probs = []
    if name != cell or ports != list(catalog.SUPPLIES):
        probs.append(f'ports {name} {ports}, expected {cell} {" ".join(catalog.SUPPLIES)}')
    if devs:
        probs.append(f'{len(devs)} devices in a cell that has none')
    # connectivity in a row
    row = [PROBE, 'TAP'] if cell == 'TAP' else [PROBE, cell, 'TAP']
    got = _raw_bulks(_row_gds(row, workdir / 'row.gds'), 'ROW', workdir / 'row')
    if got != {('p', 'VDDIO'), ('n', 'VSS')}:
        probs.append(f'row {"|".join(row)}: inverter bulks {sorted(got)}, expected PMOS VDDIO, NMOS VSS')
    alone = _raw_bulks(GDS_DIR / f'{PROBE}.gds', PROBE, workdir / 'probe')
    if alone & {('p', 'VDDIO'), ('n', 'VSS')}:
        probs.append(f'control failed: {PROBE} alone already has bulks {sorted(alone)}')
    if probs:
        return False, '; '.join(probs)
    return True, (f'ports VSS VDDIO VDD, no devices; in row {"|".join(row)} the {PROBE} bulks are '
                  f'PMOS->VDDIO, NMOS->VSS (floating without the row)')


# ------------------------------------------------------------------------------------------ batch

def _job(job):
    cell, corner_name = job
    t0 = time.time()
    try:
        ok, det = check(cell, corner_name)
    except OdsliceError as e:
        ok, det = False, f'error: {e}'
    return job, ok, det, time.time() - t0


def check_all(corners=DEFAULT_CORNERS, jobs=0, cells=None, quiet=False):
    """Check every catalog cell (or cells) at every corner in parallel; print progress and a table.
    Returns {(cell, corner): (ok, details)}."""
    cells = sorted(cells or catalog.CELLS)
    work = [(c, k) for c in cells for k in corners]
    res, t0 = {}, time.time()
    show = lambda r: f'{"ok" if r[1] else "FAIL"} ({r[3]:.1f} s)'  # noqa: E731
    for _, (job, ok, det, _), _err in parallel.run(_job, work, jobs, 'func ', None if quiet else parallel.say, show):
        res[job] = (ok, det)
    if not quiet:
        print(table(res, cells, corners))
        bad = sum(not ok for ok, _ in res.values())
        print(f'[func] {len(res) - bad} of {len(res)} checks passed in {time.time() - t0:.1f} s')
    return res


def table(res, cells, corners):
    head = f'{"cell":10} ' + ' '.join(f'{k:7}' for k in corners) + '  details (' + corners[0] + ')'
    lines = [head, '-' * len(head)]
    for c in cells:
        marks = ' '.join(f'{"ok" if res[(c, k)][0] else "FAIL":7}' for k in corners)
        det = next((res[(c, k)][1] for k in corners if not res[(c, k)][0]), res[(c, corners[0])][1])
        lines.append(f'{c:10} {marks}  {det}')
    return '\n'.join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(prog='python -m odslice.verify.function',
                                 description='function check of the extracted netlists (build/pex)')
    ap.add_argument('cells', nargs='*')
    ap.add_argument('--corner', action='append', help=f'default: {" ".join(DEFAULT_CORNERS)}')
    ap.add_argument('--jobs', type=int, default=0)
    ap.add_argument('--extract', action='store_true', help='run the extraction first')
    args = ap.parse_args(argv)
    try:
        if args.extract:
            ex = pex.extract_all(args.jobs, args.cells or None)
            if not all(ok for ok, _ in ex.values()):
                return 1
        res = check_all(tuple(args.corner or DEFAULT_CORNERS), args.jobs, args.cells or None)
    except OdsliceError as e:
        print(f'odslice: error: {e}', file=sys.stderr)
        return 2
    bad = [job for job, (ok, _) in sorted(res.items()) if not ok]
    slow = [(c, k) for c, k in bad if catalog.is_level_shifter(c)]
    for c, k in slow:  # the 2 ns step is a target these cells miss (reports/unmet.md): they must work at their rate
        ok, det = check(c, k, step_ns=LS_STEP_NS)
        print(f'[func] {c} {k}: misses the {STEP_NS:g} ns step (a row in reports/unmet.md); at the level shifters\' '
              f'{LS_STEP_NS:g} ns step (100 MHz): {"ok" if ok else "FAIL " + det}')
        if ok:
            bad.remove((c, k))
    return 0 if not bad else 1


if __name__ == '__main__':
    sys.exit(main())
