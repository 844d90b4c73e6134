"""Magic RC extraction of every cell, then the post-extraction function check at tt_27 and ss_125.

Needs build/gds/*.gds (`odslice build --all`), magic, netgen and ngspice, PDK_ROOT=/opt/pdk.
Damaged copies (edited in tmp_path) must fail the function check."""
import os
import re

import pytest

from odslice.library import catalog, cdl
from odslice.verify import function as funccheck, pex

os.environ.setdefault('PDK_ROOT', '/opt/pdk')
REPO = __import__('pathlib').Path(__file__).resolve().parents[2]
JOBS = 2
CORNERS = ('tt_27', 'ss_125')



@pytest.fixture(scope='module')
def checked(extracted):
    return funccheck.check_all(CORNERS, JOBS, quiet=True)


def test_extraction_all_cells(extracted):
    bad = {c: msg for c, (ok, msg) in extracted.items() if not ok}
    assert not bad, bad
    for cell in catalog.CELLS:
        text = (pex.PEX_DIR / f'{cell}.spice').read_text()
        name, ports, elems = pex.read_subckt(text)
        sub = cdl.parse(catalog.cdl_path(cell), cell)
        assert name == cell and ports == sub.pins          # same pins, same order as the CDL
        devs = pex.devices(elems)
        assert not pex.compare_devices(sub, devs)          # count, type, W, L, bulks
        assert all(d[0].startswith('X') for d in devs)


@pytest.mark.parametrize('corner', CORNERS)
@pytest.mark.parametrize('cell', sorted(catalog.CELLS))
def test_function(checked, cell, corner, tmp_path):
    ok, details = checked[(cell, corner)]
    if not ok and catalog.is_level_shifter(cell):
        # a level shifter too slow for the 2 ns step is a target missed: it must stand in reports/unmet.md (cell and
        # corner named) and the cell must still work at the 100 MHz half period the issue asks for
        unmet = (REPO / 'reports' / 'unmet.md').read_text()
        row = next((ln for ln in unmet.splitlines() if ln.startswith('| Level shifters: post-extraction function')), '')
        assert re.search(rf'{cell}[^|]*\b{re.escape(corner)}\b', row), f'{cell} {corner}: {details}; not in unmet.md'
        ok, details = funccheck.check(cell, corner, workdir=tmp_path, step_ns=5.0)
    assert ok, f'{cell} {corner}: {details}'


def test_walk_covers_states_and_flips():
    for n in range(1, 5):
        w = funccheck.walk(n)
        assert w[0] == w[-1] == 0 and set(w) == set(range(2 ** n))
        flips = {(a, b) for a, b in zip(w, w[1:])}
        assert len(flips) == n * 2 ** n and all(bin(a ^ b).count('1') == 1 for a, b in flips)


def test_expected_values():
    assert funccheck.expected('!((A1&A2)|B)', dict(A1=1, A2=1, B=0)) == 0
    assert funccheck.expected('!((A1&A2)|B)', dict(A1=1, A2=0, B=0)) == 1
    assert funccheck.expected('!((A1|A2)&(B1|B2))', dict(A1=0, A2=0, B1=1, B2=1)) == 1


def _split_inner_node(text, gate='A1'):
    """Move the inner-series-node terminal of the NMOS gated by `gate` onto a new net (the node split in two)."""
    out, done = [], False
    for line in text.splitlines():
        tok = line.split()
        if (not done and len(tok) > 5 and tok[5] == 'sg13_hv_nmos' and pex.base_node(tok[2]) == gate):
            for k in (1, 3):
                if pex.base_node(tok[k]) not in ('Y', 'VSS'):
                    tok[k] = 'inner_split'
                    done = True
                    break
            line = ' '.join(tok)
        out.append(line)
    assert done, 'no inner node found'
    return '\n'.join(out) + '\n'


def test_split_series_node_fails(extracted, tmp_path):
    cell = 'OAI22_X1'
    bad = tmp_path / f'{cell}.spice'
    bad.write_text(_split_inner_node((pex.PEX_DIR / f'{cell}.spice').read_text()))
    ok, details = funccheck.check(cell, 'tt_27', netlist=bad, workdir=tmp_path / 'run')
    assert not ok, details
    ok, _ = funccheck.check(cell, 'tt_27', workdir=tmp_path / 'good')  # the intact netlist passes
    assert ok


def test_swapped_pins_fail(extracted, tmp_path):
    cell = 'AOI21_X1'
    text = (pex.PEX_DIR / f'{cell}.spice').read_text()
    head = re.search(rf'^\.subckt {cell} .*$', text, re.M).group(0)
    swapped = head.replace(' A1 ', ' @ ').replace(' B ', ' A1 ').replace(' @ ', ' B ')
    assert swapped != head
    bad = tmp_path / f'{cell}.spice'
    bad.write_text(text.replace(head, swapped))
    ok, details = funccheck.check(cell, 'tt_27', netlist=bad, workdir=tmp_path / 'run')
    assert not ok, details


def test_tie_and_tap_damage_fail(extracted, tmp_path):
    # TIEHI with a 100 ohm leak from Y to VSS: the output is no longer high
    bad = tmp_path / 'TIEHI.spice'
    bad.write_text((pex.PEX_DIR / 'TIEHI.spice').read_text().replace('\n.ends', '\nR_leak Y VSS 100\n.ends'))
    ok, details = funccheck.check('TIEHI', 'tt_27', netlist=bad, workdir=tmp_path / 'tie')
    assert not ok, details
    # a TAP netlist with a device in it
    tap = tmp_path / 'TAP.spice'
    tap.write_text((pex.PEX_DIR / 'TAP.spice').read_text().replace(
        '\n.ends', '\nX9 VDDIO VSS VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends'))
    ok, details = funccheck.check('TAP', 'tt_27', netlist=tap, workdir=tmp_path / 'tap')
    assert not ok, details


def test_netgen_catches_a_wrong_width(extracted, tmp_path):
    cell = 'NAND2_X1'
    work = pex.WORK / cell
    lay = work / f'{cell}_lvs_tied.spice'
    keep = lay.read_text()
    try:
        lay.write_text(re.sub(r'w=2u', 'w=3u', keep, count=1))
        ok, msg = pex.lvs(cell)
        assert not ok, msg
    finally:
        lay.write_text(keep)
    assert pex.lvs(cell)[0]


def test_extraction_is_reproducible(extracted, tmp_path):
    """Magic under ASLR moved a coupling cap of BUF_X8 and DFFR_X1 in its last digit between runs (measured:
    two netlists in five runs), which moved a Liberty value: the committed views could not regenerate
    byte-identical. Every run must give the same netlist bytes."""
    from odslice import paths
    from odslice.tech.kit import reproducible_prefix
    assert reproducible_prefix(), 'setarch -R is not usable here: extraction is not reproducible'
    for cell in ('BUF_X8', 'DFFR_X1'):
        sub = cdl.parse(catalog.cdl_path(cell), cell)
        texts = {pex.run_magic(paths.GDS / f'{cell}.gds', cell, tmp_path / f'{cell}{k}', sub.pins)[0].read_text()
                 for k in range(4)}
        assert len(texts) == 1, f'{cell}: {len(texts)} different extractions in 4 runs'
