"""Every fixture a test reads is committed: the files under tests/ that this session opened (tests/opened.py, an
audit hook on open() and on subprocess arguments) are all tracked by git, except what the tests generate into
ignored folders (tests/cases/damaged/). .gitignore hides what must never be committed."""
import subprocess

import opened

REPO = opened.REPO


def test_every_file_the_suite_opened_is_tracked():
    """Runs last (tests/conftest.py orders it). The session must have opened fixtures, or the hook saw nothing."""
    seen = sorted(opened.OPENED)
    assert any('/tests/cases/' in p for p in seen), f'the audit hook saw no fixture; it saw {seen[:10]}'
    assert opened.untracked(seen) == []


def test_an_untracked_fixture_is_found(tmp_path):
    """A file planted in tests/cases, opened and then checked: named as untracked; a committed case is not."""
    planted = REPO / 'tests' / 'cases' / 'planted_untracked.cdl'
    planted.write_text('* planted\n')
    try:
        planted.read_text()
        assert str(planted) in opened.OPENED
        assert opened.untracked([planted, REPO / 'tests' / 'cases' / 'short_l.cdl']) == ['tests/cases/planted_untracked.cdl']
    finally:
        planted.unlink()
        opened.OPENED.discard(str(planted))


def test_a_fixture_passed_to_a_subprocess_is_seen():
    subprocess.run(['cat', 'tests/cases/rtl/gate_row.v'], cwd=REPO, capture_output=True, check=True)
    assert str(REPO / 'tests' / 'cases' / 'rtl' / 'gate_row.v') in opened.OPENED


def test_generated_files_in_ignored_folders_are_allowed():
    damaged = REPO / 'tests' / 'cases' / 'damaged' / 'probe.gds'
    damaged.parent.mkdir(parents=True, exist_ok=True)
    damaged.write_bytes(b'x')
    try:
        assert opened.untracked([damaged]) == []
    finally:
        damaged.unlink()


def test_gitignore_hides_what_is_never_committed():
    probes = ['build/x.gds', 'demo.spef', 'blocks/x.def', 'reports/x.log', 'tests/cases/damaged/x.gds']
    r = subprocess.run(['git', 'check-ignore', '--no-index', *probes], cwd=REPO, capture_output=True, text=True)
    assert sorted(r.stdout.split()) == sorted(probes), r.stdout
    tracked = subprocess.run(['git', 'ls-files'], cwd=REPO, capture_output=True, text=True, check=True).stdout.split()
    assert not [f for f in tracked if f.endswith(('.spef', '.def', '.log', '.gds'))]
