"""Session fixtures: the library is built once into build/, and the DRC / LVS batches run once; the committed
Liberty corners are characterized again in the background while the other tests run."""
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

import pytest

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


def _lowest_group():
    """In the new session's scheduler autogroup (Linux with autogroups: a session competes with the others as one
    group, whatever its processes' nice value), give the group itself the lowest priority; and let SIGINT stop the
    run (stop() sends it) even when the session was started in the background with SIGINT ignored."""
    signal.signal(signal.SIGINT, signal.SIG_DFL)
    signal.pthread_sigmask(signal.SIG_UNBLOCK, {signal.SIGINT})
    try:
        Path('/proc/self/autogroup').write_text('19')
    except OSError:
        pass


class Regeneration:
    """`odslice char` of the committed corners running in a background process group."""

    def __init__(self, out):
        self.out, self.corners = out, REGENERATED
        self.log = out / 'char.log'
        header = (REPO / 'views' / f'odslice_{REGENERATED[0]}.lib').read_text()
        mode = re.search(r'Netlists \(ODSLICE_NETLIST=(\w+)\)', header)
        env = dict(os.environ, ODSLICE_NETLIST=mode.group(1) if mode else 'auto')
        cmd = ['nice', '-n', '19', sys.executable, '-m', 'odslice.cli', 'char', '--out', str(out), '--jobs', str(JOBS)]
        for c in REGENERATED:
            cmd += ['--corner', c]
        with open(self.log, 'w') as log:
            self.proc = subprocess.Popen(cmd, stdout=log, stderr=subprocess.STDOUT, env=env, cwd=REPO,
                                         stdin=subprocess.DEVNULL, start_new_session=True, preexec_fn=_lowest_group)

    def wait(self):
        """The output folder once the run has finished; a failed run fails the test with the end of its log."""
        rc = self.proc.wait()
        assert rc == 0, f'odslice char exited {rc}; {self.log}:\n' + self.log.read_text()[-3000:]
        return self.out

    def stop(self):
        """A run still going at the end of the session gets odslice's Ctrl-C, which stops its workers and their
        simulators (process groups of their own; tests/test_runs.py proves it), and is waited for: no clock decides
        anything here."""
        if self.proc.poll() is None:
            self.proc.send_signal(signal.SIGINT)
            self.proc.wait()


@pytest.fixture(scope='session')
def liberty_regeneration(tmp_path_factory, extracted):
    """The committed corners characterized again from the extracted netlists (with the netlist mode their header
    records) into a temporary folder, by `odslice char` in the background at the lowest priority (nice 19): it
    takes the CPU that the serial parts of the session leave idle (OpenROAD, ORFS, one-thread checks), and the
    tests of tests/char/test_liberty.py wait for it."""
    regen = Regeneration(tmp_path_factory.mktemp('regen'))
    yield regen
    regen.stop()


@pytest.fixture(scope='session', autouse=True)
def _start_liberty_regeneration_early(request):
    """Start the background regeneration as soon as the cells are extracted, when any selected test needs it."""
    if any('liberty_regeneration' in item.fixturenames for item in request.session.items):
        request.getfixturevalue('liberty_regeneration')


LAST = 'test_tracked_files.py::test_every_file_the_suite_opened_is_tracked'


def pytest_collection_modifyitems(session, config, items):
    """The check of the files the session opened runs after every other test."""
    last = [it for it in items if it.nodeid.endswith(LAST)]
    items[:] = [it for it in items if it not in last] + last
