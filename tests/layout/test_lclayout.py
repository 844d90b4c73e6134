"""lclayout path of the layout flow: INV_X1 through lclayout 0.0.18 with odslice's tech file; lclayout runs to its end
(no time limit), a CPU-time hang guard firing is an error, and a slower machine draws the same cell."""
import hashlib
import inspect
import os
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as klayout_db  # noqa: E402
import lclayout  # noqa: E402,F401  (the venv must have it: a missing lclayout is a failure, not a skip)

from odslice.layout import lclayout as lclayout_flow  # noqa: E402
from odslice.library import catalog  # noqa: E402
from odslice.library.cdl import parse  # noqa: E402
from odslice.verify import cells as verify  # noqa: E402
from odslice import toolrun  # noqa: E402
from odslice.errors import OdsliceError  # noqa: E402
from odslice.tech.sg13g2_tech import LAYERS  # noqa: E402

REPO = Path(__file__).resolve().parents[2]
GUARD_ENV = toolrun.GUARD_ENV + 'LCLAYOUT'
# a hang guard just above INV_X1's need: INV_X1 takes 1.4 s CPU, DFF_X1 12 s (measured: BUILD/logs/tool_cpu.tsv)
GATE_S = 5



def _region(layout, cell, name):
    return klayout_db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def test_inv_x1_gds(tmp_path):
    gds = lclayout_flow.run('INV_X1', tmp_path)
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


def _cpu_log(tmp_path, monkeypatch):
    """Send toolrun's CPU-time log of this test to its own file; returns a reader of its lclayout rows."""
    monkeypatch.setattr(toolrun, 'LOGS', tmp_path / 'logs')

    def rows():
        f = tmp_path / 'logs' / 'tool_cpu.tsv'
        lines = f.read_text().splitlines() if f.exists() else []
        return [(float(cpu), int(rc), label) for tool, cpu, rc, label in (l.split('\t', 3) for l in lines)
                if tool == 'lclayout']
    return rows


def test_no_time_limit():
    """No limit in seconds decides a layout path: run() has none, the build no budget, the catalog no CPU entry."""
    from odslice import build
    assert list(inspect.signature(lclayout_flow.run).parameters) == ['cell', 'outdir', 'placer']
    assert not any(hasattr(build, k) for k in ('LCLAYOUT_TIMEOUT_S', 'LCLAYOUT_WALL_X'))
    assert not [n for n, e in catalog.CELLS.items() if 'lclayout_cpu_s' in e]
    guard, worst, where = toolrun.GUARDS['lclayout']
    assert guard >= 10 * worst and where


def test_hang_guard_past_the_need_is_an_error_not_a_verdict(tmp_path, monkeypatch):
    """A guard below the cell's need (DFF_X1, 12 s CPU, at GATE_S): toolrun.HangGuard naming the guard and the cell,
    never LclayoutFailed (which the build answers with the other generator: the path would follow the CPU)."""
    rows = _cpu_log(tmp_path, monkeypatch)
    monkeypatch.setenv(GUARD_ENV, str(GATE_S))
    with pytest.raises(toolrun.HangGuard) as err:
        lclayout_flow.run('DFF_X1', tmp_path)
    assert not isinstance(err.value, lclayout_flow.LclayoutFailed)
    msg = str(err.value)
    assert 'lclayout hang guard' in msg and f'{GATE_S} CPU-s' in msg and 'DFF_X1' in msg and '\n' not in msg
    assert not (tmp_path / 'DFF_X1.gds').exists()
    assert 'hang guard' in (tmp_path / 'DFF_X1.log').read_text()
    (cpu, rc, label), = rows()
    assert label == 'DFF_X1' and rc != 0 and cpu >= GATE_S - 0.5  # stopped at the guard, not before


def test_hang_guard_inside_the_need_passes(tmp_path, monkeypatch):
    """The same guard a few CPU-s above INV_X1's need: lclayout finishes and the GDS is there."""
    rows = _cpu_log(tmp_path, monkeypatch)
    monkeypatch.setenv(GUARD_ENV, str(GATE_S))
    gds = lclayout_flow.run('INV_X1', tmp_path)
    assert gds.is_file()
    (cpu, rc, label), = rows()
    assert label == 'INV_X1' and rc == 0 and cpu < GATE_S
    assert (tmp_path / 'INV_X1.log').read_text().rstrip().endswith('# exit code 0')


def _digest():
    """The committed views and reports, byte for byte."""
    return {str(p.relative_to(REPO)): hashlib.sha256(p.read_bytes()).hexdigest() for folder in ('views', 'reports')
            for p in sorted((REPO / folder).rglob('*')) if p.is_file()}


def test_hang_guard_stops_the_build(tmp_path):
    """`odslice build DFF_X1` with the guard planted at 1 CPU-s: exit 2 with one line naming the guard; no
    klayout.db fallback is drawn and no committed view (views/layout_paths.json) changes."""
    build_dir = tmp_path / 'build'
    (build_dir / 'gds').mkdir(parents=True)
    for n in ('TAP', 'INV_X1'):  # present: the build would otherwise draw them first (INV_X1 with lclayout)
        (build_dir / 'gds' / f'{n}.gds').write_bytes(b'')
    before = _digest()
    env = {k: v for k, v in os.environ.items() if k != 'ODSLICE_LAYOUT'}
    env.update(ODSLICE_BUILD=str(build_dir), **{GUARD_ENV: '1'})
    p = subprocess.run([sys.executable, '-m', 'odslice.cli', 'build', 'DFF_X1', '--jobs', '1'],
                       capture_output=True, text=True, cwd=REPO, env=env)
    assert p.returncode == 2, p.stdout + p.stderr
    err = p.stderr.strip().splitlines()
    assert len(err) == 1 and 'lclayout hang guard' in err[0] and 'DFF_X1' in err[0], p.stderr
    assert 'klayout.db' not in p.stdout, p.stdout  # no fallback drawing
    assert not (build_dir / 'gds' / 'DFF_X1.gds').exists() and not (build_dir / 'gds' / 'DFF_X1.json').exists()
    assert _digest() == before  # views/layout_paths.json among them


def _undated(gds):
    """GDS bytes with the BGNLIB/BGNSTR dates zeroed (lclayout's writer stamps the time of writing)."""
    data, out, i = gds.read_bytes(), bytearray(), 0
    while i + 4 <= len(data):
        n, rec = int.from_bytes(data[i:i + 2], 'big'), data[i + 2]
        if n < 4:
            break
        out += data[i:i + 4] + (bytes(n - 4) if rec in (0x01, 0x05) else data[i + 4:i + n])
        i += n
    return bytes(out)


def _cpu_ticks(pid):
    fields = Path(f'/proc/{pid}/stat').read_text().rsplit(')', 1)[1].split()
    return int(fields[11]) + int(fields[12])  # utime + stime


def test_slow_machine_same_layout(tmp_path, monkeypatch):
    """A slower machine draws the same cell: lclayout on one core, once alone and once sharing that core with a
    CPU-bound competitor (about half the speed), gives the same raw GDS (apart from the write dates) and the same
    post-pass GDS, byte for byte."""
    rows = _cpu_log(tmp_path, monkeypatch)
    saved = os.sched_getaffinity(0)
    core = min(saved)
    os.sched_setaffinity(0, {core})  # lclayout inherits it (and so does the competitor)
    try:
        alone = lclayout_flow.run('INV_X1', tmp_path / 'alone')
        hog = subprocess.Popen([sys.executable, '-c', 'while True: pass'], stdin=subprocess.DEVNULL)
        try:
            assert os.sched_getaffinity(hog.pid) == {core}
            t0 = _cpu_ticks(hog.pid)
            busy = lclayout_flow.run('INV_X1', tmp_path / 'busy')
            hog_s = (_cpu_ticks(hog.pid) - t0) / os.sysconf('SC_CLK_TCK')
        finally:
            hog.kill()
            hog.wait()
    finally:
        os.sched_setaffinity(0, saved)
    (cpu_alone, _, _), (cpu_busy, _, _) = rows()
    assert hog_s >= 0.25 * cpu_busy, (hog_s, cpu_busy)  # the competitor really took the core's time
    assert alone.read_bytes() != b'' and _undated(alone) == _undated(busy)
    pp = [lclayout_flow.postpass(raw, 'INV_X1', tmp_path / f'pp_{raw.parent.name}.gds')['gds'] for raw in (alone, busy)]
    assert pp[0].read_bytes() == pp[1].read_bytes()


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
    raw = lclayout_flow.run('INV_X1', d / 'raw')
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
    """lclayout's own failure (here: given a netlist without the cell it is asked for) -> the klayout.db cell,
    checked, with lclayout's reason recorded; with ODSLICE_LAYOUT=lclayout the same failure is an error."""
    import json
    from odslice import build
    write = lclayout_flow.write_netlist

    def no_such_cell(cell, outdir):  # the build's workers are forked: they see this
        path = write(cell, outdir)
        path.write_text(path.read_text().replace(f'.SUBCKT {cell} ', f'.SUBCKT {cell}_OTHER '))
        return path
    monkeypatch.delenv(build.LAYOUT_ENV, raising=False)
    monkeypatch.setattr(lclayout_flow, 'write_netlist', no_such_cell)
    monkeypatch.setattr(build, 'LCLAYOUT_WORK', tmp_path / 'work')
    r = build.build_cell('NAND4_X2', out_dir=tmp_path)
    assert r['path'] == 'klayout.db' and r['reason'].startswith('lclayout: '), r
    assert 'hang guard' not in r['reason'] and '\n' not in r['reason']
    assert 'error' not in r, r  # the fallback itself passed the kit DRC and LVS
    rep = json.loads((tmp_path / 'NAND4_X2.json').read_text())
    assert rep['path'] == 'klayout.db' and rep['reason'] == r['reason'] and rep['seconds'] >= 0
    monkeypatch.setenv(build.LAYOUT_ENV, 'lclayout')
    with pytest.raises(OdsliceError, match='no fallback'):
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
