"""`odslice block DESIGN`: place and route a strip one pad pitch wide from a hand-written structural Verilog
(blocks/DESIGN.v) with OpenROAD (plain Tcl, odslice/tcl/), merge the routed DEF with our cells' GDS, then the
kit's KLayout DRC and LVS (deep) on the merged GDS, OpenSTA at the tt_27 and ss_125 Liberty corners, a PNG
picture and reports/DESIGN.md. Every output goes to build/block/DESIGN/ (the report to reports/).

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
import time
from pathlib import Path

from ..errors import OdsliceError
from ..library import catalog
from ..paths import BLOCKS, BUILD, GDS as GDS_DIR, LEF as CELL_LEF, REPORTS
from ..tech import template
from ..verify import runners
from .floorplan import check_views, floorplan
from .gds import merge_gds, write_png
from .netlist import check_instances, parse_verilog, row_cells, write_cdl
from .openroad import render_flow, run_openroad
from .report import fmt_slack, write_report, write_times
from .sta import run_sta, write_sdc


# ------------------------------------------------------------------------------------------ main
def run(design, out=None, report=None, log=print, gds_dir=None, cell_lef=None):
    """The whole flow; returns the result dict (also written to OUT/result.json)."""
    t_all = time.time()
    times = {}
    verilog = BLOCKS / f'{design}.v'
    if not verilog.is_file():
        known = ', '.join(p.stem for p in sorted(BLOCKS.glob('*.v'))) or 'none'
        raise OdsliceError(f'no Verilog for block {design}: {verilog} missing (known blocks: {known})')
    mod = parse_verilog(verilog)
    if mod.name != design:
        raise OdsliceError(f'{verilog} defines module {mod.name}, expected {design}')
    check_instances(mod)
    used = {m for m, _, _ in mod.instances}
    missing_rc = [c for c in row_cells() if c not in used]
    cell_lef = Path(cell_lef or CELL_LEF)
    gds_dir = Path(gds_dir or GDS_DIR)
    if not cell_lef.is_file():
        raise OdsliceError(f'{cell_lef} missing: write the library LEF first')
    need = sorted(used | {n for n, e in catalog.CELLS.items() if e['kind'] in ('tap', 'fill')})
    missing_gds = [n for n in need if not (gds_dir / f'{n}.gds').is_file()]
    if missing_gds:
        raise OdsliceError(f'no GDS for {", ".join(missing_gds)} in {gds_dir}: run `odslice build --all`')
    out = Path(out or BUILD / 'block' / design).resolve()
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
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
    fp = floorplan(mod)
    log(f'{design}: {len(mod.instances)} cells, {fp["logic_width"]:.1f} um of cell width -> {fp["rows"]} rows, '
        f'strip {fp["width"]} x {fp["die_h"]} um')

    t0 = time.time()
    tcl = render_flow(mod, fp, out, verilog.resolve(), cell_lef)
    orr = run_openroad(tcl, out)
    times['OpenROAD total'] = time.time() - t0
    for k, v in orr['steps'].items():
        times[f'OpenROAD: {k}'] = v
    design_json = json.loads((out / 'design.json').read_text())
    log(f'OpenROAD: {times["OpenROAD total"]:.1f} s, router violations {orr["drt_violations"]}')

    t0 = time.time()
    gds = merge_gds(out / f'{design}.def', out / f'{design}.gds', design, snap, cell_lef)
    times['DEF+GDS merge'] = time.time() - t0
    cdl_path = write_cdl(mod, out / f'{design}.cdl')
    sdc = write_sdc(mod, out / f'{design}.sdc')

    def timed(fn, *a):
        t = time.time()
        r = fn(*a)
        return r, time.time() - t

    t_par = time.time()
    with ThreadPoolExecutor(max_workers=3) as ex:
        f_drc = ex.submit(timed, runners.run_drc, gds, design, out / 'drc')
        f_lvs = ex.submit(timed, lambda: runners.run_lvs(gds, cdl_path, design, out / 'lvs', deep=True))
        f_sta = ex.submit(timed, run_sta, mod, out / f'{design}.odb', sdc, out)
        t0 = time.time()
        png_err = None
        try:
            write_png(gds, design, out / f'{design}.png')
        except Exception as e:  # a picture must not hide the sign-off results
            png_err = f'{type(e).__name__}: {e}'
        times['picture'] = time.time() - t0
        (drc, times['DRC']), ((lvs_match, lvs_problems), times['LVS']), (sta, times['STA']) = \
            f_drc.result(), f_lvs.result(), f_sta.result()
    times['DRC+LVS+STA+picture (parallel)'] = time.time() - t_par
    times['total'] = time.time() - t_all

    res = dict(design_name=design, pad_pitch=template()['pad_pitch'], floorplan=fp, design=design_json,
               width=design_json['die'][2] - design_json['die'][0],
               logic_cells=len(mod.instances), masters_used=sorted(used), row_cells_missing=missing_rc,
               drt_violations=orr['drt_violations'], tap_moves=orr['tap_moves'],
               load_average=[round(v, 1) for v in os.getloadavg()], drc=dict(drc), drc_total=sum(drc.values()),
               lvs_match=lvs_match, lvs_problems=lvs_problems, sta=sta, png=str(out / f'{design}.png'),
               png_error=png_err, gds=str(gds), cdl=str(cdl_path), out=str(out),
               times={k: round(v, 2) for k, v in times.items()})
    (out / 'result.json').write_text(json.dumps(res, indent=1))
    res['report'] = str(write_report(res, report or REPORTS / f'{design}.md'))
    res['times_report'] = str(write_times(res, out / 'times.md'))
    return res


def main(design):
    res = run(design)
    print(f"strip {res['width']:.2f} um wide (pad pitch {res['pad_pitch']:.2f}), {res['design']['rows']} rows, "
          f"{res['logic_cells']} cells")
    print(f"router violations: {res['drt_violations']}")
    print(f"DRC: {res['drc_total']} " + ', '.join(f'{k} {v}' for k, v in sorted(res['drc'].items())))
    print(f"LVS: {'match' if res['lvs_match'] else 'MISMATCH'} " + '; '.join(res['lvs_problems'][:5]))
    for c, r in res['sta'].items():
        print(f'STA {c}: {fmt_slack(r)}')
        for p in r.get('pg_problems') or []:
            print(f'  Liberty/LEF: {p}')
    if res['png_error']:
        print(f"picture: {res['png_error']}")
    if res['row_cells_missing']:
        print(f"row cells not used: {', '.join(res['row_cells_missing'])}")
    for k, v in res['times'].items():
        print(f'  {k:34s} {v:7.1f} s')
    print(f"report: {res['report']}; run times: {res['times_report']}; outputs: {res['out']}")
    ok = (res['drt_violations'] == 0 and res['drc_total'] == 0 and res['lvs_match']
          and abs(res['width'] - res['pad_pitch']) < 1e-6
          and all(r.get('slack') is not None for r in res['sta'].values()))
    return 0 if ok else 1
