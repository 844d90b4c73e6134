"""Readers of tool output in odslice/verify where a result can appear more than once: ngspice
echo and measurement lines, Magic's netlist of a hierarchical layout, the KLayout LVS databases of a run folder, and
wrdata files (one left by an earlier run in the same folder). Each check feeds two unequal results in both orders: the
reader must refuse them (an OdsliceError naming the file), never return the first or the last. Planted faults: copies
of the package whose reader takes one of them fail the check (tests/planted.py). No build and no simulator needed:
the tools' outputs are written here."""
import os
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

import planted
from odslice.library import catalog, cdl
from odslice.tech.corners import corner
from odslice.verify import function as funccheck, ngspice, pex, runners, sequence


# ------------------------------------------------------------------------------------------ ngspice output
def check_records_index_once(tmp):
    """'RES k ...' twice for one index (a clean edge and a failed one): an error in both orders."""
    good, failed = 'RES 0 1.2e-10 3.4e-11 9.8e-11', 'RES 0 -1 -1 -1'
    for first, second in planted.both_orders(good, failed):
        err = planted.refused(lambda: ngspice.records('\n'.join([first, 'RES 1 1 2 3', second]), 'RES', tmp))
        assert 'RES 0 printed twice' in err and str(tmp) in err, err
    assert ngspice.records('RES 0 1 2\nnoise\nRES 1 3\n', 'RES', tmp) == {0: [1.0, 2.0], 1: [3.0]}


def check_echo_one_line(tmp):
    """The one 'DC v' line of the TIE bench: two unequal ones (3.29 V passes, 0.02 V fails) or none are errors."""
    for first, second in planted.both_orders('DC 3.29', 'DC 0.02'):
        err = planted.refused(lambda: ngspice.echo(f'{first}\n{second}\n', 'DC', tmp))
        assert err.startswith('2 DC lines') and str(tmp) in err, err
    assert planted.refused(lambda: ngspice.echo('DC1 1.0\nDCX 2\n', 'DC', tmp)).startswith('0 DC lines')
    assert ngspice.echo('Doing analysis\nDC 3.29\nTRAN 1 2\n', 'DC', tmp) == [3.29]


def check_meas_name_once(tmp):
    """ngspice measurement lines (as ngspice 45 prints them): one name twice with unequal values is an error."""
    fast = 'tr                  =  6.935673e-10 targ=  1.743567e-09 trig=  1.050000e-09'
    slow = 'tr                  =  2.500000e-09 targ=  3.550000e-09 trig=  1.050000e-09'
    for first, second in planted.both_orders(fast, slow):
        err = planted.refused(lambda: ngspice.meas(f'{first}\ny2                  =  9.807376e-01\n{second}\n', tmp))
        assert 'measurement tr printed twice' in err and str(tmp) in err, err
    got = ngspice.meas(f'{fast}\n\nError: measure  bad  trig(TRIG) : out of interval\ny2 =  9.8e-01\n', tmp)
    assert got == {'tr': 6.935673e-10, 'y2': 0.98}, got


# ------------------------------------------------------------------------------------------ Magic netlists
# ext2spice lvs of a layout with a sub-cell: Magic writes the child first and the top last (measured, Magic 8.3)
CHILD = """.subckt INV_X1 VSS VDDIO A Y VDD dw_0_0#
X0 Y A VSS dw_0_0# sg13_hv_nmos ad=0.275p pd=1.55u as=0.425p ps=2.85u w=1u l=0.45u
X1 VDDIO A Y w_0_504# sg13_hv_pmos ad=0.6p pd=2.6u as=0.6p ps=2.6u w=2u l=0.4u
C0 A Y 1.31929f
.ends
"""
TOP = """.subckt HTOP
XINV_X1_0 INV_X1_0/VSS INV_X1_0/VDDIO INV_X1_0/A INV_X1_0/Y INV_X1_0/VDD w_0_n48#
+ INV_X1
.ends
"""


def check_read_subckt_one(tmp):
    """Several .subckt (a hierarchical layout) are an error in either order, never the first read as the cell."""
    head = '* NGSPICE file created from HTOP.ext - technology: ihp-sg13g2\n\n'
    for first, second in planted.both_orders(CHILD, TOP):
        err = planted.refused(lambda: pex.read_subckt(head + first + '\n' + second, tmp / 'HTOP_lvs.spice'))
        assert err.startswith('2 .subckt in') and 'HTOP_lvs.spice' in err and 'INV_X1' in err, err
    name, ports, elems = pex.read_subckt(head + CHILD)
    assert (name, ports, [e[0] for e in elems]) == ('INV_X1', ['VSS', 'VDDIO', 'A', 'Y', 'VDD', 'dw_0_0#'],
                                                    ['X0', 'X1', 'C0'])
    assert [d[5] for d in pex.devices(elems)] == ['n', 'p']


# ------------------------------------------------------------------------------------------ KLayout LVS
def _lvsdb(path, schematic_pins):
    """A KLayout LVS database (klayout.db): a one-wire layout with pin A against a schematic with these pins."""
    ly = kdb.Layout()
    ly.dbu = 0.005
    top = ly.create_cell('TOP')
    m1, txt = ly.layer(8, 0), ly.layer(8, 25)
    top.shapes(m1).insert(kdb.Box(0, 0, 1000, 200))
    top.shapes(txt).insert(kdb.Text('A', kdb.Trans(500, 100)))
    lvs = kdb.LayoutVsSchematic(kdb.RecursiveShapeIterator(ly, top, []))
    metal, label = lvs.make_layer(m1, 'm1'), lvs.make_text_layer(txt, 'm1t')
    lvs.connect(metal)
    lvs.connect(metal, label)
    lvs.extract_netlist()
    c = lvs.netlist().circuit_by_name('TOP')
    c.connect_pin(c.create_pin('A'), c.net_by_name('A'))
    ref = kdb.Netlist()
    s = kdb.Circuit()
    s.name = 'TOP'
    ref.add(s)
    for p in schematic_pins:
        s.connect_pin(s.create_pin(p), s.create_net(p))
    lvs.reference = ref
    lvs.compare(kdb.NetlistComparer())
    lvs.write(str(path))
    return path


def _lvs_with(tmp, dbs):
    """runners.run_lvs with a fake kit runner that leaves DBS {file name: database} in the run folder and says
    'Netlists match' (the deck's own verdict); the verdict cache in TMP."""
    def fake_run(cmd, tool, **kw):
        run_dir = Path(next(a.split('=', 1)[1] for a in cmd if a.startswith('--run_dir=')))
        for name, db in dbs.items():
            (run_dir / name).write_bytes(db.read_bytes())
        return subprocess.CompletedProcess(cmd, 0, stdout='INFO : Congratulations! Netlists match.\n', stderr='')
    gds, net = tmp / 'x.gds', tmp / 'x.cdl'
    gds.write_bytes(os.urandom(64))  # bytes no earlier run has seen: no cached verdict can answer
    net.write_bytes(os.urandom(64))
    with planted.patched(runners.toolrun, 'run', fake_run), planted.patched(runners, 'CACHE', tmp / 'cache'):
        return runners.run_lvs(gds, net, 'TOP', tmp / 'run')


def check_run_lvs_one_database(tmp):
    """Two .lvsdb in the run folder (one match, one mismatch), in both name orders: an error, never the first read."""
    match, mismatch = _lvsdb(tmp / 'match.db', ['A']), _lvsdb(tmp / 'mismatch.db', ['B'])
    assert _lvs_with(tmp, {'X.lvsdb': match}) == (True, [])
    ok, problems = _lvs_with(tmp, {'X.lvsdb': mismatch})
    assert not ok and problems, problems
    for first, second in planted.both_orders(match, mismatch):
        err = planted.refused(lambda: _lvs_with(tmp, {'a_X.lvsdb': first, 'b_X.lvsdb': second}))
        assert 'wrote 2 .lvsdb files' in err and str(tmp / 'run') in err, err
    assert 'wrote 0 .lvsdb files' in planted.refused(lambda: _lvs_with(tmp, {}))


# ------------------------------------------------------------------------------------------ the function check
def _check_with(tmp, cell, stdout):
    """funccheck.check of CELL with a fake simulator that prints STDOUT (the bench is rendered as usual)."""
    netlist = tmp / f'{cell}.spice'
    netlist.write_text(f'.subckt {cell} A Y VSS VDDIO VDD\n.ends\n')
    with planted.patched(funccheck, 'run_ngspice', lambda deck, workdir, name='bench': stdout):
        return funccheck.check(cell, 'tt_27', netlist=netlist, workdir=tmp / 'run')


def check_tie_reads_one_operating_point(tmp):
    """TIEHI: two DC lines (3.29 V would pass, 0.02 V fails) in both orders are an error, never a verdict."""
    for first, second in planted.both_orders('DC 3.29', 'DC 0.02'):
        err = planted.refused(lambda: _check_with(tmp, 'TIEHI', f'{first}\n{second}\n'))
        assert err.startswith('2 DC lines'), err
    assert _check_with(tmp, 'TIEHI', 'DC 3.29\n')[0] and not _check_with(tmp, 'TIEHI', 'DC 0.02\n')[0]


def check_antenna_reads_one_current_per_bias(tmp):
    """ANTENNA_X1: the reverse-bias current at A = VDDIO printed twice (leakage only, and a 1 mA short), both orders."""
    lines = ['ANT 0 1e-12', 'ANT 2 1e-6']
    for first, second in planted.both_orders('ANT 1 -1e-12', 'ANT 1 -1e-3'):
        err = planted.refused(lambda: _check_with(tmp, 'ANTENNA_X1', '\n'.join([lines[0], first, second, lines[1]])))
        assert 'ANT 1 printed twice' in err, err
    ok, det = _check_with(tmp, 'ANTENNA_X1', '\n'.join([lines[0], 'ANT 1 -1e-12', lines[1]]))
    assert ok, det
    ok, det = _check_with(tmp, 'ANTENNA_X1', '\n'.join([lines[0], 'ANT 1 -1e-3', lines[1]]))
    assert not ok and 'more than leakage' in det, det


# ------------------------------------------------------------------------------------------ wrdata files
def check_wrdata_is_this_runs(tmp):
    """A data file an earlier run left (a passing or a failing one) is never read as this run's: this run's own file
    is, and a run that wrote none is an error."""
    for earlier, now in planted.both_orders('0 3.3\n1e-9 3.3\n', '0 0.0\n1e-9 0.0\n'):
        (tmp / 'w.dat').write_text(earlier)
        with planted.patched(ngspice, 'run', planted.ngspice_writing({})):
            err = planted.refused(lambda: ngspice.run_wrdata('* deck', tmp, 'w.dat'))
        assert err.startswith(f'ngspice wrote no w.dat in {tmp}'), err
        with planted.patched(ngspice, 'run', planted.ngspice_writing({'w.dat': now})):
            assert ngspice.run_wrdata('* deck', tmp, 'w.dat').read_text() == now


def _seq_dat(cell, v, right):
    """seq.dat (wrdata: time and value of every input, then of Q) sampled where the sequence check reads Q: the
    model's Q (right) or its complement."""
    ev = sequence.stimulus(cell)
    want = sequence.expected(cell, ev)
    n = len(cdl.parse(catalog.cdl_path(cell), cell).inputs)
    rows = []
    for x, q in zip(ev[1:], want):
        level = (q or 0) if right else 1 - (q or 0)
        t = (x.start - 0.5) * 1e-9
        rows.append(' '.join([f'{t:.9e} 0'] * n + [f'{t:.9e} {level * v:g}']))
    return '\n'.join(rows) + '\n'


def check_sequence_reads_this_runs_data(tmp):
    """DFF_X1: a seq.dat left by an earlier run (right or wrong) and no new one is an error, never a verdict."""
    cell, v = 'DFF_X1', corner('tt_27')['vddio']
    netlist, work = tmp / f'{cell}.spice', tmp / 'run'
    netlist.write_text(f'.subckt {cell}\n.ends\n')
    right, wrong = _seq_dat(cell, v, True), _seq_dat(cell, v, False)
    for earlier, now in planted.both_orders(right, wrong):
        work.mkdir(exist_ok=True)
        (work / 'seq.dat').write_text(earlier)
        with planted.patched(ngspice, 'run', planted.ngspice_writing({})):
            err = planted.refused(lambda: sequence.check(cell, 'tt_27', netlist, work))
        assert err.startswith('ngspice wrote no seq.dat'), err
        with planted.patched(ngspice, 'run', planted.ngspice_writing({'seq.dat': now})):
            ok, det = sequence.check(cell, 'tt_27', netlist, work)
        assert ok == (now == right), det


CHECKS = sorted(n for n in dir() if n.startswith('check_'))


@pytest.mark.parametrize('check', CHECKS)
def test_reader(check, tmp_path):
    globals()[check](tmp_path)


# ------------------------------------------------------------------------------------------ planted faults
PLANTS = {   # the reader as it was before it refused a repeated result (first or last of several), or taking the first
    'records takes the last': ('check_records_index_once', {'verify/ngspice.py': [
        ('            if k in rows:\n', '            if False:\n')]}),
    'records takes the first': ('check_records_index_once', {'verify/ngspice.py': [
        ('            if k in rows:\n', '            if False:\n'),
        ('            rows[k] = vals\n', '            rows.setdefault(k, vals)\n')]}),
    'echo takes the first': ('check_echo_one_line', {'verify/ngspice.py': [
        ('    if len(lines) != 1:\n', '    if not lines:\n')]}),
    'meas takes the last': ('check_meas_name_once', {'verify/ngspice.py': [
        ('        if m.group(1) in out:\n', '        if False:\n')]}),
    'meas takes the first': ('check_meas_name_once', {'verify/ngspice.py': [
        ('        if m.group(1) in out:\n', '        if False:\n'),
        ('        out[m.group(1)] = float(m.group(2))\n', '        out.setdefault(m.group(1), float(m.group(2)))\n')]}),
    'read_subckt takes the first': ('check_read_subckt_one', {'verify/pex.py': [
        ('    if len(heads) > 1:\n', '    if False:\n')]}),
    'run_lvs reads the first database': ('check_run_lvs_one_database', {'verify/runners.py': [
        ('    if len(dbs) != 1:\n', '    if not dbs:\n')]}),
    'TIE check searches the first DC line': ('check_tie_reads_one_operating_point', {'verify/function.py': [
        ("        y, = echo(out, 'DC', workdir)\n",
         "        y = float(re.search(r'^DC\\s+(\\S+)', out, re.M).group(1))\n")]}),
    'run_wrdata keeps an earlier file': ('check_wrdata_is_this_runs', {'verify/ngspice.py': [
        ('    path.unlink(missing_ok=True)\n', '')]}),
    'sequence check reads the folder\'s seq.dat': ('check_sequence_reads_this_runs_data', {'verify/sequence.py': [
        ('from .ngspice import kit_models, render, run_wrdata\n',
         'from .ngspice import kit_models, render, run_ngspice\n'),
        ("    data = run_wrdata(deck, work, 'seq.dat', name='seq')\n",
         "    run_ngspice(deck, work, name='seq')\n    data = work / 'seq.dat'\n")]}),
    'antenna check keeps the last ANT line': ('check_antenna_reads_one_current_per_bias', {'verify/function.py': [
        ("    rows = records(out, 'ANT', workdir)\n",
         "    rows = {int(ln.split()[1]): [float(ln.split()[2])]\n"
         "            for ln in out.splitlines() if ln.startswith('ANT ')}\n")]}),
}


@pytest.mark.parametrize('plant', sorted(PLANTS))
def test_planted_fault_is_caught(tmp_path, plant):
    planted.caught(tmp_path, __file__, *PLANTS[plant])


def test_unplanted_copy_passes_every_check(tmp_path):
    """The control: the same subprocess on an unedited copy passes every check (a planted fault is caught by its
    check, not by the harness)."""
    planted.control(tmp_path, __file__, CHECKS)
