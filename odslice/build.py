"""`odslice build`: the one module that chooses a cell's layout path. It sits above layout and verify.

Logic and tie cells: LibreCell's lclayout plus our post-pass first; the result is accepted only when the kit DRC
(every rule set) is zero and LVS matches in the cell's context row. Otherwise the klayout.db generator draws the
cell, with the reason recorded in views/layout_paths.json. Every cell the build writes is then checked the same way,
so a build that exits 0 has produced only DRC-clean, LVS-matched cells; the verification step that follows finds
those verdicts in its cache (same bytes, same deck) instead of running the kit again.

Only lclayout's own failure, or a DRC/LVS verdict against its layout, leads to the fallback. A broken environment
(no PYTHON_EXE, no kit, a runner that did not finish) is an error of the build, never a reason to switch paths.
No time decides a path: lclayout runs to its end (its CPU-time hang guard firing is an error, odslice.toolrun), and
the cells lclayout fails on or needs far too long for are the catalog's measured choice ('layout' entries, _plan).
The seconds in the results are information only.
"""
import fcntl
import json
import os
import shutil
import time
from contextlib import contextmanager
from pathlib import Path

import klayout.db as kdb

from . import parallel
from .errors import OdsliceError
from .layout import drivers, generator, lclayout, levelshifter
from .layout.lclayout import LclayoutFailed
from .library import catalog
from .library.function import check_cell
from .paths import BUILD, GDS, LAYOUT_PATHS, VERIFY
from .tech import template
from .tech.layers import DBU, LAYERS
from .verify import cells as vcells, frame
from .verify import runners
from .tech.layers import write_gds
from .verify.context import PROBE, context_gds

LCLAYOUT_WORK = BUILD / 'lclayout_flow'
LAYOUT_ENV = 'ODSLICE_LAYOUT'  # 'lclayout' (no fallback: fail if rejected), 'klayout.db', unset: both
ROW_KINDS = ('logic', 'tie', 'seq')  # cells lclayout may draw (level shifters: two wells, thin oxide: no)


@contextmanager
def _cell_lock(name):
    """One builder per cell at a time, across processes (two `odslice build X` never share X's work folder)."""
    lock = BUILD / 'locks' / f'{name}.lock'
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, 'w') as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(fh, fcntl.LOCK_UN)


def _force():
    force = os.environ.get(LAYOUT_ENV) or None
    if force not in (None, 'lclayout', 'klayout.db'):
        raise OdsliceError(f"{LAYOUT_ENV}={force}: use 'lclayout' or 'klayout.db' (or leave it unset)")
    return force


def _plan(name, force):
    """('lclayout', '') when lclayout is to be tried, else ('klayout.db', reason)."""
    e = catalog.entry(name)
    if e['kind'] == 'ls':
        return 'klayout.db', 'level shifter: thin-oxide core stage in a VDD NWell island (layout.levelshifter)'
    if e['kind'] not in ROW_KINDS:
        return 'klayout.db', f"{e['kind']} cell: klayout.db template"
    if force == 'klayout.db':
        return 'klayout.db', f'{LAYOUT_ENV}=klayout.db'
    if e.get('layout') and force is None:  # a catalog 'layout' entry skips an lclayout attempt known to fail
        return 'klayout.db', f"catalog: {e['layout']}"
    return 'lclayout', ''


# ---------------------------------------------------------------------------------------------- drawing
def _lclayout_candidate(name):
    """lclayout + post-pass into build/lclayout_flow/NAME/NAME.gds: (gds, note), or LclayoutFailed."""
    with _cell_lock(name):
        work = LCLAYOUT_WORK / name
        raw = lclayout.run(name, work / 'raw')  # runs to its end; a hang guard firing is an error (toolrun)
        pp = lclayout.postpass(raw, name, work / f'{name}.gds')
    note = ('Metal2 pin stripes' if not pp['pads'] else
            f"Metal2 stripes {','.join(pp['stripes']) or '-'}, 0.38 pads {','.join(pp['pads'])}")
    return pp['gds'], note


def _draw_klayout_db(name, out_dir):
    with _cell_lock(name):
        gen = levelshifter if catalog.entry(name)['kind'] == 'ls' else generator
        layout, note = gen.generate(name)
        gds = write_gds(layout, Path(out_dir) / f'{name}.gds')
    return gds, note


def _width(gds, name):
    ly = kdb.Layout()
    ly.read(str(gds))
    return round(kdb.Region(ly.cell(name).shapes(ly.layer(*LAYERS['prBoundary']))).bbox().width() * DBU, 3)


def _try(job):
    """Worker: draw one cell by its planned path. Returns a result dict; LclayoutFailed is a result, not an error
    (toolrun.HangGuard, lclayout's CPU-time hang guard firing, is an error: it propagates, no fallback)."""
    name, path, out_dir = job
    t0 = time.time()
    if path == 'lclayout':
        try:
            gds, note = _lclayout_candidate(name)
        except LclayoutFailed as err:
            return dict(cell=name, failed=f'lclayout: {err.reason}', seconds=time.time() - t0)
    else:
        gds, note = _draw_klayout_db(name, out_dir)
    return dict(cell=name, gds=str(gds), note=note, seconds=time.time() - t0)


# ---------------------------------------------------------------------------------------------- checking
def _check(names, gds_of, jobs, log):
    """{name: reason or ''}: kit DRC in context (batched) and kit LVS of each (name, GDS). '' is a pass."""
    rows = {n: context_gds(n, VERIFY / 'build' / n, gds_of[n]) for n in names}
    drc = dict(zip(rows, vcells.drc_rows(list(rows.values()), jobs, log)))
    bad = {}
    for n in rows:
        if sum(drc[n].values()):
            bad[n] = 'DRC ' + ', '.join(f'{k} x{v}' for k, v in sorted(drc[n].items()))
    todo = [(n, gds_of[n]) for n in names if n not in bad]  # a layout that failed DRC is rejected already
    for (n, _), (match, problems), err in parallel.run(_lvs_job, todo, jobs, 'LVS ', log,
                                                       lambda r: 'match' if r[0] else 'MISMATCH'):
        if err:
            raise err
        if not match:
            bad[n] = 'LVS ' + '; '.join(problems[:3])
    return {n: bad.get(n, '') for n in names}


def _lvs_job(job):
    name, gds = job
    return vcells.lvs_cell(name, gds, VERIFY / 'build' / name)


# ---------------------------------------------------------------------------------------------- the build
def build_all(names, jobs=0, log=parallel.say, out_dir=GDS):
    """Build cells: draw, check, fall back where lclayout's layout is rejected, check the fallbacks. Returns
    one dict per cell (cell, gds, width, path, reason, note, seconds; 'error' when the cell could not be made
    clean). Environment errors raise OdsliceError."""
    names = list(dict.fromkeys(names))  # a cell named twice is built once
    for n in names:
        check_cell(n)  # the CDL and the catalog agree (pins, function), before anything is drawn
    force = _force()
    t0 = time.time()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    # TAP (every context row's neighbour) and INV_X1 (beside which TAP and FILL are checked) are built too
    # when they are missing; the TAP is drawn first
    asked = names
    names = [n for n in ('TAP', PROBE) if n not in names and not (GDS / f'{n}.gds').is_file()] + names
    plan = {n: _plan(n, force) for n in names}
    res = {}
    for n in [n for n in names if catalog.entry(n)['kind'] == 'tap']:
        r = _try((n, 'klayout.db', out_dir))
        res[n] = dict(r, path='klayout.db', reason=plan[n][1])
    if log:
        log(f'build: {len(names)} cells, {sum(p == "lclayout" for p, _ in plan.values())} tried with lclayout first')
    todo = [(n, plan[n][0], out_dir) for n in names if n not in res]
    for (n, path, _), r, err in parallel.run(_try, todo, jobs, 'draw ', log, lambda r: r.get('failed') or r['note']):
        if err:
            raise err
        res[n] = dict(r, path=path, reason=plan[n][1])
    # check lclayout's layouts; the rejected ones are drawn by klayout.db instead
    cand = [n for n in names if res[n]['path'] == 'lclayout' and 'gds' in res[n]]
    if cand:
        verdict = _check(cand, {n: res[n]['gds'] for n in cand}, jobs, log)
        for n in cand:
            if verdict[n]:
                res[n].update(failed=f'lclayout: {verdict[n]}', gds=None)
            else:
                shutil.copyfile(res[n]['gds'], out_dir / f'{n}.gds')
                res[n].update(gds=str(out_dir / f'{n}.gds'), reason='DRC clean, LVS match in context')
    redo = [n for n in names if res[n].get('failed')]
    if redo and force == 'lclayout':
        raise OdsliceError('; '.join(f"{n}: {res[n]['failed']}" for n in redo) + f' ({LAYOUT_ENV}=lclayout: no fallback)')
    for (n, _, _), r, err in parallel.run(_try, [(n, 'klayout.db', out_dir) for n in redo], jobs, 'klayout.db ',
                                          log, lambda r: r['note']):
        if err:
            raise err
        res[n] = dict(r, path='klayout.db', reason=res[n]['failed'], seconds=res[n]['seconds'] + r['seconds'])
    # every cell not yet checked (klayout.db drawings, fallbacks, TAP, FILL) is checked now
    rest = [n for n in names if not (res[n]['path'] == 'lclayout' and n in cand)]
    verdict = _check(rest, {n: Path(res[n]['gds']) for n in rest}, jobs, log) if rest else {}
    out = []
    for n in names:
        r = res[n]
        r['width'] = _width(r['gds'], n)
        r['height'] = template()['row_height']
        if verdict.get(n):
            r['error'] = f'{n}: the {r["path"]} layout is not clean: {verdict[n]}; see {VERIFY / "build" / n}'
        problems = frame.check(r['gds'], n)
        if problems:  # DRC and LVS cannot see a cell that lacks its rails or wells in a row: its frame is checked
            r['error'] = f'{n}: the {r["path"]} layout cannot abut in a row: ' + '; '.join(problems)
        r['seconds'] = round(r['seconds'], 2)
        (out_dir / f'{n}.json').write_text(json.dumps(
            {k: r.get(k) for k in ('cell', 'path', 'reason', 'seconds', 'width', 'note')}, indent=1) + '\n')
        out.append(r)
        if log:
            log(f"{n}: {r.get('error') or r['path']}, {r['width']:.2f} um wide ({r['note']})"
                + (f" [{r['reason']}]" if r['reason'] else ''))
    if log:
        bad = sum('error' in r for r in out)
        log(f'build: {len(out) - bad} of {len(out)} cells clean in {time.time() - t0:.0f} s')
    return sorted((r for r in out if r['cell'] in asked), key=lambda r: list(catalog.CELLS).index(r['cell']))


def build_cell(name, out_dir=GDS):
    """Build one cell (see build_all); returns its result dict."""
    return build_all([name], jobs=1, log=None, out_dir=out_dir)[0]


def write_paths(results, path=LAYOUT_PATHS):
    """views/layout_paths.json: {cell: {path, reason}} for the built cells, merged into the existing file
    (a partial build keeps the other cells' entries), sorted keys: the README reads it."""
    data = json.loads(path.read_text()) if path.exists() else {}
    for r in results:
        if 'error' not in r:
            data[r['cell']] = {'path': r['path'], 'reason': r['reason']}
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + '.tmp')
    tmp.write_text(json.dumps(dict(sorted(data.items())), indent=1, sort_keys=True) + '\n')
    tmp.replace(path)
    return path


def main(cells, all_cells=False, jobs=0):
    names = list(catalog.CELLS) if all_cells or not cells else cells
    res = build_all(names, jobs)
    bad = [r for r in res if 'error' in r]
    if bad:
        for r in bad:
            print(f"odslice: build failed: {r['error']}")
        return 1
    write_paths(res)
    return 0


# ---------------------------------------------------------------------------------------------- driver blocks
def build_driver(name):
    """Draw a driver block into build/drivers/NAME.gds; returns the path."""
    return drivers.build(name)


def driver_drc(name, gds=None, run_dir=None):
    """Kit DRC (all rule sets, --no_density) of a driver block (or a copy). Counter(rule: items)."""
    gds = gds or drivers.build(name)
    return runners.run_drc(gds, name, run_dir or drivers.OUT_DIR / 'verify' / name / 'drc')


def driver_lvs(name, gds=None, run_dir=None):
    """Kit LVS of a driver block (or a copy) against cells/drivers/NAME.cdl. (match, problems)."""
    gds = gds or drivers.build(name)
    return runners.run_lvs(gds, drivers.cdl_path(name), name, run_dir or drivers.OUT_DIR / 'verify' / name / 'lvs')
