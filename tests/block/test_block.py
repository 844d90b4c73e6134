"""`odslice block demo_predrv`: the OpenROAD strip flow, kit DRC and LVS on the merged GDS, STA at two corners.

The flow runs once per module (about a minute on 4 cores); outputs go to build/block/pytest_demo_predrv/."""
import math

import pytest

from odslice.block import flow as block_flow, floorplan, gds as block_gds, netlist, padslice, synth
from odslice.library import catalog, cdl
from odslice.paths import BLOCKS, BUILD
from odslice.tech import template
from odslice.verify import runners

DESIGN = 'demo_predrv'



def test_verilog_uses_every_row_cell_and_cdl_is_flat(tmp_path):
    mod = synth.read_netlist(BLOCKS / f'{DESIGN}.v', work=tmp_path)
    netlist.check_instances(mod)
    used = {m for m, _, _ in mod.instances}
    # PREDRV_X8 (37 um) does not fit between the strip's TAPs at the latch-up pitch: it is placed, routed and
    # signed off in the pad-slice block (odslice/block/padslice.py, tests/block/test_padslice.py) instead
    assert not [c for c in netlist.row_cells() if c not in used and c not in padslice.PAIR]
    net = netlist.write_cdl(mod, tmp_path / f'{DESIGN}.cdl').read_text()
    devices = sum(len(cdl.parse(catalog.cdl_path(m), m).devices) for m, _, _ in mod.instances)
    assert sum(1 for ln in net.splitlines() if ln.startswith('M')) == devices
    head = next(ln for ln in net.splitlines() if ln.startswith('.SUBCKT'))
    assert head.split()[1] == DESIGN and head.split()[-3:] == ['VSS', 'VDDIO', 'VDD']
    assert 'PG[5]' in head.split() and 'OE_ANY' in head.split()


def test_floorplan_is_one_pad_pitch_on_the_row_grid(tmp_path):
    t = template()
    fp = floorplan.floorplan(synth.read_netlist(BLOCKS / f'{DESIGN}.v', work=tmp_path))
    assert fp['width'] == t['pad_pitch']
    assert math.isclose(fp['core_y0'] / t['row_height'], round(fp['core_y0'] / t['row_height']))
    assert math.isclose((fp['core_y1'] - fp['core_y0']) / t['row_height'], fp['rows'])


@pytest.fixture(scope='module')
def flow(built):
    out = BUILD / 'block' / f'pytest_{DESIGN}'
    return block_flow.run(DESIGN, out=out, report=out / f'{DESIGN}.md')


def test_router_clean(flow):
    assert flow['drt_violations'] == 0


def test_antenna_check_ran_and_is_clean(flow):
    """check_antennas ran after global routing (before repair_antennas) and after detailed routing: 0 left."""
    assert flow['antenna_before_repair'] >= 0 and flow['antenna_violations'] == 0, flow
    assert 'check_antennas' in open(flow['report']).read()


def test_antenna_violations_fail_the_strip():
    res = dict(drt_violations=0, antenna_violations=2, drc_total=0, lvs_match=True, width=80.0, pad_pitch=80.0,
               sta={}, period=10.0)
    assert block_flow.failures(res) == ['antennas: 2 violating nets after repair_antennas (check_antennas)']


def test_strip_width_is_pad_pitch(flow):
    assert flow['width'] == pytest.approx(template()['pad_pitch'], abs=1e-6)
    assert flow['design']['core'][2] - flow['design']['core'][0] == pytest.approx(template()['pad_pitch'])


def test_drc_clean(flow):
    assert flow['drc_total'] == 0, flow['drc']


def test_lvs_match(flow):
    assert flow['lvs_match'], flow['lvs_problems'][:10]


@pytest.mark.parametrize('corner', ['tt_27', 'ss_125'])
def test_sta_worst_slack_is_a_number(flow, corner):
    r = flow['sta'][corner]
    assert isinstance(r.get('slack'), float) and math.isfinite(r['slack']), r
    assert not r.get('pg_problems'), r['pg_problems']


def test_vdd_shorted_to_vddio_fails_lvs(flow):
    from pathlib import Path
    work = Path(flow['out']) / 'damaged'
    bad = block_gds.short_vdd_to_vddio(flow['gds'], work / f'{DESIGN}_short.gds', DESIGN)
    match, problems = runners.run_lvs(bad, flow['cdl'], DESIGN, work / 'lvs', deep=True)
    assert not match
    assert any('VDD' in p for p in problems), problems[:10]


def test_broken_vdd_stripe_fails_lvs(flow):
    """Every strip input passes a level shifter, so the core VDD reaches devices and LVS sees it: a level shifter
    cut off the Metal3 VDD stripe (both sides) must fail LVS."""
    from pathlib import Path
    work = Path(flow['out']) / 'damaged'
    bad, _ = block_gds.break_vdd_stripe(flow['gds'], work / f'{DESIGN}_vdd_cut.gds', DESIGN)
    match, problems = runners.run_lvs(bad, flow['cdl'], DESIGN, work / 'lvs_vdd_cut', deep=True)
    assert not match and problems


def test_every_input_is_level_shifted(tmp_path):
    """Each strip input drives exactly one cell: the A pin of a level shifter."""
    mod = synth.read_netlist(BLOCKS / f'{DESIGN}.v', work=tmp_path)
    inputs = [f'{name}[{b}]' if bits else name for name, d, bits in mod.ports if d == 'input' for b in (bits or [None])]
    readers = {}
    for master, _, conns in mod.instances:
        for pin, net in conns.items():
            readers.setdefault(net, []).append((master, pin))
    assert len(inputs) == 21
    for net in inputs:
        assert [(catalog.entry(m)['kind'], p) for m, p in readers[net]] == [('ls', 'A')], (net, readers[net])


def test_report_regenerates_identically(flow):
    """reports/demo_predrv.md holds results only (run times go to build/): the main job leaves it unchanged."""
    from pathlib import Path
    from odslice.paths import REPORTS
    fresh = Path(flow['report']).read_text()
    assert 'load average' not in fresh and '| total |' not in fresh
    assert fresh == (REPORTS / f'{DESIGN}.md').read_text()
