"""One error model for every verb: a usage or environment error is one line on stderr with exit 2 and changes no
committed view or report; --help explains each verb."""
import hashlib
import os
import subprocess
import sys
from pathlib import Path

import pytest

from odslice import cli

ROOT = Path(__file__).resolve().parent.parent
ODSLICE = [sys.executable, '-m', 'odslice.cli']


def _digest():
    h = hashlib.sha256()
    for folder in ('views', 'reports', 'cells'):
        for p in sorted((ROOT / folder).rglob('*')):
            if p.is_file():
                h.update(str(p.relative_to(ROOT)).encode() + p.read_bytes())
    return h.hexdigest()


def _run(args, **env):
    e = dict(os.environ)
    for k, v in env.items():
        if v is None:
            e.pop(k, None)
        else:
            e[k] = v
    return subprocess.run(ODSLICE + args, capture_output=True, text=True, cwd=ROOT, env=e)


@pytest.fixture
def empty_build(tmp_path):
    """A build folder with the built cells only (no extraction, no cached verdicts)."""
    from odslice.paths import GDS
    b = tmp_path / 'build'
    b.mkdir()
    (b / 'gds').symlink_to(GDS)
    return b


BAD = [
    (['frobnicate'], {}, "invalid choice: 'frobnicate'"),
    (['build'], {}, 'name the cells to build, or give --all'),
    (['build', 'INV_X1', '--jobs', '-1'], {}, '--jobs -1: give a positive number'),
    (['build', 'INV_X1', '--jobs', 'abc'], {}, '--jobs abc: give a whole number'),
    (['drc', 'NOPE_X9'], {}, "unknown cell 'NOPE_X9'"),
    (['lvs', '--jobs', '-3'], {}, '--jobs -3'),
    (['block', 'demo_predrv', '--jobs', '-2'], {}, '--jobs -2: give a positive number'),
    (['orfs-run', 'tests/cases/rtl/gate_row.v', '--jobs', 'x'], {}, '--jobs x: give a whole number'),
    (['char', '--corner', 'tt_99'], {}, "unknown corner 'tt_99'"),
    (['sweep', 'NOR3_X1', '--temps=abc'], {}, '--temps abc: give temperatures in C'),
    (['sweep', 'NOR3_X1', '--temps', '-400'], {}, 'between -55 and 175 C'),
    (['sweep', 'TAP'], {}, 'TAP has no timing arc'),
    (['block', 'no_such_design'], {}, 'no_such_design: not a file, and no committed block'),
    (['block', 'no/such/design.v'], {}, 'no/such/design.v: no such file'),
    (['block', 'demo_predrv', '--period', '0'], {}, '--period 0: give a positive clock period'),
    (['block', 'demo_predrv', '--period', 'fast'], {}, '--period fast: give a clock period in ns'),
    (['tech', 'check'], {'PDK_ROOT': None}, 'PDK_ROOT is not set'),
    (['orfs-run', 'no/such/design.v'], {}, 'no/such/design.v: no such file'),
    (['orfs-run', 'tests/cases/rtl/gate_row.v', '--platform', 'no/such/platform'], {}, 'no config.mk, not an ORFS'),
    (['orfs-run', 'tests/cases/rtl/gate_row.v'], {'FLOW_HOME': None}, 'FLOW_HOME=(unset) is not an OpenROAD-flow'),
    (['orfs-platform', '--out', 'README.md'], {}, 'exists and is not an earlier odslice ORFS platform'),
]


@pytest.mark.parametrize('args,env,needle', BAD, ids=[' '.join(a) for a, _, _ in BAD])
def test_bad_input_is_one_line_exit_2(args, env, needle):
    before = _digest()
    r = _run(args, **env)
    lines = [ln for ln in r.stderr.splitlines() if ln.strip()]
    assert r.returncode == 2, (r.returncode, r.stdout, r.stderr)
    assert len(lines) == 1 and needle in lines[0] and 'Traceback' not in r.stderr, r.stderr
    assert _digest() == before


def test_readme_temps_form_parses():
    """The README's `--temps -40,27,125,150` (a value starting with '-') is accepted."""
    args = cli.build_parser().parse_args(cli._glue_negative_values(['sweep', 'NOR3_X1', '--temps', '-40,27,125,150']))
    assert args.temps == [-40.0, 27.0, 125.0, 150.0]


@pytest.mark.parametrize('verb', ['build', 'drc', 'lvs', 'char', 'sweep', 'block', 'tech', 'orfs-platform',
                                  'orfs-run'])
def test_help_explains_each_verb(verb):
    r = _run([verb, '--help'])
    assert r.returncode == 0 and 'usage: odslice' in r.stdout
    if verb not in ('tech', 'orfs-platform'):   # the two verbs with no parallel work (README, CLI)
        assert '--jobs' in r.stdout and 'CPU' in r.stdout
    if verb == 'char':
        assert 'ss_125' in r.stdout and 'ff_m40' in r.stdout


def test_char_without_extraction_never_rewrites_the_liberty(empty_build):
    before = _digest()
    r = _run(['char', '--corner', 'tt_27'], ODSLICE_BUILD=str(empty_build))
    assert r.returncode == 2 and 'make pex' in r.stderr and r.stderr.count('\n') == 1, r.stderr
    assert _digest() == before


def test_datasheet_without_extraction_is_an_error(empty_build):
    code = ('import sys\nfrom odslice import Library\nfrom odslice.errors import OdsliceError\n'
            'try:\n    Library().cell("NOR3_X1").datasheet()\nexcept OdsliceError as e:\n'
            '    print(e, file=sys.stderr); sys.exit(2)\n')
    before = _digest()
    r = subprocess.run([sys.executable, '-c', code], capture_output=True, text=True, cwd=ROOT,
                       env=dict(os.environ, ODSLICE_BUILD=str(empty_build)))
    assert r.returncode == 2 and 'extracted netlist' in r.stderr, r.stderr
    assert _digest() == before


def test_broken_runner_python_is_exit_2(empty_build, tmp_path):
    """PYTHON_EXE pointing nowhere: DRC cannot run; that is an environment error, never a pass or a fallback."""
    before = _digest()
    r = _run(['drc', 'INV_X1'], ODSLICE_BUILD=str(empty_build), PYTHON_EXE=str(tmp_path / 'nonexistent'))
    lines = [ln for ln in r.stderr.splitlines() if ln.strip()]
    assert r.returncode == 2 and len(lines) == 1 and 'PYTHON_EXE' in lines[0], r.stdout + r.stderr
    assert _digest() == before
