"""`odslice orfs-platform`: the ORFS platform folder generated from the library (odslice/views/orfs.py), its
contents against the library and the template, and damaged copies of it that must be refused with one line."""
import re
import shutil
import subprocess
import sys

import pytest

from odslice.errors import OdsliceError
from odslice.library import catalog
from odslice.paths import LEF, REPO
from odslice.tech import PDN_STRAPS, SITE_NAME, template
from odslice.views import orfs
from odslice.views.lef import lef_macros

ODSLICE = [sys.executable, '-m', 'odslice.cli']
GATE_ROW = REPO / 'tests' / 'cases' / 'rtl' / 'gate_row.v'


@pytest.fixture(scope='module')
def platform(built, tmp_path_factory):
    return orfs.write_platform(tmp_path_factory.mktemp('orfs') / 'platform', log=lambda *a: None)


def _cfg(platform):
    return orfs.check_platform(platform)


def test_config_names_the_library(platform):
    cfg = _cfg(platform)
    assert cfg['PLACE_SITE'] == SITE_NAME
    assert cfg['SC_LEF'].endswith(LEF.name) and (platform / 'lef' / LEF.name).read_bytes() == LEF.read_bytes()
    for var, corner in (('TYP_LIB_FILES', 'tt_27'), ('SLOW_LIB_FILES', 'ss_125'), ('FAST_LIB_FILES', 'ff_m40')):
        assert cfg[var].endswith(f'odslice_{corner}.lib'), (var, cfg[var])
    assert cfg['TIEHI_CELL_AND_PORT'].split() == ['TIEHI', catalog.outputs('TIEHI').popitem()[0]]
    assert cfg['TIELO_CELL_AND_PORT'].split() == ['TIELO', catalog.outputs('TIELO').popitem()[0]]
    fills = cfg['FILL_CELLS'].split()
    assert sorted(fills) == sorted(n for n, e in catalog.CELLS.items() if e['kind'] == 'fill')
    assert 'TAP' in re.findall(r'-tapcell_master (\S+)', (platform / 'tapcell.tcl').read_text())


def test_dont_use_is_every_cell_synthesis_must_not_use(platform):
    dont = set(_cfg(platform)['DONT_USE_CELLS'].split())
    macros = set(lef_macros(LEF))
    assert {'TAP', 'TIEHI', 'TIELO', 'PREDRV_X1', 'PREDRV_X4', 'PREDRV_BAL_X1'} | {f'FILL{n}' for n in (1, 2, 4, 8)} <= dont
    assert not dont & {'INV_X1', 'NAND2_X1', 'XOR2_X1', 'BUF_X1', 'DFF_X1', 'DLATCH_X1'}
    assert dont | {n for n in macros if catalog.synthesis_cell(n)} == macros | dont


def test_tcl_carries_the_template(platform):
    t = template()
    tap = (platform / 'tapcell.tcl').read_text()
    assert f"-distance {t['tap_distance']}" in tap and 'odslice_fix_tap_corners TAP' in tap
    pdn = (platform / 'pdn.tcl').read_text()
    for net, pat in (('VSS', r'\^VSS\$'), ('VDDIO', r'\^VDDIO\$'), ('VDD', r'\^VDD\$')):
        assert re.search(rf'add_global_connection -net {net} -pin_pattern {{{pat}}}', pdn), net
    assert f"-layer Metal1 -width {t['rail_width']} -followpins" in pdn
    assert f"-layer Metal3 -width {t['vdd_m3_width']}" in pdn
    assert f"-width {PDN_STRAPS['width']} -spacing {PDN_STRAPS['spacing']} -pitch {PDN_STRAPS['pitch']}" in pdn
    assert 'odslice_pdngen_skip_trim' in pdn
    tracks = (platform / 'make_tracks.tcl').read_text()
    assert f"make_tracks Metal2 -x_pitch {t['m2_pitch']}" in tracks
    # the map and layer properties the .lyt names exist
    lyt = (platform / orfs.LYT).read_text()
    for tag in ('map-file', 'layer-properties_file'):
        path = re.search(rf'<{tag}>([^<]+)</{tag}>', lyt).group(1)
        assert (platform / path.rsplit('/', 1)[-1]).is_file() and path.startswith(str(platform)), path


def test_merged_gds_holds_every_lef_macro(platform):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(platform / 'gds' / orfs.CELL_GDS))
    for n in lef_macros(LEF):
        assert ly.cell(n) is not None and not ly.cell(n).bbox().empty(), n


def _broken(platform, tmp_path, edit):
    bad = tmp_path / 'broken'
    shutil.copytree(platform, bad)
    edit(bad)
    return bad


def _sub(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize('case,needle', [
    ('missing_lef', 'lef/odslice.lef, which is missing'),
    ('wrong_site', 'PLACE_SITE is CoreSite but the cells of its SC_LEF sit on odslice_hvSite'),
    ('no_tap', 'cells TAPX are not in the cell LEF'),
    ('edited_pdn', 'pdn.tcl differs from what odslice wrote'),
])
def test_broken_platform_is_one_line_exit_2(platform, tmp_path, case, needle):
    edits = {
        'missing_lef': lambda b: (b / 'lef' / LEF.name).unlink(),
        'wrong_site': lambda b: _sub(b / 'config.mk', f'PLACE_SITE = {SITE_NAME}', 'PLACE_SITE = CoreSite'),
        'no_tap': lambda b: _sub(b / 'tapcell.tcl', '-tapcell_master TAP', '-tapcell_master TAPX'),
        'edited_pdn': lambda b: _sub(b / 'pdn.tcl', '-width 0.48 -followpins', '-width 0.44 -followpins'),
    }
    bad = _broken(platform, tmp_path, edits[case])
    with pytest.raises(OdsliceError, match=re.escape(needle)):
        orfs.check_platform(bad)
    if case in ('missing_lef', 'wrong_site'):     # the command: one line on stderr, exit 2, nothing run
        r = subprocess.run(ODSLICE + ['orfs-run', str(GATE_ROW), '--platform', str(bad), '--out',
                                      str(tmp_path / 'run')], capture_output=True, text=True, cwd=REPO)
        lines = [ln for ln in r.stderr.splitlines() if ln.strip()]
        assert r.returncode == 2 and len(lines) == 1 and needle in lines[0], r.stdout + r.stderr
        assert not (tmp_path / 'run' / 'work').exists()


def test_lef_that_differs_from_the_gds_is_refused(tmp_path, built):
    """The platform is written only when the LEF describes the GDS the final merge uses."""
    lef = tmp_path / LEF.name
    text = LEF.read_text()
    m = re.search(r'(MACRO INV_X1\n(?:.*\n)*?\s+SIZE )(\S+)', text)
    lef.write_text(text[:m.start(2)] + f'{float(m.group(2)) + 0.5:.3f}' + text[m.end(2):])
    with pytest.raises(OdsliceError, match='INV_X1'):
        orfs.write_platform(tmp_path / 'platform', lef=lef, log=lambda *a: None)
    assert not (tmp_path / 'platform').exists()


def test_rewritten_only_when_an_input_or_a_file_changed(platform):
    msgs = []
    assert orfs.write_platform(platform, log=msgs.append) == platform
    assert msgs and 'up to date' in msgs[-1]
    _sub(platform / 'pdn.tcl', '-width 0.48 -followpins', '-width 0.44 -followpins')
    orfs.write_platform(platform, log=msgs.append)
    assert 'up to date' not in msgs[-1] and '-width 0.48 -followpins' in (platform / 'pdn.tcl').read_text()
    orfs.check_platform(platform)
