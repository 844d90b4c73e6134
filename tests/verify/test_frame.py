"""Every cell's physical frame (rails, pins, VDD track, NWell band, ThickGateOx, DigiBnd, site grid), and damaged
copies of the physical-only cells (FILL, TAP) that DRC alone would pass: each damage is named."""
import klayout.db as kdb
import pytest

from odslice.library import catalog
from odslice.paths import GDS
from odslice.tech.layers import LAYERS
from odslice.verify import frame


@pytest.mark.parametrize('cell', list(catalog.CELLS))
def test_frame(built, cell):
    assert frame.check(GDS / f'{cell}.gds', cell) == []


def _damaged(cell, tmp_path, layer, keep=None, box=None):
    ly = kdb.Layout()
    ly.read(str(GDS / f'{cell}.gds'))
    c = ly.cell(cell)
    li = ly.layer(*LAYERS[layer])
    reg = kdb.Region(c.shapes(li))
    c.shapes(li).clear()
    if box is not None:  # cut a box out of the layer
        c.shapes(li).insert(reg - kdb.Region(kdb.Box(*box)))
    out = tmp_path / f'{cell}.gds'
    ly.write(str(out))
    return out


@pytest.mark.parametrize('cell,layer,box,needle', [
    ('FILL4', 'NWell', None, 'NWell does not cover'),
    ('FILL2', 'ThickGateOx', None, 'ThickGateOx does not cover'),
    # the antenna diode's window: without its Recog.diode marker, or opened to the cell side
    ('ANTENNA_X1', 'Recog.diode', None, 'ThickGateOx does not cover'),
    ('ANTENNA_X1', 'ThickGateOx', (400, 0, 1600, 1000), 'ThickGateOx does not cover'),
    ('TAP', 'Metal1', (300, 5700, 1700, 6200), 'VDDIO Metal1 rail does not span'),
    ('FILL8', 'Metal3', (1000, 2000, 1500, 3500), 'Metal3 VDD track does not span'),
    ('FILL1', 'DigiBnd', None, 'DigiBnd does not cover'),
    # DigiBnd may open only inside the antenna window (where ThickGateOx is open): not above it, not in a logic cell
    ('ANTENNA_X1', 'DigiBnd', (0, 3000, 2000, 4000), 'DigiBnd does not cover'),
    ('INV_X1', 'DigiBnd', (430, 860, 1570, 2160), 'DigiBnd does not cover'),
    # level shifters: the VDDIO strip along the top edge cut (rows would meet corner to corner), the ThickGateOx
    # strip below the thin-oxide hole cut (the hole reaches the VSS edge)
    ('LSUP_X1', 'NWell', (1000, 5000, 2000, 5880), 'does not run along the whole top edge'),
    ('LSUP_X4', 'ThickGateOx', (500, 0, 1500, 1000), 'not kept TGO.f'),
])
def test_damaged_physical_cell_is_named(built, tmp_path, cell, layer, box, needle):
    bad = _damaged(cell, tmp_path, layer, box=box)
    probs = frame.check(bad, cell)
    assert any(needle in p for p in probs), probs
