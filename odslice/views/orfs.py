"""An OpenROAD-flow-scripts (ORFS) platform folder generated from the library: `odslice orfs-platform [--out DIR]`.

The folder (default build/orfs/platform; never committed) holds what an ORFS platform needs, from the committed
views and the template, so that a user runs their design with
    make -f $FLOW_HOME/Makefile PLATFORM_DIR=DIR DESIGN_CONFIG=config.mk WORK_HOME=work
to a final GDS:
  config.mk         files, site, tie / fill / tap cells, dont_use list, synthesis cells (odslice/tcl/orfs_config.mk.j2)
  lef/              the kit's tech LEF and views/odslice.lef
  lib/              views/odslice_{tt_27,ss_125,ff_m40}.lib (typ, slow, fast)
  gds/odslice.gds   every LEF macro's layout (build/gds), checked against its LEF MACRO first
  make_tracks.tcl, tapcell.tcl, pdn.tcl, setRC.tcl, odslice_util.tcl (the block flow's Tcl helpers),
  cells_latch.v     yosys latch map
  odslice.lyt       the kit's KLayout technology with the kit's layer map (ORFS's DEF -> GDS merge)
  platform.json     what was written, with a sha256 per file (check_platform compares)
The ORFS run and the kit sign-off of its GDS are odslice/block/orfs.py.
"""
import contextlib
import fcntl
import hashlib
import json
import re
import shutil
import tempfile
from pathlib import Path

from ..errors import OdsliceError
from ..library import catalog
from ..paths import GDS, LEF, ORFS_PLATFORM, TCL, liberty
from ..tech import PDN_STRAPS, SITE_NAME, kit_file, template, vdd_stripe_offsets
from ..tech.kit import KLAYOUT_LYP, KLAYOUT_MAP, TECH_LEF
from .lef import check_views, lef_macros

PLATFORM = 'odslice'
CORNERS = dict(typ='tt_27', slow='ss_125', fast='ff_m40')
CELL_GDS = 'odslice.gds'
LYT = 'odslice.lyt'
MANIFEST = 'platform.json'
FORMAT = 1                  # raise when this module writes a platform differently from the same inputs
TAP = 'TAP'
TIEHI, TIELO, BUF, INV, LATCH = 'TIEHI', 'TIELO', 'BUF_X1', 'INV_X1', 'DLATCH_X1'
ABC_FANOUT = 4              # ABC_LOAD_IN_FF: this many X1 inverter inputs
TEMPLATES = {'config.mk': 'orfs_config.mk.j2', 'make_tracks.tcl': 'orfs_make_tracks.tcl.j2',
             'tapcell.tcl': 'orfs_tapcell.tcl.j2', 'pdn.tcl': 'orfs_pdn.tcl.j2', 'setRC.tcl': 'orfs_setRC.tcl.j2',
             'cells_latch.v': 'orfs_cells_latch.v.j2'}


def _sha(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def liberty_cells(lib):
    return re.findall(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{', Path(lib).read_text(), re.M)


def pin_capacitance(lib, cell, pin):
    """capacitance (Liberty units) of CELL/PIN."""
    text = Path(lib).read_text()
    m = re.search(r'^\s*cell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text, re.M)
    if not m:
        raise OdsliceError(f'{lib}: no cell {cell}')
    p = re.compile(r'^\s*pin\s*\(\s*"?%s"?\s*\)\s*\{(.*?)\}' % re.escape(pin), re.M | re.S).search(text, m.end())
    c = p and re.search(r'^\s*capacitance\s*:\s*([\d.eE+-]+)', p.group(1), re.M)
    if not c:
        raise OdsliceError(f'{lib}: no capacitance for {cell}/{pin}')
    return float(c.group(1))


def dont_use(names):
    """Every cell ORFS must neither synthesize to nor insert (catalog.synthesis_cell is False)."""
    return sorted(n for n in set(names) if not catalog.synthesis_cell(n))


def _render(name, **kw):
    import jinja2
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TCL)), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    return env.get_template(name).render(**kw)


def _lyt(kit_lyt, map_path, lyp_path):
    """The kit's KLayout technology with the layer map and layer properties named by absolute path (ORFS copies
    the .lyt into its objects folder, where relative names would not resolve). ORFS fills in the LEF files."""
    text = Path(kit_lyt).read_text()
    for tag, value in (('map-file', map_path), ('layer-properties_file', lyp_path)):
        text, n = re.subn(rf'<{tag}>[^<]*</{tag}>|<{tag}\s*/>', f'<{tag}>{value}</{tag}>', text)
        if n != 1:
            raise OdsliceError(f'{kit_lyt}: expected one <{tag}> element, found {n}; the kit changed')
    return text


def merge_cell_gds(names, gds_dir, out):
    """One GDS holding every named cell (each from gds_dir/NAME.gds)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    for n in sorted(names):
        ly.read(str(Path(gds_dir) / f'{n}.gds'))
    missing = [n for n in names if ly.cell(n) is None or ly.cell(n).bbox().empty()]
    if missing:
        raise OdsliceError(f'merged cell GDS lacks {", ".join(missing)}: rebuild them with `odslice build --all`')
    ly.write(str(out))
    return out


@contextlib.contextmanager
def _lock(out):
    """One writer of a platform folder at a time, across processes (concurrent `odslice orfs-run`s)."""
    lock = out.parent / f'.{out.name}.lock'
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, 'w') as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(fh, fcntl.LOCK_UN)


def _inputs(out, lef, libs, gds_dir, macros):
    """sha256 of everything the platform is written from (and the folder it is written to: the .lyt names it)."""
    files = [lef, *libs.values(), *(Path(gds_dir) / f'{n}.gds' for n in macros), TCL / 'util.tcl',
             *(TCL / tpl for tpl in TEMPLATES.values()),
             *(kit_file(k) for k in (TECH_LEF, KLAYOUT_MAP, KLAYOUT_LYP))]
    return dict(out=str(out), format=FORMAT, files={str(p): _sha(p) for p in files})


def write_platform(out=None, lef=LEF, gds_dir=GDS, log=print):
    """Write the platform folder (unless it is already written from the same inputs); returns its path. OUT must
    be new, empty or an earlier odslice platform."""
    out = Path(out or ORFS_PLATFORM).resolve()
    if out.exists() and (not out.is_dir() or (any(out.iterdir()) and not (out / MANIFEST).is_file())):
        raise OdsliceError(f'--out {out}: exists and is not an earlier odslice ORFS platform; give a new or empty '
                           'folder')
    with _lock(out):
        return _write_platform(out, Path(lef), Path(gds_dir), log)


def _write_platform(out, lef, gds_dir, log):
    lef, gds_dir = Path(lef), Path(gds_dir)
    if not lef.is_file():
        raise OdsliceError(f'{lef} missing: write the library LEF first (make lef)')
    libs = {k: liberty(c) for k, c in CORNERS.items()}
    for k, p in libs.items():
        if not p.is_file():
            raise OdsliceError(f'{p} missing: characterize the {CORNERS[k]} corner first')
    macros = sorted(lef_macros(lef))
    no_gds = [n for n in macros if not (gds_dir / f'{n}.gds').is_file()]
    if no_gds:
        raise OdsliceError(f'no GDS for {", ".join(no_gds[:6])} in {gds_dir}: run `odslice build --all`')
    inputs = _inputs(out, lef, libs, gds_dir, macros)
    if (out / MANIFEST).is_file() and json.loads((out / MANIFEST).read_text()).get('inputs') == inputs:
        try:
            check_platform(out)
            log(f'ORFS platform {PLATFORM}: {out} is up to date')
            return out
        except OdsliceError:
            pass                        # damaged since: write it again
    bad = check_views(macros, gds_dir, lef)
    if bad:
        raise OdsliceError(f'{len(bad)} cell(s) differ between the GDS and the LEF ({bad[0]}); rebuild the GDS and '
                           'rewrite the LEF together')
    lib_names = set(liberty_cells(libs['slow']))
    for need in (TAP, TIEHI, TIELO, BUF, INV):
        if need not in macros:
            raise OdsliceError(f'{lef} has no MACRO {need}; the platform needs it')
    t = template()
    fills = sorted((n for n in macros if catalog.CELLS.get(n, {}).get('kind') == 'fill'),
                   key=lambda n: -catalog.CELLS[n]['sites'])
    inv_cap_ff = pin_capacitance(libs['slow'], INV, 'A') * 1000      # capacitive_load_unit 1 pf
    out.parent.mkdir(parents=True, exist_ok=True)
    stage = Path(tempfile.mkdtemp(prefix='.platform-', dir=out.parent))
    try:
        (stage / 'lef').mkdir()
        (stage / 'lib').mkdir()
        (stage / 'gds').mkdir()
        tech_lef = Path(TECH_LEF).name
        shutil.copy2(kit_file(TECH_LEF), stage / 'lef' / tech_lef)
        shutil.copy2(lef, stage / 'lef' / lef.name)
        for p in libs.values():
            shutil.copy2(p, stage / 'lib' / p.name)
        merge_cell_gds(macros, gds_dir, stage / 'gds' / CELL_GDS)
        shutil.copy2(kit_file(KLAYOUT_MAP), stage / Path(KLAYOUT_MAP).name)
        shutil.copy2(kit_file(KLAYOUT_LYP), stage / Path(KLAYOUT_LYP).name)
        kit_lyt = kit_file(str(Path(KLAYOUT_MAP).with_suffix('.lyt')))
        (stage / LYT).write_text(_lyt(kit_lyt, out / Path(KLAYOUT_MAP).name, out / Path(KLAYOUT_LYP).name))
        shutil.copy2(TCL / 'util.tcl', stage / 'odslice_util.tcl')
        kw = dict(platform=PLATFORM, platform_dir=out, pad_pitch=t['pad_pitch'], sites_per_pad=t['sites_per_pad'],
                  row_h=t['row_height'], site=SITE_NAME, site_w=t['site_width'], tech_lef=tech_lef,
                  cell_lef=lef.name, libs={k: p.name for k, p in libs.items()}, cell_gds=CELL_GDS,
                  dont_use=dont_use(set(macros) | lib_names), fill_cells=fills, tiehi=f'{TIEHI} Y',
                  tielo=f'{TIELO} Y', min_buf=f'{BUF} A Y', abc_driver=BUF, inv_cap_ff=f'{inv_cap_ff:.2f}',
                  abc_load_ff=f'{ABC_FANOUT * inv_cap_ff:.1f}', tap=TAP, tap_pitch=t['tap_pitch'],
                  tap_distance=t['tap_distance'], lyt=LYT, vdd_io=t['vdd_io'], vdd_core=t['vdd_core'],
                  m1_pitch=t['m1_pitch'], m1_offset=t['m1_offset'], m2_pitch=t['m2_pitch'],
                  m2_offset=t['m2_offset'], m3_pitch=t['m3_pitch'], m3_offset=t['m3_offset'],
                  rail_w=t['rail_width'], vdd_y=t['vdd_m3_y'], vdd_w=t['vdd_m3_width'],
                  vdd_offsets=vdd_stripe_offsets(), m4_w=PDN_STRAPS['width'], m4_space=PDN_STRAPS['spacing'],
                  m4_pitch=PDN_STRAPS['pitch'], m4_offset=PDN_STRAPS['offset'], latch=LATCH, inv=INV)
        for name, tpl in TEMPLATES.items():
            (stage / name).write_text(_render(tpl, **kw))
        files = {str(p.relative_to(stage)): _sha(p) for p in sorted(stage.rglob('*')) if p.is_file()}
        manifest = dict(platform=PLATFORM, site=SITE_NAME, row_height=t['row_height'], pad_pitch=t['pad_pitch'],
                        tap=TAP, fill=fills, supplies=list(catalog.SUPPLIES), files=files,
                        inputs=inputs)
        (stage / MANIFEST).write_text(json.dumps(manifest, indent=1) + '\n')
        if out.exists():
            shutil.rmtree(out)
        stage.rename(out)
    except BaseException:
        shutil.rmtree(stage, ignore_errors=True)
        raise
    log(f'ORFS platform {PLATFORM}: {out} ({len(macros)} cells, site {SITE_NAME}, '
        f'{len(kw["dont_use"])} dont_use)')
    return out


# ------------------------------------------------------------------------------------------ check
def _config_vars(text):
    out = {}
    for m in re.finditer(r'^export\s+(\w+)\s*\??=\s*(.*)$', text, re.M):
        out.setdefault(m.group(1), m.group(2).strip())
    return out


def check_platform(path):
    """The platform folder as ORFS will read it: config.mk, every $(PLATFORM_DIR) file it names, the PLACE_SITE
    defined in its LEF, the TAP / TIE / FILL cells in the cell LEF, and every file as written (platform.json).
    Returns the config variables; a broken platform is an OdsliceError naming the first problem."""
    path = Path(path)
    cfg_path = path / 'config.mk'
    if not cfg_path.is_file():
        raise OdsliceError(f'{path}: no config.mk, not an ORFS platform; write one with `odslice orfs-platform`')
    cfg = _config_vars(cfg_path.read_text())
    for var in ('TECH_LEF', 'SC_LEF', 'LIB_FILES', 'GDS_FILES', 'PLACE_SITE', 'PDN_TCL', 'TAPCELL_TCL',
                'KLAYOUT_TECH_FILE', 'TIEHI_CELL_AND_PORT', 'TIELO_CELL_AND_PORT', 'FILL_CELLS'):
        if not cfg.get(var):
            raise OdsliceError(f'{cfg_path}: {var} is not set; regenerate the platform with `odslice orfs-platform`')
    for rel in re.findall(r'\$\(PLATFORM_DIR\)/(\S+)', cfg_path.read_text()):
        if not (path / rel).is_file():
            raise OdsliceError(f'{cfg_path} names $(PLATFORM_DIR)/{rel}, which is missing; regenerate the platform')
    files = lambda var: [path / r for r in re.findall(r'\$\(PLATFORM_DIR\)/(\S+)', cfg[var])]  # noqa: E731
    cell_lef = ''.join(p.read_text() for p in files('SC_LEF'))
    site = cfg['PLACE_SITE']
    used = set(re.findall(r'^\s+SITE (\S+) ;', cell_lef, re.M))
    if used != {site}:
        raise OdsliceError(f'{cfg_path}: PLACE_SITE is {site} but the cells of its SC_LEF sit on '
                           f'{", ".join(sorted(used)) or "no SITE"}; regenerate the platform')
    if not re.search(rf'^SITE {re.escape(site)}\s*$', cell_lef, re.M):
        raise OdsliceError(f'{cfg_path}: SITE {site} is not defined in its SC_LEF; regenerate the platform')
    macros = set()
    for p in files('SC_LEF'):
        macros |= set(lef_macros(p))
    tapcell = path / 'tapcell.tcl'
    need = cfg['FILL_CELLS'].split() + [cfg['TIEHI_CELL_AND_PORT'].split()[0], cfg['TIELO_CELL_AND_PORT'].split()[0]]
    need += re.findall(r'-tapcell_master (\S+)', tapcell.read_text()) if tapcell.is_file() else []
    missing = [n for n in need if n not in macros]
    if missing:
        raise OdsliceError(f'{cfg_path}: cells {", ".join(missing)} are not in the cell LEF; regenerate the platform')
    man = path / MANIFEST
    if not man.is_file():
        raise OdsliceError(f'{path}: no {MANIFEST}; regenerate the platform with `odslice orfs-platform`')
    for rel, sha in json.loads(man.read_text())['files'].items():
        if not (path / rel).is_file():
            raise OdsliceError(f'{path}/{rel} is missing; regenerate the platform with `odslice orfs-platform`')
        if _sha(path / rel) != sha:
            raise OdsliceError(f'{path}/{rel} differs from what odslice wrote; regenerate the platform')
    return cfg


def main(out=None):
    write_platform(out)
    return 0
