"""Sequential cells in the committed Liberty: ff / latch groups that OpenSTA and yosys dfflibmap accept, and an
independent re-simulation (a plain SPICE deck written here, not the project's bench) of one clock-to-Q value and
one setup value per flip-flop, each within 10 %; a halved setup value must fail the same comparison."""
import re
import subprocess
from pathlib import Path

import pytest

from odslice.char import liberty
from odslice.char.netlists import cell_netlist
from odslice.library import catalog
from odslice.tech.corners import corner
from odslice.verify.ngspice import kit_models, run_ngspice

REPO = Path(__file__).resolve().parents[2]
LIB = REPO / 'views' / 'odslice_tt_27.lib'
FFS = sorted(c for c, e in catalog.CELLS.items() if e['kind'] == 'seq' and e['seq']['type'] == 'ff')
TOL = 0.10
CQ_POINT = (0.3, 0.07)      # clock slew ns, load pF: off the 7x7 grid
SETUP_POINT = (0.05, 0.05)  # constrained (D) slew, related (CK) slew: a table corner


def _deck(cell, body, load_pf, stop, step):
    c = corner('tt_27')
    netlist, _ = cell_netlist(cell)
    pins = re.search(rf'^\s*\.subckt\s+{cell}\s+(.*)$', netlist, re.I | re.M).group(1).split()
    return '\n'.join([f'* independent check of {cell}', f'.lib "{kit_models()}" {c["section"]}', f'.temp {c["temp"]}',
                      '.option reltol=1e-4', netlist, 'Vvss VSS 0 0', f'Vvddio VDDIO 0 {c["vddio"]}',
                      f'Vvdd VDD 0 {c["vdd"]}', f'Xdut {" ".join(pins)} {cell}', f'Cq Q 0 {load_pf}p', *body,
                      f'.tran {step}n {stop}n', '.end', ''])


def _ramp(slew):
    return slew / 0.6


def _c2q(cell, slew, load, tmp_path):
    """CK rises at 10 ns (D = 1 since 2 ns, Q cleared by a first edge at 1 ns with D = 0): 50 % CK -> 50 % Q."""
    r, v = _ramp(slew), corner('tt_27')['vddio']
    body = [f'VCK CK 0 PWL(0 0 1n 0 1.05n {v} 4n {v} 4.05n 0 {10 - r / 2}n 0 {10 + r / 2}n {v})',
            f'VD D 0 PWL(0 0 6n 0 6.05n {v})']
    if 'RN' in catalog.cdl_path(cell).read_text():
        body.append(f'VRN RN 0 {v}')
    body.append(f'.meas tran cq trig v(CK) val={v / 2} rise=2 targ v(Q) val={v / 2} rise=1')
    out = run_ngspice(_deck(cell, body, load, 20, 0.002), tmp_path / f'{cell}_cq')
    return float(re.search(r'^cq\s*=\s*([-0-9.eE+]+)', out, re.M).group(1)) * 1e9


def _setup_passes(cell, sep, ref_cq, tmp_path, tag):
    """D rises sep ns before the CK edge at 10 ns (50 % to 50 %, 0.05 ns slews): captured with clock-to-Q within
    10 % of ref_cq?"""
    r, v = _ramp(0.05), corner('tt_27')['vddio']
    t = 10 - sep
    body = [f'VCK CK 0 PWL(0 0 1n 0 1.08n {v} 4n {v} 4.08n 0 {10 - r / 2}n 0 {10 + r / 2}n {v})',
            f'VD D 0 PWL(0 0 {t - r / 2}n 0 {t + r / 2}n {v})']
    if 'RN' in catalog.cdl_path(cell).read_text():
        body.append(f'VRN RN 0 {v}')
    body += [f'.meas tran cq trig v(CK) val={v / 2} rise=2 targ v(Q) val={v / 2} rise=1',
             '.meas tran qend find v(Q) at=19n']
    out = run_ngspice(_deck(cell, body, 0.01, 20, 0.002), tmp_path / f'{cell}_{tag}')
    cq = re.search(r'^cq\s*=\s*([-0-9.eE+]+)', out, re.M)
    qend = float(re.search(r'^qend\s*=\s*([-0-9.eE+]+)', out, re.M).group(1))
    return bool(cq) and float(cq.group(1)) * 1e9 <= 1.1 * ref_cq and qend > 0.9 * v


def _lib_setup(text, cell):
    cg = liberty.group(liberty.read_text_group(text), 'cell', cell)
    d = liberty.group(cg, 'pin', 'D')
    for tg in d.get_groups('timing'):
        if str(tg['timing_type']).strip('"') == 'setup_rising':
            t = tg.get_groups('rise_constraint')[0]
            return float(t.get_array('values')[0][0])  # (D 0.05, CK 0.05): the first entry
    raise AssertionError(f'{cell}: no setup_rising')


def _lib_cq(text, cell):
    cg = liberty.group(liberty.read_text_group(text), 'cell', cell)
    q = liberty.group(cg, 'pin', 'Q')
    for tg in q.get_groups('timing'):
        if str(tg['timing_type']).strip('"') == 'rising_edge':
            return liberty.interp(liberty.group(tg, 'cell_rise'), *CQ_POINT)
    raise AssertionError(f'{cell}: no rising_edge arc')


def _setup_check(cell, claimed, tmp_path):
    """The claimed setup passes with 10 % margin above it, fails 10 % below it (relative to clock-to-Q criterion)."""
    ref = _c2q_ref(cell, tmp_path)
    margin = max(TOL * abs(claimed), 0.005)
    return (_setup_passes(cell, claimed + margin, ref, tmp_path, 'above')
            and not _setup_passes(cell, claimed - margin, ref, tmp_path, 'below'))


def _c2q_ref(cell, tmp_path):
    r, v = _ramp(0.05), corner('tt_27')['vddio']
    body = [f'VCK CK 0 PWL(0 0 1n 0 1.08n {v} 4n {v} 4.08n 0 {10 - r / 2}n 0 {10 + r / 2}n {v})',
            f'VD D 0 PWL(0 0 6n 0 6.08n {v})']
    if 'RN' in catalog.cdl_path(cell).read_text():
        body.append(f'VRN RN 0 {v}')
    body.append(f'.meas tran cq trig v(CK) val={v / 2} rise=2 targ v(Q) val={v / 2} rise=1')
    out = run_ngspice(_deck(cell, body, 0.01, 20, 0.002), tmp_path / f'{cell}_ref')
    return float(re.search(r'^cq\s*=\s*([-0-9.eE+]+)', out, re.M).group(1)) * 1e9


@pytest.mark.parametrize('cell', FFS)
def test_clock_to_q_matches_independent_bench(cell, tmp_path, extracted):
    want = _lib_cq(LIB.read_text(), cell)
    got = _c2q(cell, *CQ_POINT, tmp_path)
    assert abs(want - got) <= TOL * got, (cell, want, got)


@pytest.mark.parametrize('cell', FFS)
def test_setup_matches_independent_bench(cell, tmp_path, extracted):
    assert _setup_check(cell, _lib_setup(LIB.read_text(), cell), tmp_path)


def test_halved_setup_is_caught(tmp_path, extracted):
    """The same check on a Liberty copy whose DFF_X1 setup entry is halved: the halved value fails."""
    text = LIB.read_text()
    claimed = _lib_setup(text, 'DFF_X1')
    assert claimed > 0.02  # halving must move it by more than the check's margin
    assert not _setup_check('DFF_X1', claimed / 2, tmp_path)


def test_opensta_and_dfflibmap_accept_the_sequential_cells(tmp_path):
    tcl = tmp_path / 'read.tcl'
    tcl.write_text(f'read_liberty {LIB}\n' + ''.join(f'report_lib_cell odslice_tt_27/{c}\n' for c in FFS + ['DLATCH_X1']))
    r = subprocess.run(['sta', '-no_init', '-exit', str(tcl)], capture_output=True, text=True)
    assert r.returncode == 0 and not re.search(r'Warning|Error', r.stdout + r.stderr), r.stdout + r.stderr
    rtl = tmp_path / 'r.v'
    rtl.write_text('module r(input clk, rst_n, d, output reg q, output reg p);\n'
                   '  always @(posedge clk or negedge rst_n) if (!rst_n) q <= 0; else q <= d;\n'
                   '  always @(posedge clk) p <= d;\nendmodule\n')
    y = subprocess.run(['yosys', '-p', f'read_verilog {rtl}; synth -top r; dfflibmap -liberty {LIB}; stat'],
                       capture_output=True, text=True, env={'TMPDIR': '/tmp', 'PATH': '/usr/bin:/bin:'
                                                                        + __import__('os').environ['PATH']})
    assert y.returncode == 0, y.stderr
    assert 'DFFR_X1' in y.stdout and 'DFF_X1' in y.stdout, y.stdout
