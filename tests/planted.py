"""Planted faults in a copy of the package, never a switch in odslice/: copy() writes a checkout-like folder (the
package copied, pyproject.toml, cells/ and views/ beside it) with some lines of the copy edited, and failures() runs
check functions of a test module in a subprocess that imports that copy (PYTHONPATH on it, run from inside it).
A check is a function of one argument (a scratch folder) that raises AssertionError when the package is wrong;
caught() and control() are the two tests every such module runs. Below them, what the checks of the tool-output
readers share (the test_*_report_parsers.py files): refused(), both_orders(), patched() and a fake ngspice."""
import contextlib
import shutil
import subprocess
import sys
from pathlib import Path

from odslice.errors import OdsliceError

REPO = Path(__file__).resolve().parents[1]
TESTS = REPO / 'tests'

RUNNER = """
import importlib.util, sys, tempfile
from pathlib import Path
sys.path[1:1] = [{tests!r}, {here!r}]
spec = importlib.util.spec_from_file_location('planted_checks', {module!r})
mod = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mod)
stray = [m.__file__ for n, m in sys.modules.items() if n.startswith('odslice') and getattr(m, '__file__', None)
         and not m.__file__.startswith({copy!r})]
assert not stray, stray
for name in {checks!r}:
    with tempfile.TemporaryDirectory(dir={scratch!r}) as tmp:
        try:
            getattr(mod, name)(Path(tmp))
            print('PLANTED', name, 'passed')
        except Exception as e:
            print('PLANTED', name, type(e).__name__, str(e).splitlines()[0][:300] if str(e) else '')
"""


def copy(tmp, edits):
    """A checkout-like copy of the package under TMP/planted with edits {path in odslice/: [(old, new)]} applied;
    each old text must occur exactly once in its file."""
    root = Path(tmp) / 'planted'
    shutil.copytree(REPO / 'odslice', root / 'odslice', ignore=shutil.ignore_patterns('__pycache__'))
    shutil.copy2(REPO / 'pyproject.toml', root / 'pyproject.toml')
    for d in ('cells', 'views'):
        (root / d).symlink_to(REPO / d)
    for rel, pairs in edits.items():
        f = root / 'odslice' / rel
        text = f.read_text()
        for old, new in pairs:
            assert text.count(old) == 1, f'{rel}: {old!r} occurs {text.count(old)} times'
            text = text.replace(old, new)
        f.write_text(text)
    return root


def failures(root, module, checks):
    """{check: 'passed' or 'ExceptionType message'} of the named checks of test module MODULE (a path) run against
    the copy at ROOT in a subprocess."""
    scratch = Path(root) / 'scratch'
    scratch.mkdir(exist_ok=True)
    code = RUNNER.format(tests=str(TESTS), here=str(Path(module).parent), module=str(module),
                         copy=str(Path(root) / 'odslice'), checks=list(checks), scratch=str(scratch))
    env = {'PYTHONPATH': str(root), 'PATH': '/usr/bin:/bin', 'PDK_ROOT': '/opt/pdk', 'PDK': 'ihp-sg13g2',
           'HOME': str(root), 'ODSLICE_BUILD': str(Path(root) / 'build')}
    r = subprocess.run([sys.executable, '-c', code], capture_output=True, text=True, cwd=root, env=env)
    assert r.returncode == 0, r.stderr[-3000:]
    out = dict(ln.split(' ', 2)[1:] for ln in r.stdout.splitlines() if ln.startswith('PLANTED '))
    assert sorted(out) == sorted(checks), r.stdout
    return out


@contextlib.contextmanager
def patched(obj, name, value):
    """obj.name = value for the duration (a fake tool runner inside a check), restored afterwards."""
    old = getattr(obj, name)
    setattr(obj, name, value)
    try:
        yield
    finally:
        setattr(obj, name, old)


def caught(tmp, module, check, edits):
    """The planted fault EDITS makes CHECK of MODULE fail by its own assertion (a result where none may be), not by
    an error of the harness."""
    got = failures(copy(tmp, edits), module, [check])[check]
    assert got.startswith('AssertionError no error'), got


def control(tmp, module, checks):
    """An unedited copy passes every check in the same subprocess: what a planted fault fails is the fault."""
    got = failures(copy(tmp, {}), module, checks)
    assert set(got.values()) == {'passed'}, got


# ------------------------------------------------------------------------------------------ shared by the checks
def refused(call):
    """The message of the OdsliceError that call() raises; AssertionError ('no error ...') when it returns instead."""
    try:
        got = call()
    except OdsliceError as e:
        return str(e)
    raise AssertionError(f'no error; it returned {got!r}')


def both_orders(a, b):
    return ((a, b), (b, a))


def ngspice_writing(files):
    """A fake odslice.verify.ngspice.run that writes FILES {name: text} in the run folder (none: the analysis failed)
    and exits 0, as ngspice does when a transient fails before its wrdata."""
    def fake(deck, workdir, name='bench', reuse=False):
        Path(workdir).mkdir(parents=True, exist_ok=True)
        for f, text in files.items():
            (Path(workdir) / f).write_text(text)
        return '', True
    return fake
