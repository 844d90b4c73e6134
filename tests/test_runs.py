"""Runs that must be repeatable and stoppable: the sweep gives the same numbers twice (its own folder per
temperature), a resumed run never reuses simulator output that did not finish, and Ctrl-C stops every child."""
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from odslice.verify import ngspice

ROOT = Path(__file__).resolve().parent.parent


def _env(build):
    return dict(os.environ, ODSLICE_BUILD=str(build))


def _build_with_cells(tmp_path):
    from odslice.paths import GDS, PEX
    b = tmp_path / 'build'
    b.mkdir()
    (b / 'gds').symlink_to(GDS)
    (b / 'pex').symlink_to(PEX)
    return b


def test_sweep_is_repeatable(tmp_path, extracted):
    b = _build_with_cells(tmp_path)
    cmd = [sys.executable, '-m', 'odslice.cli', 'sweep', 'INV_X1', '--temps', '-40,125', '--jobs', '4']
    runs = [subprocess.run(cmd, capture_output=True, text=True, env=_env(b), cwd=ROOT) for _ in range(2)]
    tables = []
    for r in runs:
        assert r.returncode == 0, r.stderr
        tables.append([ln for ln in r.stdout.splitlines() if ln.startswith(('mos_tt', 'mos_ss'))])
    assert len(tables[0]) == 4 and tables[0] == tables[1], tables


def test_resume_never_reuses_an_unfinished_run(tmp_path, monkeypatch):
    """A deck whose output was cut off (no completion mark) is simulated again under ODSLICE_REUSE=1."""
    deck = '* tiny\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\nquit\n.endc\n.end\n'
    out, ran = ngspice.run(deck, tmp_path / 'w', reuse=True)
    assert ran
    monkeypatch.setenv(ngspice.REUSE_ENV, '1')
    assert ngspice.run(deck, tmp_path / 'w', reuse=True)[1] is False   # finished: reused
    assert ngspice.run(deck, tmp_path / 'w')[1] is True                # a bench that reads files: never reused
    full = (tmp_path / 'w' / 'bench.out').read_text()
    (tmp_path / 'w' / 'bench.out').write_text(full[:len(full) // 2])  # cut off, as by a crash
    assert ngspice.run(deck, tmp_path / 'w', reuse=True)[1] is True    # unfinished: simulated again


def _children_in(folder):
    """PIDs of processes whose working folder lies under folder."""
    out = []
    for p in Path('/proc').iterdir():
        if p.name.isdigit():
            try:
                if str(folder) in os.readlink(p / 'cwd'):
                    out.append(int(p.name))
            except OSError:
                pass
    return out


def _as_from_a_terminal():
    """SIGINT at its default and unblocked in the child, as a shell at a terminal starts a command: a test session
    launched in the background (`cmd &` without job control) ignores SIGINT, and its children inherit that."""
    signal.signal(signal.SIGINT, signal.SIG_DFL)
    signal.pthread_sigmask(signal.SIG_UNBLOCK, {signal.SIGINT})


def _alive(pids):
    """The PIDs that still run: neither gone, nor a zombie, nor with a SIGKILL pending (killed, not yet reaped)."""
    out = []
    for pid in pids:
        try:
            status = Path(f'/proc/{pid}/status').read_text()
        except OSError:
            continue
        fields = dict(ln.split(':', 1) for ln in status.splitlines() if ':' in ln)
        pending = int(fields.get('SigPnd', '0').strip(), 16) | int(fields.get('ShdPnd', '0').strip(), 16)
        if fields.get('State', '').strip()[:1] in ('Z', 'X') or pending & (1 << (signal.SIGKILL - 1)):
            continue
        out.append(pid)
    return out


@pytest.mark.parametrize('trial', range(3))
def test_ctrl_c_stops_characterization(tmp_path, extracted, trial):
    """No clock decides the verdict: the test waits for a simulator to start (or the run to end: a failure), sends
    SIGINT and waits for the exit. A run that ignored Ctrl-C would finish the characterization and exit 0. Three
    trials: the exit once raced the process pool's own exit hook (an OSError traceback on stderr)."""
    b = _build_with_cells(tmp_path)
    p = subprocess.Popen([sys.executable, '-m', 'odslice.cli', 'char', '--corner', 'tt_27', '--out',
                          str(tmp_path / 'lib'), '--jobs', '2'], env=_env(b), cwd=ROOT,
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, preexec_fn=_as_from_a_terminal)
    while not _children_in(b) and p.poll() is None:  # wait for simulators to run
        time.sleep(0.2)
    assert _children_in(b), 'no simulator started'
    p.send_signal(signal.SIGINT)
    _, err = p.communicate()
    assert p.returncode == 130 and 'interrupted' in err and 'Traceback' not in err, err
    assert _alive(_children_in(b)) == [], 'simulators left running after Ctrl-C'
    assert not (tmp_path / 'lib').exists() or not list((tmp_path / 'lib').glob('*.lib'))
