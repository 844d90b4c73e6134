"""Static timing of the placed strip with OpenSTA inside OpenROAD, at the committed Liberty corners: the SDC the
flows write, the STA script, its reader (read_timing: the worst slack over every path group, read as a whole) and
the timing verdict (timing_failures) of `odslice block` and `odslice orfs-run`."""
import os
import re
from pathlib import Path

from .. import toolrun
from ..errors import OdsliceError
from ..library import catalog
from ..paths import TCL as TCL_DIR, liberty as liberty_path

CORNERS = ('tt_27', 'ss_125', 'ff_m40')  # setup at every corner; hold matters most at the fast ff_m40
# STA constraints: a clock on the ports that clock the design's flip-flops, or a virtual clock for a combinational
# strip between core flops and the pad drivers.
CLOCK_PERIOD_NS = 10.0
IO_DELAY_FRACTION = 0.2  # input / output delay as a share of the period: core clock-to-out before, pad set-up after
INPUT_SLEW_NS = 0.1
OUTPUT_LOAD_PF = 0.05    # a pad driver's gate (pg/ng) load


# ------------------------------------------------------------------------------------------ STA
def clock_ports(mod):
    """Top inputs wired straight to a flip-flop clock or a latch enable pin."""
    pins = {}
    for n, e in catalog.CELLS.items():
        if e['kind'] == 'seq':
            pins[n] = e['seq'].get('clocked_on') or e['seq'].get('enable')
    ins = set(mod.port_bits('input'))
    return sorted({conn.get(pins[m]) for m, _, conn in mod.instances if m in pins} & ins)


def write_sdc(mod, path, period=CLOCK_PERIOD_NS):
    """Constraints for the flow (repair_timing) and for STA: the clock of PERIOD ns on the port that clocks the
    design's flip-flops, or a virtual clock for a combinational strip between core flops and the pad drivers."""
    if not period or period <= 0:
        raise OdsliceError(f'clock period {period} ns: give a positive number')
    io = round(IO_DELAY_FRACTION * period, 4)
    clocks = clock_ports(mod)
    ins = ' '.join(p for p in mod.port_bits('input') if p not in clocks)
    outs = ' '.join(mod.port_bits('output'))
    if clocks:
        clk = f"create_clock -name clk -period {period:g} [get_ports {{{' '.join(clocks)}}}]\n" \
              f"set_clock_transition {INPUT_SLEW_NS} [get_clocks clk]"
        head = f'# {mod.name}: registers clocked by {", ".join(clocks)} (odslice/block)'
    else:
        clk = f'create_clock -name clk -period {period:g}'
        head = f'# {mod.name}: combinational predriver between core flops and the pad drivers (odslice/block)'
    Path(path).write_text(f"""{head}
{clk}
set_input_delay {io:g} -clock clk [get_ports {{{ins}}}]
set_output_delay {io:g} -clock clk [get_ports {{{outs}}}]
set_input_transition {INPUT_SLEW_NS} [get_ports {{{ins}}}]
set_load {OUTPUT_LOAD_PF} [get_ports {{{outs}}}]
""")
    return path


def liberty(corner):
    return liberty_path(corner)


def check_liberty_pg(lib, masters):
    """Liberty pg_pin names are not cross-checked against the LEF by OpenROAD: do it here."""
    text = Path(lib).read_text()
    problems = []
    for m in sorted(masters):
        cm = re.search(r'\bcell\s*\(\s*"?' + re.escape(m) + r'"?\s*\)\s*\{', text)
        if not cm:
            problems.append(f'{m}: no cell in {Path(lib).name}')
            continue
        nxt = re.search(r'\n\s*cell\s*\(', text[cm.end():])
        body = text[cm.end(): cm.end() + nxt.start() if nxt else len(text)]
        pg = set(re.findall(r'pg_pin\s*\(\s*"?(\w+)"?\s*\)', body))
        if pg != set(catalog.SUPPLIES):
            problems.append(f'{m}: pg_pins {sorted(pg)} != LEF supplies {sorted(catalog.SUPPLIES)}')
    return problems


# ------------------------------------------------------------------------------------------ the reader
SIDES = {'max': 'setup', 'min': 'hold'}   # OpenSTA's max paths are the setup side (setup, recovery, output setup)
NO_PATH = 1e29                           # ns: sta::worst_slack of a corner with no constrained path is INF (1e39)
AGREE_NS = 1e-5                          # the worst group path and sta::worst_slack are one number (float print)
DRV_KINDS = {'max slew': 'slew', 'max capacitance': 'cap'}


def sta_commands(corners):
    """The Tcl that prints what read_timing reads (after the design, Liberty, SDC and parasitics are loaded):
    odslice_report_corner_timing of odslice/tcl/util.tcl for each corner, then the violators' union."""
    return [f'source {TCL_DIR / "util.tcl"}'] + [f'odslice_report_corner_timing {c}' for c in corners] + \
        ['odslice_report_drv_total']


def _float(text, what, where):
    try:
        return float(text)
    except ValueError:
        raise OdsliceError(f'STA: {what} {text!r} is not a number; see {where}') from None


def read_timing(text, corners, where='the STA log'):
    """The timing of every corner from the lines odslice_report_corner_timing printed, read as a whole:
    {corner: dict(slack, hold_slack: the worst setup-side / hold-side slack over every path group (None: no
    constrained path), setup_path, hold_path: the binding path (group, check, start, end, slack, arrival),
    paths: the worst path of each group, both sides, slew_violations, cap_violations, slew_pins, cap_pins)}.
    The worst of each side is the least slack of all group paths, and it must equal OpenSTA's own
    sta::worst_slack of that corner and side. A corner or side missing, a number that does not read, the two
    disagreeing, or the per-corner violators not adding up to OpenSTA's count: OdsliceError, never a result."""
    worst, paths, drv = {}, {}, {}
    current = kind = None
    for ln in text.splitlines():
        tok = ln.split('\t')
        if tok[0] == 'ODSLICE_WORST' and len(tok) == 4:
            if (tok[1], tok[2]) in worst:
                raise OdsliceError(f'STA: corner {tok[1]} {tok[2]} reported twice; see {where}')
            worst[(tok[1], tok[2])] = _float(tok[3], f'{tok[1]} {tok[2]} worst slack', where)
        elif tok[0] == 'ODSLICE_PATH' and len(tok) == 9:
            c, mm, group, check, start, end = tok[1:7]
            paths.setdefault((c, mm), []).append(dict(
                group=group, check=check, start=start, end=end,
                slack=_float(tok[7], f'{c} {mm} slack of {start} -> {end}', where),
                arrival=_float(tok[8], f'{c} {mm} arrival of {start} -> {end}', where)))
        elif tok[0] == 'ODSLICE_DRV_BEGIN' and len(tok) == 2:
            current = tok[1]
            drv[current] = dict(slew=set(), cap=set())
            kind = None
        elif tok[0] == 'ODSLICE_DRV_END':
            current = None
        elif tok[0] == 'ODSLICE_DRV_TOTAL' and len(tok) == 3:
            drv['total'] = tuple(int(_float(v, 'max transition / capacitance count', where)) for v in tok[1:])
        elif current is not None:
            if ln.strip() in DRV_KINDS:
                kind = DRV_KINDS[ln.strip()]
            elif ln.rstrip().endswith('(VIOLATED)'):
                if kind is None:
                    raise OdsliceError(f'STA: a violation outside a max slew / capacitance table at {current}: '
                                       f'{ln.strip()!r}; see {where}')
                drv[current][kind].add(ln.split()[0])
    res = {}
    for c in corners:
        r = dict(corner=c, paths=[])
        for mm, side in SIDES.items():
            if (c, mm) not in worst:
                raise OdsliceError(f'STA: no {side} result for corner {c}; see {where}')
            ps = sorted(paths.get((c, mm), []), key=lambda p: p['slack'])
            r['paths'] += [dict(p, side=side) for p in ps]
            tool = worst[(c, mm)]
            if tool >= NO_PATH:
                if ps:
                    raise OdsliceError(f'STA: {c} {side}: group paths but no worst slack; see {where}')
                r[f'{side}_path'], r['slack' if mm == 'max' else 'hold_slack'] = None, None
                continue
            if not ps or abs(ps[0]['slack'] - tool) > AGREE_NS:
                raise OdsliceError(f'STA: {c} {side}: the worst group path ({ps[0]["slack"] if ps else "none"}) is '
                                   f'not the worst slack OpenSTA reports ({tool}); see {where}')
            r[f'{side}_path'] = ps[0]
            r['slack' if mm == 'max' else 'hold_slack'] = ps[0]['slack']
        if c not in drv:
            raise OdsliceError(f'STA: no max transition / capacitance check for corner {c}; see {where}')
        r.update(slew_pins=sorted(drv[c]['slew']), cap_pins=sorted(drv[c]['cap']),
                 slew_violations=len(drv[c]['slew']), cap_violations=len(drv[c]['cap']))
        res[c] = r
    if 'total' not in drv:
        raise OdsliceError(f'STA: no max transition / capacitance count; see {where}')
    union = tuple(len(set().union(*(drv[c][k] for c in corners))) for k in ('slew', 'cap'))
    if union != drv['total']:
        raise OdsliceError(f'STA: the corners\' max transition / capacitance violators {union} are not '
                           f'OpenSTA\'s count {drv["total"]}; see {where}')
    return res


def run_sta(mod, odb, sdc, out, corners=CORNERS):
    """OpenSTA (inside OpenROAD, which reads the routed odb) at each Liberty corner, parasitics estimated
    from the placement with the kit tech LEF's Metal3 RC; read_timing's result per corner, with pg_problems
    and warnings. Used by `odslice block` and, on ORFS's final odb, by `odslice orfs-run`."""
    masters = {m for m, _, _ in mod.instances}
    missing = [c for c in corners if not liberty(c).is_file()]
    if missing:
        raise OdsliceError('no Liberty for ' + ', '.join(f'{c} (views/{liberty(c).name}: odslice char --corner '
                                                          f'{c})' for c in missing))
    lines = ['define_corners ' + ' '.join(corners)]
    lines += [f'read_liberty -corner {c} {liberty(c)}' for c in corners]
    lines += [f'read_db {odb}', f'read_sdc {sdc}',
              'set_wire_rc -signal -layer Metal3', 'set_wire_rc -clock -layer Metal3',
              'estimate_parasitics -placement'] + sta_commands(corners)
    return run_timing(lines, out, corners, {c: check_liberty_pg(liberty(c), masters) for c in corners})


def run_timing(lines, out, corners, pg_problems=None):
    """Run the STA script LINES (run_script) and read it with read_timing; per corner also the warnings and
    pg_problems."""
    stdout, log, warn = run_script(lines, out)
    warn = [ln for ln in warn if 'ORD-2011' not in ln]
    res = read_timing(stdout, corners, log)
    for c in corners:
        res[c].update(warnings=warn[:5], log=str(log), pg_problems=(pg_problems or {}).get(c, []))
    return res


def run_script(lines, out):
    """The STA script LINES in OpenROAD (OUT/sta.tcl, log OUT/sta.log): (stdout, log path, Warning / Error lines).
    A tool that fails is an OdsliceError (exit 2), never a verdict. Used by run_timing and the pad slice."""
    out = Path(out)
    tcl = out / 'sta.tcl'
    tcl.write_text('\n'.join(lines) + '\n')
    log = out / 'sta.log'
    env = dict(os.environ, OMP_WAIT_POLICY='PASSIVE')
    p = toolrun.run(['openroad', '-no_init', '-no_splash', '-exit', str(tcl)], 'sta', env=env, label=f'STA {tcl}')
    text = p.stdout + p.stderr
    log.write_text(text)
    if p.returncode != 0:
        why = ' (segfault: does a Liberty function name a pin the cell lacks?)' if p.returncode == 139 else ''
        raise OdsliceError(f'STA exit {p.returncode}{why}; see {log}')
    return p.stdout, log, [ln for ln in text.splitlines() if re.match(r'\[?(Warning|Error|WARNING|ERROR)', ln)]


# ------------------------------------------------------------------------------------------ the verdict
def path_text(p):
    return f"{p['start']} -> {p['end']} ({p['group']} group, {p['check']})"


def timing_failures(sta, period):
    """The timing verdict of every corner (empty: met): the worst setup-side and the worst hold-side slack over
    every path group >= 0, no max transition or max capacitance violation. A corner without a constrained path
    is not met either: nothing was timed."""
    bad = []
    for c, r in sta.items():
        for side, key in (('setup', 'slack'), ('hold', 'hold_slack')):
            if r.get(key) is None:
                bad.append(f'STA {c}: no constrained {side} path (nothing was timed)')
            elif r[key] < 0:
                bad.append(f"{side} slack {r[key]:.3f} ns at {c} for a {period:g} ns period: worst path "
                           f"{path_text(r[side + '_path'])}")
        if r.get('slew_violations') or r.get('cap_violations'):
            bad.append(f"STA {c}: {r.get('slew_violations')} max transition, {r.get('cap_violations')} max "
                       'capacitance violations: ' + ', '.join((r.get('slew_pins') or []) + (r.get('cap_pins') or []))[:200])
    return bad
