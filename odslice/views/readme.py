"""Tables of the README generated from the tech file and the committed views (never kept by hand):
`make readme` rewrites the marked sections; a test requires the README to equal the generated text."""
import json
import re

from ..library import catalog
from ..paths import LAYOUT_PATHS, LEF, README  # layout_paths.json is written by the build
from ..tech import load_tech, template

TEMPLATE_ROWS = [  # (label, key or callable, unit, where it comes from)
    ('pad pitch (sg13g2_io pad width)', 'pad_pitch', 'um', 'kit LEF libs.ref/sg13g2_io/lef/sg13g2_io.lef, every pad MACRO SIZE'),
    ('SITE odslice_hvSite width', 'site_width', 'um', 'tech file; = Metal2 pitch'),
    ('sites per pad pitch', 'sites_per_pad', '', 'pad pitch / site width, exact (checked)'),
    ('row height (SITE height)', 'row_height', 'um', 'tech file; 14 x 0.42 tracks'),
    ('gate pitch', 'gate_pitch', 'um', 'tech file; >= Gat.a3 + 2 Cnt.f + Cnt.a = 0.83'),
    ('Metal1 tracks (horizontal) pitch / offset', lambda t: f"{t['m1_pitch']} / {t['m1_offset']}", 'um', 'tech file'),
    ('Metal2 tracks (vertical) pitch / offset', lambda t: f"{t['m2_pitch']} / {t['m2_offset']}", 'um', 'tech file'),
    ('Metal3 tracks (horizontal) pitch / offset', lambda t: f"{t['m3_pitch']} / {t['m3_offset']}", 'um', 'tech file'),
    ('Metal1 rails: VSS at y=0, VDDIO (3.3 V) at y=row height, width', 'rail_width', 'um', 'tech file; centred on the row edges'),
    ('core VDD (1.2 V) on Metal3: centre y / width', lambda t: f"{t['vdd_m3_y']} / {t['vdd_m3_width']}", 'um', 'tech file; Metal3 track 6 of the row'),
    ('signal pins', lambda t: f"Metal2, {t['pin_width']} x {t['pin_length']}", 'um', 'tech file (Mn.a, Mn.d)'),
    ('NWell and pSD: bottom edge y / top edge', lambda t: f"{t['nwell_y']} / {t['nwell_top']} (mid VDDIO rail)", 'um', 'tech file'),
    ('NFET Activ y0..y1 / PFET Activ y0..y1', lambda t: f"{t['nmos_y0']}..{t['nmos_y1']} / {t['pmos_y0']}..{t['pmos_y1']}", 'um', 'tech file'),
    ('X1 device W: NFET / PFET', lambda t: f"{t['wn_x1']} / {t['wp_x1']}", 'um', 'tech file'),
    ('channel Metal1 tracks (y)', lambda t: ', '.join(map(str, t['channel_y'])), 'um', 'template: tracks between the Activ rows'),
    ('TAP width / tie Activ inset', lambda t: f"{t['tap_width']} / {t['tap_tie_margin']}", 'um', 'tech file (NW.e1)'),
    ('latch-up limit LU.a, LU.b', 'lu_max', 'um', 'kit rule (max diffusion-to-tie distance)'),
    ('max TAP pitch = 2 (LU - inset) + TAP width', 'tap_pitch_max', 'um', 'template arithmetic'),
    ('TAP pitch used (whole sites, one gate pitch margin)', 'tap_pitch', 'um', 'template arithmetic'),
    ('OpenROAD tapcell -distance (rows alternate)', 'tap_distance', 'um', 'tap pitch / 2'),
]


def template_table():
    t = template()
    out = ['| quantity | value | unit | source |', '|---|---|---|---|']
    for label, key, unit, src in TEMPLATE_ROWS:
        val = key(t) if callable(key) else t[key]
        out.append(f'| {label} | {val} | {unit} | {src} |')
    return '\n'.join(out)


def rules_table():
    tech = load_tech()
    out = ['| rule | value (um, um2) | kind |', '|---|---|---|']
    for name, (v, kind) in {**tech.RULES, **tech.MANUAL_RULES}.items():
        out.append(f'| {name} | {v} | {kind}{" (rule manual only)" if name in tech.MANUAL_RULES else ""} |')
    return '\n'.join(out)


def cells_table():
    paths = json.loads(LAYOUT_PATHS.read_text()) if LAYOUT_PATHS.exists() else {}
    sizes = dict(re.findall(r'MACRO (\S+).*?SIZE ([0-9.]+) BY', LEF.read_text(), re.S)) if LEF.exists() else {}
    h = template()['row_height']
    out = ['| cell | function | sizing | width (um) | area (um2) | layout path |', '|---|---|---|---|---|---|']
    for name, e in catalog.CELLS.items():
        w = float(sizes[name]) if name in sizes else None
        fn = '; '.join(f'{o} = {f}' for o, f in catalog.outputs(name).items()) or '-'
        if e['kind'] == 'seq':
            q = e['seq']
            fn = (f"latch: Q = {q['data_in']} while {q['enable']}" if q['type'] == 'latch' else
                  f"Q <= {q['next_state']} at rise of {q['clocked_on']}" +
                  (f"; clear {q['clear']}" if q.get('clear') else ''))
        out.append(f"| {name} | {fn} | {e['sizing']} | "
                   f"{w if w is not None else '?'} | {round(w * h, 3) if w is not None else '?'} | "
                   f"{paths.get(name, {}).get('path', '?')} |")
    return '\n'.join(out)


SECTIONS = {'template-table': template_table, 'rules-table': rules_table, 'cells-table': cells_table}


def render(text):
    for key, fn in SECTIONS.items():
        pat = re.compile(rf'(<!-- {key}:begin -->\n).*?(<!-- {key}:end -->)', re.S)
        text = pat.sub(lambda m: m.group(1) + fn() + '\n' + m.group(2), text)
    return text


def main():
    README.write_text(render(README.read_text()))
    return 0
