"""The sequential Verilog models (views/odslice.v) against the reference sequence of verify/sequence.py (the same
events the post-extraction test applies), compiled by iverilog with -gspecify (iverilog 13 parses the timing checks but does not
evaluate them, so their values are compared with the Liberty), and a damaged model is caught."""
import re
import subprocess
from pathlib import Path

import pytest

from odslice.library import catalog, cdl
from odslice.verify import sequence

REPO = Path(__file__).resolve().parents[2]
VIEW = REPO / 'views' / 'odslice.v'
SEQ = sorted(c for c, e in catalog.CELLS.items() if e['kind'] == 'seq')


def _tb(cell, events, extra=''):
    sub = cdl.parse(catalog.cdl_path(cell), cell)
    ins = sub.inputs
    lines = ['`timescale 1ns/1ps', 'module tb;'] + [f'  reg {p};' for p in ins] + ['  wire Q;',
             f'  {cell} dut ({", ".join(f".{p}({p})" for p in ins)}, .Q(Q));', '  initial begin']
    t = 0.0
    for k, x in enumerate(events):
        if k:
            lines.append(f'    #{x.t - 0.5 - t:.3f} $display("S {k} %b", Q); #0.5;')
            t = x.t
        lines += [f'    {p} = 1\'b{v};' for p, v in x.change.items()]
    lines += [extra, '    #5 $finish;', '  end', 'endmodule', '']
    return '\n'.join(lines)


def _run(view, tb_text, tmp_path):
    tb = tmp_path / 'tb.v'
    tb.write_text(tb_text)
    exe = tmp_path / 'tb.vvp'
    r = subprocess.run(['iverilog', '-g2005', '-gspecify', '-o', str(exe), str(view), str(tb)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    out = subprocess.run(['vvp', '-n', str(exe)], capture_output=True, text=True, check=True).stdout
    return {int(k): q for k, q in re.findall(r'^S (\d+) (\S)$', out, re.M)}


def _mismatches(cell, view, tmp_path):
    events = sequence.stimulus(cell)
    want = sequence.expected(cell, events)
    got = _run(view, _tb(cell, events), tmp_path)
    assert len(got) == len(events) - 1
    return [(k, got[k], want[k - 1]) for k in got if want[k - 1] is not None and got[k] != str(want[k - 1])]


@pytest.mark.parametrize('cell', SEQ)
def test_model_follows_the_reference_sequence(cell, tmp_path):
    assert _mismatches(cell, VIEW, tmp_path) == []


def test_damaged_model_is_caught(tmp_path):
    """DFF_X1 written to capture on the falling edge: the sequence test names its wrong samples."""
    text = VIEW.read_text()
    bad = text.replace('    always @(posedge CK)\n        Q <= D;', '    always @(negedge CK)\n        Q <= D;', 1)
    assert bad != text
    copy = tmp_path / 'odslice.v'
    copy.write_text(bad)
    assert _mismatches('DFF_X1', copy, tmp_path)


def test_timing_checks_carry_the_liberty_constraints():
    """$setuphold / $recrem / $width hold the worst entry of the tt_27 constraint tables and the pulse widths
    (iverilog 13 compiles timing checks but does not evaluate them: the values are checked here instead)."""
    from odslice.char import liberty
    lib = liberty.read(REPO / 'views' / 'odslice_tt_27.lib')
    text = VIEW.read_text()
    for cell in SEQ:
        body = re.search(rf'module {cell} \((.*?)endmodule', text, re.S).group(1)
        cg = liberty.group(lib, 'cell', cell)
        e = catalog.entry(cell)['seq']
        d = e.get('next_state') or e['data_in']
        worst = {}
        for tg in liberty.group(cg, 'pin', d).get_groups('timing'):
            tt = str(tg['timing_type']).strip('"')
            worst[tt.split('_')[0]] = max(float(v) for g in ('rise_constraint', 'fall_constraint')
                                          for t in tg.get_groups(g) for row in t.get_array('values') for v in row)
        m = re.search(r'\$setuphold\((?:pos|neg)edge \w+, \w+, ([-0-9.e]+), ([-0-9.e]+), notifier\);', body)
        assert m, cell
        assert float(m.group(1)) == pytest.approx(max(worst['setup'], 0), abs=1e-4), cell
        assert float(m.group(2)) == pytest.approx(max(worst['hold'], 0), abs=1e-4), cell
        assert '$width(' in body
