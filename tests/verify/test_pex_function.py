"""Magic RC extraction of every cell, then the post-extraction function check at tt_27 and ss_125.

Needs build/gds/*.gds (`odslice build --all`), magic, netgen and ngspice, PDK_ROOT=/opt/pdk.
Damaged copies (edited in tmp_path) must fail the function check."""
import os
import re
import sys
from pathlib import Path

import pytest

from odslice.library import catalog, cdl
from odslice.verify import function as funccheck, pex

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import damage  # noqa: E402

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
        devs, dios = pex.devices(elems), pex.diodes(elems)
        assert not pex.compare_devices(sub, devs, dios)    # count, type, W, L, bulks; diodes W, L, A, P, anode
        assert len(devs) == len(sub.devices) and len(dios) == len(sub.diodes)
        assert all(d[0].startswith('X') for d in devs + dios)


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
        ok, details = funccheck.check(cell, corner, workdir=tmp_path, step_ns=funccheck.LS_STEP_NS)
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


def _extract_text(cell, work):
    """The postprocessed (characterized) netlist of build/gds/CELL.gds, extracted into work."""
    from odslice import paths
    sub = cdl.parse(catalog.cdl_path(cell), cell)
    raw, _, ext = pex.run_magic(paths.GDS / f'{cell}.gds', cell, work, sub.pins)
    return pex.postprocess(raw.read_text(), cell, sub.pins, pex.well_nets(ext))[0]


def _other_kernel(monkeypatch):
    """Magic as on a machine with another kernel release (setarch --uname-2.6: Tcl keeps the release string)."""
    from odslice.tech.kit import reproducible_prefix
    monkeypatch.setattr(pex, 'reproducible_prefix', lambda: reproducible_prefix() + ['--uname-2.6'])


def test_extraction_is_reproducible(extracted, tmp_path, monkeypatch):
    """Magic moved a coupling cap of BUF_X8 and DFFR_X1 in its last digit between runs (measured: under ASLR two
    netlists in five runs; without ASLR, one more environment variable of 40 characters, or another kernel release,
    was enough), which moved a Liberty value: CI could not regenerate the committed views byte-identical. Every run
    must give the same netlist bytes, whatever the caller's environment, folder and kernel."""
    from odslice.tech.kit import reproducible_prefix
    assert reproducible_prefix(), 'setarch -R is not usable here: extraction is not reproducible'
    for cell in ('BUF_X8', 'DFFR_X1'):
        texts = {(pex.PEX_DIR / f'{cell}.spice').read_text()}
        for k in range(3):
            monkeypatch.setenv('ODSLICE_TEST_PADDING', 'x' * (37 * k))
            texts.add(_extract_text(cell, tmp_path / ('w' * (k + 1)) / cell))
        with monkeypatch.context() as m:
            _other_kernel(m)
            texts.add(_extract_text(cell, tmp_path / 'kernel' / cell))
        assert len(texts) == 1, f'{cell}: {len(texts)} different extractions in 5 runs'


def test_unsorted_ext_caps_are_not_reproducible(extracted, tmp_path, monkeypatch):
    """The damaged copy of the check above: without sorting the .ext coupling caps, another kernel release gives
    another BUF_X8 netlist (so the test above can see the fault it guards against)."""
    monkeypatch.setattr(pex, 'sort_ext_caps', lambda text: text)
    here = _extract_text('BUF_X8', tmp_path / 'here')
    _other_kernel(monkeypatch)
    assert _extract_text('BUF_X8', tmp_path / 'kernel') != here


# ------------------------------------------------------------------ antenna diode (ANTENNA_X1)

def _extract_copy(gds, cell, work):
    """Extract a (damaged) GDS into work, as pex.extract does but never into build/pex: the device problems."""
    sub = cdl.parse(catalog.cdl_path(cell), cell)
    raw, _, ext = pex.run_magic(gds, cell, work, sub.pins, resist=pex.resistance_extracted(sub))
    text, _ = pex.postprocess(raw.read_text(), cell, sub.pins, pex.well_nets(ext))
    elems = pex.read_subckt(text)[2]
    return pex.compare_devices(sub, pex.devices(elems), pex.diodes(elems)), pex.diodes(elems)


def test_antenna_diode_extracts_as_drawn(extracted):
    """Magic extracts the CDL's dantenna: W 0.60, L 0.76 um (area 0.456 um2, perimeter 2.72 um), anode VSS."""
    dios = pex.diodes(pex.read_subckt((pex.PEX_DIR / 'ANTENNA_X1.spice').read_text())[2])
    assert [(d[1], d[2], d[3], d[4], d[5]) for d in dios] == [('VSS', 'A', 'dantenna', 0.6, 0.76)]


@pytest.mark.parametrize('tag,damaged', [
    # diode 0.5 um wide instead of 0.6: W, area and perimeter differ
    ('small_diode', lambda: damage.move_edge('ANTENNA_X1', 'Activ', (1.20, 0, 1.30, 5.88), 'pex_small_diode')),
    # DigiBnd over the diode window (the first layout): Magic writes the 2.245 um equivalent square
    ('digibnd_over_diode', lambda: damage.add_box('ANTENNA_X1', 'DigiBnd', (0, 0, 3.0, 5.88), 'pex_digibnd')),
    # no Recog.diode: no diode at all
    ('no_recog', lambda: damage.move_edge('ANTENNA_X1', 'Recog.diode', (0, 0, 3.0, 5.88), 'pex_no_recog')),
])
def test_damaged_antenna_diode_fails_the_device_comparison(built, tmp_path, tag, damaged):
    probs, dios = _extract_copy(damaged(), 'ANTENNA_X1', tmp_path / tag)
    assert probs and any('diodes in the CDL' in p for p in probs), (probs, dios)
    # control: the intact klayout.db layout through the same steps compares clean
    good, _ = _extract_copy(damage.klayout_db_copy('ANTENNA_X1'), 'ANTENNA_X1', tmp_path / 'intact')
    assert good == []


def test_compare_devices_diode_fields():
    sub = cdl.parse(catalog.cdl_path('ANTENNA_X1'), 'ANTENNA_X1')
    ok = ('X0', 'VSS', 'A', 'dantenna', 0.6, 0.76)
    assert pex.compare_devices(sub, [], [ok]) == []
    bad = {'missing': [], 'twice': [ok, ok], 'smaller': [ok[:4] + (0.5, 0.76)],
           'w and l swapped (kit netgen compares w, l)': [ok[:4] + (0.76, 0.6)],
           'anode not VSS': [('X0', 'sub', 'A', 'dantenna', 0.6, 0.76)]}
    for what, dios in bad.items():
        assert pex.compare_devices(sub, [], dios), what


def test_antenna_netgen_catches_a_wrong_diode_width(extracted):
    work = pex.WORK / 'ANTENNA_X1'
    lay = work / 'ANTENNA_X1_lvs_tied.spice'
    keep = lay.read_text()
    try:
        assert 'w=0.6u' in keep
        lay.write_text(keep.replace('w=0.6u', 'w=0.5u'))
        ok, msg = pex.lvs('ANTENNA_X1')
        assert not ok, msg
    finally:
        lay.write_text(keep)
    assert pex.lvs('ANTENNA_X1')[0]


def test_resistance_extraction_skipped_only_for_the_diode_cell(extracted, tmp_path):
    """Only a diode-only cell (kind antenna) is extracted without extresist; every other cell keeps R.
    Magic 8.3 segfaults in extresist on the diode's .ext line (pex module doc): if this Magic stops crashing,
    this test says so, and the exception can be reconsidered."""
    for cell in catalog.CELLS:
        sub = cdl.parse(catalog.cdl_path(cell), cell)
        assert pex.resistance_extracted(sub) == (catalog.entry(cell)['kind'] != 'antenna'), cell
    for cell in ('INV_X1', 'TIEHI', 'DFF_X1'):
        assert any(t[0].startswith('R') for t in pex.read_subckt((pex.PEX_DIR / f'{cell}.spice').read_text())[2])
    text = (pex.PEX_DIR / 'ANTENNA_X1.spice').read_text()
    assert 'no resistance extraction' in text and re.search(r'^C\d+ A ', text, re.M)
    sub = cdl.parse(catalog.cdl_path('ANTENNA_X1'), 'ANTENNA_X1')
    from odslice import paths
    with pytest.raises(pex.PexError, match='magic failed'):
        pex.run_magic(paths.GDS / 'ANTENNA_X1.gds', 'ANTENNA_X1', tmp_path / 'resist', sub.pins, resist=True)


@pytest.mark.parametrize('what,edit', [
    ('100 ohm from A to VSS', lambda t: t.replace('\n.ends', '\nR_short A VSS 100\n.ends')),
    ('10 Mohm from A to VDDIO', lambda t: t.replace('\n.ends', '\nR_leak A VDDIO 10Meg\n.ends')),
    ('diode removed', lambda t: re.sub(r'^X\S+ VSS A dantenna .*\n', '', t, flags=re.M)),
    ('diode reversed', lambda t: re.sub(r'^(X\S+) VSS A dantenna', r'\1 A VSS dantenna', t, flags=re.M)),
])
def test_antenna_function_damage_fails(extracted, tmp_path, what, edit):
    text = (pex.PEX_DIR / 'ANTENNA_X1.spice').read_text()
    bad_text = edit(text)
    assert bad_text != text, what
    bad = tmp_path / 'ANTENNA_X1.spice'
    bad.write_text(bad_text)
    ok, details = funccheck.check('ANTENNA_X1', 'tt_27', netlist=bad, workdir=tmp_path / 'run')
    assert not ok, (what, details)
