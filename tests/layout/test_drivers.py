"""Pad output-driver blocks (odslice.drivers): kit DRC zero and kit LVS match, and damaged copies that the
checks must catch (so a zero is not silence). Damaged copies go under tmp_path.
INVDRV_Xn/ODDRV_Xn are damaged at their PAD; CMLDRV at a load resistor terminal, its OUTP/OUTN labels, its
IREF gate bar and its mirror (reference drain cut from the gate)."""
import os

import klayout.db as kdb
import pytest

os.environ.setdefault('PDK_ROOT', '/opt/pdk')
os.environ['PDK'] = 'ihp-sg13g2'
os.environ.setdefault('PYTHON_EXE', '/opt/eda/bin/python')

from odslice import build  # noqa: E402
from odslice.layout import drivers  # noqa: E402
from odslice.tech.layers import LAYERS as L  # noqa: E402
from odslice.verify import cells as vcells  # noqa: E402


def _open(gds):
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly, ly.top_cells()[0]


def _pad_polygon(ly, top):
    """The Metal2 polygon under the PAD label."""
    txt = next(s.text for s in top.shapes(ly.layer(*L['Metal2.text'])).each() if s.is_text()
               and s.text.string == 'PAD')
    m2 = kdb.Region(top.shapes(ly.layer(*L['Metal2']))).merged()
    pt = kdb.Point(txt.x, txt.y)
    return next(p for p in m2.each() if p.inside(pt)), m2


def _label_to_vss(gds, out):
    """PAD's pin box and label moved onto the VSS Metal2 bus (the lowest Metal2 polygon)."""
    ly, top = _open(gds)
    pad, m2 = _pad_polygon(ly, top)
    vss = min(m2.each(), key=lambda p: p.bbox().bottom)
    assert vss.bbox() != pad.bbox()
    c = vss.bbox().center()
    for name in ('Metal2.pin', 'Metal2.text'):
        top.shapes(ly.layer(*L[name])).clear()
    top.shapes(ly.layer(*L['Metal2.pin'])).insert(kdb.Box(c.x - 200, c.y - 200, c.x + 200, c.y + 200))
    top.shapes(ly.layer(*L['Metal2.text'])).insert(kdb.Text('PAD', kdb.Trans(c.x, c.y)))
    ly.write(str(out))
    return out


def _drop_drain_vias(gds, out):
    """One NMOS drain column loses its Via1s: two fingers' drain floats off PAD."""
    ly, top = _open(gds)
    pad, _ = _pad_polygon(ly, top)
    shapes = top.shapes(ly.layer(*L['Via1']))
    vias = [s for s in shapes.each() if pad.inside(s.bbox().center())]
    first = min(vias, key=lambda s: (s.bbox().bottom, s.bbox().left)).bbox()
    gone = [s for s in vias if s.bbox().center().x == first.center().x
            and abs(s.bbox().bottom - first.bottom) < 5000]
    assert len(gone) >= 3
    for s in gone:
        shapes.erase(s)
    ly.write(str(out))
    return out


def _m1_sliver(gds, out, label='NG'):
    """A 0.10 um wide Metal1 sliver (M1.a is 0.16) on the gate bar under LABEL."""
    ly, top = _open(gds)
    txt = next(s.text for s in top.shapes(ly.layer(*L['Metal1.text'])).each() if s.is_text()
               and s.text.string == label)
    top.shapes(ly.layer(*L['Metal1'])).insert(kdb.Box(txt.x - 50, txt.y, txt.x + 50, txt.y - 600))
    ly.write(str(out))
    return out


@pytest.fixture(scope='module')
def blocks(tmp_path_factory):
    """Each driver block drawn once into a temporary folder: {name: gds}."""
    return {n: drivers.build(n, tmp_path_factory.mktemp(n)) for n in drivers.NAMES}


@pytest.fixture(scope='module')
def drc(blocks, tmp_path_factory):
    """Kit DRC of every block and of a Metal1-sliver copy of each, in one batch: {(name, 'clean'|'sliver'): Counter}."""
    d = tmp_path_factory.mktemp('sliver')
    rows = {}
    for name, gds in blocks.items():
        rows[(name, 'clean')] = (gds, name)
        rows[(name, 'sliver')] = (_m1_sliver(gds, d / f'{name}.gds', 'IREF' if name == 'CMLDRV' else 'NG'), name)
    return dict(zip(rows, vcells.drc_rows(list(rows.values()), log=None)))


@pytest.mark.parametrize('name', drivers.NAMES)
def test_size_and_clean_drc(blocks, drc, name):
    w, h = drivers.size(blocks[name], name)
    assert 0 < w < 80 and 0 < h < 180  # fits a pad cell outline (80 x 180)
    assert sum(drc[(name, 'clean')].values()) == 0, drc[(name, 'clean')]


@pytest.mark.parametrize('name', drivers.NAMES)
def test_drc_catches_metal1_sliver(drc, name):
    assert drc[(name, 'sliver')].get('M1.a', 0) >= 1, drc[(name, 'sliver')]


@pytest.mark.parametrize('name', drivers.NAMES)
def test_lvs_match(blocks, tmp_path, name):
    match, problems = build.driver_lvs(name, blocks[name], tmp_path / 'lvs')
    assert match, problems


PAD_NAMES = ('INVDRV_X1', 'INVDRV_X8', 'ODDRV_X1')   # the smallest and the largest finger layouts


@pytest.mark.parametrize('name', PAD_NAMES)
@pytest.mark.parametrize('damage', [_label_to_vss, _drop_drain_vias])
def test_lvs_catches_damage(blocks, tmp_path, name, damage):
    bad = damage(blocks[name], tmp_path / f'{name}.gds')
    match, problems = build.driver_lvs(name, bad, tmp_path / 'lvs')
    assert not match and problems


# ------------------------------------------------------------------------------------------ CMLDRV
EXTBLOCK = (111, 0)   # the kit rppd PCell's EXTBlock: one rectangle around each load resistor


def _texts(ly, top, layer):
    return {s.text.string: s for s in top.shapes(ly.layer(*L[layer])).each() if s.is_text()}


def _unhook_outp_load(gds, out):
    """The Via1 row joining the OUTP Metal2 plate to its load's Metal1 terminal is removed: RP floats."""
    ly, top = _open(gds)
    x = _texts(ly, top, 'Metal2.text')['OUTP'].text.x
    ext = min(kdb.Region(top.shapes(ly.layer(*EXTBLOCK))).merged().each(),
              key=lambda p: abs(p.bbox().center().x - x))
    shapes = top.shapes(ly.layer(*L['Via1']))
    gone = [s for s in shapes.each() if ext.inside(s.bbox().center())]
    assert len(gone) >= 10
    for s in gone:
        shapes.erase(s)
    ly.write(str(out))
    return out


def _swap_out_labels(gds, out):
    """OUTP and OUTN labels (and pin boxes) swapped."""
    ly, top = _open(gds)
    t = _texts(ly, top, 'Metal2.text')
    p, n = t['OUTP'].text, t['OUTN'].text
    t['OUTP'].text = kdb.Text('OUTP', kdb.Trans(n.x, n.y))
    t['OUTN'].text = kdb.Text('OUTN', kdb.Trans(p.x, p.y))
    ly.write(str(out))
    return out


@pytest.fixture(scope='module')
def cml(blocks):
    return blocks['CMLDRV']


def test_cml_size_and_loads(cml):
    w, h = drivers.size(cml, 'CMLDRV')
    assert 0 < w < 80 and 0 < h < 180
    ly, top = _open(cml)
    assert kdb.Region(top.shapes(ly.layer(*EXTBLOCK))).merged().count() == 2   # two kit rppd loads
    assert kdb.Region(top.shapes(ly.layer(128, 0))).merged().count() == 2      # PolyRes
    assert not kdb.Region(top.shapes(ly.layer(128, 0))).overlapping(           # outside ThickGateOx
        kdb.Region(top.shapes(ly.layer(*L['ThickGateOx'])))).count()


def _cut_mirror_diode(gds, out):
    """The Metal1 strap that ties the reference device's drain to the IREF gate bar is cut: MR is no longer a
    diode, the mirror is open."""
    ly, top = _open(gds)
    t = _texts(ly, top, 'Metal1.text')['IREF'].text
    m1 = kdb.Region(top.shapes(ly.layer(*L['Metal1']))).merged()
    bar = next(p for p in m1.each() if p.inside(kdb.Point(t.x, t.y))).bbox()
    # the bar runs right to the reference drain strap (bbox right edge); cut it in the 1.2 um gap between the
    # tail and the reference device, 2.2-2.6 um left of that edge, over the bar's height only
    cut = kdb.Region(kdb.Box(bar.right - 2600, t.y - 300, bar.right - 2200, t.y + 300))
    m1 -= cut
    top.shapes(ly.layer(*L['Metal1'])).clear()
    top.shapes(ly.layer(*L['Metal1'])).insert(m1)
    ly.write(str(out))
    return out


@pytest.mark.parametrize('damage', [_unhook_outp_load, _swap_out_labels, _cut_mirror_diode])
def test_cml_lvs_catches_damage(cml, tmp_path, damage):
    bad = damage(cml, tmp_path / 'CMLDRV.gds')
    match, problems = build.driver_lvs('CMLDRV', bad, tmp_path / 'lvs')
    assert not match and problems
