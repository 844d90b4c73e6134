"""The pad slice: INVDRV_X8 (driver LEF block) fixed below its predriver PREDRV_X8 in a block one pad pitch wide,
routed by OpenROAD, merged GDS: kit DRC 0, kit LVS (deep) match, STA A -> PAD through predriver and driver with
the driver Liberty. A damaged copy (the driver's PG pin cut from its route) fails LVS.

The flow runs once per module (about 1.5 min); outputs go to build/padslice/pytest_padslice_x8/."""
import pytest

from odslice.block import padslice
from odslice.paths import BUILD
from odslice.tech import template
from odslice.verify import runners


@pytest.fixture(scope='module')
def slice_(built):
    return padslice.run(out=BUILD / 'padslice' / 'pytest_padslice_x8')


def test_floorplan_taps_and_straps():
    t = template()
    fp = padslice.floorplan()
    assert fp['width'] == t['pad_pitch']
    xs = padslice.tap_xs(fp['width'])
    assert xs[0] == 0 and xs[-1] == fp['width'] - t['tap_width']
    assert all(b - a <= t['tap_pitch'] for a, b in zip(xs, xs[1:]))          # LU.a / LU.b
    w_pre = 37.0                                                             # PREDRV_X8 (build/gds/PREDRV_X8.json)
    assert min(b - a for a, b in zip(xs, xs[1:])) - t['tap_width'] >= w_pre
    assert fp['drv_x'] + fp['drv_w'] <= fp['width']


def test_signed_off(slice_):
    assert slice_['failures'] == [], slice_['failures']
    assert slice_['drt_violations'] == 0 and slice_['drc_total'] == 0 and slice_['lvs_match']
    assert slice_['width'] == pytest.approx(template()['pad_pitch'], abs=1e-6)


def test_sta_times_predriver_and_driver(slice_):
    """Every input (A, OE) reaches PAD on both edges through the predriver and the driver; the slice's delay is the
    latest of those paths, slower at ss_125."""
    assert set(slice_['sta']) == {'tt_27', 'ss_125'}
    for c, r in slice_['sta'].items():
        assert sorted((p['input'], p['edge']) for p in r['paths']) == [('A', 'fall'), ('A', 'rise'), ('OE', 'fall'),
                                                                        ('OE', 'rise')], r
        for p in r['paths']:
            pins = set(p['pins'])
            assert f"pre/{p['input']}" in pins and ({'drv/PG', 'drv/NG'} & pins), p
        assert r['delay'] == max(p['delay'] for p in r['paths']) and 0.1 < r['delay'] < 20, r
        assert r['through'][0].startswith('pre/') and r['through'][-1] == 'drv/PAD', r
    assert slice_['sta']['ss_125']['delay'] > slice_['sta']['tt_27']['delay']


def test_driver_pin_disconnected_fails_lvs(slice_):
    from pathlib import Path
    work = Path(slice_['out']) / 'damaged'
    bad, removed = padslice.disconnect_pin(slice_['gds'], work / 'cut_pg.gds', slice_['design_name'],
                                           slice_['floorplan'], 'PG')
    assert removed > 0
    match, problems = runners.run_lvs(bad, slice_['cdl'], slice_['design_name'], work / 'lvs', deep=True)
    assert not match, 'LVS matched a pad slice whose driver PG pin is cut from its route'
