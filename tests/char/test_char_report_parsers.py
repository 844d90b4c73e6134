"""Readers of ngspice output in odslice/char where a result can appear more than once (issue 45, item 4): the
independent check bench (measure/resim.py), the C*dV/Iavg bench (measure/cdv.py), the level-shifter benches
(levelshift.py), and the wrdata files of the crowbar and driver benches (one left by an earlier run in the same
folder). Each check runs the bench with a fake simulator that prints one result twice, unequal, in both orders, or
writes no data file beside an earlier run's: an OdsliceError naming the run folder, never the first, the last or the
earlier one. Planted faults: copies of the package whose call site reads one of them fail the check
(tests/planted.py). No build and no simulator needed."""
import pytest

import planted
from odslice.char import crowbar, driverbench, levelshift
from odslice.char.measure import cdv, resim
from odslice.tech.corners import corner
from odslice.verify import ngspice


def _printing(stdout):
    """A fake ngspice run: the bench's deck is rendered as usual, ngspice 'prints' STDOUT."""
    return lambda deck, workdir, name='bench', reuse=False: stdout


# the independent check bench's four measurements, as ngspice 45 prints them in batch mode
RESIM = {'din': 'din                 =  1.020088e-10 targ=  3.510088e-10 trig=  2.490000e-10',
         'dback': 'dback               =  8.878868e-11 targ=  9.047888e-09 trig=  8.959099e-09',
         'sin': 'sin                 =  9.139653e-11 targ=  3.880000e-10 trig=  2.966035e-10',
         'sback': 'sback               =  7.147997e-11 targ=  9.101000e-09 trig=  9.029520e-09'}


def check_resim_one_measurement(tmp):
    """din printed twice (0.10 ns and 2.5 ns) in both orders: an error; each once: the four figures in ns."""
    slow = 'din                 =  2.500000e-09 targ=  2.749000e-09 trig=  2.490000e-10'
    for first, second in planted.both_orders(RESIM['din'], slow):
        out = '\n'.join([first, *list(RESIM.values())[1:], second, 'Stack = 0 bytes.'])
        with planted.patched(resim, 'run_ngspice', _printing(out)):
            err = planted.refused(lambda: resim.resim('INV_X1', 'tt_27', 0.1, 0.01, tmp))
        assert 'measurement din printed twice' in err and str(tmp) in err, err
    with planted.patched(resim, 'run_ngspice', _printing('\n'.join(RESIM.values()))):
        arc, got = resim.resim('INV_X1', 'tt_27', 0.1, 0.01, tmp)
    assert sorted(got) == ['cell_fall', 'cell_rise', 'fall_transition', 'rise_transition']
    assert sorted(round(v, 6) for v in got.values()) == [0.07148, 0.088789, 0.091397, 0.102009], got


def check_cdv_one_line_per_tag(tmp):
    """TRAN printed twice (two unequal delay pairs) in both orders: an error, never one pair used."""
    dc = 'DC1 -3.34628e-04\nDC2 4.67122e-04'
    for first, second in planted.both_orders('TRAN 8.56882e-11 6.39105e-11 2.1e-14 -1.9e-14',
                                             'TRAN 4.0e-10 3.0e-10 2.1e-14 -1.9e-14'):
        with planted.patched(cdv, 'run_ngspice', _printing(f'{first}\n{dc}\n{second}\n')):
            err = planted.refused(lambda: cdv.cdv_iavg('INV_X1', 'tt_27', 0.01, tmp))
        assert err.startswith('2 TRAN lines') and str(tmp) in err, err
    with planted.patched(cdv, 'run_ngspice', _printing(f'TRAN 8.56882e-11 6.39105e-11 2.1e-14 -1.9e-14\n{dc}\n')):
        res = cdv.cdv_iavg('INV_X1', 'tt_27', 0.01, tmp)
    assert sorted(round(r['simulated'] * 1e12, 2) for r in res.values()) == [63.91, 85.69], res


def check_levelshift_one_measurement(tmp):
    """The VDD-min bench: y3 (a sample that must be high) printed twice, 3.29 V and 0.4 V, in both orders."""
    c = corner('tt_27')
    net = ('.subckt LSUP_X1 A Y VSS VDDIO VDD\n.ends', 'a test netlist', ['A', 'Y', 'VSS', 'VDDIO', 'VDD'], 10)
    ys = ['y2 = 1.0e-03', 'y4 = 2.0e-03', 'y5 = 3.29e+00', 'tr = 5.41e-10', 'tf = 6.32e-10']
    for first, second in planted.both_orders('y3 = 3.29e+00', 'y3 = 4.0e-01'):
        out = '\n'.join([ys[0], first, *ys[1:], second])
        with planted.patched(levelshift, 'run', lambda deck, work, name: (out, True)):
            err = planted.refused(lambda: levelshift.sim('LSUP_X1', c, c['vdd'], 'func', 'test', net))
        assert 'measurement y3 printed twice' in err, err
    with planted.patched(levelshift, 'run', lambda deck, work, name: ('\n'.join(ys + ['y3 = 3.29e+00']), True)):
        got = levelshift.sim('LSUP_X1', c, c['vdd'], 'func', 'test', net)
    assert levelshift.switches(got, c['vddio']) and got['tr'] == 5.41e-10, got


# ------------------------------------------------------------------------------------------ wrdata files
def _crowbar_dat(i_ma):
    """crowbar.dat (wr_singlescale, wr_vecnames) over the bench's 41.2 ns with i_ma through both output devices."""
    rows = [f'{k * 1e-10:.4e} 0 0 0 0 {i_ma * 1e-3:g} {i_ma * 1e-3:g}' for k in range(413)]
    return '\n'.join(['time v(a) v(pg) v(ng) v(pad) i(vpsense) i(vnsense)'] + rows) + '\n'


def check_crowbar_reads_this_runs_data(tmp):
    """A crowbar.dat left by an earlier run (1 mA or 2 mA of crowbar) and none written now: an error; this run's own
    file is what the figures come from."""
    work = tmp / 'PREDRV_X1_tt_27'
    for earlier, now in planted.both_orders(1.0, 2.0):
        work.mkdir(exist_ok=True)
        (work / 'crowbar.dat').write_text(_crowbar_dat(earlier))
        with planted.patched(ngspice, 'run', planted.ngspice_writing({})):
            err = planted.refused(lambda: crowbar.simulate('PREDRV_X1', 'tt_27', tmp))
        assert err.startswith(f'ngspice wrote no crowbar.dat in {work}'), err
        with planted.patched(ngspice, 'run', planted.ngspice_writing({'crowbar.dat': _crowbar_dat(now)})):
            res = crowbar.simulate('PREDRV_X1', 'tt_27', tmp)
        assert [round(res[e]['peak_ma'], 6) for e in ('rise', 'fall')] == [now, now], res


def check_driver_bench_reads_this_runs_data(tmp):
    """drv.dat left by an earlier run (pad at 3.3 V or at 0 V) and none written now: an error."""
    def dat(v):
        return 'time v(a) v(pad) i(vvddio)\n' + ''.join(f'{k * 1e-9:g} 0 {v} -1e-3\n' for k in range(5))
    for earlier, now in planted.both_orders(3.3, 0.0):
        (tmp / 'drv.dat').write_text(dat(earlier))
        with planted.patched(ngspice, 'run', planted.ngspice_writing({})):
            err = planted.refused(lambda: driverbench._run('* deck', tmp))
        assert err.startswith(f'ngspice wrote no drv.dat in {tmp}'), err
        with planted.patched(ngspice, 'run', planted.ngspice_writing({'drv.dat': dat(now)})):
            t, _, vpad, _ = driverbench._run('* deck', tmp)
        assert list(t) == [0, 1, 2, 3, 4] and set(vpad) == {now}, vpad


CHECKS = sorted(n for n in dir() if n.startswith('check_'))


@pytest.mark.parametrize('check', CHECKS)
def test_reader(check, tmp_path):
    globals()[check](tmp_path)


# ------------------------------------------------------------------------------------------ planted faults
MEAS = "re.finditer(r'^(\\w+)\\s*=\\s*([-+0-9.eE]+)', %s, re.M)"   # the measurement lines, as the readers had it
_FIRST = '{m.group(1): float(m.group(2)) for m in reversed(list(' + MEAS + '))}'
PLANTS = {   # each call site as it was before issue 45: resim and cdv took the first line, levelshift the last
    'resim searches the first line': ('check_resim_one_measurement', {'char/measure/resim.py': [
        ('from pathlib import Path\n', 'import re\nfrom pathlib import Path\n'),
        ('    found = meas(run_ngspice(deck, workdir), workdir)\n',
         '    found = ' + _FIRST % 'run_ngspice(deck, workdir)' + '\n')]}),
    'cdv searches the first line': ('check_cdv_one_line_per_tag', {'char/measure/cdv.py': [
        ('from pathlib import Path\n', 'import re\nfrom pathlib import Path\n'),
        ("    rec = {tag: echo(out, tag, workdir) for tag in ('TRAN', 'DC1', 'DC2')}\n",
         "    rec = {tag: [float(x) for x in re.search(rf'^{tag} (.*)$', out, re.M).group(1).split()]\n"
         "           for tag in ('TRAN', 'DC1', 'DC2')}\n")]}),
    'crowbar reads the folder\'s crowbar.dat': ('check_crowbar_reads_this_runs_data', {'char/crowbar.py': [
        ('from ..verify.ngspice import render, run_wrdata\n',
         'from ..verify.ngspice import render, run_ngspice, run_wrdata\n'),
        ("    work = Path(workroot or BUILD / 'crowbar') / f'{driver}_{corner_name}'\n"
         "    d = np.loadtxt(run_wrdata(deck, work, 'crowbar.dat'), skiprows=1)\n",
         "    work = Path(workroot or BUILD / 'crowbar') / f'{driver}_{corner_name}'\n"
         "    run_ngspice(deck, work)\n    d = np.loadtxt(work / 'crowbar.dat', skiprows=1)\n")]}),
    'driver bench reads the folder\'s drv.dat': ('check_driver_bench_reads_this_runs_data', {'char/driverbench.py': [
        ('from ..verify.ngspice import kit_models, render, run_wrdata\n',
         'from ..verify.ngspice import kit_models, render, run_ngspice, run_wrdata\n'),
        ("    d = np.loadtxt(run_wrdata(deck, workdir, 'drv.dat'), skiprows=1)\n",
         "    run_ngspice(deck, workdir)\n    d = np.loadtxt(Path(workdir) / 'drv.dat', skiprows=1)\n")]}),
    'levelshift keeps the last line': ('check_levelshift_one_measurement', {'char/levelshift.py': [
        ('    return meas(stdout, work)\n',
         '    return {m.group(1): float(m.group(2)) for m in ' + MEAS % 'stdout' + '}\n')]}),
}


@pytest.mark.parametrize('plant', sorted(PLANTS))
def test_planted_fault_is_caught(tmp_path, plant):
    planted.caught(tmp_path, __file__, *PLANTS[plant])


def test_unplanted_copy_passes_every_check(tmp_path):
    """The control: an unedited copy passes every check in the same subprocess."""
    planted.control(tmp_path, __file__, CHECKS)
