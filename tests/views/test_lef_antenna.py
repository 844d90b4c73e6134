"""Antenna data of the library LEF (issue 16 item 6): every figure against an independent recomputation from the
GDS (a flood fill over the flat layers, written here without odslice's netlist extraction), every gate area against
the hand CDL (sum of W x L of the devices the pin gates), and a damaged copy that must change the figure."""
import klayout.db as kdb
import pytest

from odslice.library import catalog, cdl
from odslice.paths import GDS
from odslice.tech.layers import DBU, LAYERS
from odslice.views import lef

import damage

# conducting pairs: diffusion and GatPoly through Cont up to Metal3
EDGES = (('sd', 'Cont'), ('GatPoly', 'Cont'), ('Cont', 'Metal1'), ('Metal1', 'Via1'), ('Via1', 'Metal2'),
         ('Metal2', 'Via2'), ('Via2', 'Metal3'))


def flood_areas(gds, name, pin_box_um):
    """(gate area, diffusion area) um2 of the net under a pin box (um), by flooding the flat merged layers."""
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(name)
    flat = {n: kdb.Region(cell.begin_shapes_rec(ly.layer(*LAYERS[n]))).merged() for n in
            ('Activ', 'GatPoly', 'Cont', 'Metal1', 'Via1', 'Metal2', 'Via2', 'Metal3')}
    flat['sd'] = flat['Activ'] - flat['GatPoly']
    box = kdb.Region(kdb.Box(*(int(round(v / DBU)) for v in pin_box_um)))
    net = {n: kdb.Region() for n in flat}
    net['Metal2'] = flat['Metal2'].interacting(box)
    size = -1
    while size != sum(r.count() for r in net.values()):
        size = sum(r.count() for r in net.values())
        for a, b in EDGES:
            net[b] = flat[b].interacting(net[a]) + net[b]
            net[a] = flat[a].interacting(net[b]) + net[a]
            net[a].merge()
            net[b].merge()
    gate = flat['GatPoly'] & flat['Activ']
    return (net['GatPoly'] & gate).area() * DBU * DBU, net['sd'].area() * DBU * DBU


def _signal_cells():
    return [n for n in catalog.CELLS if cdl.parse(catalog.cdl_path(n), n).inputs +
            cdl.parse(catalog.cdl_path(n), n).outputs]


@pytest.fixture(scope='module')
def lef_antenna(built):
    return lef.read_antenna(lef.LEF_PATH.read_text()), lef.read_pins(lef.LEF_PATH.read_text())


def test_every_signal_pin_has_its_antenna_figure(lef_antenna):
    ant, _ = lef_antenna
    missing = []
    for name in _signal_cells():
        sub = cdl.parse(catalog.cdl_path(name), name)
        for p in sub.inputs:
            # an input gates transistors (gate area); the antenna diode's input is a diffusion
            key = 'diff' if catalog.entry(name)['kind'] == 'antenna' else 'gate'
            if not ant.get((name, p), {}).get(key, 0) > 0:
                missing.append((name, p, key))
        missing += [(name, p, 'diff') for p in sub.outputs if not ant.get((name, p), {}).get('diff', 0) > 0]
    assert missing == []


def test_lef_antenna_figures_match_the_gds(lef_antenna):
    """Every figure within 1e-4 um2 (the LEF's 4 decimals) of the flood-fill recomputation, and every gate area
    equal to the CDL's sum of W x L over the devices the pin's net gates (LVS makes the layout's W and L these)."""
    ant, pins = lef_antenna
    bad, checked = [], 0
    for name in _signal_cells():
        sub = cdl.parse(catalog.cdl_path(name), name)
        for p in sub.inputs + sub.outputs:
            layer, rect = pins[(name, p)][0]
            gate, diff = flood_areas(GDS / f'{name}.gds', name, rect)
            got = ant.get((name, p), {})
            if abs(got.get('gate', 0) - gate) > 1e-4 or abs(got.get('diff', 0) - diff) > 1e-4:
                bad.append((name, p, got, round(gate, 4), round(diff, 4)))
            wl = sum(d.w * d.l for d in sub.devices if d.g == p)
            if abs(got.get('gate', 0) - wl) > 1e-4:
                bad.append((name, p, 'CDL W x L', wl, got))
            checked += 1
    assert checked > 100 and bad == [], bad


def test_enlarged_gate_changes_the_figure(built):
    """INV_X1 with its GatPoly widened by 0.1 um over the whole cell: the LEF gate area of A grows, and the
    recomputation sees the same new figure."""
    bad = damage.widen('INV_X1', 'GatPoly', 0.05, 'wide_gate')
    before = lef.read_antenna(lef.macro('INV_X1', GDS / 'INV_X1.gds'))[('INV_X1', 'A')]
    after = lef.read_antenna(lef.macro('INV_X1', bad))[('INV_X1', 'A')]
    assert after['gate'] > before['gate'] + 0.05, (before, after)   # 0.1 um more L over Wn 1.0 + Wp 2.0: +0.3
    _, rect = lef.read_pins(lef.macro('INV_X1', bad))[('INV_X1', 'A')][0]
    assert abs(flood_areas(bad, 'INV_X1', rect)[0] - after['gate']) < 1e-4
