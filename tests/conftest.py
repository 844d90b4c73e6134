"""Session fixtures: the library is built once into build/, and the DRC / LVS batches run once."""
import os

import pytest

os.environ.setdefault('PDK_ROOT', '/opt/pdk')
os.environ['PDK'] = 'ihp-sg13g2'
os.environ.setdefault('PYTHON_EXE', '/opt/eda/bin/python')

from odslice import build, parallel  # noqa: E402
from odslice.library import catalog  # noqa: E402
from odslice.verify import cells as verify, pex  # noqa: E402

JOBS = parallel.cpus()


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
