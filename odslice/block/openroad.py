"""OpenROAD in plain Tcl (odslice/tcl/flow.tcl.j2): floorplan, PDN, taps, placement, routing."""
import os
import re
from pathlib import Path

from .. import toolrun
from ..errors import OdsliceError
from ..library import catalog
from ..paths import LEF as CELL_LEF, TCL as TCL_DIR
from ..tech import PDN_STRAPS, SITE_NAME, kit_file, template, vdd_stripe_offsets
from ..tech.kit import TECH_LEF

THREADS = 4
TINY_DESIGN = 8           # instances below which global placement keeps its initial placement only
# Metal4 straps joining the rows' VSS / VDDIO rails (Metal1) and VDD stripes (Metal3): the template's
M4_WIDTH, M4_SPACING, M4_PITCH, M4_OFFSET = (PDN_STRAPS[k] for k in ('width', 'spacing', 'pitch', 'offset'))
ANTENNA_ITERATIONS = 3   # repair_antennas passes (diodes, then re-route) after global routing
SETUP_MARGIN_NS = 0.05   # repair_timing works to this much positive setup slack at ss_125


# ------------------------------------------------------------------------------------------ OpenROAD
def render_flow(mod, fp, out, verilog, cell_lef=CELL_LEF, sdc=None, liberty=None, dont_use=()):
    """The flow Tcl for MOD. sdc, liberty: the constraints and the Liberty repair_design / repair_timing use
    (the slow corner); dont_use: cells the resizer must not insert or size to."""
    import jinja2
    t = template()
    h = t['row_height']
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TCL_DIR)), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    text = env.get_template('flow.tcl.j2').render(
        design=mod.name, out=out, tcl_dir=TCL_DIR, tech_lef=kit_file(TECH_LEF), cell_lef=cell_lef,
        verilog=verilog, site=SITE_NAME, site_w=t['site_width'], row_h=h, width=fp['width'],
        die_h=fp['die_h'], core_y0=fp['core_y0'], core_y1=fp['core_y1'], rows=fp['rows'],
        m1_pitch=t['m1_pitch'], m1_offset=t['m1_offset'], m2_pitch=t['m2_pitch'], m2_offset=t['m2_offset'],
        m3_pitch=t['m3_pitch'], m3_offset=t['m3_offset'],
        pin_corner=2 * t['tap_width'], pin_min_dist=2 * t['m2_pitch'],
        tap_pitch=t['tap_pitch'], tap_distance=t['tap_distance'],
        rail_w=t['rail_width'], vdd_y=t['vdd_m3_y'], vdd_w=t['vdd_m3_width'],
        # VDD stripe centres from the core bottom (pdngen's -offset of a horizontal stripe is to its centre line)
        vdd_offsets=vdd_stripe_offsets(fp['rows']),
        m4_w=M4_WIDTH, m4_space=M4_SPACING, m4_pitch=M4_PITCH, m4_offset=M4_OFFSET,
        density=fp['density'], sdc=sdc, liberty=liberty, dont_use=list(dont_use),
        setup_margin=SETUP_MARGIN_NS, antenna_cell=antenna_cell(), antenna_iterations=ANTENNA_ITERATIONS,
        tiny=len(mod.instances) < TINY_DESIGN)  # Nesterov placement diverges on a few cells (GPL-0305)
    path = Path(out) / 'flow.tcl'
    path.write_text(text)
    return path


def antenna_cell():
    """The catalog's antenna diode cell (CLASS CORE ANTENNACELL) repair_antennas inserts."""
    cells = [n for n, e in catalog.CELLS.items() if e['kind'] == 'antenna']
    if len(cells) != 1:
        raise OdsliceError(f'the catalog has {len(cells)} antenna cells; repair_antennas needs exactly one')
    return cells[0]


def run_openroad(tcl, out):
    """Run the flow; returns dict(steps={name: seconds}, drt_violations=int, log=path). No wall-clock limit: each
    step ends by its own iteration limit (global placement's Nesterov iterations, the detailed router's
    -droute_end_iter in flow.tcl.j2), under the CPU-time hang guard of odslice/toolrun.py."""
    log = Path(out) / 'openroad.log'
    cmd = ['openroad', '-no_init', '-no_splash', '-exit', '-threads', str(THREADS), str(tcl)]
    # OpenMP spin-waiting makes global_placement 1000x slower on a busy machine: wait passively.
    env = dict(os.environ, OMP_WAIT_POLICY='PASSIVE')
    p = toolrun.run(cmd, 'openroad', cwd=out, env=env, label=f'openroad {tcl}')
    log.write_text(p.stdout + p.stderr)
    text = p.stdout
    marks = [(m.group(1), int(m.group(2))) for m in re.finditer(r'^ODSLICE_STEP (\w+) (\d+)$', text, re.M)]
    steps = {a: round((tb - ta) / 1000, 2) for (a, ta), (_, tb) in zip(marks, marks[1:])}
    errs = re.findall(r'^(ODSLICE_ERROR .*|\[ERROR .*)$', text + p.stderr, re.M)
    if p.returncode != 0 or errs:
        raise OdsliceError(f'OpenROAD failed (exit {p.returncode}): {"; ".join(errs[:3]) or "see log"}; '
                           f'see {log}')
    drv = _count(text, 'DRT_VIOLATIONS', 'the router violation count', log)
    before, after = (_count(text, f'ANTENNA_{k}', 'the antenna check (check_antennas)', log) for k in ('GRT', 'DRT'))
    tapfix = re.findall(r'^ODSLICE_TAPFIX (\S+ x \S+ -> \S+)$', text, re.M)
    timing = {}
    for m in re.finditer(r'^ODSLICE_TIMING (\w+) wns (\S+) slew_viol (\d+) cap_viol (\d+)$', text, re.M):
        if m.group(1) in timing:
            raise OdsliceError(f'OpenROAD reported the timing {m.group(1)} twice; see {log}')
        timing[m.group(1)] = dict(wns=_num(m.group(2)), slew_violations=int(m.group(3)), cap_violations=int(m.group(4)))
    return dict(steps=steps, drt_violations=drv, antenna_before_repair=before, antenna_violations=after,
                tap_moves=tapfix, timing=timing, log=str(log))


def _count(text, mark, what, log):
    """The count on the flow's one ODSLICE_MARK line: flow.tcl prints it once, so none or several is an error (never
    the first or the last of several read as the result)."""
    found = re.findall(rf'^ODSLICE_{mark} (\d+)$', text, re.M)
    if len(found) != 1:
        raise OdsliceError(f'OpenROAD reported {what} {len(found)} times (ODSLICE_{mark}), expected once; see {log}')
    return int(found[0])


def _num(text):
    try:
        return float(text)
    except ValueError:
        return None
