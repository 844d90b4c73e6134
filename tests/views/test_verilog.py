"""views/odslice.v against the catalog: iverilog runs every input vector of every logic and tie cell, and the
result is compared with a Python evaluation of the function string that shares no code with odslice.verilog."""
import re
import subprocess
from pathlib import Path

import pytest

from odslice.library import catalog, cdl, function
from odslice.views import verilog

REPO = Path(__file__).resolve().parents[2]
VIEW = REPO / 'views' / 'odslice.v'


CHECKED = sorted(c for c, e in catalog.CELLS.items() if e['kind'] in ('logic', 'tie'))


def _inputs(cell):
    return cdl.parse(catalog.cdl_path(cell), cell).inputs


def _outputs(cell):
    return cdl.parse(catalog.cdl_path(cell), cell).outputs


def _expected(cell, bits, out='Y'):
    """Python's own operators on the function string: ! -> not, & -> and, | -> or."""
    expr = catalog.outputs(cell)[out].replace('!', ' not ').replace('&', ' and ').replace('|', ' or ')
    return int(bool(eval(expr, {}, dict(zip(_inputs(cell), (bool(b) for b in bits))))))  # noqa: S307


def _testbench(cells):
    lines = ['`timescale 1ns/1ps', 'module tb;', '  integer i;']
    for c in cells:
        n = len(_inputs(c))
        if n:
            lines.append(f'  reg [{n - 1}:0] in_{c};')
        outs = _outputs(c)
        lines += [f'  wire y_{c}_{o};' for o in outs]
        conns = [f'.{p}(in_{c}[{n - 1 - k}])' for k, p in enumerate(_inputs(c))] + [f'.{o}(y_{c}_{o})' for o in outs]
        lines.append(f'  {c} u_{c} ({", ".join(conns)});')
    lines.append('  initial begin')
    for c in cells:
        n = len(_inputs(c))
        if n:
            lines += [f'    for (i = 0; i < {2 ** n}; i = i + 1) begin',
                      f'      in_{c} = i; #20;'] + [f'      $display("TT {c} {o} %b %b", in_{c}, y_{c}_{o});'
                                              for o in _outputs(c)] + ['    end']
        else:
            lines.append('    #20;')
            lines += [f'    $display("TT {c} {o} - %b", y_{c}_{o});' for o in _outputs(c)]
    lines += ['    $finish;', '  end', 'endmodule', '']
    return '\n'.join(lines)


def mismatches(view, tmp_path, defines=()):
    """Run the exhaustive testbench on a Verilog file; return [(cell, inputs, sim, expected)] that differ."""
    tb = tmp_path / 'tb.v'
    tb.write_text(_testbench(CHECKED))
    exe = tmp_path / 'tb.vvp'
    cmd = ['iverilog', '-g2005', '-gspecify', *[f'-D{d}' for d in defines], '-o', str(exe), str(view), str(tb)]
    res = subprocess.run(cmd, capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    out = subprocess.run(['vvp', '-n', str(exe)], capture_output=True, text=True, check=True).stdout
    seen, bad = {}, []
    for cell, o, bits, y in re.findall(r'^TT (\S+) (\S+) (\S+) (\S+)$', out, re.M):
        vec = () if bits == '-' else tuple(int(b) for b in bits)
        seen.setdefault((cell, o), set()).add(vec)
        want = _expected(cell, vec, o)
        if y != str(want):
            bad.append((cell, bits, y, want) if o == 'Y' else (cell, f'{o}:{bits}', y, want))
    for cell in CHECKED:  # every vector of every output of every cell was printed
        for o in _outputs(cell):
            assert len(seen.get((cell, o), ())) == 2 ** len(_inputs(cell)), (cell, o)
    return bad


def test_view_is_current():
    assert VIEW.is_file(), 'views/odslice.v missing: run python -m odslice.views.verilog'
    assert VIEW.read_text() == verilog.render(), 'views/odslice.v is stale: run python -m odslice.views.verilog'


@pytest.mark.parametrize('defines', [(), ('USE_POWER_PINS',)])
def test_every_vector_matches_function(tmp_path, defines):
    assert mismatches(VIEW, tmp_path, defines) == []


def _damaged_mismatches(tmp_path, cell, out, old, new):
    """Mismatches of a copy of the view in which cell's `assign out = old;` reads `new` instead."""
    text = VIEW.read_text()
    damaged = re.sub(rf'(module {cell} \(.*?assign {out} = ){re.escape(old)};', rf'\g<1>{new};', text, count=1,
                     flags=re.S)
    assert damaged != text, f'{cell} {out} assign not found: update the damage pattern'
    copy = tmp_path / 'odslice.v'
    copy.write_text(damaged)
    return mismatches(copy, tmp_path)


def test_damaged_function_is_caught(tmp_path):
    bad = _damaged_mismatches(tmp_path, 'NAND2_X1', 'Y', '~(A & B)', '~(A | B)')
    assert {b[0] for b in bad} == {'NAND2_X1'}
    assert sorted(b[1] for b in bad) == ['01', '10']


def test_truth_table_agrees_with_python_eval():
    for cell in CHECKED:
        for o in _outputs(cell):
            for vec, y in function.truth_table(cell, o).items():
                assert y == _expected(cell, vec, o), (cell, o, vec)


def test_every_module_has_supplies_and_specify():
    text = VIEW.read_text()
    for cell, e in catalog.CELLS.items():
        body = re.search(rf'module {cell} \((.*?)endmodule', text, re.S)
        assert body, cell
        for sup in catalog.SUPPLIES:
            assert f'inout {sup}' in body.group(1), (cell, sup)
        if e['kind'] == 'seq':
            assert '$setuphold(' in body.group(1) and '$width(' in body.group(1), cell
            continue
        for o in _outputs(cell):
            for pin in _inputs(cell):
                if function.depends(cell, o, pin):
                    assert re.search(rf'\({pin} => {o}\) = \([0-9.]+, [0-9.]+\);', body.group(1)), (cell, pin, o)


def test_damaged_predriver_output_is_caught(tmp_path):
    """NG of PREDRV_X1 written without the OE inversion: only NG vectors of that cell fail."""
    bad = _damaged_mismatches(tmp_path, 'PREDRV_X1', 'NG', '~(A | ~OE)', '~(A | OE)')
    assert {b[0] for b in bad} == {'PREDRV_X1'} and all(b[1].startswith('NG:') for b in bad)
