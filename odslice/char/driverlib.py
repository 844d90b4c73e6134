"""Liberty views of the pad output-driver blocks: views/odslice_drivers_<corner>.lib (tt_27, ss_125).

Each block is simulated on its extracted netlist (driverbench.netlist: Magic RC of build/drivers/NAME.gds) with
ideal ramps on its inputs and the stated termination of driverbench.LOADS on its output(s), over a grid of input
slews x output capacitances; one pulse per grid point gives both output edges:
  INVDRV_Xn  PG and NG ramped together (the predriver drives them in phase; its break-before-make gap and the
             OE = 0 tri-state are the predriver's, see PREDRV_Xn): PG -> PAD times the rising edge (PMOS on),
             NG -> PAD the falling edge (NMOS on). PAD: function !NG, three_state PG&!NG (both off).
  ODDRV_Xn   NG -> PAD both edges; the rising edge is the stated off-chip pull-up charging the load.
             PAD: function !NG, driver_type open_drain.
  CMLDRV     INP/INN ramped differentially (+/- CML_VID around CML_VCM); INP -> OUTP and INN -> OUTN, single-ended.
Thresholds: inputs at 50 % of their swing; outputs at the middle of their settled levels (VOL..VOH into the
stated load, which is not rail to rail), transitions 20-80 % of that swing. index_2 is the capacitance on the
output pin; the resistive termination is fixed (stated in each cell's comment) and not a Liberty quantity.
Input capacitance: |charge| the input source delivers over the first edge / its voltage step, at the middle
grid point. The output pin's min/max_capacitance is the grid's range (the load range the view is valid for).
"""
import argparse
import sys

import numpy as np

from .. import parallel
from ..errors import OdsliceError
from ..layout import drivers
from ..paths import BUILD, driver_liberty
from ..tech import kit_file
from ..tech.corners import corner
from ..tech.kit import RES
from ..verify.ngspice import kit_models, render, run_wrdata
from . import driverbench as db
from .liberty import fmt

WORK = BUILD / 'drivers' / 'liberty'
SLEWS = (0.2, 1.0, 4.0)                 # ns, input transition 20-80 %
PAD_LOADS = (1.0, 5.0, 10.0)            # pF on PAD (with the stated termination)
CML_LOADS = (0.5, 2.0, 5.0)             # pF per CML output
CORNERS = ('tt_27', 'ss_125')
CAP_POINT = (1, 1)                      # (slew, load) index of the input-capacitance figure


def spec(name, vddio):
    """Bench description of a block: sources {pin: (before, after)}, outputs, resistors, arcs
    [(related pin, output pin, timing_sense, {'rise'|'fall': edge 1 | 2})]."""
    load = db.LOADS[name]
    if name == 'CMLDRV':
        k = vddio / 3.3
        cm, a = db.CML_VCM * k, db.CML_VID * k
        return dict(sources={'INP': (cm - a, cm + a), 'INN': (cm + a, cm - a)}, outputs=['OUTP', 'OUTN'],
                    resistors=[], vtt=None, loads=CML_LOADS, iref=db.CML_IREF, r_ohm=100.0,
                    arcs=[('INP', 'OUTP', 'positive_unate', {'rise': 1, 'fall': 2}),
                          ('INN', 'OUTN', 'positive_unate', {'fall': 1, 'rise': 2})])
    to = 'VTT' if load['to'] == 'VTT' else 'VDDIO'
    common = dict(outputs=['PAD'], resistors=[('PAD', load['r'], to)], vtt=db.VTT if to == 'VTT' else None,
                  loads=PAD_LOADS, iref=None, r_ohm=load['r'])
    if name.startswith('INVDRV'):
        return dict(common, sources={'PG': (vddio, 0.0), 'NG': (vddio, 0.0)},
                    arcs=[('PG', 'PAD', 'negative_unate', {'rise': 1}), ('NG', 'PAD', 'negative_unate', {'fall': 2})])
    return dict(common, sources={'NG': (0.0, vddio)},
                arcs=[('NG', 'PAD', 'negative_unate', {'fall': 1, 'rise': 2})])


def _times(sp, slew):
    half = max(20.0, 6 * sp['r_ohm'] * max(sp['loads']) * 1e-3 + 4 * slew)   # ns per half period
    return half, 2 * half, 3 * half                                          # t1, t2, stop


def point(job):
    """One grid point: {(related, out, 'rise'|'fall'): (delay, transition)} and {pin: cap pF}."""
    name, cn, si, li = job
    c = corner(cn)
    v = c['vddio']
    sp = spec(name, v)
    slew, cload = SLEWS[si], sp['loads'][li]
    t1, t2, stop = _times(sp, slew)
    ramp = slew / 0.6
    pwl = {p: f'0n {a:.6g} {t1:.6g}n {a:.6g} {t1 + ramp:.6g}n {b:.6g} {t2:.6g}n {b:.6g} {t2 + ramp:.6g}n {a:.6g}'
           for p, (a, b) in sp['sources'].items()}
    drv_text, drv_src = db.netlist(name)
    deck = render('driver_arc.j2', cell=name, corner=c, vddio=v, slew=slew, cload=cload, models=kit_models(),
                  res_models=kit_file(RES) if name == 'CMLDRV' else None,
                  res_section=db.RES_SECTION[c['section']], drv=drv_text, drv_src=drv_src, pins=db.cdl_pins(name),
                  sources=list(pwl.items()), iref=sp['iref'], resistors=sp['resistors'], vtt=sp['vtt'],
                  outputs=sp['outputs'], stop=f'{stop:.6g}', tmax=f'{min(slew / 20, 0.05):.6g}')
    wd = WORK / cn / f'{name}_{si}_{li}'
    d = np.loadtxt(run_wrdata(deck, wd, 'arc.dat'), skiprows=1)
    t = d[:, 0] * 1e9
    cols = {}
    k = 1
    for p in sp['sources']:
        cols[p], cols['i_' + p] = d[:, k], d[:, k + 1]
        k += 2
    for o in sp['outputs']:
        cols[o] = d[:, k]
        k += 1
    edge_t = {1: t1, 2: t2}
    out = {}
    for rel, o, _, edges in sp['arcs']:
        a, b = sp['sources'][rel]
        lo_in = (a + b) / 2
        v_before = {e: float(np.interp(edge_t[e] - 0.05, t, cols[o])) for e in (1, 2)}
        v_after = {1: v_before[2], 2: float(np.interp(stop - 0.05, t, cols[o]))}
        for direction, e in edges.items():
            v0, v1 = v_before[e], v_after[e]
            if (v1 > v0) != (direction == 'rise') or abs(v1 - v0) < 0.05:
                raise OdsliceError(f'{name} {cn}: {rel} -> {o} edge {e} does not {direction} ({v0:.3f} -> {v1:.3f} V)')
            win = (t > edge_t[e]) & (t < edge_t[e] + (t2 - t1) - 0.1)
            tin = _first_cross(t[win], cols[rel][win], lo_in)
            tout = _first_cross(t[win], cols[o][win], (v0 + v1) / 2)
            t20 = _first_cross(t[win], cols[o][win], v0 + 0.2 * (v1 - v0))
            t80 = _first_cross(t[win], cols[o][win], v0 + 0.8 * (v1 - v0))
            out[(rel, o, direction)] = (tout - tin, t80 - t20)
    caps = {}
    win = (t > t1 - 0.5) & (t < t2 - 0.5)
    for p, (a, b) in sp['sources'].items():
        q = np.trapezoid(cols['i_' + p][win], t[win]) * 1e-9        # C
        caps[p] = abs(q) / abs(b - a) * 1e12                          # pF
    return job, out, caps


def _first_cross(t, v, level):
    s = np.sign(v - level)
    idx = np.nonzero(np.diff(s) != 0)[0]
    if not len(idx):
        raise OdsliceError(f'no crossing of {level:.3f} V')
    i = idx[0]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def measure(corners=CORNERS, names=drivers.NAMES, jobs=0):
    for n in names:
        if db.stale(n):
            db.extract(n)
    todo = [(n, cn, si, li) for cn in corners for n in names for si in range(len(SLEWS)) for li in range(3)]
    res = {}
    for job, r, err in parallel.run(point, todo, jobs, 'driver lib '):
        if err:
            raise err
        res[job] = r[1:]
    return res


def _table(kind, vals, ind, loads):
    rows = [', '.join(fmt(vals[(si, li)]) for li in range(len(loads))) for si in range(len(SLEWS))]
    body = ', \\\n'.join(f'{ind}  "{r}"' for r in rows)
    return (f'{ind}{kind} (delay_3x3) {{\n{ind}  index_1 ("{", ".join(fmt(s) for s in SLEWS)}");\n'
            f'{ind}  index_2 ("{", ".join(fmt(x) for x in loads)}");\n'
            f'{ind}  values ( \\\n{body} \\\n{ind}  );\n{ind}}}\n')


def _cell(name, cn, res):
    c = corner(cn)
    v = c['vddio']
    sp = spec(name, v)
    loads = sp['loads']
    gds = drivers.OUT_DIR / f'{name}.gds'
    if not gds.is_file():
        drivers.build(name)
    w, h = drivers.size(gds, name)
    load = db.LOADS[name]
    term = (f"{load['r']:g} ohm to {'VTT = %g V' % db.VTT if load.get('to') == 'VTT' else 'VDDIO'}"
            if 'r' in load else 'the on-chip 100 ohm rppd loads to VDDIO')
    pre = f'; benched with {drivers.PREDRIVER[name]}' if name in drivers.PREDRIVER else ''
    s = f'  cell ({name}) {{\n'
    s += f'    /* hard block {w:.2f} x {h:.2f} um (views/odslice_drivers.lef); output termination {term}{pre}; '
    s += f'netlist: {db.netlist(name)[1]} */\n'
    s += f'    area : {fmt(w * h)};\n    dont_touch : true;\n    dont_use : true;\n'
    pg = [('VDDIO', 'primary_power'), ('VSS', 'primary_ground')]
    pins = [p for p, _ in drivers_pininfo(name)]
    for p, typ in pg:
        if p in pins:
            s += f'    pg_pin ({p}) {{\n      pg_type : {typ};\n      voltage_name : {p};\n    }}\n'
    caps = res[(name, cn, *CAP_POINT)][1]
    pwr = 'VDDIO' if 'VDDIO' in pins else 'VSS'
    for p, d in drivers_pininfo(name):
        if p in ('VDDIO', 'VSS'):
            continue
        s += f'    pin ({p}) {{\n'
        if d == 'I':
            s += f'      direction : input;\n      related_power_pin : {pwr};\n      related_ground_pin : VSS;\n'
            if p == 'IREF':
                s += f'      /* bias input: sink {db.CML_IREF} mA from VDDIO (stated reference current); no timing */\n'
                s += '      capacitance : 0;\n'
            else:
                s += f'      capacitance : {fmt(caps[p])};\n      max_transition : {fmt(SLEWS[-1])};\n'
            s += '    }\n'
            continue
        s += f'      direction : output;\n      related_power_pin : {pwr};\n      related_ground_pin : VSS;\n'
        s += f'      min_capacitance : {fmt(loads[0])};\n      max_capacitance : {fmt(loads[-1])};\n'
        if name == 'CMLDRV':
            s += f'      function : "{"INP" if p == "OUTP" else "INN"}";\n'
        elif name.startswith('INVDRV'):
            s += '      function : "!NG";\n      three_state : "PG&!NG";\n'
        else:
            s += '      function : "!NG";\n      driver_type : open_drain;\n'
        for rel, o, sense, edges in sp['arcs']:
            if o != p:
                continue
            s += f'      timing () {{\n        related_pin : "{rel}";\n        timing_sense : {sense};\n'
            for direction in ('rise', 'fall'):
                if direction not in edges:
                    continue
                key = (rel, o, direction)
                dl = {(si, li): res[(name, cn, si, li)][0][key][0] for si in range(3) for li in range(3)}
                tr = {(si, li): res[(name, cn, si, li)][0][key][1] for si in range(3) for li in range(3)}
                s += _table(f'cell_{direction}', dl, '        ', loads)
                s += _table(f'{direction}_transition', tr, '        ', loads)
            s += '      }\n'
        s += '    }\n'
    s += '  }\n'
    return s


def drivers_pininfo(name):
    for line in drivers.cdl_path(name).read_text().splitlines():
        if line.upper().startswith('*.PININFO'):
            return [tuple(tok.split(':')) for tok in line.split()[1:]]
    raise OdsliceError(f'{drivers.cdl_path(name)} has no *.PININFO line')


def text(cn, res, names=drivers.NAMES):
    c = corner(cn)
    v = c['vddio']
    idx = lambda ax: ', '.join(fmt(x) for x in ax)  # noqa: E731
    head = f'''/* odslice pad output-driver blocks, corner {cn}.
   Generated by python -m odslice.char.driverlib (ngspice on the extracted blocks, build/drivers/pex); do not edit.
   Models: cornerMOShv.lib {c["section"]}, cornerRES.lib {db.RES_SECTION[c["section"]]}; VDDIO {v} V, {c["temp"]} C.
   Inputs driven by ideal ramps (index_1 = input transition 20-80 %, ns: {idx(SLEWS)}); index_2 = capacitance on
   the output pin (pF: PAD {idx(PAD_LOADS)}, CMLDRV outputs {idx(CML_LOADS)}) with the cell's stated termination
   (cell comment). Thresholds: input 50 % of its swing; output at the middle of its settled levels, transition
   20-80 % of that swing (the pad levels into a termination are not rail to rail: see reports/drivers.md).
   INVDRV_Xn: PG and NG in phase (as the predriver drives them); PG -> PAD is the rising edge, NG -> PAD the falling.
   Input capacitance: input charge over an edge / input step at slew {SLEWS[CAP_POINT[0]]} ns, middle load.
   Values rounded to 4 significant digits. */
library (odslice_drivers_{cn}) {{
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : {fmt(c["temp"])};
  nom_voltage : {fmt(v)};
  default_max_transition : {fmt(SLEWS[-1])};
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_fanout_load : 1;
  voltage_map (VDDIO, {fmt(v)});
  voltage_map (VSS, 0);
  operating_conditions ({cn}) {{
    process : 1;
    temperature : {fmt(c["temp"])};
    voltage : {fmt(v)};
  }}
  default_operating_conditions : {cn};
  lu_table_template (delay_3x3) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{idx(SLEWS)}");
    index_2 ("{idx(PAD_LOADS)}");
  }}
'''
    return head + ''.join(_cell(n, cn, res) for n in names) + '}\n'


def write(corners=CORNERS, jobs=0):
    res = measure(corners, jobs=jobs)
    out = []
    for cn in corners:
        path = driver_liberty(cn)
        path.write_text(text(cn, res))
        out.append(path)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog='python -m odslice.char.driverlib')
    ap.add_argument('--corner', action='append')
    ap.add_argument('--jobs', type=int, default=0)
    args = ap.parse_args(argv)
    try:
        paths = write(tuple(args.corner or CORNERS), args.jobs)
    except OdsliceError as e:
        print(f'odslice: error: {e}', file=sys.stderr)
        return 2
    for p in paths:
        print(f'wrote {p}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
