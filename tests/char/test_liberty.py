"""The committed Liberty views: readable by liberty-parser and OpenSTA, consistent with an independent
re-simulation, and reproducible byte for byte."""
import concurrent.futures as cf
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from odslice import parallel
from odslice.char import characterize, liberty
from odslice.char.arcs import arcs, cell_outputs
from odslice.char.measure.cdv import cdv_iavg
from odslice.char.measure.resim import resim
from odslice.char.netlists import NETLIST_ENV
from odslice.library import catalog
from odslice.library.function import cell_inputs

REPO = Path(__file__).resolve().parents[2]
COMMITTED = ('tt_27', 'ss_125')
LIBS = [REPO / 'views' / f'odslice_{c}.lib' for c in COMMITTED]
CHECK_SLEW, CHECK_LOAD = 0.3, 0.07  # off-grid: between slews 0.2/0.5 ns and loads 0.04/0.1 pF
TOL = 0.10
LOGIC = sorted(c for c, e in catalog.CELLS.items() if e['kind'] == 'logic')
QUANTITIES = ('cell_rise', 'cell_fall', 'rise_transition', 'fall_transition')


def _need_kit():
    assert shutil.which('ngspice') and os.environ.get('PDK_ROOT'), 'ngspice and PDK_ROOT are required'


# --- reading back -------------------------------------------------------------------------------------

def _floats(text):
    return [float(x) for x in str(text).strip('"').split(',')]


def read_tables(path):
    """{(cell, related pin, output pin): {quantity: (index_1, index_2, rows)}} via liberty-parser."""
    lib = parse_liberty(Path(path).read_text())
    out = {}
    for cell in lib.get_groups('cell'):
        for pin in cell.get_groups('pin'):
            for timing in pin.get_groups('timing'):
                key = (str(cell.args[0]).strip('"'), str(timing['related_pin']).strip('"'), str(pin.args[0]).strip('"'))
                out[key] = {}
                for q in QUANTITIES:
                    t = timing.get_groups(q)[0]
                    rows = [_floats(r) for r in t.get_attributes('values')[0]]
                    out[key][q] = (_floats(t.get_attributes('index_1')[0][0]),
                                   _floats(t.get_attributes('index_2')[0][0]), rows)
    return lib, out


def bilinear(table, x, y):
    xs, ys, rows = table
    i = max(k for k in range(len(xs) - 1) if xs[k] <= x)
    j = max(k for k in range(len(ys) - 1) if ys[k] <= y)
    fx = (x - xs[i]) / (xs[i + 1] - xs[i])
    fy = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - fx) * (1 - fy) * rows[i][j] + fx * (1 - fy) * rows[i + 1][j]
            + (1 - fx) * fy * rows[i][j + 1] + fx * fy * rows[i + 1][j + 1])


@pytest.mark.parametrize('path', LIBS, ids=COMMITTED)
def test_liberty_parser_reads_every_cell(path):
    lib, tables = read_tables(path)
    names = sorted(str(c.args[0]).strip('"') for c in lib.get_groups('cell'))
    assert names == sorted(catalog.CELLS)
    for cell in LOGIC:
        pins = {str(p.args[0]).strip('"') for c in lib.get_groups('cell') if str(c.args[0]).strip('"') == cell
                for p in c.get_groups('pin')}
        assert pins == set(cell_inputs(cell)) | set(cell_outputs(cell)), cell
        for a in arcs(cell):
            assert (cell, a.pin, a.out) in tables, (cell, a.pin, a.out)


@pytest.mark.parametrize('path', LIBS, ids=COMMITTED)
def test_opensta_reads_every_cell(path, tmp_path):
    name = path.stem
    tcl = tmp_path / 'read.tcl'
    tcl.write_text(f'read_liberty {path}\n' + ''.join(f'report_lib_cell {name}/{c}\n' for c in sorted(catalog.CELLS)))
    res = subprocess.run(['sta', '-no_init', '-exit', str(tcl)], capture_output=True, text=True, timeout=120)
    out = res.stdout + res.stderr
    assert res.returncode == 0, f'sta exit {res.returncode} (139 = segfault, e.g. a function naming a missing pin)'
    assert not re.search(r'Warning|Error', out), out
    for cell in catalog.CELLS:
        assert re.search(rf'^Cell {cell}$', out, re.M), f'no report for {cell}'


# --- independent re-simulation ------------------------------------------------------------------------

@pytest.fixture(scope='module')
def resims(tmp_path_factory, extracted):
    """{(corner, cell): (arc, measured)} from the independent PWL bench at the off-grid point.
    The netlist choice follows the committed Liberty header."""
    _need_kit()
    root = tmp_path_factory.mktemp('resim')
    jobs = [(c, cell) for c in COMMITTED for cell in LOGIC]
    with _netlist_mode_of(LIBS[0]), cf.ThreadPoolExecutor(parallel.cpus()) as pool:
        res = pool.map(lambda j: resim(j[1], j[0], CHECK_SLEW, CHECK_LOAD, root / j[0]), jobs)
        return dict(zip(jobs, res))


def compare(lib_path, corner_name, resims_):
    """[(cell, quantity, table value, simulated, rel error)] for every error above TOL."""
    _, tables = read_tables(lib_path)
    bad = []
    for (c, cell), (arc, meas) in sorted(resims_.items()):
        if c != corner_name:
            continue
        for q in QUANTITIES:
            want = bilinear(tables[(cell, arc.pin, arc.out)][q], CHECK_SLEW, CHECK_LOAD)
            err = abs(want - meas[q]) / abs(meas[q])
            if err > TOL:
                bad.append((cell, q, want, meas[q], err))
    return bad


@pytest.mark.parametrize('corner_name', COMMITTED)
def test_tables_match_independent_resimulation(corner_name, resims):
    path = REPO / 'views' / f'odslice_{corner_name}.lib'
    assert compare(path, corner_name, resims) == []
    assert sum(c == corner_name for c, _ in resims) == len(LOGIC)


def test_halved_delay_fails_resimulation(resims, tmp_path):
    """Halve the cell_rise entry of NAND2_X1 (A) nearest the check point in a copy: the comparison must fail."""
    src = REPO / 'views' / 'odslice_tt_27.lib'
    text = src.read_text()
    cell = re.search(r'  cell \(NAND2_X1\) \{.*?\n  \}\n', text, re.S)
    table = re.search(r'related_pin : "A";.*?cell_rise \(delay_7x7\) \{.*?values \( \\\n(.*?)\);', cell.group(0), re.S)
    rows = table.group(1).split('\n')
    # the check point lies between slew rows 3/4 (0.2, 0.5 ns) and load columns 3/4 (0.04, 0.1 pF):
    # entry (row 3: slew 0.2, column 4: load 0.1) carries bilinear weight 2/3 * 1/2 = 1/3 and is larger
    # than the interpolated value, so halving it lowers the interpolation by more than 1/6
    vals = re.search(r'"(.*)"', rows[3]).group(1).split(', ')
    vals[4] = f'{float(vals[4]) / 2:.4g}'
    rows[3] = re.sub(r'".*"', '"' + ', '.join(vals) + '"', rows[3])
    new_cell = cell.group(0).replace(table.group(1), '\n'.join(rows))
    damaged = tmp_path / 'odslice_tt_27.lib'
    damaged.write_text(text.replace(cell.group(0), new_cell))
    assert compare(src, 'tt_27', resims) == []
    bad = compare(damaged, 'tt_27', resims)
    assert [(b[0], b[1]) for b in bad] == [('NAND2_X1', 'cell_rise')]


# --- C*dV/Iavg -----------------------------------------------------------------------------------------

def test_cdv_iavg_estimate_is_close_to_simulation(tmp_path):
    _need_kit()
    res = cdv_iavg('INV_X1', 'tt_27', load=0.05, workroot=tmp_path)
    assert set(res) == {'rise', 'fall'}
    for r in res.values():
        assert 0 < r['c_intrinsic'] < r['c_load']
        assert 0.7 < r['ratio'] < 1.3, r  # first-order estimate; a fast input keeps it near the simulation


# --- reproducibility -----------------------------------------------------------------------------------

class _netlist_mode_of:
    """Context: set ODSLICE_NETLIST to the mode recorded in a Liberty header."""

    def __init__(self, lib_path):
        m = re.search(r'Netlists \(ODSLICE_NETLIST=(\w+)\)', Path(lib_path).read_text())
        self.mode = m.group(1) if m else 'auto'

    def __enter__(self):
        self.old = os.environ.get(NETLIST_ENV)
        os.environ[NETLIST_ENV] = self.mode
        return self

    def __exit__(self, *exc):
        if self.old is None:
            os.environ.pop(NETLIST_ENV, None)
        else:
            os.environ[NETLIST_ENV] = self.old


# --- regeneration ----------------------------------------------------------------------------------------

@pytest.fixture(scope='module')
def regenerated(tmp_path_factory, extracted):
    """Both committed corners characterized again from the extracted netlists into a temporary folder."""
    out = tmp_path_factory.mktemp('regen')
    with _netlist_mode_of(LIBS[0]):
        characterize.main(list(COMMITTED), jobs=parallel.cpus(), outdir=out)
    return out


@pytest.mark.parametrize('corner_name', COMMITTED)
def test_liberty_regenerates_byte_identical(regenerated, corner_name):
    committed = (REPO / 'views' / f'odslice_{corner_name}.lib').read_text()
    fresh = (regenerated / f'odslice_{corner_name}.lib').read_text()
    assert 'extracted (build/pex)' in fresh and ' 0 extracted' not in fresh  # signed off on extracted netlists
    assert liberty.diff_liberty(committed, fresh) == []
    assert committed == fresh


def test_halved_delay_differs_from_regenerated(regenerated):
    """A copy of the regenerated tt_27 file with one NAND2_X1 cell_rise entry halved: the comparison names it."""
    fresh = (regenerated / 'odslice_tt_27.lib').read_text()
    lines = fresh.splitlines(keepends=True)
    where = liberty.where_lines(lines)
    k = next(i for i, w in enumerate(where) if w == ('NAND2_X1', 'A', 'cell_rise') and lines[i].lstrip().startswith('"'))
    vals = re.search(r'"(.*)"', lines[k]).group(1).split(', ')
    vals[3] = liberty.fmt(float(vals[3]) / 2)
    lines[k] = re.sub(r'".*"', '"' + ', '.join(vals) + '"', lines[k])
    damaged = ''.join(lines)
    diff = liberty.diff_liberty(damaged, fresh)
    assert [d[:3] for d in diff] == [('NAND2_X1', 'A', 'cell_rise')]


# --- datasheets ----------------------------------------------------------------------------------------

def test_committed_datasheet_for_every_cell():
    """views/datasheets/NAME.md for every catalog cell, with a timing row for every arc at both corners."""
    for cell, e in catalog.CELLS.items():
        path = REPO / 'views' / 'datasheets' / f'{cell}.md'
        assert path.is_file(), f'{path} missing: run python -m odslice.views.datasheet'
        text = path.read_text()
        assert text.startswith(f'# {cell}\n') and 'Footprint:' in text
        if e['kind'] == 'logic':
            for c in COMMITTED:
                for a in arcs(cell):
                    assert re.search(rf'^\| {c} \| {a.pin} -> {a.out} \| \d+ / \d+ \|', text, re.M), (cell, c, a)
            assert 'C*dV/Iavg' in text


def test_datasheets_regenerate_identically(extracted):
    """Every committed datasheet equals a fresh render (the main job's `make datasheets` leaves them unchanged)."""
    from odslice.views import datasheet
    stale = [c for c in catalog.CELLS
             if datasheet.render(c) != (REPO / 'views' / 'datasheets' / f'{c}.md').read_text()]
    assert stale == [], f'stale datasheets (run make datasheets): {stale}'
