"""First-release cells: built from source, kit DRC and LVS clean in context and abutment, LEF regenerated
byte-identical, no kit copy; and the damaged copies each check must catch."""
import os
import re
from pathlib import Path

import pytest

from odslice.errors import OdsliceError
from odslice.library import catalog
from odslice.tech import kit_file, template
from odslice.tech.kit import STDCELL_GDS
from odslice.verify import cells as verify, runners, wells
from odslice.verify.context import context_gds
from odslice.verify.kitcopy import kit_copies
from odslice.views import lef

import damage

CELLS = list(catalog.CELLS)


def test_every_cell_built(built):
    assert set(built) == set(CELLS)
    t = template()
    for r in built.values():
        sites = r['width'] / t['site_width']
        assert abs(sites - round(sites)) < 1e-9, r
        assert r['path'] in ('klayout.db', 'lclayout')


@pytest.mark.parametrize('top', [f'CTX_{c}' for c in CELLS] + ['ABUT'])
def test_drc_clean(drc_results, top):
    res = drc_results[top]
    assert not isinstance(res, Exception), res
    assert sum(res.values()) == 0, dict(res)


def _abutting_pairs(gds, top):
    """{(left, right)}: the ordered pairs of cells that touch at their prBoundary in one row of the array, and the
    cells' prBoundary widths."""
    import klayout.db as kdb
    from odslice.tech.layers import LAYERS
    ly = kdb.Layout()
    ly.read(str(gds))
    prb = ly.layer(*LAYERS['prBoundary'])
    width, rows = {}, {}
    for inst in ly.cell(top).each_inst():
        name = ly.cell(inst.cell_index).name
        width[name] = ly.cell(inst.cell_index).bbox_per_layer(prb).width()
        rows.setdefault((inst.trans.disp.y, inst.trans.is_mirror()), []).append((inst.trans.disp.x, name))
    pairs = set()
    for row in rows.values():
        row.sort()
        for (x1, a), (x2, b) in zip(row, row[1:]):
            assert x1 + width[a] == x2, f'{a} and {b} overlap or leave a gap in {top}'
            pairs.add((a, b))
    return pairs, width


def test_abutment_array_holds_every_ordered_pair(built, tmp_path):
    """The DRC's abutment array puts every row cell beside every other in both orders (and beside itself), wherever
    the two fit between TAPs at the template's TAP pitch (LU.a / LU.b)."""
    from odslice.tech.layers import nm
    from odslice.verify.context import abutment_gds
    names = verify.abutment_cells(CELLS)
    pairs, width = _abutting_pairs(*abutment_gds(names, tmp_path))
    pitch = nm(template()['tap_pitch'])
    fit = [(a, b) for a in names for b in names if width['TAP'] + width[a] + width[b] <= pitch]
    assert len(fit) > len(names) ** 2 // 2
    assert [p for p in fit if p not in pairs] == []


@pytest.mark.parametrize('cell', CELLS)
def test_lvs_match(lvs_results, cell):
    match, problems = lvs_results[f'CTX_{cell}']
    assert match, problems


def test_lef_regenerates_identically(built, tmp_path):
    out = lef.write_lef(tmp_path / 'odslice.lef')
    assert out.read_bytes() == lef.LEF_PATH.read_bytes(), 'views/odslice.lef differs from the regenerated LEF'


def test_no_kit_copy(built):
    assert kit_copies([built[c]['gds'] for c in CELLS]) == []


def test_kit_copy_is_caught(tmp_path):
    """A kit cell saved under one of our names must be found by the XOR."""
    import klayout.db as kdb
    kit = kdb.Layout()
    kit.read(str(kit_file(STDCELL_GDS)))
    kit.cell('sg13g2_inv_1').name = 'INV_X1'
    keep = kit.cell('INV_X1').cell_index()
    for c in [c.cell_index() for c in kit.top_cells() if c.cell_index() != keep]:
        kit.delete_cell(c)
    p = tmp_path / 'INV_X1.gds'
    kit.write(str(p))
    assert ('INV_X1', 'sg13g2_inv_1') in kit_copies([p])


# ------------------------------------------------------------------ damaged copies DRC must catch
# Every damaged copy sits in its own context row; the rows go through the kit DRC together (the batch) and each
# verdict is the row's own: a fault in one row must not show up in another (the clean copy proves it).
DRC_DAMAGE = {
    # a Metal1 square 0.12 um right of NAND2_X1's B gate pad (x 1.85..2.15, y 1.74..2.04): M1.b 0.18
    'm1_space': ('NAND2_X1', lambda: damage.add_box('NAND2_X1', 'Metal1', (2.27, 1.8, 2.57, 2.1), 'm1_space')),
    # a GatPoly stub in the channel 0.12 um from gate column A (x 0.775..1.225): Gat.b 0.18
    'poly_space': ('NAND2_X1', lambda: damage.add_box('NAND2_X1', 'GatPoly', (1.345, 2.9, 1.645, 3.2), 'poly_space')),
    # NWell pulled up to 0.22 um below the PFET Activ (3.42): NW.c1 (0.31 inside DigiBnd, 0.62 outside)
    'nwell_c1': ('INV_X1', lambda: damage.move_edge('INV_X1', 'NWell', (0, 2.5, 2.0, 3.2), 'nwell_c1')),
    # level shifters (layout.levelshifter): ThickGateOx over the thin-oxide gates (x 2.6..3.85 of the hole)
    'ls_tgo_lv': ('LSUP_X1', lambda: damage.ls_add('LSUP_X1', 'ThickGateOx', (2.6, 0.88, 3.85, 3.95), 'tgo_lv')),
    # ThickGateOx of LSUP_X4 moved 0.5 um left: its hole edge over the thin-oxide devices (TGO.c/d/e)
    'ls_tgo_shift': ('LSUP_X4', lambda: damage.ls_shift('LSUP_X4', 'ThickGateOx', -0.5, 'tgo_shift')),
    # the VDD island moved 0.3 um left: off the LV PFET (NW.c) and 1.55 from the left neighbour (our NW.b1)
    'ls_island_left': ('LSUP_X1', lambda: damage.ls_move_island('LSUP_X1', -0.3, 'island_left')),
    # the island widened to 1.2 um from the cell edge: only our NW.b1 sees it (the kit deck stays clean)
    'ls_island_edge': ('LSUP_X1', lambda: damage.ls_add('LSUP_X1', 'NWell', (1.2, 2.05, 1.9, 3.30), 'island_edge')),
    # the VDDIO NWell widened to 0.7 um from the island (x 4.5): our NW.b1
    'ls_band_b1': ('LSUP_X4', lambda: damage.ls_add('LSUP_X4', 'NWell', (4.5, 2.52, 5.7, 5.88), 'band_b1')),
    # the same harness on an undamaged copy (the damage, not the harness, makes a row fail)
    'undamaged': ('NAND2_X1', lambda: damage.add_box('NAND2_X1', 'Metal1', (0, 0, 0, 0), 'undamaged')),
}


@pytest.fixture(scope='module')
def drc_damaged(built, tmp_path_factory):
    rows = {}
    for tag, (cell, make) in DRC_DAMAGE.items():
        gds, top = context_gds(cell, tmp_path_factory.mktemp(tag), make())
        rows[tag] = (gds, top)
    rows['nwb1_probe'] = wells.deck_probe(tmp_path_factory.mktemp('nwb1_probe'))
    return dict(zip(rows, verify.drc_rows(list(rows.values()), log=None)))


def test_drc_catches_metal1_space(drc_damaged):
    assert drc_damaged['m1_space'].get('M1.b', 0) >= 1, dict(drc_damaged['m1_space'])


def test_drc_catches_gatpoly_space(drc_damaged):
    assert drc_damaged['poly_space'].get('Gat.b', 0) >= 1, dict(drc_damaged['poly_space'])


def test_drc_catches_nwell_enclosure(drc_damaged):
    res = drc_damaged['nwell_c1']
    assert res.get('NW.c1.dig', 0) + res.get('NW.c1', 0) >= 1, dict(res)  # the deck's DigiBnd variant


def test_drc_catches_tgo_over_thin_gates(drc_damaged):
    """ThickGateOx over the level shifter's 1.2 V devices: HV gate-length rules fire on the L 0.13 gates."""
    res = drc_damaged['ls_tgo_lv']
    assert res.get('Gat.a3', 0) + res.get('Gat.a4', 0) >= 1, dict(res)


def test_drc_catches_tgo_shift(drc_damaged):
    res = drc_damaged['ls_tgo_shift']
    assert sum(res.get(r, 0) for r in ('TGO.c', 'TGO.d', 'TGO.e')) >= 1, dict(res)


def test_nw_b1_catches_island_moved(drc_damaged):
    res = drc_damaged['ls_island_left']
    assert res.get(wells.RULE, 0) >= 1 and res.get('NW.c', 0) >= 1, dict(res)


@pytest.mark.parametrize('tag', ['ls_island_edge', 'ls_band_b1'])
def test_nw_b1_catches_wells_too_close(drc_damaged, tag):
    """Only our NW.b1 sees these (measured: the kit deck's NW.b1 is silent on cells with devices)."""
    assert drc_damaged[tag].get(wells.RULE, 0) >= 1, dict(drc_damaged[tag])


def test_kit_nw_b1_fires_without_devices(drc_damaged):
    """The evidence behind verify.wells: the kit's NW.b1 works on two device-less NWells 1.0 um apart."""
    assert drc_damaged['nwb1_probe'].get('NW.b1', 0) >= 1, dict(drc_damaged['nwb1_probe'])


def test_drc_clean_copy_passes(drc_damaged):
    assert sum(drc_damaged['undamaged'].values()) == 0, dict(drc_damaged['undamaged'])


def test_drc_batch_keeps_faults_in_their_rows(built, tmp_path):
    """Rows in one kit run: the violation of a damaged row is not charged to a clean neighbour, and a violation
    the batch cannot place fails every row (never a silent pass)."""
    from odslice.verify.runners import Violation
    owner, bands = {'ROW0_A': 0, 'A': 0, 'ROW1_B': 1, 'B': 1}, [(0.0, 5.88), (25.88, 31.76)]
    per = verify.assign_violations([Violation('M1.b', 'B', (1.0,)), Violation('Gat.b', 'BATCH', (26.0, 27.0)),
                          Violation('NW.c1', 'BATCH', ())], owner, bands, 2)
    assert [v.rule for v in per[0]] == ['NW.c1']
    assert sorted(v.rule for v in per[1]) == ['Gat.b', 'M1.b', 'NW.c1']


# ------------------------------------------------------------------ damaged copies LVS must catch
@pytest.mark.parametrize('cell,a,b', [('AOI21_X1', 'A1', 'B'), ('OAI211_X1', 'A2', 'C'), ('PREDRV_X1', 'A', 'OE')])
def test_lvs_catches_swapped_inputs(built, tmp_path, cell, a, b):
    """Two inputs of an asymmetric cell exchanged in the layout: LVS names both pins."""
    bad = damage.swap_labels(cell, a, b, f'swap_{a}_{b}')
    match, problems = verify.lvs_cell(cell, bad, tmp_path)
    assert not match
    assert any(f'pin {a} (layout) / {b} (schematic)' in p for p in problems), problems
    assert any(f'pin {b} (layout) / {a} (schematic)' in p for p in problems), problems


@pytest.mark.parametrize('cell,kind', [('OAI22_X1', 'p'), ('NAND3_X1', 'n'), ('AOI211_X1', 'p')])
def test_lvs_catches_cut_series_node(built, tmp_path, cell, kind):
    """The shared diffusion of a series node cut in the layout: LVS reports a device and net mismatch."""
    bad, _ = damage.cut_series_node(cell, kind, f'cut_{kind}')
    match, problems = verify.lvs_cell(cell, bad, tmp_path)
    assert not match
    assert any('device' in p and 'mismatch' in p for p in problems), problems


@pytest.mark.parametrize('cell', ['INV_X2', 'PREDRV_X1'])
def test_lvs_catches_vdd_shorted_to_vddio(built, tmp_path, cell):
    """The Metal3 core VDD track tied to the VDDIO rail by a via stack: LVS sees one net with both pins."""
    bad = damage.short_vdd_to_vddio(cell)
    match, problems = verify.lvs_cell(cell, bad, tmp_path)
    assert not match
    assert any('pin VDD,VDDIO (layout)' in p for p in problems), problems


def test_lvs_catches_missing_gate_contact(built, tmp_path):
    # INV_X1's only GatPoly contact (the Cont off Activ; where it sits depends on the layout path)
    bad = damage.remove_contacts_in('INV_X1', damage.gate_contact_box('INV_X1'), 'no_gate_cont')
    match, problems = verify.lvs_cell('INV_X1', bad, tmp_path)
    assert not match and problems


def test_lvs_catches_tap_without_nwell_tie(built, tmp_path):
    # the TAP's NWell-tie contacts removed: the inverter's PFET bulk no longer reaches VDDIO
    bad = damage.remove_contacts_in('TAP', (0.5, 4.3, 1.5, 5.3), 'no_ntap')
    match, problems = verify.lvs_cell('TAP', bad, tmp_path)
    assert not match and problems


@pytest.mark.parametrize('layer,box,tag', [
    ('Recog.diode', (0, 0, 3.0, 5.88), 'no_recog'),        # no marker: the kit extracts no dantenna
    ('Activ', (1.20, 0, 1.30, 5.88), 'small_diode'),       # diode 0.5 um wide: its area A is off by 17 %
])
def test_lvs_catches_a_damaged_antenna_diode(built, tmp_path, layer, box, tag):
    bad = damage.move_edge('ANTENNA_X1', layer, box, tag)
    match, problems = verify.lvs_cell('ANTENNA_X1', bad, tmp_path)
    assert not match and problems


LS_LVS_DAMAGE = {
    # Via2 of the VDD stack (LV PFET source + island tie -> Metal3 VDD) cut: the core stage loses VDD
    'vdd_via2_cut': ('LSUP_X1', lambda: damage.ls_cut('LSUP_X1', 'Via2', (2.6, 2.5, 3.0, 2.96), 'vdd_via2_cut')),
    # the island joined to the VDDIO NWell: legal geometry, a VDD-VDDIO short through the wells
    'island_to_band': ('LSUP_EN_X1', lambda: damage.ls_add('LSUP_EN_X1', 'NWell', (3.75, 1.5, 5.7, 3.5),
                                                           'island_to_band')),
    # the island's tie contacts removed: the LV PFET bulk floats
    'island_tie_cut': ('LSUP_X1', lambda: damage.ls_cut('LSUP_X1', 'Cont', (2.09, 1.2, 2.39, 2.1), 'tie_cut')),
    'en_y_swapped': ('LSUP_EN_X1', lambda: damage.swap_labels('LSUP_EN_X1', 'EN', 'Y', 'en_y_swapped')),
}


@pytest.mark.parametrize('tag', list(LS_LVS_DAMAGE))
def test_lvs_catches_level_shifter_damage(built, tmp_path, tag):
    cell, make = LS_LVS_DAMAGE[tag]
    match, problems = verify.lvs_cell(cell, make(), tmp_path)
    assert not match and problems


def test_lvs_undamaged_copy_matches(built, tmp_path):
    bad = damage.swap_labels('AOI21_X1', 'A1', 'A1', 'undamaged')
    assert verify.lvs_cell('AOI21_X1', bad, tmp_path)[0]


# ------------------------------------------------------------------ LEF against GDS
def _shift_pin(lef_text, macro, pin, dx):
    """The LEF text with the first RECT of MACRO/PIN moved dx um to the right."""
    block = re.search(rf'MACRO {macro}\n.*?\n  PIN {pin}\n.*?RECT ([-0-9. ]+) ;', lef_text, re.S)
    x0, y0, x1, y1 = (float(v) for v in block.group(1).split())
    moved = f'{x0 + dx:.3f} {y0:.3f} {x1 + dx:.3f} {y1:.3f}'
    return lef_text[:block.start(1)] + moved + lef_text[block.end(1):]


def test_lef_pins_lie_on_gds_pins(built):
    assert lef.check_pins(lef.LEF_PATH) == []


def test_moved_lef_pin_is_caught(built):
    """NAND2_X1 pin B moved 1 um right in a copy (tests/cases/damaged/): the check names that pin only."""
    out = damage.CASES / 'odslice_moved_pin.lef'
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(_shift_pin(lef.LEF_PATH.read_text(), 'NAND2_X1', 'B', 1.0))
    bad = lef.check_pins(out)
    assert [(m, p) for m, p, _ in bad] == [('NAND2_X1', 'B')], bad


def test_drc_incomplete_run_is_not_a_pass(tmp_path, monkeypatch):
    """A runner that leaves only the main deck's report (sg13g2_maximal crashed, as KLayout did with many
    threads on the block) must raise, not read as zero violations."""
    import subprocess

    def fake_run(cmd, tool, **kw):
        run_dir = next(a.split('=', 1)[1] for a in cmd if a.startswith('--run_dir='))
        (Path(run_dir) / 'X_X_main.lyrdb').write_text('<report-database><items/></report-database>')
        return subprocess.CompletedProcess(cmd, 1, stdout='', stderr='Traceback (most recent call last):\n')
    monkeypatch.setattr(runners.toolrun, 'run', fake_run)
    gds = tmp_path / 'x.gds'
    gds.write_bytes(os.urandom(64))  # bytes no earlier run has seen: no cached verdict can answer
    with pytest.raises(OdsliceError, match='did not complete every rule set'):
        runners.run_drc(gds, 'X', tmp_path / 'run')


def test_layout_paths_regenerate_identically(built, tmp_path):
    """views/layout_paths.json (written by the main job's build) is what this build chose: git status stays clean."""
    from odslice import build
    from odslice.paths import LAYOUT_PATHS
    out = build.write_paths(list(built.values()), tmp_path / 'layout_paths.json')
    assert out.read_text() == LAYOUT_PATHS.read_text()
