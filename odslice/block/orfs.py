"""A design through OpenROAD-flow-scripts on the generated odslice platform (odslice/views/orfs.py), then the
kit's sign-off of ORFS's final GDS: `odslice orfs-run PATH.v [--platform DIR] [--out DIR] [--period NS]`.

  1. the platform is checked (views.orfs.check_platform; a broken one is a one-line error) or, when none is
     given, written to build/orfs/platform;
  2. the design is read / synthesized by odslice's yosys step only to size the strip (rows, as `odslice block`)
     and to write the SDC; ORFS synthesizes the RTL itself;
  3. a design config (odslice/tcl/orfs_design.mk.j2) and `make -f $FLOW_HOME/Makefile ... gds` with WORK_HOME in
     OUT/work: every ORFS output stays under OUT (nothing under $FLOW_HOME);
  4. ORFS's 6_final.gds: the kit DRC (every rule set, --no_density, the parsed result database) and the kit LVS
     (--run_mode=deep, the parsed lvsdb) against a CDL written from ORFS's 6_final.v and the hand CDLs; ORFS's
     6_final.odb and its last SDC: OpenSTA at tt_27, ss_125 and ff_m40 read as `odslice block` reads it (the worst
     setup and hold slack over every path group, max transition and max capacitance), judged the same way.
ORFS's own `make drc` / `make lvs` are not used (its lvs target fails with this installation).
"""
import json
import os
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import parallel, toolrun
from ..errors import OdsliceError
from ..paths import ORFS, ORFS_PLATFORM, TCL
from ..tech import template
from ..verify import runners
from ..views import orfs as platform_view
from .flow import load, routed_module, source
from .floorplan import floorplan
from .netlist import check_instances, write_cdl
from .report import fmt_slack, group_table
from .sta import CLOCK_PERIOD_NS, run_sta, timing_failures, write_sdc

VARIANT = 'odslice'
# ORFS settings for a strip of a few rows: no metric reports, plain (not timing- or routability-driven) global
# placement, as `odslice block` places.
FAST = dict(SKIP_REPORT_METRICS=1, GPL_TIMING_DRIVEN=0, GPL_ROUTABILITY_DRIVEN=0)


def flow_home():
    home = os.environ.get('FLOW_HOME')
    if not home or not (Path(home) / 'Makefile').is_file() or not (Path(home) / 'scripts' / 'variables.mk').is_file():
        raise OdsliceError(f'FLOW_HOME={home or "(unset)"} is not an OpenROAD-flow-scripts flow folder (with '
                           'Makefile and scripts/variables.mk); export FLOW_HOME=/opt/orfs/flow')
    return Path(home)


def _tool(name):
    path = shutil.which(name)
    if not path:
        raise OdsliceError(f'{name} is not on PATH (ORFS needs openroad, sta, yosys and klayout)')
    return path


def write_design_config(design, verilog, sdc, fp, platform, out, extra=None):
    import jinja2
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TCL)), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    io = out / 'io.tcl'
    io.write_text(env.get_template('orfs_io.tcl.j2').render(design=design))
    cfg = out / 'config.mk'
    cfg.write_text(env.get_template('orfs_design.mk.j2').render(
        design=design, platform=platform_view.PLATFORM, platform_dir=platform, config=cfg,
        verilog=[str(v) for v in verilog], sdc=sdc, width=fp['width'], die_h=fp['die_h'], core_y0=fp['core_y0'],
        core_y1=fp['core_y1'], rows=fp['rows'], row_h=template()['row_height'], density=fp['density'],
        io_constraints=io, extra=dict(FAST, **(extra or {}))))
    return cfg


def run_orfs(cfg, platform, work, target='gds', jobs=0):
    """make -f $FLOW_HOME/Makefile DESIGN_CONFIG=cfg PLATFORM_DIR=platform WORK_HOME=work TARGET.
    Returns the log path; an ORFS failure is an OdsliceError with its first error line. No wall-clock limit: each
    ORFS step ends by its tools' own iteration limits, under the CPU-time hang guard of odslice/toolrun.py (per
    process: make, and each openroad, yosys and klayout it starts)."""
    home = flow_home()
    work.mkdir(parents=True, exist_ok=True)
    log = work / f'make_{target}.log'
    cmd = ['make', '-f', str(home / 'Makefile'), f'FLOW_HOME={home}', f'DESIGN_CONFIG={cfg}',
           f'PLATFORM_DIR={platform}', f'WORK_HOME={work}', f'FLOW_VARIANT={VARIANT}', f'NUM_CORES={parallel.jobs(jobs)}',
           f'OPENROAD_EXE={_tool("openroad")}', f'OPENSTA_EXE={_tool("sta")}', f'YOSYS_EXE={_tool("yosys")}',
           f'KLAYOUT_CMD={_tool("klayout")}', target]
    env = dict(os.environ, OMP_WAIT_POLICY='PASSIVE')
    p = toolrun.run(cmd, 'orfs', cwd=work, env=env, label=f'ORFS {target} {cfg}')
    log.write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        text = log.read_text(errors='replace')
        errs = re.findall(r'^.*(?:\[ERROR[^\]]*\]|ODSLICE_ERROR|Error:|\*\*\*).*$', text, re.M)
        raise OdsliceError(f'ORFS failed (make exit {p.returncode}): {errs[0].strip() if errs else "see the log"}; '
                           f'see {log}')
    return log


def results_dir(work, design):
    return Path(work) / 'results' / platform_view.PLATFORM / design / VARIANT


def final_constraints(res_dir):
    """The SDC ORFS timed its last step with: 6_final.sdc where the final report wrote one, else the fill step's
    6_1_fill.sdc (SKIP_REPORT_METRICS skips the final report's copy; it equals the route step's)."""
    for name in ('6_final.sdc', '6_1_fill.sdc'):
        if (Path(res_dir) / name).is_file():
            return Path(res_dir) / name
    raise OdsliceError(f'ORFS finished without 6_final.sdc or 6_1_fill.sdc in {res_dir}')


def stage_times(work, design):
    """{ORFS step log name: seconds} from ORFS's logs (elapsed lines)."""
    times = {}
    for lg in sorted((Path(work) / 'logs' / platform_view.PLATFORM / design / VARIANT).glob('*.log')):
        m = re.findall(r'Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)', lg.read_text(errors='replace'))
        if m:
            h, mi, s = m[-1]
            times[lg.stem] = round(int(h or 0) * 3600 + int(mi) * 60 + float(s), 1)
    return times


def signoff(gds, routed_v, design, out, work_input, jobs=0, odb=None, sdc=None):
    """Kit DRC and LVS of an ORFS GDS and, given ORFS's final ODB and SDC, OpenSTA at every corner with the reader
    of `odslice block` (sta.run_sta). Returns dict(drc=Counter, drc_total, lvs_match, lvs_problems, cdl, sta)."""
    routed = routed_module(routed_v, design, work_input)
    check_instances(routed)
    cdl = write_cdl(routed, Path(out) / f'{design}.cdl')
    with ThreadPoolExecutor(max_workers=min(3, parallel.jobs(jobs))) as ex:
        f_drc = ex.submit(runners.run_drc, gds, design, Path(out) / 'drc')
        f_lvs = ex.submit(runners.run_lvs, gds, cdl, design, Path(out) / 'lvs', True)
        f_sta = odb and ex.submit(run_sta, routed, odb, sdc, Path(out))
        drc, (match, problems) = f_drc.result(), f_lvs.result()
        sta = f_sta.result() if f_sta else None
    return dict(drc=dict(drc), drc_total=sum(drc.values()), lvs_match=match, lvs_problems=problems,
                cdl=str(cdl), routed_cells=len(routed.instances), routed_masters=routed.cell_counts(), sta=sta)


def run(design, platform=None, out=None, top=None, period=None, log=print, jobs=0):
    t_all = time.time()
    times = {}
    period = CLOCK_PERIOD_NS if period is None else float(period)
    if period <= 0:
        raise OdsliceError(f'--period {period:g}: give a positive clock period in ns')
    src, _ = source(design)
    flow_home()
    if platform:
        platform = Path(platform).resolve()
    else:
        platform = platform_view.write_platform(ORFS_PLATFORM, log=log)
    platform_view.check_platform(platform)
    t0 = time.time()
    if out:
        out = Path(out).resolve()
        if out.is_dir() and any(out.iterdir()) and not (out / 'config.mk').is_file():
            raise OdsliceError(f'--out {out}: the folder is not empty and is not an earlier odslice orfs-run '
                               'output; give a new or empty folder')
        shutil.rmtree(out, ignore_errors=True)
        out.mkdir(parents=True)
        mod, how, _ = load(src, top, out / 'input', log)
    else:
        tmp = ORFS / f'.staging-{os.getpid()}'
        shutil.rmtree(tmp, ignore_errors=True)
        try:
            mod, how, _ = load(src, top, tmp / 'input', log)
        except BaseException:
            shutil.rmtree(tmp, ignore_errors=True)
            raise
        out = (ORFS / 'runs' / mod.name).resolve()
        shutil.rmtree(out, ignore_errors=True)
        out.parent.mkdir(parents=True, exist_ok=True)
        tmp.rename(out)
    times['odslice read / synthesis (sizing)'] = time.time() - t0
    name = mod.name
    check_instances(mod)
    fp = floorplan(mod)
    sdc = write_sdc(mod, out / f'{name}.sdc', period)
    cfg = write_design_config(name, [src], sdc, fp, platform, out)
    log(f'{name} ({how}): {fp["rows"]} row(s), strip {fp["width"]} x {fp["die_h"]} um; ORFS on {platform}')
    work = out / 'work'
    t0 = time.time()
    mlog = run_orfs(cfg, platform, work, jobs=jobs)
    times['ORFS (make gds)'] = time.time() - t0
    res_dir = results_dir(work, name)
    gds, final_v, odb = (res_dir / f'6_final.{x}' for x in ('gds', 'v', 'odb'))
    final_sdc = final_constraints(res_dir)
    for f in (gds, final_v, odb):
        if not f.is_file():
            raise OdsliceError(f'ORFS finished without {f}; see {mlog}')
    t0 = time.time()
    so = signoff(gds, final_v, name, out, out / 'input', jobs, odb=odb, sdc=final_sdc)
    times['kit DRC + LVS + STA (parallel)'] = time.time() - t0
    times['total'] = time.time() - t_all
    res = dict(design_name=name, source=str(src), input=how, period=period, sdc=str(final_sdc),
               platform=str(platform),
               config=str(cfg), gds=str(gds), final_verilog=str(final_v), make_log=str(mlog), floorplan=fp,
               orfs_steps=stage_times(work, name), out=str(out),
               times={k: round(v, 1) for k, v in times.items()}, **so)
    res['failures'] = failures(res)
    res['report'] = str(write_report(res, out / f'{name}.md'))
    (out / 'result.json').write_text(json.dumps(res, indent=1))
    return res


def failures(res):
    """Why ORFS's strip is not signed off: kit DRC, kit LVS, and timing at every corner as `odslice block` judges
    it (sta.timing_failures: worst setup and hold over every path group, max transition and capacitance)."""
    bad = []
    if res['drc_total']:
        bad.append(f"DRC: {res['drc_total']} items (" + ', '.join(f'{k} {v}' for k, v in sorted(res['drc'].items()))
                   + ')')
    if not res['lvs_match']:
        bad.append('LVS: mismatch: ' + '; '.join(res['lvs_problems'][:3]))
    return bad + timing_failures(res['sta'], res['period'])


def write_report(res, path):
    lines = [f"# {res['design_name']} through OpenROAD-flow-scripts on the odslice platform", '',
             f"- source: {res['source']} ({res['input']}); platform: {res['platform']}",
             f"- strip: {res['floorplan']['width']} x {res['floorplan']['die_h']} um, {res['floorplan']['rows']} "
             f"row(s); {res['routed_cells']} logic/tie cells in ORFS's final netlist",
             f"- final GDS: {res['gds']}",
             f"- kit DRC (every rule set, --no_density): {res['drc_total']} items",
             f"- kit LVS (deep): {'match' if res['lvs_match'] else 'MISMATCH'}",
             *[f"- STA {c} (period {res['period']:g} ns, ORFS's 6_final.odb and {Path(res['sdc']).name}): worst setup "
               f"{fmt_slack(r, 'setup')}; worst hold {fmt_slack(r, 'hold')}; max transition / capacitance "
               f"violations {r['slew_violations']} / {r['cap_violations']}" for c, r in res['sta'].items()],
             f"- verdict: {'signed off' if not res['failures'] else 'NOT signed off: ' + '; '.join(res['failures'])}",
             '', *group_table(res['sta']), '| step | s |', '|---|---|']
    lines += [f'| {k} | {v} |' for k, v in res['times'].items()]
    lines += [f'| ORFS {k} | {v} |' for k, v in res['orfs_steps'].items()]
    Path(path).write_text('\n'.join(lines) + '\n')
    return path


def main(design, platform=None, out=None, top=None, period=None, jobs=0):
    res = run(design, platform=platform, out=out, top=top, period=period, jobs=jobs)
    print(f"{res['design_name']}: ORFS final GDS {res['gds']}")
    print(f"DRC: {res['drc_total']} " + ', '.join(f'{k} {v}' for k, v in sorted(res['drc'].items())))
    print(f"LVS: {'match' if res['lvs_match'] else 'MISMATCH'} " + '; '.join(res['lvs_problems'][:5]))
    for c, r in res['sta'].items():
        print(f"STA {c} (period {res['period']:g} ns): setup {fmt_slack(r, 'setup')}; hold {fmt_slack(r, 'hold')}")
    for k, v in res['times'].items():
        print(f'  {k:34s} {v:7.1f} s')
    for b in res['failures']:
        print(f'FAILED: {b}')
    print(f"report: {res['report']}")
    return 1 if res['failures'] else 0
