"""`odslice block PATH.v` for designs the project did not write (issue 13): RTL synthesized by yosys, a strip of
one row and of two rows, timing repair and a missed period, lower-case ports through LVS, the power straps of a
two-row strip, a floating gate input, and the same command from a wheel installed in a fresh venv.

The four flows run at once in one fixture, each as its own `odslice block` process (most of their time is
the single-threaded kit DRC and LVS), so the module costs about one flow's time on two cores."""
import json
import os
import re
import shutil
import subprocess
import sys
import sysconfig
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from odslice.block import synth
from odslice.paths import BUILD, REPO, REPORTS
from odslice.verify import runners

HERE = Path(__file__).resolve().parent
RTL = HERE.parent / 'cases' / 'rtl'
PADBANK = RTL / 'padbank_ctrl.v'      # two modules, lower-case ports, buses, constants, a feed-through: 2 rows
MUX = RTL / 'test_mux.sv'             # SystemVerilog (read_slang)
PARITY = RTL / 'parity_row.v'         # 8-bit parity tree (XOR2 cells), 2 rows; needs repair at 4.0 ns, cannot make 2.0 ns
ONE_ROW = RTL / 'gate_row.v'          # nine cells in one row, signed off at ONE_ROW_PERIOD
ONE_ROW_PERIOD = 5.0
# measured: WNS at ss_125 before / after repair -0.17 / +0.21 ns at 4.0 ns (interpolated from 2.0-2.8 ns runs),
# -1.37 / -0.99 ns at 2.0 ns
MET_PERIOD, MISSED_PERIOD = 4.0, 2.0
ODSLICE = [sys.executable, '-m', 'odslice.cli']

pytestmark = pytest.mark.skipif(shutil.which('yosys') is None, reason='yosys not on PATH')


# ------------------------------------------------------------------------------------------ wheel
def build_wheel_venv(tmp):
    """A wheel built from a copy of the source tree (no registry: the venv's setuptools, --no-index), installed
    with --no-deps --no-index into a new venv whose path reaches the project venv's packages (klayout, jinja2,
    ...) after its own site-packages, where odslice comes from the wheel."""
    src = tmp / 'src'
    src.mkdir()
    for f in ('pyproject.toml', 'setup.py', 'MANIFEST.in', 'README.md'):
        shutil.copy2(REPO / f, src / f)
    skip = shutil.ignore_patterns('__pycache__', '*.egg-info', '*.pyc')
    for d in ('odslice', 'cells', 'views', 'blocks'):
        shutil.copytree(REPO / d, src / d, ignore=skip)
    pip = dict(capture_output=True, text=True)
    r = subprocess.run([sys.executable, '-m', 'pip', 'wheel', '-q', '--no-build-isolation', '--no-deps', '--no-index',
                        '-w', str(tmp / 'dist'), str(src)], **pip)
    assert r.returncode == 0, r.stdout + r.stderr + '\n(make venv installs setuptools>=70.1, which builds wheels)'
    wheel = next((tmp / 'dist').glob('odslice-*.whl'))
    venv = tmp / 'venv'
    r = subprocess.run([sys.executable, '-m', 'venv', str(venv)], **pip)
    assert r.returncode == 0, r.stderr
    site = next((venv / 'lib').glob('python*/site-packages'))
    (site / 'odslice_project_deps.pth').write_text(sysconfig.get_paths()['purelib'] + '\n')
    r = subprocess.run([str(venv / 'bin' / 'pip'), 'install', '-q', '--no-deps', '--no-index', str(wheel)], **pip)
    assert r.returncode == 0, r.stdout + r.stderr
    return venv, site


# ------------------------------------------------------------------------------------------ the flows
def _env(**kw):
    e = dict(os.environ, **{k: v for k, v in kw.items() if v is not None})
    for k, v in kw.items():
        if v is None:
            e.pop(k, None)
    return e


@pytest.fixture(scope='module')
def runs(built, tmp_path_factory):
    t0 = time.time()
    out = {n: BUILD / 'block' / f'pytest_{n}' for n in ('padbank', 'parity_met', 'parity_missed', 'one_row')}
    jobs = {
        'padbank': ODSLICE + ['block', str(PADBANK), '--out', str(out['padbank'])],
        'parity_met': ODSLICE + ['block', str(PARITY), '--period', str(MET_PERIOD), '--out', str(out['parity_met'])],
        'parity_missed': ODSLICE + ['block', str(PARITY), '--period', str(MISSED_PERIOD),
                                    '--out', str(out['parity_missed'])],
        'one_row': ODSLICE + ['block', str(ONE_ROW), '--period', str(ONE_ROW_PERIOD), '--out', str(out['one_row'])],
    }
    procs = {n: subprocess.Popen(cmd, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, cwd=REPO)
             for n, cmd in jobs.items()}
    # meanwhile: the wheel, and the SystemVerilog design through the installed command, run from an empty
    # folder whose build/ holds only the built cells (GDS are build products, never in the wheel)
    tmp = tmp_path_factory.mktemp('wheel')
    venv, site = build_wheel_venv(tmp)
    work = tmp / 'work'
    (work / 'build').mkdir(parents=True)
    (work / 'build' / 'gds').symlink_to(BUILD / 'gds')
    env = _env(ODSLICE_BUILD=None, PYTHONPATH=None)
    probe = subprocess.run([str(venv / 'bin' / 'python'), '-c', 'import json, odslice.paths as p; print(json.dumps('
                            'dict(package=str(p.PACKAGE), checkout=p.CHECKOUT, lef=str(p.LEF), lef_ok=p.LEF.is_file(), '
                            'build=str(p.BUILD))))'], capture_output=True, text=True, cwd=work, env=env)
    procs['wheel_mux'] = subprocess.Popen([str(venv / 'bin' / 'odslice'), 'block', str(MUX)], stdout=subprocess.PIPE,
                                          stderr=subprocess.PIPE, text=True, cwd=work, env=env)
    out['wheel_mux'] = work / 'build' / 'block' / 'test_mux'
    res = {}
    with ThreadPoolExecutor(max_workers=1) as ex:
        for n, p in procs.items():
            so, se = p.communicate()
            rj = out[n] / 'result.json'
            res[n] = dict(rc=p.returncode, stdout=so, stderr=se, out=out[n],
                          result=json.loads(rj.read_text()) if rj.is_file() else None)
            if n == 'padbank' and res[n]['result']:   # its damaged LVS runs while the other flows finish
                damaged = ex.submit(damaged_lvs, res[n]['result'], tmp_path_factory.mktemp('damaged_lvs'))
        res['damaged_lvs'] = damaged.result() if res['padbank']['result'] else None
    res['wheel_probe'] = json.loads(probe.stdout) if probe.returncode == 0 else probe.stderr
    res['wheel_site'] = site
    res['wall_s'] = time.time() - t0
    print(f"flows (4 at once, wheel included): {res['wall_s']:.0f} s")
    return res


def _ok(r):
    assert r['rc'] == 0 and r['result'], r['stdout'][-3000:] + r['stderr'][-2000:]
    return r['result']


@pytest.mark.parametrize('name', ['padbank', 'parity_met', 'one_row', 'wheel_mux'])
def test_rtl_signed_off(runs, name):
    """RTL to a strip: router and kit DRC clean, kit LVS match, setup slack >= 0 at tt_27 and ss_125, no slew
    or capacitance violation, exit 0."""
    res = _ok(runs[name])
    assert res['input'].startswith('RTL synthesized by yosys')
    assert res['drt_violations'] == 0 and res['drc_total'] == 0, res['drc']
    assert res['lvs_match'], res['lvs_problems'][:10]
    for c in ('tt_27', 'ss_125'):
        r = res['sta'][c]
        assert r['slack'] is not None and r['slack'] >= 0, r
        assert r['slew_violations'] == 0 and r['cap_violations'] == 0, r
    assert res['failures'] == []
    assert '| verdict | signed off |' in Path(res['report']).read_text()


def test_rows_and_synthesis(runs):
    pad, one, mux = (_ok(runs[n]) for n in ('padbank', 'one_row', 'wheel_mux'))
    assert pad['design']['rows'] >= 2 and one['design']['rows'] == 1
    assert pad['synth']['frontend'] == 'slang' and mux['synth']['frontend'] == 'slang'
    # constants by tie cells, the feed-through by a buffer, flattened (no pad_gate master)
    assert {'TIEHI', 'TIELO', 'BUF_X1'} <= set(pad['masters_used'])
    assert not any(m.startswith('pad_gate') for m in pad['masters_used'])


def test_lower_case_ports_pass_lvs_and_a_damaged_pin_fails(runs):
    """The padbank ports are lower case; the kit's reader upper-cases the schematic, so layout and schematic
    pins differ in case only, and that is a match. A schematic with one port renamed does not match."""
    res = _ok(runs['padbank'])
    head = next(ln for ln in Path(res['cdl']).read_text().splitlines() if ln.startswith('.SUBCKT')).split()
    assert 'pg[0]' in head and 'oe_any' in head
    db = next((Path(res['out']) / 'lvs').glob('*.lvsdb'))
    pairs = lvs_pin_names(db)
    assert ('oe_any', 'OE_ANY') in pairs and all(a.upper() == b.upper() for a, b in pairs), pairs
    assert res['lvs_match']
    # damaged: the schematic calls the port oe_anz (the layout label says oe_any)
    match, problems = runs['damaged_lvs']
    assert not match
    assert any('oe_an' in p.lower() for p in problems), problems[:10]


def damaged_lvs(res, tmp):
    """The kit LVS of the padbank strip against its CDL with the port oe_any renamed oe_anz."""
    bad = tmp / 'padbank_ctrl.cdl'
    bad.write_text(re.sub(r'\boe_any\b', 'oe_anz', Path(res['cdl']).read_text()))
    assert bad.read_text() != Path(res['cdl']).read_text()
    return runners.run_lvs(res['gds'], bad, 'padbank_ctrl', tmp / 'lvs', deep=True)


def lvs_pin_names(db):
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(db))
    xref = lvs.xref()
    out = []
    for cp in xref.each_circuit_pair():
        for pp in xref.each_pin_pair(cp):
            if pp.first() and pp.second():
                out.append((pp.first().name(), pp.second().name()))
    return out


def test_case_insensitive_pin_compare():
    assert runners.same_pin_name('pg[0]', 'PG[0]')
    assert not runners.same_pin_name('pg[0]', 'PG[1]')
    assert not runners.same_pin_name('oe_any', 'OE_ANZ')


def m4_strap_nets(def_path):
    text = Path(def_path).read_text()
    special = text[text.index('SPECIALNETS'):text.index('END SPECIALNETS')]
    nets = set()
    for m in re.finditer(r'^\s*- (\S+) (.*?);\s*$', special, re.M | re.S):
        if re.search(r'Metal4 \d+ \+ SHAPE STRIPE', m.group(2)):
            nets.add(m.group(1))
    return nets


def test_two_row_strip_has_metal4_straps_for_every_supply(runs, tmp_path):
    """Two rows share one VDDIO rail; pdngen's trim used to remove its straps as stubs. The same flow with the
    plain `pdngen` (planted) loses the VDDIO straps, which this check sees."""
    res = _ok(runs['padbank'])
    out = Path(res['out'])
    assert m4_strap_nets(out / 'padbank_ctrl.def') == {'VSS', 'VDDIO', 'VDD'}
    tcl = (out / 'flow.tcl').read_text()
    assert 'pdngen -skip_trim' in tcl
    planted = tcl.replace('pdngen -skip_trim', 'pdngen')
    planted = planted[:planted.index('odslice_step global_place')] + f'write_def {tmp_path}/pdn.def\n'
    (tmp_path / 'pdn.tcl').write_text(planted)
    r = subprocess.run(['openroad', '-no_init', '-no_splash', '-exit', str(tmp_path / 'pdn.tcl')],
                       capture_output=True, text=True, cwd=tmp_path)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    assert 'VDDIO' not in m4_strap_nets(tmp_path / 'pdn.def')


def test_repair_closes_a_period_that_needs_it(runs):
    """At MET_PERIOD the placed parity tree misses timing before repair; repair_timing sizes it to a met
    period (checked by the final STA in test_rtl_signed_off)."""
    res = _ok(runs['parity_met'])
    rep = res['repair']
    assert rep['timing']['before_repair']['wns'] < 0 <= rep['timing']['after_repair']['wns'], rep['timing']
    assert rep['resized'] + rep['buffers_inserted'] > 0
    assert all(r['slack'] >= 0 for r in res['sta'].values())


def test_missed_period_exits_1_and_the_report_says_so(runs):
    r = runs['parity_missed']
    assert r['rc'] == 1, r['stdout'][-3000:] + r['stderr'][-2000:]
    res = r['result']
    assert res['drc_total'] == 0 and res['lvs_match']        # the strip is clean: timing is what fails
    assert res['sta']['ss_125']['slack'] < 0
    assert re.search(r'FAILED: setup slack -[\d.]+ ns at ss_125 for a 2 ns period: worst path \S+ -> (par|q\[\d\])',
                     r['stdout']), r['stdout'][-2000:]
    report = Path(res['report']).read_text()
    assert 'NOT signed off' in report and 'setup slack -' in report
    assert Path(res['report']).parent == r['out']


def test_installed_wheel_runs_from_package_data(runs):
    """The wheel carries cells, views and blocks; installed, odslice finds them in site-packages and writes
    everything under ./build/block/TOP of the working directory, nothing into the repository."""
    probe = runs['wheel_probe']
    assert isinstance(probe, dict), probe
    assert Path(probe['package']).is_relative_to(runs['wheel_site']), probe
    assert probe['checkout'] is False and probe['lef_ok'] and Path(probe['lef']).is_relative_to(runs['wheel_site'])
    res = _ok(runs['wheel_mux'])
    assert Path(res['out']) == runs['wheel_mux']['out']
    assert Path(res['report']).parent == runs['wheel_mux']['out']
    assert not (REPORTS / 'test_mux.md').exists()


# ------------------------------------------------------------------------------------------ floating inputs
FLOATING_NETLIST = ('module floaty (a, y);\n  input a;\n  output y;\n{decl}'
                    '  NAND2_X1 u_nand (.A(a), .B(ghost), .Y(y));\nendmodule\n')


@pytest.mark.parametrize('decl', ['', '  wire ghost;\n'])
def test_floating_gate_input_in_a_netlist_is_an_error(tmp_path, decl):
    """A gate input on an undeclared (implicit) or declared but undriven net: exit 2 naming net, instance and
    pin, before any placement."""
    v = tmp_path / 'floaty.v'
    v.write_text(FLOATING_NETLIST.format(decl=decl))
    r = subprocess.run(ODSLICE + ['block', str(v), '--out', str(tmp_path / 'out')], capture_output=True, text=True,
                       cwd=REPO)
    assert r.returncode == 2, r.stdout + r.stderr
    assert 'net ghost has no driver' in r.stderr and 'u_nand (NAND2_X1) pin B' in r.stderr, r.stderr
    assert not (tmp_path / 'out' / 'flow.tcl').exists()
    # control: driven, the netlist reads
    v.write_text(FLOATING_NETLIST.format(decl='  INV_X1 u_inv (.A(a), .Y(ghost));\n'))
    synth.read_netlist(v, work=tmp_path / 'read')


@pytest.mark.parametrize('decl', ['', '  wire ghost;\n'])
def test_floating_input_in_rtl_is_an_error(tmp_path, decl):
    """The same in RTL: yosys would make the undriven wire an x and optimize it away; `check -assert` in the
    synthesis script stops it with the wire named."""
    v = tmp_path / 'floaty_rtl.v'
    v.write_text(f'module floaty_rtl (input a, output y);\n{decl}  assign y = ~(a & ghost);\nendmodule\n')
    r = subprocess.run(ODSLICE + ['block', str(v), '--out', str(tmp_path / 'out')], capture_output=True, text=True,
                       cwd=REPO)
    assert r.returncode == 2, r.stdout + r.stderr
    assert 'ghost' in r.stderr and ('has no driver' in r.stderr or 'undeclared' in r.stderr), r.stderr
    # control: driven, it synthesizes
    v.write_text('module floaty_rtl (input a, input ghost, output y);\n  assign y = ~(a & ghost);\nendmodule\n')
    synth.synthesize([v], None, out_dir=tmp_path / 'ok')
