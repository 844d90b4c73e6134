"""`odslice block PATH.v | NAME`: a user's design (RTL or a gate-level netlist) or the committed demo
(blocks/NAME.v) to a strip one pad pitch wide. RTL is synthesized with yosys onto the logic cells at ss_125
(block/synth.py); a gate-level netlist is read as it is (by yosys too). OpenROAD (plain Tcl, odslice/tcl/)
places, repairs (repair_design, repair_timing at ss_125) and routes; the routed DEF is merged with our cells'
GDS; then the kit's KLayout DRC and LVS (deep) on the merged GDS, against a CDL written from the routed
netlist, OpenSTA at the tt_27 and ss_125 Liberty corners, a PNG picture and a report. Every output goes to
build/block/NAME/ (or --out); only the committed demo writes its report into the repository's reports/.

Floorplan arithmetic (all from odslice.tech.template()):
  width  = pad_pitch (read from the kit IO LEF), core x 0..width = sites_per_pad sites;
  rows   = enough for the cell area at TARGET_UTIL, counting the TAP cells tapcell will add;
  core y = one row height of margin below and above (initialize_floorplan snaps the core origin to the
           row-height grid, so the margin is a whole row), pins on the top (inputs) and bottom (outputs).
"""
import json
import os
from concurrent.futures import ThreadPoolExecutor
import shutil
import tempfile
import time
from pathlib import Path

from .. import parallel
from ..errors import OdsliceError
from ..library import catalog
from ..paths import BLOCKS, BUILD, CHECKOUT, GDS as GDS_DIR, LEF as CELL_LEF, REPORTS
from ..tech import template
from ..verify import runners, wells
from ..views.lef import check_views
from . import synth
from .floorplan import floorplan
from .gds import merge_gds, write_png
from .netlist import Module, check_instances, row_cells, write_cdl
from .openroad import antenna_cell, render_flow, run_openroad
from .report import fmt_slack, write_report, write_times
from .sta import CLOCK_PERIOD_NS, clock_ports, liberty as sta_liberty, run_sta, timing_failures, write_sdc

REPAIR_CORNER = 'ss_125'


# ------------------------------------------------------------------------------------------ input
def source(design):
    """(path, committed): a file given by path, or the committed demo blocks/NAME.v given by name."""
    p = Path(design)
    if p.suffix in ('.v', '.sv') or len(p.parts) > 1 or p.is_file():
        if not p.is_file():
            raise OdsliceError(f'{design}: no such file')
        return p.resolve(), False
    v = BLOCKS / f'{design}.v'
    if not v.is_file():
        known = ', '.join(p.stem for p in sorted(BLOCKS.glob('*.v'))) or 'none'
        raise OdsliceError(f'{design}: not a file, and no committed block {v} (known blocks: {known}); '
                           'give the path of a Verilog file')
    return v, True


def load(src, top, work, log=print):
    """Read SRC as a gate-level netlist, or synthesize it when it is RTL. Returns (Module, how, synth_json)."""
    work.mkdir(parents=True, exist_ok=True)
    if synth.is_gate_level(src, top, work=work):
        return synth.read_netlist(src, top, work=work), 'gate-level netlist read as it is', None
    path = synth.synthesize([src], top, out_dir=work / 'synth', log=log)
    info = json.loads((work / 'synth' / 'synth.json').read_text())
    return synth.read_netlist(path, info['top'], work=work), f"RTL synthesized by yosys ({info['frontend']})", info


def unused_inputs(mod):
    read = {n for _, _, c in mod.instances for n in c.values()}
    return [b for b in mod.port_bits('input') if b not in read]


def routed_module(path, design, work):
    """The routed netlist OpenROAD wrote (with the buffers and sizes of repair_design / repair_timing),
    without the physical-only cells (TAP, FILL): what LVS compares against."""
    mod = synth.read_netlist(path, design, work=work, supply_ports=True)
    keep = [i for i in mod.instances if catalog.CELLS[i[0]]['kind'] not in ('tap', 'fill')]
    return Module(mod.name, mod.ports, keep)


def repair_summary(mod, routed, timing):
    """What repair_design / repair_timing changed: instances added (buffers), instances with another master."""
    before = {i: m for m, i, _ in mod.instances}
    added = [(m, i) for m, i, _ in routed.instances if i not in before]
    resized = [(before[i], m, i) for m, i, _ in routed.instances if i in before and before[i] != m]
    return dict(buffers_inserted=len(added), resized=len(resized), added=added, resized_cells=resized,
                timing=timing)


# ------------------------------------------------------------------------------------------ main
def run(design, out=None, report=None, log=print, gds_dir=None, cell_lef=None, top=None, period=None, jobs=0):
    """The whole flow; returns the result dict (also written to OUT/result.json).
    design: a Verilog file (RTL or gate-level) or the name of a committed block in blocks/. jobs: how many of the
    sign-off checks (DRC, LVS, STA) run side by side (0: one per usable CPU, at most 3)."""
    checkers = min(3, parallel.jobs(jobs))
    t_all = time.time()
    times = {}
    period = CLOCK_PERIOD_NS if period is None else float(period)
    if period <= 0:
        raise OdsliceError(f'--period {period:g}: give a positive clock period in ns')
    src, committed = source(design)
    cell_lef = Path(cell_lef or CELL_LEF)
    gds_dir = Path(gds_dir or GDS_DIR)
    if not cell_lef.is_file():
        raise OdsliceError(f'{cell_lef} missing: write the library LEF first')
    lib = sta_liberty(REPAIR_CORNER)
    if not lib.is_file():
        raise OdsliceError(f'{lib} missing: characterize the {REPAIR_CORNER} corner first')

    # read or synthesize in a staging folder (the design name, hence the output folder, is its top module)
    if out:
        stage = Path(out).resolve()
        if stage.is_dir() and any(stage.iterdir()) and not (stage / 'input').is_dir():
            raise OdsliceError(f'--out {out}: the folder is not empty and is not an earlier odslice block output; '
                               'give a new or empty folder')
        shutil.rmtree(stage, ignore_errors=True)
    else:
        (BUILD / 'block').mkdir(parents=True, exist_ok=True)
        stage = Path(tempfile.mkdtemp(prefix='.staging-', dir=BUILD / 'block'))
    t0 = time.time()
    try:
        mod, how, synth_info = load(src, top, stage / 'input', log)
    except BaseException:
        if not out:
            shutil.rmtree(stage, ignore_errors=True)
        raise
    times['read / synthesis'] = time.time() - t0
    design = mod.name
    if committed and src.stem != design:
        raise OdsliceError(f'{src} defines module {design}, expected {src.stem}')
    if out:
        out = stage
    else:
        out = (BUILD / 'block' / design).resolve()
        shutil.rmtree(out, ignore_errors=True)
        stage.rename(out)
    check_instances(mod)
    used = {m for m, _, _ in mod.instances}
    missing_rc = [c for c in row_cells() if c not in used]
    unused = unused_inputs(mod)
    liberty_cells, _ = synth.liberty_cells(lib)
    repair_cells = synth.logic_cells(liberty_cells)           # what repair_design / repair_timing may insert
    need = sorted(used | set(repair_cells) | {n for n, e in catalog.CELLS.items()
                                              if e['kind'] in ('tap', 'fill', 'antenna')})
    missing_gds = [n for n in need if not (gds_dir / f'{n}.gds').is_file()]
    if missing_gds:
        raise OdsliceError(f'no GDS for {", ".join(missing_gds)} in {gds_dir}: run `odslice build --all`')
    # a snapshot of the cells this run uses: build/gds may be rebuilt while we run
    snap = out / 'cells'
    snap.mkdir()
    for n in need:
        shutil.copy2(gds_dir / f'{n}.gds', snap / f'{n}.gds')
    shutil.copy2(cell_lef, snap / cell_lef.name)
    cell_lef = snap / cell_lef.name
    t0 = time.time()
    bad = check_views(need, snap, cell_lef)
    times['LEF/GDS check'] = time.time() - t0
    if bad:
        raise OdsliceError(f'{len(bad)} cell(s) differ between the GDS and the LEF, so the router would not see '
                           f'the real cells; rebuild the GDS and rewrite the LEF together. ' + '; '.join(bad[:4]))
    verilog = synth.write_verilog(mod, out / f'{design}.v')
    sdc = write_sdc(mod, out / f'{design}.sdc', period)
    fp = floorplan(mod)
    log(f'{design} ({how}): {len(mod.instances)} cells, {fp["logic_width"]:.1f} um of cell width -> {fp["rows"]} rows, '
        f'strip {fp["width"]} x {fp["die_h"]} um')

    t0 = time.time()
    tcl = render_flow(mod, fp, out, verilog.resolve(), cell_lef, sdc=sdc.resolve(), liberty=lib,
                      dont_use=synth.dont_use_cells(liberty_cells))
    orr = run_openroad(tcl, out)
    times['OpenROAD total'] = time.time() - t0
    for k, v in orr['steps'].items():
        times[f'OpenROAD: {k}'] = v
    design_json = json.loads((out / 'design.json').read_text())
    # LVS compares the layout with the netlist as routed (repair added buffers and changed sizes)
    routed = routed_module(out / f'{design}_routed.v', design, out / 'input')
    check_instances(routed)
    if sorted(routed.port_bits()) != sorted(mod.port_bits()):
        raise OdsliceError(f'the routed netlist of {design} has other ports than the input netlist')
    repair = repair_summary(mod, routed, orr['timing'])
    log(f'OpenROAD: {times["OpenROAD total"]:.1f} s, router violations {orr["drt_violations"]}, repair: '
        f'{repair["buffers_inserted"]} buffers inserted, {repair["resized"]} resized')

    t0 = time.time()
    gds = merge_gds(out / f'{design}.def', out / f'{design}.gds', design, snap, cell_lef)
    times['DEF+GDS merge'] = time.time() - t0
    cdl_path = write_cdl(routed, out / f'{design}.cdl')

    def timed(fn, *a):
        t = time.time()
        r = fn(*a)
        return r, time.time() - t

    t_par = time.time()
    with ThreadPoolExecutor(max_workers=checkers) as ex:
        f_drc = ex.submit(timed, runners.run_drc, gds, design, out / 'drc')
        f_lvs = ex.submit(timed, lambda: runners.run_lvs(gds, cdl_path, design, out / 'lvs', deep=True))
        f_sta = ex.submit(timed, run_sta, routed, out / f'{design}.odb', sdc, out)
        t0 = time.time()
        png_err = None
        try:
            write_png(gds, design, out / f'{design}.png')
        except Exception as e:  # a picture must not hide the sign-off results
            png_err = f'{type(e).__name__}: {e}'
        times['picture'] = time.time() - t0
        (drc, times['DRC']), ((lvs_match, lvs_problems), times['LVS']), (sta, times['STA']) = \
            f_drc.result(), f_lvs.result(), f_sta.result()
        drc = dict(drc)
        n_b1 = wells.nw_b1(gds, design)  # our NW.b1 (the kit's is silent on the level shifters' VDD islands)
        if n_b1:
            drc[wells.RULE] = n_b1
    times['DRC+LVS+STA+picture (parallel)'] = time.time() - t_par
    times['total'] = time.time() - t_all

    res = dict(design_name=design, source=str(src), committed=committed, input=how, synth=synth_info,
               period=period, clock_ports=clock_ports(mod), repair=repair, routed_cells=len(routed.instances),
               routed_masters=routed.cell_counts(), unused_inputs=unused, pad_pitch=template()['pad_pitch'], floorplan=fp, design=design_json,
               width=design_json['die'][2] - design_json['die'][0],
               logic_cells=len(mod.instances), masters_used=sorted(used), row_cells_missing=missing_rc,
               drt_violations=orr['drt_violations'], tap_moves=orr['tap_moves'],
               antenna_before_repair=orr['antenna_before_repair'], antenna_violations=orr['antenna_violations'],
               antenna_cell=antenna_cell(), antenna_diodes=routed.cell_counts().get(antenna_cell(), 0),
               load_average=[round(v, 1) for v in os.getloadavg()], drc=dict(drc), drc_total=sum(drc.values()),
               lvs_match=lvs_match, lvs_problems=lvs_problems, sta=sta, png=str(out / f'{design}.png'),
               png_error=png_err, gds=str(gds), cdl=str(cdl_path), out=str(out),
               times={k: round(v, 2) for k, v in times.items()})
    res['failures'] = failures(res)
    if report is None:
        # only the committed demo, run from the checkout, writes into the repository's reports/
        report = REPORTS / f'{design}.md' if committed and CHECKOUT else out / f'{design}.md'
    res['report'] = str(write_report(res, report))
    res['times_report'] = str(write_times(res, out / 'times.md'))
    (out / 'result.json').write_text(json.dumps(res, indent=1))
    return res


def failures(res):
    """Why the strip is not signed off (empty: signed off): router, DRC, LVS, width, and timing at every corner
    (sta.timing_failures: the worst setup and hold slack over every path group >= 0 for the given period, no max
    transition / capacitance violation)."""
    bad = []
    if res['drt_violations']:
        bad.append(f"router: {res['drt_violations']} violations")
    if res['antenna_violations']:
        bad.append(f"antennas: {res['antenna_violations']} violating nets after repair_antennas (check_antennas)")
    if res['drc_total']:
        bad.append(f"DRC: {res['drc_total']} items")
    if not res['lvs_match']:
        bad.append('LVS: mismatch')
    if abs(res['width'] - res['pad_pitch']) > 1e-6:
        bad.append(f"width {res['width']} is not the pad pitch")
    bad += timing_failures(res['sta'], res['period'])
    return bad


def main(design, top=None, period=None, out=None, jobs=0):
    res = run(design, out=out, top=top, period=period, jobs=jobs)
    print(f"{res['design_name']}: {res['input']}; strip {res['width']:.2f} um wide (pad pitch "
          f"{res['pad_pitch']:.2f}), {res['design']['rows']} rows, {res['logic_cells']} cells "
          f"({res['routed_cells']} after repair)")
    print(f"router violations: {res['drt_violations']}")
    print(f"DRC: {res['drc_total']} " + ', '.join(f'{k} {v}' for k, v in sorted(res['drc'].items())))
    print(f"LVS: {'match' if res['lvs_match'] else 'MISMATCH'} " + '; '.join(res['lvs_problems'][:5]))
    for c, r in res['sta'].items():
        print(f"STA {c} (period {res['period']:g} ns): setup {fmt_slack(r, 'setup')}; hold {fmt_slack(r, 'hold')}")
        for p in r.get('pg_problems') or []:
            print(f'  Liberty/LEF: {p}')
    if res['png_error']:
        print(f"picture: {res['png_error']}")
    if res['committed'] and res['row_cells_missing']:
        print(f"row cells not used: {', '.join(res['row_cells_missing'])}")
    if res['unused_inputs']:
        print(f"inputs not used by any cell: {', '.join(res['unused_inputs'])}")
    for k, v in res['times'].items():
        print(f'  {k:34s} {v:7.1f} s')
    print(f"report: {res['report']}; run times: {res['times_report']}; outputs: {res['out']}")
    bad = failures(res)
    for b in bad:
        print(f'FAILED: {b}')
    if bad:
        print(f"not signed off; see the report {res['report']}")
    return 1 if bad else 0
