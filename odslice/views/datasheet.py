"""One-page Markdown datasheet per cell, from the catalog, the hand CDL, the LEF and the committed Liberty
files; the C*dV/Iavg estimate (Yuan, eq. 1.10) is simulated beside the extracted delay."""
from .. import paths
from ..char import liberty
from ..tech.corners import CORNERS
from ..char.liberty import group as _group, interp
from ..char.measure.cdv import cdv_iavg
from ..char.netlists import cell_area, cell_netlist
from ..char.sweep import SWEEP_POINT
from ..errors import OdsliceError
from ..library import catalog, cdl
from ..paths import BUILD, DATASHEETS as SHEETS
from ..tech import template

PICTURES = BUILD / 'pictures'
POINT = SWEEP_POINT  # (input slew ns, load pF) at which the sheet quotes numbers


def _lib(corner):
    return liberty.read(paths.liberty(corner))


def picture(name):
    """A PNG of the cell layout in build/pictures (None where klayout.lay is not available)."""
    gds = paths.cell_gds(name)
    if not gds.exists():
        return None
    try:
        import klayout.lay as lay
    except ImportError:
        return None
    PICTURES.mkdir(parents=True, exist_ok=True)
    out = PICTURES / f'{name}.png'
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), 800, 600)
    return out


def render(name, cdv=True):
    e = catalog.entry(name)
    sub = cdl.parse(catalog.cdl_path(name), name)
    t = template()
    area, area_src = cell_area(name)
    width = area / t['row_height']
    out = [f'# {name}', '']
    fn = e['function']
    outs = sub.outputs
    if isinstance(fn, dict):
        out.append('Function: ' + '; '.join(f'{o} = {f}' for o, f in fn.items()))
    elif fn:
        out.append(f'Function: {outs[0]} = {fn}')
    elif e['kind'] == 'seq':
        q = e['seq']
        out.append('Function: ' + (f"latch, Q = {q['data_in']} while {q['enable']} = 1" if q['type'] == 'latch' else
                                   f"Q <= {q['next_state']} at the rising edge of {q['clocked_on']}" +
                                   (f", Q = 0 while {q['clear'].lstrip('!')} = 0" if q.get('clear') else '')))
    else:
        out.append(f"Function: none ({e['kind']} cell)")
    if e['kind'] == 'ls':
        lv = sum('_lv_' in d.model for d in sub.devices)
        devices = (f"sg13_lv_nmos / sg13_lv_pmos on the 1.2 V core VDD ({lv}, outside ThickGateOx, the PFET in an NWell "
                   f"island tied to VDD) and sg13_hv_nmos / sg13_hv_pmos at 3.3 V ({len(sub.devices) - lv}) in "
                   f"cells/{name}.cdl. Level shifter, low to high: A on VDD (0..1.2 V), "
                   f"{', '.join(p for p in sub.inputs if p != 'A') + ' and ' if len(sub.inputs) > 1 else ''}"
                   "Y on VDDIO.")
    elif not sub.diodes:
        devices = f"sg13_hv_nmos / sg13_hv_pmos at 3.3 V ({len(sub.devices)} in cells/{name}.cdl)."
    else:
        devices = (', '.join(f'{d.model} {d.w:g} x {d.l:g} um (A {d.area:g} um2, P {d.perimeter:g} um) '
                             f'from {d.cathode} to {d.anode}' for d in sub.diodes) +
                   f' (cells/{name}.cdl); LEF ANTENNADIFFAREA of the pin: views/odslice.lef.')
    out += [f"Sizing: {e['sizing']}. Devices: {devices}", '',
            f"Footprint: {width:g} x {t['row_height']:g} um = {round(width / t['site_width'])} sites of "
            f"odslice_hvSite; area {area:g} um2.",
            f"Layout picture: build/pictures/{name}.png (made by `Library('odslice').cell('{name}').datasheet()`).",
            '']
    corners = [c for c in CORNERS if _lib(c) is not None]
    lib = _lib('tt_27')
    cell = _group(lib, 'cell', name) if lib is not None else None
    out += ['| pin | direction | C rise / fall (fF), tt_27 |', '|---|---|---|']
    for p in sub.pins:
        d = {'I': 'input', 'O': 'output', 'B': 'supply'}.get(sub.directions.get(p, ''), '')
        cap = ''
        g = _group(cell, 'pin', p) if cell is not None else None
        if g is not None and d == 'input':
            cap = f"{float(g['rise_capacitance']) * 1e3:.3g} / {float(g['fall_capacitance']) * 1e3:.3g}"
        out.append(f'| {p} | {d} | {cap} |')
    out.append('')
    if e['kind'] == 'seq' and corners:
        out += seq_timing(name, corners)
    if e['kind'] == 'antenna' and corners:
        out += ['| corner | leakage (pW), mean of the input states | reverse diode leakage, A = VDDIO (pW) |',
                '|---|---|---|']
        for c in corners:
            cg = _group(_lib(c), 'cell', name)
            if cg is None:
                continue
            high = [float(g['value']) for g in cg.get_groups('leakage_power') if str(g['when']).strip('"') == 'A']
            tag = c + (' (informative)' if CORNERS[c]['informative'] else '')
            out.append(f"| {tag} | {float(cg['cell_leakage_power']):.4g} | {high[0] if high else 0:.4g} |")
        out.append('')
    if e['kind'] in catalog.LOGIC_KINDS and corners:
        out += [f'Timing at input slew {POINT[0]} ns (20-80 %), load {POINT[1] * 1e3:g} fF, delay at 50 %:', '',
                '| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |',
                '|---|---|---|---|---|']
        for c in corners:
            cg = _group(_lib(c), 'cell', name)
            if cg is None:
                continue
            leak = float(cg['cell_leakage_power'])
            tag = c + (' (informative)' if CORNERS[c]['informative'] else '')
            for og in cg.get_groups('pin'):
                if str(og['direction']).strip('"') != 'output':
                    continue
                for tg in og.get_groups('timing'):
                    v = {k: interp(_group(tg, k), *POINT) * 1e3 for k in
                         ('cell_rise', 'cell_fall', 'rise_transition', 'fall_transition')}
                    rel = str(tg['related_pin']).strip('"')
                    when = tg.get('when')
                    cond = ' when ' + str(when).strip('"') if when is not None else ''
                    out.append(f"| {tag} | {rel} -> {og.args[0]}{cond} | {v['cell_rise']:.0f} / {v['cell_fall']:.0f} | "
                               f"{v['rise_transition']:.0f} / {v['fall_transition']:.0f} | {leak:.4g} |")
        out.append('')
    if cdv and e['kind'] == 'logic':
        res = cdv_iavg(name, 'tt_27')
        out += ['C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = '
                'VDDIO/2, Iavg = output current averaged over the first half swing:', '',
                '| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |',
                '|---|---|---|---|---|---|---|']
        for edge, r in res.items():
            out.append(f"| {edge} | {r['c_total'] * 1e15:.1f} | {r['dv']:.2f} | {r['iavg'] * 1e6:.0f} | "
                       f"{r['estimate'] * 1e12:.0f} | {r['simulated'] * 1e12:.0f} | {r['ratio']:.2f} |")
        out.append('')
    if e['kind'] == 'ls':
        out += level_shifter(name)
    src = cell_netlist(name)[1] if e['kind'] in catalog.DEVICE_KINDS + ('antenna',) else 'no devices'
    out.append(f'Netlist characterized: {src}. Liberty: views/odslice_{{{",".join(corners)}}}.lib.')
    return '\n'.join(out) + '\n'


LS_DATA = paths.REPORTS / 'levelshifters.json'


def level_shifter(name):
    """Corners, VDD min, DCD and power sequencing of a level shifter, from reports/levelshifters.json (written from
    the extracted netlist by `make levelshifters`)."""
    if not LS_DATA.is_file():
        return ['Level-shifter corners and power sequencing: not measured yet (`make levelshifters`).', '']
    import json
    data = json.loads(LS_DATA.read_text())
    rows = [r for r in data['rows'] if r['cell'] == name]
    off = [r for r in data['off'] if r['cell'] == name]
    v = lambda x: '-' if x is None else f'{x:g}'  # noqa: E731
    out = ['Level-shifter corners (reports/levelshifters.md; extracted netlist, A 0..VDD, delay A 50 % -> Y 50 %; '
           'DCD = Y high time - 5 ns at 100 MHz; VDD min: lowest core VDD that still switches within 20 ns):', '',
           '| corner | VDD / VDDIO (V) | function (100 MHz) | delay rise / fall (ps) | DCD (ps) | VDD min (V) |',
           '|---|---|---|---|---|---|']
    for r in rows:
        out.append(f"| {r['corner']} | {r['vdd']:g} / {r['vddio']:g} | {'ok' if r['function'] else 'FAIL'} | "
                   f"{v(r['tr_ps'])} / {v(r['tf_ps'])} | {v(r['dcd_ps'])} | {v(r['vdd_min'])} |")
    out += ['', 'Power sequencing, VDD 0 V with VDDIO on (A = 0' + (', EN = 0' if name == 'LSUP_EN_X1' else '') +
            '): output level and static VDDIO current after power-up (at 5 us and 10 us), output after VDD '
            'power-down, largest output over a VDD ramp with VDDIO on' + (' and EN = 0' if name == 'LSUP_EN_X1' else
                                                                          ' (no enable: Y follows A)') + ':', '',
            '| corner | Y power-up 5 / 10 us (V) | I VDDIO 5 / 10 us (nA) | Y after power-down (V) | VDD ramp max Y (V) |',
            '|---|---|---|---|---|']
    for r in off:
        out.append(f"| {r['corner']} | {r['up_y']:g} / {r['up_y_10us']:g} | {r['up_i_nA']:g} / {r['up_i_10us_nA']:g} | "
                   f"{r['down_y']:g} | {r['ramp_ymax']:g} |")
    out.append('')
    return out


def seq_timing(name, corners):
    """Clock-to-Q at the sheet's point, the worst setup/hold (recovery/removal) of the tables, pulse widths."""
    out = [f'Timing at clock slew {POINT[0]} ns, load {POINT[1] * 1e3:g} fF; constraints: the largest entry of each '
           'table (ns):', '',
           '| corner | clock -> Q rise / fall (ps) | setup r / f | hold r / f | recovery / removal | min pulse (ns) |',
           '|---|---|---|---|---|---|']
    for c in corners:
        cg = _group(_lib(c), 'cell', name)
        if cg is None:
            continue
        cq, cons, mpw = '', {}, []
        for pg in cg.get_groups('pin'):
            for attr in ('min_pulse_width_high', 'min_pulse_width_low'):
                if pg.get(attr) is not None:
                    mpw.append(f"{pg.args[0]} {attr[16:]} {float(pg[attr]):.3f}")
            for tg in pg.get_groups('timing'):
                tt = str(tg['timing_type']).strip('"')
                if tt in ('rising_edge',):
                    cq = (f"{interp(_group(tg, 'cell_rise'), *POINT) * 1e3:.0f} / "
                          f"{interp(_group(tg, 'cell_fall'), *POINT) * 1e3:.0f}")
                for k in ('rise_constraint', 'fall_constraint'):
                    t = _group(tg, k)
                    if t is not None:
                        cons[(tt.split('_')[0], k[0])] = max(float(v) for row in t.get_array('values') for v in row)
        g = lambda kind, rf: f"{cons[(kind, rf)]:.3f}" if (kind, rf) in cons else '-'  # noqa: E731
        tag = c + (' (informative)' if CORNERS[c]['informative'] else '')
        out.append(f"| {tag} | {cq} | {g('setup', 'r')} / {g('setup', 'f')} | {g('hold', 'r')} / {g('hold', 'f')} | "
                   f"{g('recovery', 'r')} / {g('removal', 'r')} | {'; '.join(mpw)} |")
    out.append('')
    return out


def write(name, cdv=True):
    """views/datasheets/NAME.md; only from the cell's extracted netlist (the committed sheets quote it)."""
    if catalog.entry(name)['kind'] in catalog.DEVICE_KINDS and not cell_netlist(name)[1].startswith('extracted'):
        raise OdsliceError(f'no extracted netlist for {name} (build/pex/{name}.spice): the datasheet quotes the '
                           'extracted cell; run `make pex` first')
    SHEETS.mkdir(parents=True, exist_ok=True)
    picture(name)
    path = SHEETS / f'{name}.md'
    text = render(name, cdv)
    tmp = path.with_suffix('.md.tmp')
    tmp.write_text(text)
    tmp.replace(path)
    return path


def write_all(cdv=True):
    return [write(n, cdv) for n in catalog.CELLS]


def main():
    for p in write_all():
        print(f'wrote {p}')
    return 0


if __name__ == '__main__':
    raise SystemExit(main())
