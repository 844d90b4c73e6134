"""Which files under tests/ the session opens, and whether git tracks them: an audit hook (sys.addaudithook) sees
every open() in the test process and the arguments of every subprocess it starts (a fixture passed to the CLI)."""
import os
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
TESTS = str(REPO / 'tests') + os.sep
OPENED = set()


def _note(path, cwd=None):
    try:
        p = os.fsdecode(os.fspath(path))
    except TypeError:
        return
    if not p.startswith(os.sep):
        if 'tests' not in p:
            return
        p = os.path.join(os.fsdecode(cwd) if cwd else os.getcwd(), p)
    if TESTS in p + os.sep or p.startswith(TESTS):
        OPENED.add(os.path.normpath(p))


def _hook(event, args):
    if event == 'open' and isinstance(args[0], (str, bytes, os.PathLike)):
        _note(args[0])
    elif event == 'subprocess.Popen':
        _, argv, cwd, _ = args
        for a in argv if isinstance(argv, (list, tuple)) else [argv]:
            if isinstance(a, (str, os.PathLike)) and 'tests' in os.fspath(a):
                for part in os.fspath(a).split('='):  # --path=FILE
                    _note(part, cwd)


def start():
    sys.addaudithook(_hook)


def untracked(paths, repo=REPO):
    """The files among paths that exist, lie under tests/ and that git neither tracks nor ignores (sorted)."""
    files = sorted(p for p in {os.path.normpath(str(p)) for p in paths} if os.path.isfile(p))
    if not files:
        return []
    rel = [os.path.relpath(p, repo) for p in files]
    tracked = set(subprocess.run(['git', 'ls-files', '-z', '--', *rel], cwd=repo, capture_output=True,
                                 text=True, check=True).stdout.split('\0'))
    rest = [r for r in rel if r not in tracked]
    if not rest:
        return []
    ignored = set(subprocess.run(['git', 'check-ignore', '--no-index', '--stdin', '-z'], cwd=repo,
                                 input='\0'.join(rest) + '\0', capture_output=True, text=True).stdout.split('\0'))
    return [r for r in rest if r not in ignored]
