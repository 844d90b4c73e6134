"""The kit's own runners: KLayout DRC (run_drc.py, every rule set, --no_density) and KLayout LVS (run_lvs.py).
Their exit codes say nothing about the result: we parse the .lyrdb / .lvsdb, and a run that did not finish every
rule set is an error, never a pass.

Results are kept in build/verify/cache under a hash of exactly what was checked (the GDS bytes, the netlist, the top
cell and the kit deck), so a layout checked once in a run (the build's acceptance) is not checked again by the
verification step: the same bytes give the same verdict. Any changed byte is a new check."""
import hashlib
import json
import re
import shutil
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import toolrun
from ..errors import OdsliceError
from ..paths import VERIFY
from ..tech import kit_file, runner_python, tool_env
from ..tech.kit import DRC_RUNNER, LVS_RUNNER

CACHE = VERIFY / 'cache'


# ---------------------------------------------------------------------------------------------- cache
def deck_id(rel):
    p = kit_file(rel)
    return f'{p}:{p.stat().st_size}:{p.stat().st_mtime_ns}'


def cache_key(kind, *parts):
    h = hashlib.sha256(kind.encode())
    for part in parts:
        h.update(b'\0' + (part if isinstance(part, bytes) else str(part).encode()))
    return h.hexdigest()[:32]


def cache_get(key):
    p = CACHE / f'{key}.json'
    return json.loads(p.read_text()) if p.is_file() else None


def cache_put(key, data):
    CACHE.mkdir(parents=True, exist_ok=True)
    tmp = CACHE / f'{key}.json.tmp'
    tmp.write_text(json.dumps(data))
    tmp.replace(CACHE / f'{key}.json')


# ---------------------------------------------------------------------------------------------- DRC
@dataclass(frozen=True)
class Violation:
    rule: str
    cell: str     # the cell the deck reported it in (deep mode: the lowest cell that holds it)
    ys: tuple     # y coordinates (um, in that cell) of the marker


def parse_lyrdb(path):
    """[Violation] from a KLayout report database (XML)."""
    out = []
    root = ET.parse(path).getroot()
    for item in root.iter('item'):
        rule = item.findtext('category', '').strip().strip("'")
        cell = item.findtext('cell', '').strip().split(':')[0]
        ys = []
        for v in item.iter('value'):
            ys += [float(y) for y in re.findall(r'-?[0-9.]+(?:e-?[0-9]+)?,(-?[0-9.]+(?:e-?[0-9]+)?)', v.text or '')]
        out.append(Violation(rule, cell, tuple(ys)))
    return out


def count(violations):
    """Counter(rule: items)."""
    return Counter(v.rule for v in violations)


def drc_violations(gds, topcell, run_dir):
    """The kit's run_drc.py with every rule set (never --disable_extra_rules): [Violation]. Cached by content."""
    gds = Path(gds)
    key = cache_key('drc', gds.read_bytes(), topcell, deck_id(DRC_RUNNER))
    hit = cache_get(key)
    if hit is not None:
        return [Violation(r, c, tuple(ys)) for r, c, ys in hit]
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    cmd = [runner_python(), str(kit_file(DRC_RUNNER)), f'--path={gds}', f'--topcell={topcell}',
           f'--run_dir={run_dir}', '--mp=1', '--no_density', '--density_thr=1']
    # --density_thr=1: one KLayout thread per deck. With the default (one per core) the sg13g2_maximal deck
    # crashed (klayout 0.30.8 stack trace) or spun for > 7 min on the demo block, and only the main deck's
    # report was left: a silent zero. Parallel work is split over separate runs instead.
    p = toolrun.run(cmd, 'kit-drc', env=tool_env(), label=f'DRC {topcell} {gds}')
    (run_dir / 'runner.log').write_text(p.stdout + p.stderr)
    # only the merged report counts: it is written after every rule set (main, sg13g2_maximal) has run
    dbs = sorted(run_dir.glob('*_full.lyrdb'))
    if not dbs or 'Traceback' in p.stdout + p.stderr:
        raise OdsliceError(f'DRC of {topcell} did not complete every rule set (exit {p.returncode}, no merged '
                           f'_full.lyrdb or a runner error); see {run_dir}/runner.log')
    out = [v for db in dbs for v in parse_lyrdb(db)]
    cache_put(key, [[v.rule, v.cell, list(v.ys)] for v in out])
    return out


def run_drc(gds, topcell, run_dir):
    """Counter(rule: items) of the kit DRC, every rule set."""
    return count(drc_violations(gds, topcell, run_dir))


# ---------------------------------------------------------------------------------------------- LVS
def same_pin_name(layout, schematic):
    """Pin names compared as the kit's LVS compares them: its CDL reader upper-cases the schematic names,
    so a layout label `pg[0]` is the schematic pin `PG[0]`."""
    return (layout or '').upper() == (schematic or '').upper()


def parse_lvsdb(path):
    """(match, list of mismatch descriptions) from a KLayout .lvsdb."""
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(path))
    xref = lvs.xref()
    problems = []
    match = True
    for cp in xref.each_circuit_pair():
        st = cp.status()
        if st not in (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning):
            match = False
        a, b = cp.first(), cp.second()
        cname = (a or b).name
        for np_ in xref.each_net_pair(cp):
            if np_.status() not in (kdb.NetlistCrossReference.Match,
                                    kdb.NetlistCrossReference.MatchWithWarning):
                problems.append(f'{cname}: net {np_.first().name if np_.first() else "-"} / '
                                f'{np_.second().name if np_.second() else "-"} {_status(np_.status())}')
        for dp in xref.each_device_pair(cp):
            if dp.status() not in (kdb.NetlistCrossReference.Match,
                                   kdb.NetlistCrossReference.MatchWithWarning):
                problems.append(f'{cname}: device {dp.first().expanded_name() if dp.first() else "-"} / '
                                f'{dp.second().expanded_name() if dp.second() else "-"} {_status(dp.status())}')
        for pp in xref.each_pin_pair(cp):
            a_, b_ = pp.first(), pp.second()
            if pp.status() not in (kdb.NetlistCrossReference.Match,
                                   kdb.NetlistCrossReference.MatchWithWarning) \
                    or a_ is None or b_ is None or not same_pin_name(a_.name(), b_.name()):
                # a pin on one side only, or pins matched under different names (what the deck's
                # flag_missing_ports also rejects): the labels are not where the schematic wants them
                match = False
                problems.append(f'{cname}: pin {a_.name() if a_ else "-"} (layout) / '
                                f'{b_.name() if b_ else "-"} (schematic) {_status(pp.status())}')
        if st not in (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning) \
                and not problems:
            problems.append(f'{cname}: circuit {_status(st)}')
    if xref.circuit_count() == 0:
        match = False
        problems.append('no circuit was compared')
    return match, problems


def _status(st):
    names = {kdb.NetlistCrossReference.Mismatch: 'mismatch', kdb.NetlistCrossReference.NoMatch: 'no match',
             kdb.NetlistCrossReference.Skipped: 'skipped', kdb.NetlistCrossReference.None_: 'unchecked'}
    return names.get(st, str(st))


def run_lvs(gds, netlist, topcell, run_dir, deep=False):
    """The kit's run_lvs.py; returns (match, problems). Match only from the parsed .lvsdb."""
    key = cache_key('lvs', Path(gds).read_bytes(), Path(netlist).read_bytes(), topcell, deep, deck_id(LVS_RUNNER))
    hit = cache_get(key)
    if hit is not None:
        return hit[0], hit[1]
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    runner = kit_file(LVS_RUNNER)
    cmd = [runner_python(), str(runner), f'--layout={gds}', f'--netlist={netlist}', f'--topcell={topcell}',
           f'--run_dir={run_dir}'] + (['--run_mode=deep'] if deep else [])
    p = toolrun.run(cmd, 'kit-lvs', env=tool_env(), label=f'LVS {topcell} {gds}')
    (run_dir / 'runner.log').write_text(p.stdout + p.stderr)
    # one run, one database (the run folder starts empty): several are an error, never one read and others ignored
    dbs = sorted(run_dir.glob('*.lvsdb'))
    if len(dbs) != 1:
        raise OdsliceError(f'LVS of {topcell} wrote {len(dbs)} .lvsdb files in {run_dir} (exit {p.returncode}), '
                           f'expected one; see {run_dir}/runner.log')
    match, problems = parse_lvsdb(dbs[0])
    if 'Congratulations! Netlists match.' not in p.stdout + p.stderr:  # the deck's own verdict, too
        match = False
        problems.append('the LVS deck did not report "Netlists match"')
    cache_put(key, [match, problems])
    return match, problems
