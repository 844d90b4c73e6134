"""A design through OpenROAD-flow-scripts on the generated odslice platform, then the kit DRC (every rule set,
parsed lyrdb) and LVS (deep, parsed lvsdb) of ORFS's final GDS and OpenSTA on its final ODB at every corner
(`odslice orfs-run`); a damaged copy of that GDS must fail DRC and LVS, a copy of its SDC with a period the strip
cannot meet must fail the timing verdict; ORFS writes only under the run's folder (nothing under $FLOW_HOME)."""
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

from odslice.block import gds as block_gds, orfs, sta
from odslice.library import catalog
from odslice.paths import BUILD, REPO
from odslice.tech import template

ODSLICE = [sys.executable, '-m', 'odslice.cli']
GATE_ROW = REPO / 'tests' / 'cases' / 'rtl' / 'gate_row.v'   # nine cells in one row
PERIOD = 5.0


def _tree_mtime(root):
    newest = 0.0
    for dirpath, _, files in os.walk(root):
        for f in files:
            try:
                newest = max(newest, os.lstat(os.path.join(dirpath, f)).st_mtime)
            except OSError:
                pass
    return newest


@pytest.fixture(scope='module')
def run(built):
    out = BUILD / 'orfs' / 'pytest_gate_row'
    home = orfs.flow_home()
    t0 = time.time()
    r = subprocess.run(ODSLICE + ['orfs-run', str(GATE_ROW), '--period', str(PERIOD), '--out', str(out)],
                       capture_output=True, text=True, cwd=REPO)
    rj = out / 'result.json'
    return dict(rc=r.returncode, stdout=r.stdout, stderr=r.stderr, out=out, start=t0, flow_home=home,
                result=json.loads(rj.read_text()) if rj.is_file() else None, wall=time.time() - t0)


def _ok(run):
    assert run['rc'] == 0 and run['result'], run['stdout'][-3000:] + run['stderr'][-2000:]
    return run['result']


def test_orfs_final_gds_is_drc_clean_and_lvs_matches(run):
    res = _ok(run)
    print(f"ORFS gate_row: {run['wall']:.0f} s ({res['times']})")
    assert Path(res['gds']).is_file() and res['gds'].endswith('6_final.gds')
    assert res['drc_total'] == 0, res['drc']
    assert res['lvs_match'], res['lvs_problems'][:10]
    assert 'signed off' in Path(res['report']).read_text()
    # the DRC ran every rule set and the LVS compared the whole strip (not a silent zero)
    assert list((Path(res['out']) / 'drc').glob('*_full.lyrdb')) and list((Path(res['out']) / 'lvs').glob('*.lvsdb'))
    # ORFS synthesized onto logic cells only (the platform's dont_use list held)
    assert res['routed_cells'] > 0 and all(catalog.synthesis_cell(m) or catalog.CELLS[m]['kind'] == 'tie'
                                           for m in res['routed_masters']), res['routed_masters']


def test_orfs_strip_is_the_template(run):
    """ORFS placed on the odslice site: one pad pitch wide, TAPs from tapcell.tcl, the supplies labelled on their
    Metal4 straps (the PDN pins) so that LVS names VSS, VDDIO and VDD."""
    import klayout.db as kdb
    res = _ok(run)
    t = template()
    ly = kdb.Layout()
    ly.read(res['gds'])
    top = ly.cell(res['design_name'])
    assert abs(top.dbbox().width() - t['pad_pitch']) < 1e-6
    insts = {ly.cell(i.cell_index).name for i in top.each_inst()}
    assert 'TAP' in insts and insts & {'FILL1', 'FILL2', 'FILL4', 'FILL8'}
    labels = {s.text_string for s in top.shapes(ly.layer(50, 25)).each() if s.is_text()}
    assert labels >= {'VSS', 'VDDIO', 'VDD'}, labels


def test_orfs_writes_nothing_under_flow_home_or_the_repository(run):
    _ok(run)
    assert _tree_mtime(run['flow_home']) < run['start']
    work = Path(run['result']['out']) / 'work'
    assert (work / 'results').is_dir() and (work / 'logs').is_dir()
    st = subprocess.run(['git', 'status', '--porcelain', '--untracked-files=all'], capture_output=True, text=True,
                        cwd=REPO).stdout
    assert not [ln for ln in st.splitlines() if 'results/' in ln or 'objects/' in ln or '6_final' in ln], st


def test_damaged_final_gds_fails_drc_and_lvs(run, tmp_path):
    """A copy of ORFS's GDS with VDD shorted to VDDIO (a Via1/Metal2/Via2 column) and a 0.10 um Metal1 square in
    the empty top margin: the parsed results must show the Metal1 rules and an LVS mismatch."""
    import klayout.db as kdb
    res = _ok(run)
    name = res['design_name']
    bad = block_gds.short_vdd_to_vddio(res['gds'], tmp_path / f'{name}_short.gds', name)
    ly = kdb.Layout()
    ly.read(str(bad))
    x, y = 40.0, res['floorplan']['die_h'] - 2.0
    ly.cell(name).shapes(ly.layer(8, 0)).insert(kdb.DBox(x, y, x + 0.10, y + 0.10))
    ly.write(str(bad))
    so = orfs.signoff(bad, res['final_verilog'], name, tmp_path, tmp_path / 'input')
    assert so['drc_total'] > 0 and any(r.startswith('M1.') for r in so['drc']), so['drc']
    assert not so['lvs_match'] and any('VDD' in p for p in so['lvs_problems']), so['lvs_problems'][:10]


def test_orfs_judges_timing_at_every_corner(run):
    """orfs-run's verdict holds setup, hold, max transition and max capacitance at every corner, read from ORFS's
    final ODB with the reader of `odslice block`: here all met at the stated period."""
    res = _ok(run)
    assert set(res['sta']) == set(sta.CORNERS)
    for c, r in res['sta'].items():
        assert r['slack'] is not None and r['slack'] >= 0 and r['hold_slack'] is not None and r['hold_slack'] >= 0, r
        assert r['slew_violations'] == 0 and r['cap_violations'] == 0, r
        assert r['paths'] and all(p['slack'] >= r['slack'] for p in r['paths'] if p['side'] == 'setup'), r
    report = Path(res['report']).read_text()
    assert all(f'STA {c} ' in report for c in sta.CORNERS) and '| corner | side | group |' in report


def test_orfs_missed_period_fails_the_verdict(run, tmp_path):
    """A copy of the SDC orfs-run timed with, its period cut to a twentieth (and its I/O delays with it), timed on the
    same final ODB by the function orfs-run uses: setup fails at every corner, and orfs-run's verdict names the path."""
    res = _ok(run)
    text = Path(res['sdc']).read_text()
    m = re.search(r'-period\s+([\d.]+)', text)
    assert m and float(m.group(1)) == PERIOD, text
    short = tmp_path / 'short.sdc'
    short.write_text(re.sub(r'(-period|set_input_delay|set_output_delay) ([\d.]+)',
                            lambda m: f'{m.group(1)} {float(m.group(2)) / 20:g}', text))
    assert short.read_text() != text
    timing = sta.run_sta(orfs.routed_module(res['final_verilog'], res['design_name'], tmp_path / 'input'),
                         Path(res['gds']).with_name('6_final.odb'), short, tmp_path)
    bad = orfs.failures(dict(res, sta=timing))
    for c in sta.CORNERS:
        assert timing[c]['slack'] < 0, timing[c]
        assert any(b.startswith(f'setup slack {timing[c]["slack"]:.3f} ns at {c} ') and ' -> ' in b for b in bad), bad
    assert orfs.failures(res) == []
