"""lclayout path of the layout flow: INV_X1 through lclayout 0.0.18 with odslice's tech file."""
import shutil
import sys
from pathlib import Path

import pytest

klayout_db = pytest.importorskip('klayout.db')
pytest.importorskip('lclayout')

from odslice import catalog, lclayout_flow  # noqa: E402
from odslice.cdl import parse  # noqa: E402
from odslice.errors import OdsliceError  # noqa: E402
from odslice.tech.sg13g2_tech import LAYERS  # noqa: E402

pytestmark = pytest.mark.skipif(not (Path(sys.executable).parent / 'lclayout').exists(),
                                reason='lclayout console script not installed next to this Python')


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


def test_timeout_names_cell(tmp_path):
    with pytest.raises(lclayout_flow.LclayoutFailed) as err:
        lclayout_flow.run('INV_X1', tmp_path, timeout=0.01)
    assert isinstance(err.value, OdsliceError)
    assert err.value.cell == 'INV_X1'
    assert 'INV_X1' in str(err.value) and 'timeout' in err.value.reason
    assert '\n' not in err.value.reason


def test_converted_netlist(tmp_path):
    lines = lclayout_flow.write_netlist('NAND2_X1', tmp_path).read_text().splitlines()
    body = '\n'.join(l for l in lines if not l.startswith('*'))
    assert '.SUBCKT NAND2_X1 A B Y VSS VDD\n' in body
    assert 'sg13_hv' not in body and 'VDDIO' not in body
    assert ' pmos ' in body and ' nmos ' in body


def test_no_devices_raises(tmp_path):
    with pytest.raises(lclayout_flow.LclayoutFailed, match='TAP'):
        lclayout_flow.run('TAP', tmp_path)
