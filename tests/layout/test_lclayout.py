"""lclayout path of the layout flow: INV_X1 through lclayout 0.0.18 with odslice's tech file."""

import pytest

import klayout.db as klayout_db  # noqa: E402
import lclayout  # noqa: E402,F401  (the venv must have it: a missing lclayout is a failure, not a skip)

from odslice.layout import lclayout as lclayout_flow  # noqa: E402
from odslice.library import catalog  # noqa: E402
from odslice.library.cdl import parse  # noqa: E402
from odslice.verify import cells as verify  # noqa: E402
from odslice.errors import OdsliceError  # noqa: E402
from odslice.tech.sg13g2_tech import LAYERS  # noqa: E402



def _region(layout, cell, name):
    return klayout_db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def test_inv_x1_gds(tmp_path):
    gds = lclayout_flow.run('INV_X1', tmp_path, timeout=60)
    assert gds == tmp_path / 'INV_X1.gds' and gds.is_file()
    layout = klayout_db.Layout()
    layout.read(str(gds))
    tops = [c.name for c in layout.top_cells()]
    assert tops == ['INV_X1']
    top = layout.top_cell()
    poly = _region(layout, top, 'GatPoly')
    assert poly.count() > 0
    # lclayout joins the NFET and PFET gates of one net with a poly wire, so count the gates as
    # GatPoly shapes over Activ: one per transistor of the schematic.
    gates = poly & _region(layout, top, 'Activ')
    n_devices = len(parse(catalog.cdl_path('INV_X1')).devices)
    assert gates.count() == n_devices == 2
    # Gate lengths are the HV ones (Gat.a3 0.45 n, Gat.a4 0.40 p), in database units of 1 nm.
    widths = sorted(min(p.bbox().width(), p.bbox().height()) for p in gates.each())
    assert widths == [400, 450]


def test_cpu_budget_names_cell(tmp_path):
    """Over its CPU budget lclayout cannot make the cell (a verdict on the cell: the build may fall back)."""
    with pytest.raises(lclayout_flow.LclayoutFailed) as err:
        lclayout_flow.run('DFF_X1', tmp_path, cpu_timeout=1)  # DFF_X1 takes ~25 s CPU
    assert isinstance(err.value, OdsliceError)
    assert err.value.cell == 'DFF_X1'
    assert 'DFF_X1' in str(err.value) and 'timeout' in err.value.reason
    assert '\n' not in err.value.reason


def test_wall_clock_stop_is_an_error_not_a_verdict(tmp_path):
    """A wall-clock stop depends on the machine's load: an error that stops the build, never a fallback."""
    with pytest.raises(OdsliceError) as err:
        lclayout_flow.run('INV_X1', tmp_path, timeout=0.01)
    assert not isinstance(err.value, lclayout_flow.LclayoutFailed)
    assert 'INV_X1' in str(err.value) and 'wall clock' in str(err.value) and '\n' not in str(err.value)


def test_converted_netlist(tmp_path):
    lines = lclayout_flow.write_netlist('NAND2_X1', tmp_path).read_text().splitlines()
    body = '\n'.join(l for l in lines if not l.startswith('*'))
    assert '.SUBCKT NAND2_X1 A B Y VSS VDD\n' in body
    assert 'sg13_hv' not in body and 'VDDIO' not in body
    assert ' pmos ' in body and ' nmos ' in body


def test_no_devices_raises(tmp_path):
    with pytest.raises(lclayout_flow.LclayoutFailed, match='TAP'):
        lclayout_flow.run('TAP', tmp_path)


# ------------------------------------------------------------------ post-pass: an odslice cell in context
@pytest.fixture(scope='module')
def inv_postpass(tmp_path_factory):
    d = tmp_path_factory.mktemp('inv_postpass')
    raw = lclayout_flow.run('INV_X1', d / 'raw', timeout=120)
    return raw, lclayout_flow.postpass(raw, 'INV_X1', d / 'INV_X1.gds'), d


def _texts(layout, cell, name):
    out = {}
    for sh in cell.shapes(layout.layer(*LAYERS[name])).each():
        if sh.is_text():
            out[sh.text_string] = (sh.text.trans.disp.x, sh.text.trans.disp.y)
    return out


def test_postpass_structure(inv_postpass):
    from odslice.tech import template
    raw, pp, _ = inv_postpass
    t = template()
    ly = klayout_db.Layout()
    ly.read(str(pp['gds']))
    assert [c.name for c in ly.top_cells()] == ['INV_X1']
    top = ly.top_cell()
    rawly = klayout_db.Layout()
    rawly.read(str(raw))
    box = _region(ly, top, 'prBoundary').bbox()
    assert box == _region(rawly, rawly.top_cell(), 'prBoundary').bbox()  # lclayout's abutment box
    assert box.height() == round(t['row_height'] * 1000) and box.left == box.bottom == 0
    for layer in ('ThickGateOx', 'DigiBnd'):
        assert _region(ly, top, layer).bbox() == box
    assert _texts(ly, top, 'Metal1.text') == {'VSS': (box.width() // 2, 0), 'VDDIO': (box.width() // 2, box.height())}
    assert set(_texts(ly, top, 'Metal3.text')) == {'VDD'}
    # no texts anywhere else, nothing of lclayout's wells/implants beyond the frame's NWell/pSD band
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if (info.layer, info.datatype) not in (LAYERS['Metal1.text'], LAYERS['Metal2.text'], LAYERS['Metal3.text']):
            assert not any(s.is_text() for s in top.shapes(li).each()), info
    band = klayout_db.Box(0, round(t['nwell_y'] * 1000), box.width(), box.height())
    for layer in ('NWell', 'pSD'):
        assert (_region(ly, top, layer) ^ klayout_db.Region(band)).is_empty(), layer
    assert _region(ly, top, 'nSD').is_empty()
    # signal pins: Metal2.pin with a Metal2.text label inside, grown to a pin_width x pin_length stripe
    pins = _texts(ly, top, 'Metal2.text')
    assert set(pins) == {'A', 'Y'} and pp['stripes'] == ['A', 'Y'] and pp['pads'] == []
    pin_reg = _region(ly, top, 'Metal2.pin')
    for name, (x, y) in pins.items():
        shape = pin_reg.interacting(klayout_db.Region(klayout_db.Box(x - 1, y - 1, x + 1, y + 1)))
        assert shape.count() == 1, name
        assert shape.bbox().height() >= round(t['pin_length'] * 1000)
        assert (shape - _region(ly, top, 'Metal2')).is_empty()


def test_postpass_drc_lvs_in_context(inv_postpass):
    _, pp, d = inv_postpass
    drc = verify.drc_cell('INV_X1', pp['gds'], d / 'drc')
    assert sum(drc.values()) == 0, dict(drc)
    match, problems = verify.lvs_cell('INV_X1', pp['gds'], d / 'lvs')
    assert match, problems


def test_postpass_without_thickgateox_fails_lvs(inv_postpass, tmp_path):
    """No ThickGateOx: the transistors extract as 1.2 V devices, not the schematic's sg13_hv ones."""
    raw, _, _ = inv_postpass
    bad = lclayout_flow.postpass(raw, 'INV_X1', tmp_path / 'INV_X1.gds', skip=('ThickGateOx',))
    match, problems = verify.lvs_cell('INV_X1', bad['gds'], tmp_path / 'lvs')
    assert not match
    assert any('device' in p and 'mismatch' in p for p in problems), problems


def test_postpass_moved_pin_label_fails_lvs(inv_postpass, tmp_path):
    """Pin label A moved onto the output stripe: LVS names pin/net A."""
    _, pp, _ = inv_postpass
    ly = klayout_db.Layout()
    ly.read(str(pp['gds']))
    top = ly.top_cell()
    li = ly.layer(*LAYERS['Metal2.text'])
    y_at = _texts(ly, top, 'Metal2.text')['Y']
    for sh in list(top.shapes(li).each()):
        if sh.text_string == 'A':
            sh.text = klayout_db.Text('A', klayout_db.Trans(y_at[0], y_at[1] + 100))
    bad = tmp_path / 'INV_X1.gds'
    ly.write(str(bad))
    match, problems = verify.lvs_cell('INV_X1', bad, tmp_path / 'lvs')
    assert not match
    # pin A of the schematic has no layout pin; the layout's Y net carries both labels
    assert any(p.endswith('pin - (layout) / A (schematic) Match') for p in problems), problems


def test_postpass_nwell_cut_fails_drc(inv_postpass, tmp_path):
    """NWell bottom pulled up to 0.22 um below the PFET Activ: NW.c1 (DigiBnd variant)."""
    _, pp, _ = inv_postpass
    ly = klayout_db.Layout()
    ly.read(str(pp['gds']))
    top = ly.top_cell()
    li = ly.layer(*LAYERS['NWell'])
    reg = klayout_db.Region(top.shapes(li)) - klayout_db.Region(klayout_db.Box(0, 2500, 2000, 3200))
    top.shapes(li).clear()
    top.shapes(li).insert(reg)
    bad = tmp_path / 'INV_X1.gds'
    ly.write(str(bad))
    res = verify.drc_cell('INV_X1', bad, tmp_path / 'drc')
    assert res.get('NW.c1.dig', 0) + res.get('NW.c1', 0) >= 1, dict(res)


def test_build_falls_back_on_lclayout_failure(monkeypatch, tmp_path):
    """lclayout rejected (here: a 1 s CPU budget) -> the klayout.db cell, checked, with the reason recorded."""
    import json
    from odslice import build
    monkeypatch.delenv(build.LAYOUT_ENV, raising=False)
    monkeypatch.setattr(build, 'LCLAYOUT_TIMEOUT_S', 1)
    monkeypatch.setattr(build, 'LCLAYOUT_WORK', tmp_path / 'work')
    r = build.build_cell('NAND4_X2', out_dir=tmp_path)
    assert r['path'] == 'klayout.db' and r['reason'].startswith('lclayout: timeout'), r
    assert 'error' not in r, r  # the fallback itself passed the kit DRC and LVS
    rep = json.loads((tmp_path / 'NAND4_X2.json').read_text())
    assert rep['path'] == 'klayout.db' and 'timeout' in rep['reason'] and rep['seconds'] >= 0
    monkeypatch.setenv(build.LAYOUT_ENV, 'lclayout')
    with pytest.raises(OdsliceError, match='timeout'):
        build.build_cell('NAND4_X2', out_dir=tmp_path)


def test_build_forced_klayout_db(monkeypatch, tmp_path):
    from odslice import build
    monkeypatch.setenv(build.LAYOUT_ENV, 'klayout.db')
    r = build.build_cell('INV_X1', out_dir=tmp_path)
    assert r['path'] == 'klayout.db' and 'ODSLICE_LAYOUT' in r['reason'] and 'error' not in r


def test_broken_environment_is_an_error_not_a_fallback(monkeypatch, tmp_path):
    """No kit runner Python: the build stops with that error; it never takes it as lclayout's failure."""
    from odslice import build
    from odslice.verify import runners
    monkeypatch.delenv(build.LAYOUT_ENV, raising=False)
    monkeypatch.setattr(runners, 'CACHE', tmp_path / 'cache')  # no earlier verdict may answer for the runner
    monkeypatch.setenv('PYTHON_EXE', str(tmp_path / 'nonexistent'))
    monkeypatch.setattr(build, 'LCLAYOUT_WORK', tmp_path / 'work')
    with pytest.raises(OdsliceError, match='PYTHON_EXE'):
        build.build_cell('NOR2_X1', out_dir=tmp_path)
    assert not (tmp_path / 'NOR2_X1.json').exists()


def test_wall_clock_stop_is_an_error_not_a_fallback(tmp_path):
    """A wall-clock stop says the machine was loaded, not that lclayout cannot make the cell: it must not be an
    LclayoutFailed (which the build answers with the other generator, changing the layout with the load)."""
    with pytest.raises(OdsliceError) as info:
        lclayout_flow.run('INV_X1', tmp_path, timeout=0.05, cpu_timeout=60)
    assert not isinstance(info.value, lclayout_flow.LclayoutFailed)
    assert 'wall clock' in str(info.value)
