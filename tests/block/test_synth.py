"""odslice.block.synth: RTL -> gate-level netlist with yosys, and the yosys-based netlist reader.

Every check here has a planted fault next to it (a damaged netlist, a dropped dont_use, a removed script
step, renaming switched off) that the same check must catch."""
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from odslice.block import netlist, synth
from odslice.errors import OdsliceError
from odslice.library import catalog
from odslice.paths import BLOCKS, VERILOG

HERE = Path(__file__).resolve().parent
RTL = HERE.parent / 'cases' / 'rtl'
PADBANK = RTL / 'padbank_ctrl.v'
MUX = RTL / 'test_mux.sv'
DEMO = BLOCKS / 'demo_predrv.v'
CELL_MODELS = VERILOG
NAME_RE = re.compile(r'^[A-Za-z][A-Za-z0-9_]*(\[\d+\])?$')

needs_yosys = pytest.mark.skipif(shutil.which('yosys') is None, reason='yosys not on PATH')
pytestmark = needs_yosys


# ------------------------------------------------------------------------------------------ helpers
def allowed_cells():
    """Written from the catalog here, not taken from synth.logic_cells (which is under test)."""
    logic = {n for n, e in catalog.CELLS.items()
             if e['kind'] in ('logic', 'seq') and not e.get('reference') and not n.startswith('PREDRV')}
    return logic | {'TIEHI', 'TIELO'}


def forbidden_masters(mod):
    """Masters a synthesized netlist must not use (non-logic, reference, multi-output, unknown)."""
    ok = allowed_cells()
    return sorted({m for m, _, _ in mod.instances if m not in ok})


def illegal_names(mod):
    """Net and instance names that are not plain identifiers (optionally with one [index])."""
    bad = [inst for _, inst, _ in mod.instances if not NAME_RE.match(inst)]
    bad += [n for _, _, c in mod.instances for n in c.values() if not NAME_RE.match(n)]
    return sorted(set(bad))


def canon(mod):
    """Instances as a multiset, independent of instance and internal net names: each net is labelled by the port
    it is or, recursively, by the cell and pin driving it and that cell's inputs."""
    ports = set(mod.port_bits())
    drv = {}
    for master, inst, conns in mod.instances:
        for pin in catalog.outputs(master):
            drv[conns[pin]] = (master, pin, conns)
    memo = {}

    def label(net):
        if net in ports:
            return net
        if net not in memo:
            master, pin, conns = drv[net]
            memo[net] = (master, pin, tuple(sorted((p, label(n)) for p, n in conns.items()
                                                   if p not in catalog.outputs(master))))
        return memo[net]

    out = Counter()
    for master, inst, conns in mod.instances:
        outs = catalog.outputs(master)
        out[(master, tuple(sorted((p, label(n)) for p, n in conns.items() if p not in outs)),
             tuple(sorted((p, conns[p] if conns[p] in ports else None) for p in outs)))] += 1
    return out


def simulate_equal(rtl, top, netlist, tmp):
    """Exhaustive iverilog simulation of the RTL against the gate-level netlist (odslice.v models, no specify
    delays). Returns a list of mismatching vectors (empty when equal)."""
    mod = synth.read_netlist(netlist, top)
    gl = tmp / f'{top}_gl.v'
    gl.write_text(re.sub(rf'\bmodule\s+{top}\b', f'module {top}_gl', Path(netlist).read_text(), count=1))
    ins = [(n, bits) for n, d, bits in mod.ports if d == 'input']
    outs = [(n, bits) for n, d, bits in mod.ports if d == 'output']
    width = lambda bits: len(bits) or 1  # noqa: E731
    nin = sum(width(b) for _, b in ins)
    nout = sum(width(b) for _, b in outs)
    assert nin <= 14, 'too many inputs for an exhaustive simulation'
    decl = lambda bits: f'[{bits[0]}:{bits[-1]}] ' if bits else ''  # noqa: E731
    tb = ['`timescale 1ns/1ps', 'module tb;', f'  reg [{nin - 1}:0] v;', '  integer i, bad;']
    for n, bits in ins:
        tb.append(f'  wire {decl(bits)}{n};')
    for n, bits in outs:
        tb.append(f'  wire {decl(bits)}{n}_r, {n}_g;')
    tb.append(f'  assign {{{", ".join(n for n, _ in ins)}}} = v;')
    tb.append(f'  {top} r (' + ', '.join(f'.{n}({n})' for n, _ in ins) + ', ' +
              ', '.join(f'.{n}({n}_r)' for n, _ in outs) + ');')
    tb.append(f'  {top}_gl g (' + ', '.join(f'.{n}({n})' for n, _ in ins) + ', ' +
              ', '.join(f'.{n}({n}_g)' for n, _ in outs) + ');')
    rr = '{' + ', '.join(f'{n}_r' for n, _ in outs) + '}'
    gg = '{' + ', '.join(f'{n}_g' for n, _ in outs) + '}'
    tb += ['  initial begin', '    bad = 0;', f'    for (i = 0; i < {1 << nin}; i = i + 1) begin',
           '      v = i; #1;', f'      if ({rr} !== {gg}) begin bad = bad + 1; '
           f'$display("MISMATCH %b rtl %b gl %b", v, {rr}, {gg}); end', '    end',
           f'    $display("DONE %0d vectors, %0d bad, {nout} outputs", i, bad);', '    $finish;', '  end',
           'endmodule']
    (tmp / 'tb.v').write_text('\n'.join(tb) + '\n')
    exe = tmp / 'sim.vvp'
    r = subprocess.run(['iverilog', '-g2012', '-gno-specify', '-o', str(exe), str(tmp / 'tb.v'), str(rtl),
                        str(gl), str(CELL_MODELS)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run(['vvp', '-n', str(exe)], capture_output=True, text=True)
    assert 'DONE' in r.stdout, r.stdout + r.stderr
    return [ln for ln in r.stdout.splitlines() if ln.startswith('MISMATCH')]


@pytest.fixture(scope='module')
def padbank(tmp_path_factory):
    out = tmp_path_factory.mktemp('padbank')
    path = synth.synthesize([PADBANK], 'padbank_ctrl', None, out)
    return out, path, synth.read_netlist(path, 'padbank_ctrl')


@pytest.fixture(scope='module')
def yosys_default(padbank, tmp_path_factory):
    """What yosys writes by default after synth + abc: attributes, escaped $abc$ names, assign statements for
    the constant and the feed-through (the synthesis script without hilomap / insbuf / -noattr)."""
    out = tmp_path_factory.mktemp('default')
    script = (padbank[0] / 'synth_slang.ys').read_text()
    keep = []
    for ln in script.splitlines():
        if ln.startswith(('hilomap', 'insbuf', 'tee ', 'write_')):
            continue
        keep.append(ln)
    keep.append(f'write_verilog -norename {out / "default.v"}')
    (out / 'default.ys').write_text('\n'.join(keep) + '\n')
    r = subprocess.run(['yosys', '-q', '-s', str(out / 'default.ys')], capture_output=True, text=True,
                       env={'TMPDIR': '/tmp', 'PATH': '/usr/local/bin:/usr/bin:/bin'})
    assert r.returncode == 0, r.stderr
    return out / 'default.v'


# ------------------------------------------------------------------------------------------ synthesis
def test_padbank_uses_only_logic_cells(padbank):
    out, path, mod = padbank
    assert mod.instances
    assert forbidden_masters(mod) == []
    # planted faults: a TAP, a reference predriver and a FILL in the netlist are caught
    for planted in ('TAP', 'PREDRV_BAL_X1', 'FILL1', 'PREDRV_X1'):
        damaged = list(mod.instances) + [(planted, 'u_planted', {})]
        assert forbidden_masters(netlist.Module(mod.name, mod.ports, damaged)) == [planted]


def test_script_sets_dont_use_on_every_non_logic_cell(padbank):
    out = padbank[0]
    script = (out / 'synth_slang.ys').read_text()
    abc = next(ln for ln in script.splitlines() if ln.startswith('abc '))
    dont = set(re.findall(r'-dont_use (\S+)', abc))
    must = {n for n, e in catalog.CELLS.items()
            if e['kind'] not in ('logic', 'seq') or e.get('reference')
            or (e['kind'] == 'logic' and not isinstance(e['function'], str))}
    assert must <= dont, must - dont
    assert not (dont & allowed_cells() - {'TIEHI', 'TIELO'})
    assert {'TIEHI', 'TIELO', 'TAP', 'FILL1', 'FILL8', 'PREDRV_X1', 'PREDRV_X4', 'PREDRV_BAL_X1'} <= dont


def test_dropped_dont_use_is_noticed(tmp_path, monkeypatch):
    """A Liberty where the reference cell PREDRV_BAL_X1 is an attractive one-output NAND2 (area 1): with
    dont_use it is never chosen; with its dont_use dropped (planted fault) abc takes it and synthesis fails."""
    text = synth.LIBERTY.read_text()
    nand = re.search(r'^  cell \(NAND2_X1\) \{.*?^  \}\n', text, re.M | re.S).group(0)
    ref = re.search(r'^  cell \(PREDRV_BAL_X1\) \{.*?^  \}\n', text, re.M | re.S).group(0)
    planted = nand.replace('cell (NAND2_X1)', 'cell (PREDRV_BAL_X1)')
    planted = re.sub(r'area : [\d.]+;', 'area : 1.0;', planted, count=1)
    lib = tmp_path / 'planted.lib'
    lib.write_text(text.replace(ref, planted))
    good = synth.read_netlist(synth.synthesize([MUX], 'test_mux', lib, tmp_path / 'good'), liberty=lib)
    assert 'PREDRV_BAL_X1' not in {m for m, _, _ in good.instances}
    assert forbidden_masters(good) == []
    real = synth.dont_use_cells
    monkeypatch.setattr(synth, 'dont_use_cells', lambda names: [n for n in real(names) if n != 'PREDRV_BAL_X1'])
    with pytest.raises(OdsliceError, match='PREDRV_BAL_X1'):
        synth.synthesize([MUX], 'test_mux', lib, tmp_path / 'bad')
    # and the yosys netlist itself shows the reference cell
    raw = (tmp_path / 'bad' / 'yosys.v').read_text()
    assert re.search(r'^\s*PREDRV_BAL_X1 ', raw, re.M)


def _tie_and_buf_checks(mod):
    """Problems with the constant outputs and the feed-through of padbank_ctrl."""
    problems = []
    drv = {c['Y']: (m, c) for m, _, c in mod.instances if 'Y' in c}
    if drv.get('ver[0]', (None,))[0] != 'TIEHI':
        problems.append(f'ver[0] driven by {drv.get("ver[0]")}')
    if drv.get('ver[1]', (None,))[0] != 'TIELO':
        problems.append(f'ver[1] driven by {drv.get("ver[1]")}')
    m, c = drv.get('tdata_o', (None, {}))
    if m != 'BUF_X1' or c.get('A') != 'tdata':
        problems.append(f'tdata_o driven by {m} {c}')
    return problems


def _raw_problems(raw_text):
    """Problems in yosys's own output (before read_netlist would repair them)."""
    problems = [f'assign: {ln.strip()}' for ln in raw_text.splitlines() if ln.strip().startswith('assign')]
    for cell in ('TIEHI', 'TIELO', 'BUF_X1'):
        if not re.search(rf'^\s*{cell} ', raw_text, re.M):
            problems.append(f'no {cell}')
    return problems


def test_constants_ties_and_feedthrough_buffer(padbank):
    out, path, mod = padbank
    assert _tie_and_buf_checks(mod) == []
    assert _raw_problems((out / 'yosys.v').read_text()) == []
    assert 'assign' not in path.read_text()
    # planted faults: a tie swapped, a buffer replaced by a wire
    swapped = [(('TIELO' if m == 'TIEHI' else 'TIEHI' if m == 'TIELO' else m), i, c) for m, i, c in mod.instances]
    assert len(_tie_and_buf_checks(netlist.Module(mod.name, mod.ports, swapped))) == 2
    nobuf = [x for x in mod.instances if x[0] != 'BUF_X1']
    assert _tie_and_buf_checks(netlist.Module(mod.name, mod.ports, nobuf))
    assert _raw_problems('  assign tdata_o = tdata;\n  TIEHI t (.Y(a));\n  TIELO u (.Y(b));\n')


def test_script_without_hilomap_insbuf_is_noticed(tmp_path, monkeypatch):
    """Planted fault: the template loses hilomap and insbuf; yosys then writes assign statements."""
    real = synth.render_script

    def broken(*a, **k):
        p = real(*a, **k)
        p.write_text('\n'.join(ln for ln in p.read_text().splitlines()
                               if not ln.startswith(('hilomap', 'insbuf'))) + '\n')
        return p
    monkeypatch.setattr(synth, 'render_script', broken)
    synth.synthesize([PADBANK], 'padbank_ctrl', None, tmp_path)
    probs = _raw_problems((tmp_path / 'yosys.v').read_text())
    assert any(p.startswith('assign') for p in probs) and 'no TIEHI' in probs and 'no BUF_X1' in probs


def test_ports_buses_and_hierarchy(padbank):
    out, path, mod = padbank
    assert [n for n, _, _ in mod.ports] == ['d', 'oe', 'en', 'rst', 'tdata', 'pg', 'ng', 'oe_any', 'ver',
                                            'tdata_o']
    assert mod.port_bits('output')[:4] == ['pg[3]', 'pg[2]', 'pg[1]', 'pg[0]']
    assert 'd[0]' in mod.port_bits('input') and 'ver[1]' in mod.port_bits('output')
    assert illegal_names(mod) == []
    assert not any(m.startswith('pad_gate') for m, _, _ in mod.instances)   # flattened
    # the written netlist reads back identically and has every cell's full pin set
    b = synth.read_netlist(path, 'padbank_ctrl')
    assert b.ports == mod.ports and sorted(b.instances, key=str) == sorted(mod.instances, key=str)
    netlist.check_instances(b)


def test_padbank_function_equals_rtl(padbank, tmp_path):
    out, path, mod = padbank
    assert simulate_equal(PADBANK, 'padbank_ctrl', path, tmp_path) == []
    # planted fault: one NAND4 input moved to another net
    text = path.read_text()
    damaged = tmp_path / 'damaged.v'
    damaged.write_text(re.sub(r'(NAND4_X1 \w+ \(\.A\()(\w+)', r'\1tdata', text, count=1))
    assert damaged.read_text() != text
    assert simulate_equal(PADBANK, 'padbank_ctrl', damaged, tmp_path)


def test_systemverilog_mux(tmp_path):
    path = synth.synthesize([MUX], None, None, tmp_path)
    res = __import__('json').loads((tmp_path / 'synth.json').read_text())
    assert res['frontend'] == 'slang' and res['top'] == 'test_mux'
    mod = synth.read_netlist(path)
    assert forbidden_masters(mod) == []
    assert simulate_equal(MUX, 'test_mux', path, tmp_path) == []


def test_slang_failure_falls_back_to_read_verilog(tmp_path, monkeypatch):
    real = synth.render_script

    def broken(rtl, top, liberty, out_dir, frontend):
        p = real(rtl, top, liberty, out_dir, frontend)
        if frontend == 'slang':      # planted: an option read_slang does not know
            p.write_text(p.read_text().replace('read_slang ', 'read_slang --no-such-option '))
        return p
    monkeypatch.setattr(synth, 'render_script', broken)
    path = synth.synthesize([PADBANK], 'padbank_ctrl', None, tmp_path)
    res = __import__('json').loads((tmp_path / 'synth.json').read_text())
    assert res['frontend'] == 'verilog' and 'read_slang' in res['frontend_errors'][0]
    assert _tie_and_buf_checks(synth.read_netlist(path)) == []


def test_registers_map_with_dfflibmap_and_unmappable_ones_are_an_error(tmp_path):
    """Flip-flops (with and without an asynchronous reset) map onto DFF_X1 / DFFR_X1; a register with both an
    asynchronous set and reset has no cell in the library: a clear error, never a silent netlist."""
    rtl = tmp_path / 'regd.v'
    rtl.write_text('module regd (input clk, input rst_n, input d, output reg q, output reg p);\n'
                   '  always @(posedge clk) q <= d;\n'
                   '  always @(posedge clk or negedge rst_n) if (!rst_n) p <= 1\'b0; else p <= d;\nendmodule\n')
    net = synth.synthesize([rtl], 'regd', None, tmp_path / 'o').read_text()
    assert re.search(r'^\s*DFF_X1\s', net, re.M) and re.search(r'^\s*DFFR_X1\s', net, re.M), net
    rtl.write_text('module regd (input clk, input s, input r, input d, output reg q);\n'
                   '  always @(posedge clk or posedge s or posedge r)\n'
                   '    if (r) q <= 1\'b0; else if (s) q <= 1\'b1; else q <= d;\nendmodule\n')
    with pytest.raises(OdsliceError, match=r'register|legalized'):
        synth.synthesize([rtl], 'regd', None, tmp_path / 'o2')


def test_rtl_errors(tmp_path):
    bad = tmp_path / 'bad.v'
    bad.write_text('module bad (input a, output y);\n  assign y = a & ;\nendmodule\n')
    with pytest.raises(OdsliceError, match='read_slang.*read_verilog'):
        synth.synthesize([bad], None, None, tmp_path / 'o')
    with pytest.raises(OdsliceError, match='no such RTL'):
        synth.synthesize([tmp_path / 'missing.v'], None, None, tmp_path / 'o')


# ------------------------------------------------------------------------------------------ reader
def test_read_yosys_default_output(padbank, yosys_default):
    text = yosys_default.read_text()
    # it really is the default form: attributes, escaped $abc$ names, assigns for the constant and feed-through
    assert '(* src' in text and '\\$abc$' in text and 'assign tdata_o = tdata;' in text
    assert re.search(r"assign ver = 2'h1;", text)
    mod = synth.read_netlist(yosys_default)
    assert mod.name == 'padbank_ctrl'
    assert illegal_names(mod) == []
    assert any('$abc$' in k for k in mod.renamed)
    assert sorted(mod.inserted) == ['buf_tdata_o', 'tiehi_ver_0', 'tielo_ver_1']
    assert canon(mod) == canon(padbank[2])
    assert _tie_and_buf_checks(mod) == []
    # planted fault: one pin moved to another net is a different netlist
    m, i, c = mod.instances[0]
    moved = [(m, i, {**c, next(iter(c)): 'en' if c[next(iter(c))] != 'en' else 'rst'})] + mod.instances[1:]
    assert canon(netlist.Module(mod.name, mod.ports, moved)) != canon(padbank[2])


def test_escaped_names_renamed(tmp_path, monkeypatch):
    v = tmp_path / 'esc.v'
    v.write_text('module esc (a, B, y);\n  input a, B;\n  output y;\n'
                 '  wire \\u_pad.on ;\n  wire \\$abc$12$n3 ;\n  wire a_n, A_N;\n'
                 '  (* src = "x.v:1" *) NAND2_X1 \\g[0].u_nand  (.A(a), .B(B), .Y(\\u_pad.on ));\n'
                 '  INV_X1 \\$abc$12$auto$blif$7  (.A(\\u_pad.on ), .Y(\\$abc$12$n3 ));\n'
                 '  INV_X1 i1 (.A(\\$abc$12$n3 ), .Y(a_n));\n'
                 '  INV_X1 i2 (.A(a_n), .Y(A_N));\n'
                 '  INV_X1 i3 (.A(A_N), .Y(y));\nendmodule\n')
    mod = synth.read_netlist(v)
    assert illegal_names(mod) == []
    insts = {i for _, i, _ in mod.instances}
    assert 'g_0_u_nand' in insts and 'i1' in insts
    nets = {n for _, _, c in mod.instances for n in c.values()}
    assert 'u_pad_on' in nets
    assert len({n.lower() for n in nets}) == len(nets)           # a_n / A_N kept apart for the CDL reader
    assert mod.renamed['u_pad.on'] == 'u_pad_on'
    # planted fault: renaming switched off leaves names netgen / KLayout would mangle
    monkeypatch.setattr(synth, '_generated', lambda n: False)
    monkeypatch.setattr(synth, '_sanitize', lambda n: n[1:] if n.startswith('\\') else n)
    monkeypatch.setattr(synth, '_LEGAL', re.compile(r'.*'))
    assert illegal_names(synth.read_netlist(v))


def test_case_colliding_ports_rejected(tmp_path):
    v = tmp_path / 'case.v'
    v.write_text('module case_ports (a, A, y);\n  input a, A;\n  output y;\n'
                 '  NAND2_X1 u (.A(a), .B(A), .Y(y));\nendmodule\n')
    with pytest.raises(OdsliceError, match=r'"a" and "A" differ only in case'):
        synth.read_netlist(v)
    v.write_text('module case_ports (a, b, y);\n  input a, b;\n  output y;\n'
                 '  NAND2_X1 u (.A(a), .B(b), .Y(y));\nendmodule\n')
    synth.read_netlist(v)                                        # control: a / b is fine
    v.write_text('module sup (a, vdd, y);\n  input a, vdd;\n  output y;\n'
                 '  NAND2_X1 u (.A(a), .B(vdd), .Y(y));\nendmodule\n')
    with pytest.raises(OdsliceError, match='supply VDD'):
        synth.read_netlist(v)


def test_undriven_input_rejected(tmp_path):
    v = tmp_path / 'undriven.v'
    body = ('module und (a, y);\n  input a;\n  output y;\n  wire floating_w;\n{drv}'
            '  NAND2_X1 u_nand (.A(a), .B(floating_w), .Y(y));\nendmodule\n')
    v.write_text(body.format(drv='  INV_X1 u_inv (.A(a), .Y(floating_w));\n'))
    synth.read_netlist(v)                                        # control: driven
    v.write_text(body.format(drv=''))                            # planted: the driver removed
    with pytest.raises(OdsliceError, match=r'net floating_w has no driver.*u_nand.*pin B'):
        synth.read_netlist(v)
    # an undriven output port, and an unconnected input pin
    v.write_text('module und2 (a, y, z);\n  input a;\n  output y, z;\n  INV_X1 u (.A(a), .Y(y));\nendmodule\n')
    with pytest.raises(OdsliceError, match='net z has no driver.*output port z'):
        synth.read_netlist(v)
    v.write_text('module und3 (a, y);\n  input a;\n  output y;\n  NAND2_X1 u (.A(a), .Y(y));\nendmodule\n')
    with pytest.raises(OdsliceError, match='input pin B is not connected'):
        synth.read_netlist(v)


def test_multiple_drivers_and_unknown_cells_rejected(tmp_path):
    v = tmp_path / 'multi.v'
    v.write_text('module multi (a, b, y);\n  input a, b;\n  output y;\n'
                 '  INV_X1 u1 (.A(a), .Y(y));\n  INV_X1 u2 (.A(b), .Y(y));\nendmodule\n')
    with pytest.raises(OdsliceError, match='net y has 2 drivers'):
        synth.read_netlist(v)
    v.write_text('module unk (a, y);\n  input a;\n  output y;\n  sg13g2_inv_1 u1 (.A(a), .Y(y));\nendmodule\n')
    with pytest.raises(OdsliceError, match='u1 uses unknown cell sg13g2_inv_1'):
        synth.read_netlist(v)
    v.write_text('module pin (a, y);\n  input a;\n  output y;\n  INV_X1 u1 (.A(a), .Q(y));\nendmodule\n')
    with pytest.raises(OdsliceError, match='u1 .INV_X1. connects pin.s. Q the cell does not have'):
        synth.read_netlist(v)
    v.write_text('module beh (a, b, y);\n  input a, b;\n  output y;\n  assign y = a & b;\nendmodule\n')
    with pytest.raises(OdsliceError, match=r'unknown cell \$and.*synthesize'):
        synth.read_netlist(v)


def test_constants_on_pins_become_ties(tmp_path):
    v = tmp_path / 'const.v'
    v.write_text("module cst (a, y, z);\n  input a;\n  output y, z;\n"
                 "  NAND2_X1 u (.A(a), .B(1'b1), .Y(y));\n  NOR2_X1 w (.A(a), .B(1'b0), .Y(z));\nendmodule\n")
    mod = synth.read_netlist(v)
    m = {i: (ms, c) for ms, i, c in mod.instances}
    tie_of = {c['Y']: ms for ms, c in m.values() if ms in ('TIEHI', 'TIELO')}
    assert tie_of[m['u'][1]['B']] == 'TIEHI' and tie_of[m['w'][1]['B']] == 'TIELO'
    v.write_text("module cstx (a, y);\n  input a;\n  output y;\n  NAND2_X1 u (.A(a), .B(1'bx), .Y(y));\nendmodule\n")
    with pytest.raises(OdsliceError, match='u pin B is undriven'):
        synth.read_netlist(v)


def test_hierarchy_and_top_choice(tmp_path):
    v = tmp_path / 'hier.v'
    v.write_text('module leaf (input a, input b, output y);\n  NAND2_X1 u (.A(a), .B(b), .Y(y));\nendmodule\n'
                 'module mid (input [1:0] in, output out);\n  wire n;\n  leaf l0 (.a(in[0]), .b(in[1]), .y(n));\n'
                 '  INV_X1 i (.A(n), .Y(out));\nendmodule\n')
    mod = synth.read_netlist(v)                                  # auto-top
    assert mod.name == 'mid' and sorted(m for m, _, _ in mod.instances) == ['INV_X1', 'NAND2_X1']
    assert mod.port_bits('input') == ['in[1]', 'in[0]']
    assert illegal_names(mod) == []
    leaf = synth.read_netlist(v, top='leaf')
    assert leaf.name == 'leaf' and [m for m, _, _ in leaf.instances] == ['NAND2_X1']
    with pytest.raises(OdsliceError, match='nosuch'):
        synth.read_netlist(v, top='nosuch')


def hand_instances(path):
    """The instances of a hand-written structural netlist by a plain text reading (one statement per
    instance, named connections): an oracle independent of yosys for demo_predrv.v."""
    text = re.sub(r'//[^\n]*', '', Path(path).read_text())
    out = []
    for m in re.finditer(r'^\s*([A-Z][A-Z0-9_]+)\s+(\w+)\s*\((.*?)\);', text, re.M | re.S):
        conns = {p: n.replace(' ', '') for p, n in re.findall(r'\.(\w+)\s*\(\s*([\w\[\]]+)\s*\)', m.group(3))}
        out.append((m.group(1), m.group(2), conns))
    return sorted(out, key=str)


def test_hand_netlist_read_as_is(tmp_path):
    """demo_predrv.v (hand-written, no yosys in its history) reads as it is: the same instances and
    connections as the plain text reading, nothing renamed or inserted."""
    mod = synth.read_netlist(DEMO, work=tmp_path)
    ref = hand_instances(DEMO)
    assert mod.name == 'demo_predrv' and len(ref) == 94  # 73 logic cells and 21 level shifters
    assert sorted(mod.instances, key=str) == ref
    assert mod.renamed == {} and mod.inserted == []
    assert [n for n, _, _ in mod.ports] == ['D', 'OE', 'EN', 'RST', 'TEST', 'TDATA', 'CK', 'PG', 'NG', 'OE_ANY',
                                            'PARN']
    assert synth.is_gate_level(DEMO, work=tmp_path)
    # planted fault: a connection changed in a copy is seen
    damaged = DEMO.read_text().replace('.B(rst_h),     .Y(en_eff)', '.B(test_h),    .Y(en_eff)')
    assert damaged != DEMO.read_text()
    p = tmp_path / 'demo_predrv.v'
    p.write_text(damaged)
    assert sorted(synth.read_netlist(p, work=tmp_path).instances, key=str) != ref


def test_rtl_and_netlist_told_apart(tmp_path):
    """RTL (an assign with an operator, an always block, SystemVerilog) is synthesized; a netlist of library
    cells (with a feed-through assign) is read as it is."""
    assert not synth.is_gate_level(PADBANK, work=tmp_path)
    assert not synth.is_gate_level(MUX, work=tmp_path)
    v = tmp_path / 'alw.v'
    v.write_text('module alw (input a, input b, output reg y);\n  always @* y = a ^ b;\nendmodule\n')
    assert not synth.is_gate_level(v, work=tmp_path)
    v.write_text('module gl (input a, output y, output z);\n  INV_X1 u (.A(a), .Y(y));\n  assign z = a;\n'
                 'endmodule\n')
    assert synth.is_gate_level(v, work=tmp_path)


# ------------------------------------------------------------------------------------------ floating outputs
def floating_outputs(mod):
    """Instances with an output that neither a port nor another instance's input reads."""
    from odslice.library import cdl
    read = {n for _, _, c in mod.instances for n in c.values()} | set(mod.port_bits('output'))
    out = []
    for m, i, c in mod.instances:
        for pin in cdl.parse(catalog.cdl_path(m), m).outputs:
            net = c.get(pin)
            if net is None or sum(1 for _, _, cc in mod.instances for n in cc.values() if n == net) < 2 \
                    and net not in mod.port_bits('output'):
                out.append(f'{i} ({m}) {pin} -> {net}')
    return out


def test_arithmetic_leaves_no_floating_output(tmp_path, monkeypatch):
    """An accumulator (areset_acc.v): yosys's arithmetic leaves alias bits inside internal buses; the script splits
    them (splitnets) so that opt_clean drops them, and no buffer is left driving nothing (a floating output that
    LVS reported as an extra layout pin). Planted: the template without splitnets leaves such a buffer."""
    acc = RTL / 'areset_acc.v'
    mod = synth.read_netlist(synth.synthesize([acc], 'areset_acc', None, tmp_path / 'ok'), 'areset_acc')
    assert mod.cell_counts().get('DFFR_X1') == 4
    assert floating_outputs(mod) == []
    real = synth.render_script

    def broken(*a, **k):
        p = real(*a, **k)
        p.write_text('\n'.join(ln for ln in p.read_text().splitlines() if ln != 'splitnets') + '\n')
        return p
    monkeypatch.setattr(synth, 'render_script', broken)
    bad = synth.read_netlist(synth.synthesize([acc], 'areset_acc', None, tmp_path / 'bad'), 'areset_acc')
    assert floating_outputs(bad) and all('BUF_X1' in f for f in floating_outputs(bad)), floating_outputs(bad)
