"""DRC and LVS of library cells: each cell in its context row, the abutment array, and batches of rows.

A batch puts many rows into one GDS (verify.context.batch_gds) and runs the kit DRC once per group of rows (one
group per CPU): the kit runner's start-up dominates a small cell's check, so this is what makes a growing library
cheap to check. Every violation maps back to its row (by the cell it lies in, or by position), and each row's
verdict is stored under the hash of the row's own GDS, exactly as if it had been checked alone."""
from collections import Counter
from pathlib import Path

from .. import parallel
from ..errors import OdsliceError
from ..library import catalog
from ..paths import VERIFY
from . import runners, wells
from .context import abutment_gds, batch_gds, context_cdl, context_gds

BATCH_TOP = 'BATCH'


# ---------------------------------------------------------------------------------------------- DRC
def _row_key(gds, top):
    return runners.cache_key('drc', Path(gds).read_bytes(), top, runners.deck_id(runners.DRC_RUNNER))


def assign_violations(violations, owner, bands, n_rows):
    """[[Violation] per row] from the violations of one batch run."""
    per = [[] for _ in range(n_rows)]
    for v in violations:
        if v.cell in owner and v.cell != BATCH_TOP:
            per[owner[v.cell]].append(v)
            continue
        rows = {k for y in v.ys for k, (y0, y1) in enumerate(bands) if y0 - 1e-3 <= y <= y1 + 1e-3}
        for k in (rows or range(n_rows)):  # a marker we cannot place fails every row: never a silent pass
            per[k].append(v)
    return per


def _run_group(job):
    k, rows = job
    d = VERIFY / 'drc' / f'batch{k}'
    gds, top, owner, bands = batch_gds(rows, d / f'{BATCH_TOP}.gds', BATCH_TOP)
    found = runners.drc_violations(gds, top, d / 'run')
    return assign_violations(found, owner, bands, len(rows))


def drc_rows(rows, jobs=0, log=parallel.say):
    """rows: [(gds, topcell)]. [Counter(rule: items)] in the order of rows, each row as if checked alone, in as few
    kit runs as there are CPUs. Rows checked before (same bytes) come from the cache. Each row also gets our own
    NW.b1 check (verify.wells: the kit's is silent on the level shifters' VDD island), as rule NW.b1(odslice)."""
    out, todo = {}, []
    for gds, top in rows:
        hit = runners.cache_get(_row_key(gds, top))
        if hit is None:
            todo.append((gds, top))
        else:
            out[(str(gds), top)] = Counter(r for r, _, _ in hit)
    if todo:
        n = min(parallel.jobs(jobs), len(todo))
        size = {r: Path(r[0]).stat().st_size for r in todo}
        groups = [[] for _ in range(n)]
        load = [0] * n
        for r in sorted(todo, key=lambda r: (-size[r], r[1])):  # largest first onto the lightest group
            g = load.index(min(load))
            groups[g].append(r)
            load[g] += size[r] + 200_000  # the runner's start-up, in bytes of GDS that take as long
        groups = [(k, g) for k, g in enumerate(groups) if g]
        if log:
            log(f'DRC: {len(todo)} rows in {len(groups)} kit run(s)' +
                (f', {len(rows) - len(todo)} rows unchanged since checked' if len(rows) > len(todo) else ''))
        if len(groups) == 1:  # inline: drc_cell may itself run inside a worker process
            done = [(groups[0], _run_group(groups[0]), None)]
        else:
            done = parallel.run(_run_group, groups, len(groups), 'DRC batch', log,
                                lambda per: f'{sum(len(p) for p in per)} items')
        for (k, group), per, err in done:
            if err:
                raise err
            for (gds, top), found in zip(group, per):
                runners.cache_put(_row_key(gds, top), [[v.rule, v.cell, list(v.ys)] for v in found])
                out[(str(gds), top)] = runners.count(found)
    res = []
    for gds, top in rows:
        c = Counter(out[(str(gds), top)])
        n = wells.nw_b1(gds, top)
        if n:
            c[wells.RULE] = n
        res.append(c)
    return res


def drc_cell(name, gds=None, work=None):
    """DRC of one cell in its context row. gds: a (damaged) copy to check instead. Counter(rule: n)."""
    d = Path(work or VERIFY / 'drc' / name)
    ctx, top = context_gds(name, d, gds)
    return drc_rows([(ctx, top)], jobs=1, log=None)[0]


def abutment_cells(names):
    """The cells of names that the abutment array puts side by side: every cell a row holds besides the TAP."""
    return [n for n in names if catalog.entry(n)['kind'] in catalog.DEVICE_KINDS + ('fill', 'antenna')]


def drc_jobs(names):
    """The rows of the DRC batch: every cell in its context row, plus the abutment array of the row cells."""
    rows = [context_gds(n, VERIFY / 'drc' / n) for n in names]
    row_cells = abutment_cells(names)
    if len(row_cells) > 1:
        rows.append(abutment_gds(row_cells, VERIFY / 'drc' / 'ABUT'))
    return rows


def drc_batch(names, jobs=0, log=parallel.say):
    """{topcell: Counter(rule: items)} for every cell in context plus the abutment array."""
    rows = drc_jobs(names)
    res = dict(zip((top for _, top in rows), drc_rows(rows, jobs, log)))
    if log:
        bad = {t: c for t, c in res.items() if sum(c.values())}
        for t, c in sorted(bad.items()):
            log(f'DRC {t}: FAIL ({", ".join(f"{k}: {v}" for k, v in sorted(c.items()))})')
        log(f'DRC: {len(res) - len(bad)} of {len(res)} rows clean')
    return res


def drc_main(cells, jobs=0):
    """`odslice drc`: every cell (or the named ones) in TAP context, plus the abutment array. Exit 1 on any item."""
    names = cells or list(catalog.CELLS)
    for n in names:
        catalog.entry(n)
    res = drc_batch(names, jobs)
    if any(sum(r.values()) for r in res.values()):
        print(f'odslice: DRC failed; reports under {VERIFY / "drc"}')
        return 1
    return 0


# ---------------------------------------------------------------------------------------------- LVS
def lvs_cell(name, gds=None, work=None):
    """LVS of one cell in TAP context against its hand CDL. gds: a (damaged) copy. (match, problems)."""
    d = Path(work or VERIFY / 'lvs' / name)
    d.mkdir(parents=True, exist_ok=True)
    ctx, top = context_gds(name, d, gds)
    net = context_cdl(name, d)
    return runners.run_lvs(ctx, net, top, d / 'run')


def _lvs_job(name):
    return lvs_cell(name)


def lvs_all(names, jobs=0, log=parallel.say):
    """{CTX_name: (match, problems) or OdsliceError}; prints progress."""
    out = {}
    show = lambda r: 'match' if r[0] else 'MISMATCH: ' + '; '.join(r[1][:4])  # noqa: E731
    for name, res, err in parallel.run(_lvs_job, names, jobs, 'LVS ', log, show):
        out[f'CTX_{name}'] = err or res
    return out


def lvs_main(cells, all_cells=False, jobs=0):
    names = list(catalog.CELLS) if all_cells or not cells else cells
    for n in names:
        catalog.entry(n)
    res = lvs_all(names, jobs)
    if not all(not isinstance(r, OdsliceError) and r[0] for r in res.values()):
        print(f'odslice: LVS failed; reports under {VERIFY / "lvs"}')
        return 1
    return 0
