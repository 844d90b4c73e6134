"""Foundation: template derived from the kit, tech check against the kit JSON, README tables, clear errors."""
import hashlib
import os
import re
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from odslice.errors import OdsliceError
from odslice.tech import check as techcheck, kit, rowtemplate as tpl
from odslice.views import readme

ROOT = Path(__file__).resolve().parents[2]
CASES = Path(__file__).resolve().parents[1] / 'cases'
ODSLICE = [sys.executable, '-m', 'odslice.cli']


def test_sites_divide_the_kit_pad_pitch():
    t = tpl.template()
    lef = kit.kit_file(kit.IO_LEF).read_text()
    sizes = {m for m in re.findall(r'MACRO (sg13g2_IOPad\S+).*?SIZE ([0-9.]+) BY', lef, re.S)}
    assert {float(w) for _, w in sizes} == {t['pad_pitch']}
    n = Fraction(str(t['pad_pitch'])) / Fraction(str(t['site_width']))
    assert n.denominator == 1 and int(n) == t['sites_per_pad']


def test_pad_pitch_follows_the_lef():
    assert tpl.pad_pitch(CASES / 'pads_90.lef') == 90.0
    with pytest.raises(OdsliceError, match='expected one pad width'):
        tpl.pad_pitch(CASES / 'pads_mixed.lef')


def test_tap_pitch_meets_latch_up():
    t = tpl.template()
    # farthest diffusion between two TAPs at the pitch, to the nearer tie Activ edge
    worst = (t['tap_pitch'] - t['tap_width']) / 2 + t['tap_tie_margin']
    assert worst <= t['lu_max']
    assert t['tap_pitch'] <= t['tap_pitch_max']


def test_readme_tables_equal_the_tech_file():
    text = readme.README.read_text()
    assert readme.render(text) == text, 'README tables are stale: run `make readme`'
    assert '| SITE odslice_hvSite width | 0.5 |' in text


def test_tech_check_passes():
    rows = techcheck.compare(tpl.load_tech())
    assert rows and all(r[4] for r in rows), [r for r in rows if not r[4]]


def _tech_copy(tmp_path, edits):
    src = tpl.TECH_FILE.read_text()
    for old, new in edits:
        assert old in src, old
        src = src.replace(old, new)
    p = tmp_path / 'loose_tech.py'
    p.write_text(src)
    return p


def test_tech_check_catches_loosened_rules(tmp_path):
    p = _tech_copy(tmp_path, [("'Gat.b1':  (0.25,", "'Gat.b1':  (0.22,"),   # spacing loosened
                              ("'M1.a':    (0.16,", "'M1.a':    (0.14,"),   # width cut
                              ("'LU.a':    (20.0,", "'LU.a':    (25.0,")])  # max distance raised
    r = subprocess.run(ODSLICE + ['tech', 'check', '--tech', str(p)], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 1, r.stdout + r.stderr
    failed = r.stdout.strip().splitlines()[-1]
    for rule in ('Gat.b1', 'M1.a', 'LU.a'):
        assert rule in failed, failed
    assert 'Gat.b ' not in failed and 'M1.b' not in failed


def test_tech_check_catches_unknown_rule(tmp_path):
    p = _tech_copy(tmp_path, [("    'M1.a':    (0.16,", "    'M1.zz':   (0.16, 'min'),\n    'M1.a':    (0.16,")])
    r = subprocess.run(ODSLICE + ['tech', 'check', '--tech', str(p)], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 1 and 'M1.zz (the kit has no rule of this name)' in r.stdout


def test_tech_file_with_a_missing_rule(tmp_path):
    p = _tech_copy(tmp_path, [("    'M1.a':    (0.16, 'min'),   # Metal1 width\n", '')])
    r = subprocess.run(ODSLICE + ['tech', 'check', '--tech', str(p)], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 2 and "uses the rule 'M1.a' but does not define it" in r.stderr
    assert r.stderr.count('\n') == 1, r.stderr


def _views_digest():
    h = hashlib.sha256()
    for p in sorted((ROOT / 'views').rglob('*')) + sorted((ROOT / 'cells').glob('*')):
        if p.is_file():
            h.update(p.name.encode() + p.read_bytes())
    return h.hexdigest()


@pytest.mark.parametrize('args,env,needle', [
    (['build', 'NOPE_X9'], {}, "unknown cell 'NOPE_X9'"),
    (['lvs', 'NOPE_X9'], {}, "unknown cell 'NOPE_X9'"),
    (['tech', 'check'], {'PDK_ROOT': None}, 'PDK_ROOT is not set'),
    (['tech', 'check'], {'PDK_ROOT': '/nonexistent'}, 'does not exist'),
    (['tech', 'check', '--tech', str(CASES / 'pads_90.lef')], {}, 'cannot read the tech file'),
])
def test_clear_errors(args, env, needle, tmp_path):
    before = _views_digest()
    e = dict(os.environ)
    for k, v in env.items():
        if v is None:
            e.pop(k, None)
        else:
            e[k] = v
    r = subprocess.run(ODSLICE + args, capture_output=True, text=True, cwd=ROOT, env=e)
    assert r.returncode == 2, r.stdout + r.stderr
    lines = [ln for ln in r.stderr.strip().splitlines() if ln]
    assert len(lines) == 1 and needle in lines[0], r.stderr
    assert _views_digest() == before


def test_missing_kit_file(tmp_path):
    """A PDK_ROOT whose kit lacks the IO LEF: one line naming the file."""
    fake = tmp_path / 'ihp-sg13g2'
    fake.mkdir()
    e = dict(os.environ, PDK_ROOT=str(tmp_path))
    r = subprocess.run(ODSLICE + ['tech', 'check'], capture_output=True, text=True, cwd=ROOT, env=e)
    assert r.returncode == 2 and 'kit file missing' in r.stderr and r.stderr.count('\n') == 1, r.stderr


@pytest.mark.parametrize('case,needle', [('bad_syntax.cdl', 'cannot read "this is not a device"'),
                                         ('missing_pin.cdl', 'pin VDDIO missing'),
                                         ('short_l.cdl', 'l=0.13u is below the kit minimum 0.45u')])
def test_malformed_cdl(case, needle):
    from odslice.library import cdl
    with pytest.raises(cdl.CdlError, match=re.escape(needle)):
        cdl.parse(CASES / case, 'INV_X1')


def test_library_api_unknown_cell():
    from odslice import Library
    from odslice.library.catalog import UnknownCell
    with pytest.raises(UnknownCell):
        Library('odslice').cell('NOR9_X1')
    assert Library('odslice').cell('NOR3_X1').entry['function'] == '!(A|B|C)'


def _run_cli(args, **env):
    e = dict(os.environ, **env)
    return subprocess.run(ODSLICE + args, capture_output=True, text=True, cwd=ROOT, env=e)


def test_unwritable_build_folder(tmp_path):
    """build/ where a plain file stands (root ignores permission bits, so a file is the reliable block)."""
    blocker = tmp_path / 'not_a_folder'
    blocker.write_text('')
    before = _views_digest()
    r = _run_cli(['build', 'INV_X1'], ODSLICE_BUILD=str(blocker / 'build'))
    lines = [ln for ln in r.stderr.strip().splitlines() if ln]
    assert r.returncode == 2 and len(lines) == 1, r.stdout + r.stderr
    assert 'cannot write' in lines[0] and 'writable' in lines[0], lines
    assert _views_digest() == before


def test_router_hang_guard(tmp_path, built):
    """OpenROAD with its CPU-time hang guard planted at 1 CPU-s (it needs more): one line naming the guard; the
    committed views and report untouched. (No wall-clock limit exists to test: tests/test_toolrun.py.)"""
    from odslice.paths import BUILD
    (tmp_path / 'build').mkdir()
    (tmp_path / 'build' / 'gds').symlink_to(BUILD / 'gds')  # the built cells; everything else goes to tmp
    report = (ROOT / 'reports' / 'demo_predrv.md').read_bytes()
    before = _views_digest()
    r = _run_cli(['block', 'demo_predrv'], ODSLICE_BUILD=str(tmp_path / 'build'), ODSLICE_GUARD_OPENROAD='1')
    lines = [ln for ln in r.stderr.strip().splitlines() if ln]
    assert r.returncode == 2 and len(lines) == 1, r.stdout + r.stderr
    assert 'openroad hang guard: a process passed 1 CPU-s' in lines[0] and 'odslice/toolrun.py' in lines[0], lines
    assert _views_digest() == before
    assert (ROOT / 'reports' / 'demo_predrv.md').read_bytes() == report


def test_every_cdl_agrees_with_its_catalog_entry():
    from odslice.library import catalog
    from odslice.library.function import check_cell
    for cell in catalog.CELLS:
        check_cell(cell)


def test_cdl_that_lost_a_pin_is_refused():
    """NAND2_X1 with B tied inside (a copy): the catalog function reads B, the CDL has no such pin."""
    from odslice.library.function import check_cell
    with pytest.raises(OdsliceError, match=r"input pins \['A'\] differ from the pins of the catalog function"):
        check_cell('NAND2_X1', CASES / 'nand2_lost_pin.cdl')
