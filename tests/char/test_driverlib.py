"""views/odslice_drivers_<corner>.lib: OpenSTA reads each without a warning and reports every driver block;
every input pin has a capacitance, every output pin its load range and the arcs of driverlib.spec; and STA
times the predriver plus the driver (PREDRV_Xn from views/odslice_<corner>.lib into the block's PAD)."""
import re
import subprocess
from pathlib import Path

import pytest

from odslice.char import driverlib
from odslice.layout import drivers

REPO = Path(__file__).resolve().parents[2]
LIBS = {c: REPO / 'views' / f'odslice_drivers_{c}.lib' for c in driverlib.CORNERS}


def _sta(tcl_text, tmp_path):
    tcl = tmp_path / 'run.tcl'
    tcl.write_text(tcl_text)
    res = subprocess.run(['sta', '-no_init', '-exit', str(tcl)], capture_output=True, text=True)
    out = res.stdout + res.stderr
    assert res.returncode == 0, f'sta exit {res.returncode}: {out[-2000:]}'
    return out


@pytest.mark.parametrize('corner', driverlib.CORNERS)
def test_opensta_reads_every_driver(corner, tmp_path):
    lib = LIBS[corner]
    out = _sta(f'read_liberty {lib}\n' + ''.join(f'report_lib_cell odslice_drivers_{corner}/{n}\n'
                                                 for n in drivers.NAMES), tmp_path)
    assert not re.search(r'Warning|Error', out), out
    for n in drivers.NAMES:
        assert re.search(rf'^Cell {n}$', out, re.M), f'no report for {n}'


@pytest.mark.parametrize('corner', driverlib.CORNERS)
def test_pins_caps_ranges_and_arcs(corner):
    text = LIBS[corner].read_text()
    for n in drivers.NAMES:
        body = text[text.index(f'  cell ({n}) {{'):]
        body = body[:body.index('\n  }\n') + 1]
        sp = driverlib.spec(n, 3.3)
        for p, d in driverlib.drivers_pininfo(n):
            if p in ('VDDIO', 'VSS'):
                assert f'pg_pin ({p})' in body, (n, p)
                continue
            pin = body[body.index(f'    pin ({p}) {{'):]
            pin = pin[:pin.index('\n    }\n')]
            if d == 'I':
                cap = float(re.search(r'capacitance : ([0-9.e-]+);', pin).group(1))
                assert cap > 0.01 or p == 'IREF', (n, p, cap)
            else:
                assert f'min_capacitance : {driverlib.fmt(sp["loads"][0])};' in pin, (n, p)
                assert f'max_capacitance : {driverlib.fmt(sp["loads"][-1])};' in pin, (n, p)
                for rel, o, sense, edges in sp['arcs']:
                    if o == p:
                        assert f'related_pin : "{rel}";\n        timing_sense : {sense};' in pin, (n, rel, o)
                        for e in edges:
                            assert f'cell_{e} (delay_3x3)' in pin, (n, rel, o, e)


def _delay(out):
    m = re.search(r'^\s*([0-9.]+)\s+data arrival time', out, re.M)
    assert m, out
    return float(m.group(1))


@pytest.mark.parametrize('corner', driverlib.CORNERS)
def test_sta_times_predriver_plus_driver(corner, tmp_path):
    """Paths A -> PAD through PREDRV_X1 -> INVDRV_X1 and PREDRV_X8 -> INVDRV_X8 with 5 pF on PAD: both timed
    (the driver's input caps load the predriver's Liberty tables) with a delay in a plausible range."""
    v = tmp_path / 'top.v'
    v.write_text('module top (A, OE, PAD1, PAD8);\n  input A, OE;\n  output PAD1, PAD8;\n  wire pg1, ng1, pg8, ng8;\n'
                 '  PREDRV_X1 p1 (.A(A), .OE(OE), .PG(pg1), .NG(ng1));\n'
                 '  INVDRV_X1 d1 (.PG(pg1), .NG(ng1), .PAD(PAD1));\n'
                 '  PREDRV_X8 p8 (.A(A), .OE(OE), .PG(pg8), .NG(ng8));\n'
                 '  INVDRV_X8 d8 (.PG(pg8), .NG(ng8), .PAD(PAD8));\nendmodule\n')
    core = REPO / 'views' / f'odslice_{corner}.lib'
    out = _sta(f'read_liberty {core}\nread_liberty {LIBS[corner]}\nread_verilog {v}\nlink_design top\n'
               'set_load 5 [get_ports {PAD1 PAD8}]\nset_input_transition 0.2 [get_ports {A OE}]\n'
               'report_checks -from [get_ports A] -to [get_ports PAD1] -unconstrained\n'
               'report_checks -from [get_ports A] -to [get_ports PAD8] -unconstrained\n', tmp_path)
    assert not re.search(r'Warning|Error', out), out
    parts = out.split('Startpoint')[1:]
    assert len(parts) == 2 and 'd1/PAD' not in parts[1], out
    d1, d8 = _delay(parts[0]), _delay(parts[1])
    assert 0.05 < d1 < 20 and 0.05 < d8 < 20, (d1, d8)
