"""Session fixtures: the library is built once into build/, and the DRC / LVS batches run once; the committed
Liberty corners are characterized again in the background while the other tests run; tests/cpu_stages.py sums
the CPU of each stage."""
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

import cpu_stages  # tests/cpu_stages.py: the CPU of each stage of the session
import opened  # tests/opened.py: every file under tests/ the session opens (checked by test_tracked_files.py)

opened.start()

os.environ.setdefault('PDK_ROOT', '/opt/pdk')
os.environ['PDK'] = 'ihp-sg13g2'
os.environ.setdefault('PYTHON_EXE', '/opt/eda/bin/python')

from odslice import build, parallel  # noqa: E402
from odslice.library import catalog  # noqa: E402
from odslice.verify import cells as verify, pex  # noqa: E402

JOBS = parallel.cpus()
REPO = Path(__file__).resolve().parents[1]
REGENERATED = ('tt_27', 'ss_125')   # the committed corners CI characterizes again


@pytest.fixture(scope='session')
def built():
    res = build.build_all(list(catalog.CELLS), JOBS)
    bad = [r for r in res if 'error' in r]
    assert not bad, bad
    return {r['cell']: r for r in res}


@pytest.fixture(scope='session')
def drc_results(built):
    return verify.drc_batch(list(catalog.CELLS), JOBS)


@pytest.fixture(scope='session')
def lvs_results(built):
    return verify.lvs_all(list(catalog.CELLS), JOBS)


@pytest.fixture(scope='session')
def extracted(built):
    """Magic RC extraction of every cell into build/pex (what the Liberty and the function check simulate)."""
    return pex.extract_all(JOBS, quiet=True)


def _sigint_default():
    """Let SIGINT stop the run (stop() sends it) even when the session was started in the background with SIGINT
    ignored."""
    signal.signal(signal.SIGINT, signal.SIG_DFL)
    signal.pthread_sigmask(signal.SIG_UNBLOCK, {signal.SIGINT})


class Regeneration:
    """`odslice char` of the committed corners running in a background process group."""

    def __init__(self, out):
        self.out, self.corners = out, REGENERATED
        self.log = out / 'char.log'
        header = (REPO / 'views' / f'odslice_{REGENERATED[0]}.lib').read_text()
        mode = re.search(r'Netlists \(ODSLICE_NETLIST=(\w+)\)', header)
        env = dict(os.environ, ODSLICE_NETLIST=mode.group(1) if mode else 'auto')
        # at the session's own priority: CI waits for this run, and a run niced below CI starves on a busy machine
        # (developers' guide, How work gets done)
        cmd = [sys.executable, '-m', 'odslice.cli', 'char', '--out', str(out), '--jobs', str(JOBS)]
        for c in REGENERATED:
            cmd += ['--corner', c]
        with open(self.log, 'w') as log:
            self.proc = subprocess.Popen(cmd, stdout=log, stderr=subprocess.STDOUT, env=env, cwd=REPO,
                                         stdin=subprocess.DEVNULL, start_new_session=True, preexec_fn=_sigint_default)

    def wait(self):
        """The output folder once the run has finished; a failed run fails the test with the end of its log."""
        c0, t0 = cpu_stages.cpu_now(), time.time()
        rc = self.proc.wait()
        cpu_stages.claim('char regeneration', cpu_stages.cpu_now() - c0, time.time() - t0)
        assert rc == 0, f'odslice char exited {rc}; {self.log}:\n' + self.log.read_text()[-3000:]
        return self.out

    def stop(self):
        """A run still going at the end of the session gets odslice's Ctrl-C, which stops its workers and their
        simulators (process groups of their own; tests/test_runs.py proves it), and is waited for: no clock decides
        anything here."""
        if self.proc.poll() is None:
            self.proc.send_signal(signal.SIGINT)
            c0 = cpu_stages.cpu_now()
            self.proc.wait()
            cpu_stages.add('char regeneration', cpu_stages.cpu_now() - c0)


@pytest.fixture(scope='session')
def liberty_regeneration(tmp_path_factory, extracted):
    """The committed corners characterized again from the extracted netlists (with the netlist mode their header
    records) into a temporary folder, by `odslice char` in the background, in a session (and scheduler autogroup)
    of its own at the tests' priority: it shares the CPUs with the rest of the session and takes what the serial
    parts (OpenROAD, ORFS, one-thread checks) leave idle; the tests of tests/char/test_liberty.py wait for it."""
    regen = Regeneration(tmp_path_factory.mktemp('regen'))
    yield regen
    regen.stop()


@pytest.fixture(scope='session', autouse=True)
def _start_liberty_regeneration_early(request):
    """Start the background regeneration as soon as the cells are extracted, when any selected test needs it."""
    if any('liberty_regeneration' in item.fixturenames for item in request.session.items):
        request.getfixturevalue('liberty_regeneration')


def pytest_configure(config):
    """tests/cpu_stages.py: the CPU of each stage against the cost model, printed at the end of the session."""
    config.pluginmanager.register(cpu_stages, 'cpu_stages')


LAST = 'test_tracked_files.py::test_every_file_the_suite_opened_is_tracked'


def pytest_collection_modifyitems(session, config, items):
    """The tests that wait for the background Liberty regeneration run after all the others (whose work then shares
    the CPUs with it instead of following it), and the check of the files the session opened runs last."""
    last = [it for it in items if it.nodeid.endswith(LAST)]
    waiting = [it for it in items if 'liberty_regeneration' in getattr(it, 'fixturenames', ()) and it not in last]
    items[:] = [it for it in items if it not in last and it not in waiting] + waiting + last
