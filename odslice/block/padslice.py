"""`odslice padslice`: a pad slice, one pad pitch wide: an output-driver block (views/odslice_drivers.lef, CLASS
BLOCK, drawn by odslice/layout/drivers.py) fixed at the bottom of the core (towards the pad) and its predriver in
the rows above, routed by OpenROAD (odslice/tcl/padslice.tcl.j2). The routed DEF is merged with the cells' and the
block's GDS; then the kit DRC (every rule set, --no_density) and the kit LVS (deep) against a flat CDL written
from the hand CDLs, and OpenSTA from every input (A, OE) through the predriver and the driver to PAD, both edges,
with the cell Liberty and the driver Liberty (views/odslice_drivers_CORNER.lib) at each corner they share. Outputs in build/padslice/NAME/.

Floorplan (from odslice.tech.template() and the block's LEF SIZE):
  width  = pad pitch (kit IO LEF); core x 0..width;
  core y = one row height of margin below; the block's rows (its height plus the halo, whole rows) and
           ROWS_ABOVE rows for the predriver; one row of margin above;
  block  = at the core's bottom edge, x such that a Metal4 VSS and a VDDIO strap of the PDN cross its VSS and
           VDDIO tie-ring pins (pdngen drops the via stacks there).
"""
import json
import math
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..errors import OdsliceError
from ..layout import drivers
from ..library import catalog, cdl
from ..paths import BUILD, DRIVER_LEF, GDS as GDS_DIR, LEF as CELL_LEF, TCL as TCL_DIR, driver_liberty, liberty
from ..tech import SITE_NAME, kit_file, template
from ..tech.kit import TECH_LEF
from ..verify import runners
from ..views import lef as leflib
from ..views.lef import check_views
from .gds import merge_gds
from .openroad import M4_OFFSET, M4_PITCH, M4_SPACING, M4_WIDTH, run_openroad
from .sta import run_script

PAIR = ('PREDRV_X8', 'INVDRV_X8')   # the predriver sized for the driver's gates (reports/drivers.md)
ROWS_ABOVE = 2                      # predriver rows above the driver block
HALO = 2.0                          # um around the block without rows: > NW.d1 / NW.f1 0.62, TGO.e 0.86
ROW_MIN = 60.0                      # um: row segments beside the block narrower than this are removed (all)
PAD_LOAD_PF = 5.0                   # STA load on PAD (the driver table's external load)
INPUT_SLEW_NS = 0.2                 # STA input transition on A and OE


def design_name(pair=PAIR):
    return f"padslice_{pair[1].split('_')[-1].lower()}"


def driver_lef_macro(name, lef=DRIVER_LEF):
    """(width, height, {pin: [(layer, x0, y0, x1, y1)]}) of a driver MACRO in the driver LEF."""
    text = Path(lef).read_text()
    m = re.search(rf'^MACRO {name}\n(.*?)^END {name}$', text, re.M | re.S)
    if not m:
        raise OdsliceError(f'no MACRO {name} in {lef}: run `make lef`')
    body = m.group(1)
    w, h = (float(v) for v in re.search(r'SIZE ([0-9.]+) BY ([0-9.]+) ;', body).groups())
    pins = {}
    for pm in re.finditer(r'^  PIN (\S+)\n(.*?)^  END \1$', body, re.M | re.S):
        layer, rects = None, []
        for line in pm.group(2).splitlines():
            tok = line.split()
            if tok[:1] == ['LAYER']:
                layer = tok[1]
            elif tok[:1] == ['RECT']:
                rects.append((layer, *(float(v) for v in tok[1:5])))
        pins[pm.group(1)] = rects
    return w, h, pins


def strap_x(net, width):
    """Centre x of every Metal4 strap of a supply (pdngen: VSS VDDIO VDD from the offset, spacing, pitch)."""
    k = ('VSS', 'VDDIO', 'VDD').index(net)
    x0 = M4_OFFSET + k * (M4_WIDTH + M4_SPACING) + M4_WIDTH / 2
    return [round(x0 + i * M4_PITCH, 3) for i in range(int(width // M4_PITCH) + 1) if x0 + i * M4_PITCH < width]


def place_block(drv, width):
    """x of the driver block (whole sites): the leftmost where a VSS strap and a VDDIO strap each cross the
    block's VSS / VDDIO pin with a strap width to spare on both sides, the block inside the core."""
    t = template()
    w, _, pins = driver_lef_macro(drv)
    site = t['site_width']
    for k in range(int((width - w) / site) + 1):
        x = round(k * site, 3)
        ok = True
        for net in ('VSS', 'VDDIO'):
            spans = [(x + r[1], x + r[3]) for r in pins[net] if r[0] == 'Metal1']
            if not any(a + 2 * M4_WIDTH <= s <= b - 2 * M4_WIDTH for s in strap_x(net, width) for a, b in spans):
                ok = False
        if ok:
            return x
    raise OdsliceError(f'{drv}: no x in the pad pitch where the Metal4 VSS and VDDIO straps cross its supply pins')


def tap_xs(width):
    """TAP x positions (um, whole sites): both row ends and evenly between, no more than the tap pitch apart."""
    t = template()
    span = width - t['tap_width']
    n = math.ceil(span / t['tap_pitch'] - 1e-9)
    step = math.floor(span / n / t['site_width'] + 1e-9) * t['site_width']
    xs = [round(k * step, 3) for k in range(n)] + [round(span, 3)]
    return xs


def floorplan(pair=PAIR):
    t = template()
    h, width = t['row_height'], t['pad_pitch']
    w, bh, _ = driver_lef_macro(pair[1])
    block_rows = math.ceil((bh + HALO) / h)
    rows = block_rows + ROWS_ABOVE
    core_y0 = h
    core_y1 = round(core_y0 + rows * h, 3)
    return dict(width=width, rows=rows, block_rows=block_rows, core_y0=core_y0, core_y1=core_y1,
                die_h=round(core_y1 + h, 3), drv_x=place_block(pair[1], width), drv_y=core_y0, drv_w=w, drv_h=bh)


def write_verilog(pair, path):
    pre, drv = pair
    name = design_name(pair)
    Path(path).write_text(f'module {name} (A, OE, PAD);\n  input A, OE;\n  output PAD;\n  wire pg, ng;\n'
                          f'  {pre} pre (.A(A), .OE(OE), .PG(pg), .NG(ng));\n'
                          f'  {drv} drv (.PG(pg), .NG(ng), .PAD(PAD));\nendmodule\n')
    return path


def write_cdl(pair, path):
    """Flat LVS schematic: the predriver's devices (cells/PRE.cdl) and the driver's (cells/drivers/DRV.cdl)
    under their instance names, pg / ng between them, supplies by name (as global_connect joins them)."""
    pre, drv = pair
    name = design_name(pair)
    lines = [f'* {name}: written by odslice/block/padslice.py from cells/{pre}.cdl and cells/drivers/{drv}.cdl',
             f'.SUBCKT {name} A OE PAD ' + ' '.join(catalog.SUPPLIES)]
    sub = cdl.parse(catalog.cdl_path(pre), pre)
    netmap = {'A': 'A', 'OE': 'OE', 'PG': 'pg', 'NG': 'ng', **{s: s for s in catalog.SUPPLIES}}
    for dv in sub.devices:
        n = [netmap.get(x, f'pre.{x}') for x in (dv.d, dv.g, dv.s, dv.b)]
        lines.append(f'Mpre.{dv.name} {" ".join(n)} {dv.model} w={dv.w:.3f}u l={dv.l:.3f}u')
    text = drivers.cdl_path(drv).read_text()
    head = re.search(rf'^\.SUBCKT {drv} (.*)$', text, re.M | re.I)
    pins = head.group(1).split()
    dmap = {'PG': 'pg', 'NG': 'ng', 'PAD': 'PAD', 'VDDIO': 'VDDIO', 'VSS': 'VSS'}
    if set(pins) != set(dmap):
        raise OdsliceError(f'{drv}: pins {pins}, the pad slice expects {sorted(dmap)}')
    body = text[head.end():text.upper().index('.ENDS', head.end())]
    for line in body.splitlines():
        tok = line.split()
        if tok and tok[0][0].upper() == 'M':
            n = [dmap.get(x, f'drv.{x}') for x in tok[1:5]]
            lines.append(f'Mdrv.{tok[0]} {" ".join(n)} {" ".join(tok[5:])}')
    lines.append('.ENDS')
    Path(path).write_text('\n'.join(lines) + '\n')
    return path


def render_flow(fp, name, out, verilog, cell_lef, driver_lef):
    import jinja2
    t = template()
    h = t['row_height']
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TCL_DIR)), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    # VDD stripes (Metal3) at the cells' VDD track, rows alternate R0 / MX from the core bottom
    vdd = [o for o in (t['vdd_m3_y'], round(h + (h - t['vdd_m3_y']), 3)) if o < fp['rows'] * h]
    text = env.get_template('padslice.tcl.j2').render(
        design=name, out=out, tcl_dir=TCL_DIR, tech_lef=kit_file(TECH_LEF), cell_lef=cell_lef,
        driver_lef=driver_lef, verilog=verilog, site=SITE_NAME, width=fp['width'], die_h=fp['die_h'],
        core_y0=fp['core_y0'], core_y1=fp['core_y1'], rows=fp['rows'], row_h=h,
        m1_pitch=t['m1_pitch'], m1_offset=t['m1_offset'], m2_pitch=t['m2_pitch'], m2_offset=t['m2_offset'],
        m3_pitch=t['m3_pitch'], m3_offset=t['m3_offset'], drv_inst='drv', drv_x=fp['drv_x'], drv_y=fp['drv_y'],
        pre_inst='pre', pre_x=round(tap_xs(fp['width'])[0] + t['tap_width'], 3),
        pre_y=round(fp['core_y0'] + fp['block_rows'] * h, 3), pre_orient='R0' if fp['block_rows'] % 2 == 0 else 'MX',
        halo=HALO, row_min=ROW_MIN, pin_corner=2 * t['tap_width'], pin_min_dist=2 * t['m2_pitch'],
        tap_xs=tap_xs(fp['width']), tap_pitch=t['tap_pitch'],
        tap_gap=round(min(b - a for a, b in zip(tap_xs(fp['width']), tap_xs(fp['width'])[1:])) - t['tap_width'], 3),
        rail_w=t['rail_width'], vdd_offsets=vdd, vdd_w=t['vdd_m3_width'],
        m4_w=M4_WIDTH, m4_space=M4_SPACING, m4_pitch=M4_PITCH, m4_offset=M4_OFFSET)
    path = Path(out) / 'flow.tcl'
    path.write_text(text)
    return path


def sta_corners():
    return [c for c in ('tt_27', 'ss_125') if liberty(c).is_file() and driver_liberty(c).is_file()]


INPUTS = ('A', 'OE')


def read_pad_paths(text, corners, where='the STA log'):
    """{corner: dict(delay, through, paths)} from odslice_report_pad_paths's lines, read as a whole: delay is the
    latest arrival at PAD over every input and output edge, through the pins of that path; paths holds each
    (input, edge) path. A corner whose list did not end, or a number that does not read: OdsliceError."""
    res = {c: dict(paths=[], ended=False) for c in corners}
    for ln in text.splitlines():
        tok = ln.split('\t')
        if tok[0] == 'ODSLICE_PADPATH' and len(tok) >= 5 and tok[1] in res:
            try:
                arrival = float(tok[4])
            except ValueError:
                raise OdsliceError(f'STA: arrival {tok[4]!r} of {tok[2]} {tok[3]} at {tok[1]} is not a number; '
                                   f'see {where}') from None
            res[tok[1]]['paths'].append(dict(input=tok[2], edge=tok[3], delay=arrival, pins=tok[5:]))
        elif tok[0] == 'ODSLICE_PADPATH_END' and len(tok) == 2 and tok[1] in res:
            res[tok[1]]['ended'] = True
    for c, r in res.items():
        if not r.pop('ended'):
            raise OdsliceError(f'STA: the path list of corner {c} did not end; see {where}')
        worst = max(r['paths'], key=lambda p: p['delay'], default=None)
        r['delay'] = worst and worst['delay']
        r['through'] = [p for p in (worst['pins'] if worst else []) if p.startswith(('pre/', 'drv/'))]
        r['missing'] = [f'{i} {e}' for i in INPUTS for e in ('rise', 'fall')
                        if not any(p['input'] == i and p['edge'] == e for p in r['paths'])]
    return res


def run_sta(name, odb, out, pair=PAIR):
    """Every input (A, OE) -> PAD path through predriver and driver, both PAD edges, PAD loaded with PAD_LOAD_PF,
    at every corner with both Liberty files: read_pad_paths's result per corner. A tool that fails or output
    that does not read is an OdsliceError."""
    corners = sta_corners()
    if not corners:
        raise OdsliceError('no corner has both views/odslice_CORNER.lib and views/odslice_drivers_CORNER.lib')
    lines = ['define_corners ' + ' '.join(corners)]
    for c in corners:
        lines += [f'read_liberty -corner {c} {liberty(c)}', f'read_liberty -corner {c} {driver_liberty(c)}']
    lines += [f'read_db {odb}', 'set_wire_rc -signal -layer Metal3', 'estimate_parasitics -placement',
              f'set_load {PAD_LOAD_PF} [get_ports PAD]',
              f'set_input_transition {INPUT_SLEW_NS} [get_ports {{{" ".join(INPUTS)}}}]',
              f'source {TCL_DIR / "util.tcl"}']
    lines += [f'odslice_report_pad_paths {c} {{{" ".join(INPUTS)}}} PAD' for c in corners]
    stdout, log, warn = run_script(lines, out)
    res = read_pad_paths(stdout, corners, log)
    for c in corners:
        if warn:
            res[c]['error'] = f"STA: {'; '.join(warn[:3])}; see {log}"
    return res


def disconnect_pin(gds, out_gds, design, fp, pin='PG', pair=PAIR):
    """A damaged copy for tests: every top-level (routing) Metal1 / Via1 shape and via cell that touches the
    driver block's PIN is removed, so the block's pin hangs free of the net the router brought to it."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(design)
    _, _, pins = driver_lef_macro(pair[1])
    nm = lambda um: int(round(um / ly.dbu))  # noqa: E731
    region = kdb.Region()
    for r in pins[pin]:
        region.insert(kdb.Box(nm(fp['drv_x'] + r[1]), nm(fp['drv_y'] + r[2]), nm(fp['drv_x'] + r[3]),
                              nm(fp['drv_y'] + r[4])))
    removed = 0
    for lay in ((8, 0), (19, 0)):
        li = ly.layer(*lay)
        for sh in list(top.shapes(li).each()):
            if not kdb.Region(sh.polygon).interacting(region).is_empty():
                top.shapes(li).erase(sh)
                removed += 1
    for inst in list(top.each_inst()):   # the router's vias are VIA* cells in the merged GDS
        if inst.cell.name.startswith('VIA') and not region.interacting(kdb.Region(inst.bbox())).is_empty():
            inst.delete()
            removed += 1
    if not removed:
        raise OdsliceError(f'no routing touches {pair[1]} pin {pin} in {gds}')
    Path(out_gds).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out_gds))
    return out_gds, removed


def failures(res):
    bad = []
    if res['drt_violations']:
        bad.append(f"router: {res['drt_violations']} violations")
    if res['antenna_violations']:
        bad.append(f"antenna: {res['antenna_violations']} violations after detailed routing (check_antennas)")
    if res['drc_total']:
        bad.append(f"DRC: {res['drc_total']} items: " + ', '.join(f'{k} x{v}' for k, v in sorted(res['drc'].items())))
    if not res['lvs_match']:
        bad.append('LVS: mismatch: ' + '; '.join(res['lvs_problems'][:3]))
    if abs(res['width'] - res['pad_pitch']) > 1e-6:
        bad.append(f"width {res['width']} is not the pad pitch {res['pad_pitch']}")
    for c, r in res['sta'].items():
        if r.get('error'):
            bad.append(f"STA {c}: {r['error']}")
        if r['missing']:
            bad.append(f"STA {c}: no path to PAD from {', '.join(r['missing'])}")
        for p in r['paths']:
            pins = set(p['pins'])
            if f"pre/{p['input']}" not in pins or not {'drv/PG', 'drv/NG'} & pins:
                bad.append(f"STA {c}: the {p['input']} -> PAD ({p['edge']}) path does not run through the "
                           f"predriver and the driver: {' '.join(p['pins'])}")
    return bad


def run(pair=PAIR, out=None, log=print, gds_dir=GDS_DIR, driver_gds_dir=drivers.OUT_DIR):
    """The whole pad-slice flow; returns the result dict (also OUT/result.json)."""
    t_all = time.time()
    pre, drv = pair
    name = design_name(pair)
    out = Path(out or BUILD / 'padslice' / name).resolve()
    shutil.rmtree(out, ignore_errors=True)
    snap = out / 'cells'
    snap.mkdir(parents=True)
    cells = [pre, 'TAP'] + [n for n, e in catalog.CELLS.items() if e['kind'] == 'fill']
    missing = [n for n in cells if not (Path(gds_dir) / f'{n}.gds').is_file()]
    if missing:
        raise OdsliceError(f'no GDS for {", ".join(missing)} in {gds_dir}: run `odslice build --all`')
    for n in cells:
        shutil.copy2(Path(gds_dir) / f'{n}.gds', snap / f'{n}.gds')
    dgds = Path(driver_gds_dir) / f'{drv}.gds'
    if not dgds.is_file():
        dgds = drivers.build(drv, driver_gds_dir)
    shutil.copy2(dgds, snap / f'{drv}.gds')
    cell_lef = shutil.copy2(CELL_LEF, snap / CELL_LEF.name)
    driver_lef = shutil.copy2(DRIVER_LEF, snap / DRIVER_LEF.name)
    # the router sees the LEF, DRC and LVS see the GDS: the same cells and blocks
    bad = check_views(cells, snap, cell_lef)
    bad += [f'{m} {p}: {why}' for m, p, why in leflib.check_driver_pins(driver_lef, snap, [drv])]
    if bad:
        raise OdsliceError(f'GDS and LEF differ ({len(bad)}): ' + '; '.join(bad[:3]) + '; rebuild and rewrite the LEF')
    fp = floorplan(pair)
    log(f'{name}: {drv} at x {fp["drv_x"]} um below {ROWS_ABOVE} rows for {pre}; {fp["width"]} x {fp["die_h"]} um')
    verilog = write_verilog(pair, out / f'{name}.v')
    orr = run_openroad(render_flow(fp, name, out, verilog, cell_lef, driver_lef), out)
    gds = merge_gds(out / f'{name}.def', out / f'{name}.gds', name, snap, [cell_lef, driver_lef])
    cdl_path = write_cdl(pair, out / f'{name}.cdl')
    with ThreadPoolExecutor(max_workers=3) as ex:
        f_drc = ex.submit(runners.run_drc, gds, name, out / 'drc')
        f_lvs = ex.submit(runners.run_lvs, gds, cdl_path, name, out / 'lvs', deep=True)
        f_sta = ex.submit(run_sta, name, out / f'{name}.odb', out, pair)
        drc, (lvs_match, lvs_problems), sta = f_drc.result(), f_lvs.result(), f_sta.result()
    design = json.loads((out / 'design.json').read_text())
    res = dict(design_name=name, pair=list(pair), floorplan=fp, design=design, pad_pitch=template()['pad_pitch'],
               width=design['die'][2] - design['die'][0], drt_violations=orr['drt_violations'],
               antenna_violations=orr['antenna_violations'],
               drc=dict(drc), drc_total=sum(drc.values()), lvs_match=lvs_match, lvs_problems=lvs_problems,
               sta=sta, gds=str(gds), cdl=str(cdl_path), out=str(out), seconds=round(time.time() - t_all, 1))
    res['failures'] = failures(res)
    (out / 'result.json').write_text(json.dumps(res, indent=1))
    return res


def main(pair=PAIR, out=None):
    res = run(pair, out)
    print(f"{res['design_name']}: {res['width']:.2f} x {res['design']['die'][3]:.2f} um (pad pitch "
          f"{res['pad_pitch']:.2f}); router violations {res['drt_violations']}")
    print(f"DRC: {res['drc_total']} " + ', '.join(f'{k} {v}' for k, v in sorted(res['drc'].items())))
    print(f"LVS: {'match' if res['lvs_match'] else 'MISMATCH'} " + '; '.join(res['lvs_problems'][:5]))
    for c, r in res['sta'].items():
        print(f"STA {c}: worst input -> PAD {r['delay']} ns through {' '.join(r['through'])}"
              + (f" ({r['error']})" if r.get('error') else ''))
        for p in r['paths']:
            print(f"  {p['input']} -> PAD {p['edge']}: {p['delay']:.3f} ns")
    for b in res['failures']:
        print(f'FAILED: {b}')
    print(f"outputs: {res['out']} ({res['seconds']} s)")
    return 1 if res['failures'] else 0


if __name__ == '__main__':
    import sys
    try:
        sys.exit(main())
    except OdsliceError as e:
        print(f'odslice: error: {e}', file=sys.stderr)
        sys.exit(2)
