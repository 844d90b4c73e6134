"""The same Liberty on a slow, loaded machine: no clock decides a characterization result. Two cells at tt_27 are
characterized in a child pinned to one core beside a CPU-bound competitor on that same core (each gets about half
of it); their cell groups equal the committed Liberty's, byte for byte. (The whole library is characterized again
beside the other tests by tests/conftest.py and compared in test_liberty.py.)"""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
CELLS = ('INV_X1', 'NOR2_X1')
CHILD = '''
import json, sys
from odslice.char import characterize, liberty
cells = sys.argv[2:]
results, _ = characterize.run_pool(characterize.corner_jobs('tt_27', cells), 1)
open(sys.argv[1], 'w').write(json.dumps({c: liberty.cell_group(c, results) for c in cells}))
'''


def test_liberty_cells_same_on_a_loaded_core(extracted, tmp_path):
    from odslice.paths import GDS, PEX
    build = tmp_path / 'build'
    build.mkdir()
    (build / 'gds').symlink_to(GDS)
    (build / 'pex').symlink_to(PEX)
    committed = (REPO / 'views' / 'odslice_tt_27.lib').read_text()
    mode = re.search(r'Netlists \(ODSLICE_NETLIST=(\w+)\)', committed)
    env = dict(os.environ, ODSLICE_BUILD=str(build), ODSLICE_NETLIST=mode.group(1) if mode else 'auto')
    env.pop('ODSLICE_REUSE', None)
    core = str(min(os.sched_getaffinity(0)))
    taskset = [shutil.which('taskset'), '-c', core]
    competitor = subprocess.Popen(taskset + [sys.executable, '-c', 'while True: pass'])
    try:
        out = tmp_path / 'groups.json'
        r = subprocess.run(taskset + [sys.executable, '-c', CHILD, str(out), *CELLS], env=env, cwd=REPO,
                           capture_output=True, text=True)
        still_competing = competitor.poll() is None
    finally:
        competitor.kill()
        competitor.wait()
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-3000:]
    assert still_competing, 'the competitor ended before the characterization did'
    fresh = json.loads(out.read_text())
    for cell in CELLS:
        start = committed.index(f'  cell ({cell}) {{\n')
        assert fresh[cell].startswith(f'  cell ({cell}) {{\n') and fresh[cell].count('cell_rise') >= 1
        assert committed[start:start + len(fresh[cell])] == fresh[cell], cell
        assert committed[start + len(fresh[cell]):].startswith(('  cell (', '}')), cell
