"""views/odslice_drivers.lef: the committed LEF of the driver blocks is what the GDS gives (regenerated from
freshly drawn blocks), every LEF pin lies on the GDS pin shape of the same name and layer and covers it, every
block fits one pad pitch (kit IO LEF); damaged copies (a LEF pin moved off its metal, a GDS pin label moved, a
MACRO wider than the pad) must be reported."""
import os
import re
from pathlib import Path

import klayout.db as kdb
import pytest

os.environ.setdefault('PDK_ROOT', '/opt/pdk')
os.environ['PDK'] = 'ihp-sg13g2'

from odslice.layout import drivers  # noqa: E402
from odslice.tech import template  # noqa: E402
from odslice.tech.layers import LAYERS as L  # noqa: E402
from odslice.views import lef  # noqa: E402

REPO = Path(__file__).resolve().parents[2]
VIEW = REPO / 'views' / 'odslice_drivers.lef'


@pytest.fixture(scope='module')
def gds_dir(tmp_path_factory):
    d = tmp_path_factory.mktemp('drivers')
    for n in drivers.NAMES:
        drivers.build(n, d)
    return d


def test_committed_lef_is_generated_from_the_gds(gds_dir, tmp_path):
    out = lef.write_driver_lef(tmp_path / 'drivers.lef', gds_dir)
    assert out.read_text() == VIEW.read_text()


def test_every_pin_on_its_gds_shape(gds_dir):
    assert lef.check_driver_pins(VIEW, gds_dir) == []
    pins = lef.read_pins(VIEW.read_text())
    for n in drivers.NAMES:
        assert {p for m, p in pins if m == n} == {p for p, _ in lef.driver_pins(n)}, n


def test_blocks_fit_one_pad_pitch():
    pitch = template()['pad_pitch']
    assert pitch == 80.0
    text = VIEW.read_text()
    sizes = dict((m, float(w)) for m, w in re.findall(r'MACRO (\S+)\n(?:.*\n)*?\s*SIZE ([0-9.]+) BY', text))
    assert set(sizes) == set(drivers.NAMES)
    assert all(0 < w <= pitch for w in sizes.values()), sizes
    assert text.count('CLASS BLOCK ;') == len(drivers.NAMES) and text.count('\n  OBS') == len(drivers.NAMES)


def test_moved_lef_pin_is_caught(gds_dir, tmp_path):
    text = VIEW.read_text()
    i = text.index('PIN PAD', text.index('MACRO INVDRV_X8'))
    m = re.compile(r'RECT ([0-9.]+) ([0-9.]+) ([0-9.]+) ([0-9.]+) ;').search(text, i)
    x0, y0, x1, y1 = (float(v) for v in m.groups())
    moved = f'RECT {x0:.3f} {y0 + 3:.3f} {x1:.3f} {y1 + 3:.3f} ;'   # 3 um up: off the PAD plate
    bad = tmp_path / 'bad.lef'
    bad.write_text(text[:m.start()] + moved + text[m.end():])
    probs = lef.check_driver_pins(bad, gds_dir)
    assert [(n, p) for n, p, _ in probs] == [('INVDRV_X8', 'PAD'), ('INVDRV_X8', 'PAD')], probs


def test_moved_gds_label_is_caught(gds_dir, tmp_path):
    """CMLDRV's IREF pin box and label moved to the INP gate bar: the committed LEF no longer matches."""
    d = tmp_path / 'gds'
    d.mkdir()
    ly = kdb.Layout()
    ly.read(str(gds_dir / 'CMLDRV.gds'))
    top = ly.cell('CMLDRV')
    texts = {s.text.string: s for s in top.shapes(ly.layer(*L['Metal1.text'])).each() if s.is_text()}
    inp = texts['INP'].text
    pins = top.shapes(ly.layer(*L['Metal1.pin']))
    iref = texts['IREF'].text
    for s in list(pins.each()):
        if s.bbox().contains(kdb.Point(iref.x, iref.y)):
            pins.erase(s)
    pins.insert(kdb.Box(inp.x - 100, inp.y - 100, inp.x + 100, inp.y + 100))
    texts['IREF'].text = kdb.Text('IREF', kdb.Trans(inp.x + 50, inp.y))
    ly.write(str(d / 'CMLDRV.gds'))
    probs = lef.check_driver_pins(VIEW, d, names=['CMLDRV'])
    assert any(n == 'CMLDRV' and p == 'IREF' for n, p, _ in probs), probs


def test_too_wide_block_is_caught(gds_dir, tmp_path):
    text = VIEW.read_text().replace('SIZE 33.140 BY', 'SIZE 80.500 BY')
    assert text != VIEW.read_text()
    bad = tmp_path / 'wide.lef'
    bad.write_text(text)
    probs = lef.check_driver_pins(bad, gds_dir, names=['INVDRV_X8'])
    assert any('pad pitch' in why for _, _, why in probs) and any('prBoundary' in why for _, _, why in probs)
