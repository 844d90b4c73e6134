"""Static timing of the placed strip with OpenSTA inside OpenROAD, at the committed Liberty corners."""
import os
import re
from pathlib import Path

from .. import toolrun
from ..errors import OdsliceError
from ..library import catalog
from ..paths import liberty as liberty_path

CORNERS = ('tt_27', 'ss_125', 'ff_m40')  # setup at every corner; hold matters most at the fast ff_m40
LIB_WAIT_S = 0           # the flow does not wait for the Liberty files; tests may
# STA constraints: a virtual clock; the block is combinational from core flops to the pad driver.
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


def run_sta(mod, odb, sdc, out, corners=CORNERS):
    """OpenSTA (inside OpenROAD, which reads the routed odb) at each Liberty corner, parasitics estimated
    from the placement with the kit tech LEF's Metal3 RC. Returns {corner: dict(slack, start, end, ...)}."""
    out = Path(out)
    res, have = {}, []
    masters = {m for m, _, _ in mod.instances}
    for c in corners:
        lib = liberty(c)
        if not lib.is_file():
            res[c] = dict(corner=c, slack=None, error=f'views/{lib.name} missing (odslice char --corner {c})')
        else:
            have.append(c)
            res[c] = dict(corner=c, slack=None, pg_problems=check_liberty_pg(lib, masters))
    if not have:
        return res
    lines = ['define_corners ' + ' '.join(have)]
    lines += [f'read_liberty -corner {c} {liberty(c)}' for c in have]
    lines += [f'read_db {odb}', f'read_sdc {sdc}',
              'set_wire_rc -signal -layer Metal3', 'set_wire_rc -clock -layer Metal3',
              'estimate_parasitics -placement']
    for c in have:
        lines += [f'puts "ODSLICE_CORNER {c}"',
                  f'report_checks -corner {c} -path_delay max -fields {{slew cap input_pins}} -digits 3',
                  'puts "ODSLICE_MIN"',
                  f'report_checks -corner {c} -path_delay min -digits 3']
    # max transition / max capacitance violations over the corners read (Liberty limits)
    lines += ['puts "ODSLICE_DRV [sta::max_slew_violation_count] [sta::max_capacitance_violation_count]"']
    tcl = out / 'sta.tcl'
    tcl.write_text('\n'.join(lines) + '\n')
    log = out / 'sta.log'
    env = dict(os.environ, OMP_WAIT_POLICY='PASSIVE')
    p = toolrun.run(['openroad', '-no_init', '-no_splash', '-exit', str(tcl)], 'sta', env=env, label=f'STA {tcl}')
    text = p.stdout + p.stderr
    log.write_text(text)
    warn = [ln for ln in text.splitlines() if re.match(r'(\[)?(Warning|Error|WARNING|ERROR)', ln)
            and 'ORD-2011' not in ln]
    chunks = re.split(r'^ODSLICE_CORNER (\S+)$', p.stdout, flags=re.M)
    for c, chunk in zip(chunks[1::2], chunks[2::2]):
        setup, _, hold = chunk.partition('ODSLICE_MIN')
        # report_checks prints the worst path of the corner; its last line is "SLACK slack (MET|VIOLATED)"
        m = re.search(r'^\s*(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)', setup, re.M)
        mn = re.search(r'^\s*(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)', hold, re.M)
        start = re.search(r'^Startpoint: (\S+)', setup, re.M)
        end = re.search(r'^Endpoint: (\S+)', setup, re.M)
        arrival = re.search(r'^\s*(-?[\d.]+)\s+data arrival time', setup, re.M)
        try:
            slack = float(m.group(1)) if m else None
        except ValueError:
            slack = None
        res[c].update(slack=slack, hold_slack=float(mn.group(1)) if mn else None,
                      start=start and start.group(1), end=end and end.group(1),
                      arrival=float(arrival.group(1)) if arrival else None, warnings=warn[:5], log=str(log))
    drv = re.search(r'^ODSLICE_DRV (\d+) (\d+)$', p.stdout, re.M)
    for c in have:
        res[c].update(slew_violations=int(drv.group(1)) if drv else None,
                      cap_violations=int(drv.group(2)) if drv else None)
    for c in have:
        if p.returncode != 0 or res[c]['slack'] is None:
            why = ' (segfault: does a Liberty function name a pin the cell lacks?)' if p.returncode == 139 else ''
            res[c]['error'] = f'STA exit {p.returncode}{why}, no slack reported; see {log}'
    return res
