"""The package mirrors the flow: every import goes down the stages (never up), no import cycle between modules,
no module uses another module's private name, one module knows the repository paths, one sizes the pools."""
import ast
import re
from pathlib import Path

import pytest

PKG = Path(__file__).resolve().parent.parent / 'odslice'
# the flow, lowest first; a module may import from its own stage or a lower one
STAGES = ['errors', 'paths', 'parallel', 'toolrun', 'tech', 'library', 'layout', 'verify', 'build', 'char', 'views',
          'block', 'reports', 'cli', '__init__']


def _modules():
    out = {}
    for p in sorted(PKG.rglob('*.py')):
        rel = p.relative_to(PKG).with_suffix('')
        parts = list(rel.parts)
        name = '.'.join(['odslice'] + (parts[:-1] if parts[-1] == '__init__' else parts))
        out[name] = (p, parts[-1] == '__init__')
    return out


MODULES = _modules()


def _imports(name):
    """[(imported module, names, lineno)] of odslice modules imported by module NAME (relative imports resolved)."""
    path, is_pkg = MODULES[name]
    tree = ast.parse(path.read_text())
    base = name.split('.') if is_pkg else name.split('.')[:-1]
    out = []
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            if node.level:
                root = base[:len(base) - node.level + 1]
                mod = '.'.join(root + ([node.module] if node.module else []))
            else:
                mod = node.module or ''
            if not mod.startswith('odslice'):
                continue
            for a in node.names:
                sub = f'{mod}.{a.name}'
                out.append((sub if sub in MODULES else mod, a.name, node.lineno))
        elif isinstance(node, ast.Import):
            out += [(a.name, None, node.lineno) for a in node.names if a.name.startswith('odslice')]
    return out


def _stage(name):
    parts = name.split('.')
    return STAGES.index(parts[1] if len(parts) > 1 else '__init__')


def test_stage_list_covers_every_module():
    assert all(_stage(m) >= 0 for m in MODULES)


def test_imports_go_down_the_flow():
    up = [(m, i, ln) for m in MODULES for i, _, ln in _imports(m)
          if i in MODULES and _stage(i) > _stage(m)]
    assert up == [], up


def test_no_import_cycle():
    graph = {m: {i for i, _, _ in _imports(m) if i in MODULES and i != m} for m in MODULES}
    # a package's __init__ importing its own modules is not a cycle through them
    state, cycle = {}, []

    def visit(m, path):
        state[m] = 1
        for n in sorted(graph[m]):
            if state.get(n) == 1:
                cycle.append(path[path.index(n):] + [n])
            elif not state.get(n):
                visit(n, path + [n])
        state[m] = 2
    for m in MODULES:
        if not state.get(m):
            visit(m, [m])
    assert cycle == [], cycle


def test_no_private_name_across_modules():
    bad = []
    for m in MODULES:
        path, _ = MODULES[m]
        for i, name, ln in _imports(m):
            if name and name.startswith('_') and i != m:
                bad.append((m, f'{i}.{name}', ln))
        tree = ast.parse(path.read_text())
        aliases = {a.asname or a.name for n in ast.walk(tree) if isinstance(n, (ast.Import, ast.ImportFrom))
                   for a in n.names if (getattr(n, 'module', '') or '').startswith('odslice') or getattr(n, 'level', 0) or
                   a.name.startswith('odslice')}
        for n in ast.walk(tree):
            if isinstance(n, ast.Attribute) and isinstance(n.value, ast.Name) and n.value.id in aliases \
                    and n.attr.startswith('_') and not n.attr.startswith('__'):
                bad.append((m, f'{n.value.id}.{n.attr}', n.lineno))
    assert bad == [], bad


def test_one_module_knows_the_repository():
    """Only paths.py locates files from its own location (the tech file sits beside its loader)."""
    hits = sorted(str(p.relative_to(PKG)) for p, _ in MODULES.values() if '__file__' in p.read_text())
    assert hits == ['paths.py', 'tech/rowtemplate.py'], hits
    assert 'REPO' not in (PKG / 'tech' / 'rowtemplate.py').read_text()


def test_one_module_sizes_the_pools():
    pools = [str(p.relative_to(PKG)) for p, _ in MODULES.values()
             if re.search(r'os\.cpu_count|ProcessPoolExecutor', p.read_text())]
    assert pools == ['parallel.py'], pools


def test_checker_sees_a_planted_upward_import(tmp_path, monkeypatch):
    """The walk finds an upward import when one is planted (a copy of layout/draw.py importing char)."""
    src = PKG / 'layout' / 'draw.py'
    bad = tmp_path / 'draw.py'
    bad.write_text(src.read_text() + '\nfrom ..char import liberty  # planted\n')
    monkeypatch.setitem(MODULES, 'odslice.layout.draw', (bad, False))
    with pytest.raises(AssertionError):
        test_imports_go_down_the_flow()


def test_checker_sees_a_planted_cycle(tmp_path, monkeypatch):
    src = PKG / 'tech' / 'kit.py'
    bad = tmp_path / 'kit.py'
    bad.write_text(src.read_text() + '\nfrom .layers import DBU  # planted: layers -> rowtemplate -> kit -> layers\n')
    monkeypatch.setitem(MODULES, 'odslice.tech.kit', (bad, False))
    with pytest.raises(AssertionError):
        test_no_import_cycle()
