"""Where things are: the repository's committed folders (cells, views, reports, blocks) and the build folder.
The one module that knows them; every other module asks here.

Two layouts, found the same way at run time:
  * a source checkout (also an editable install): cells/, views/, blocks/, reports/ next to the package;
  * an installed wheel (`pip install .`): the wheel carries cells/, views/ and blocks/ as package data under
    odslice/data/ (copied there by setup.py at build time); there is no reports/ folder, so reports go to the
    build folder, and the build folder is ./build of the working directory (or $ODSLICE_BUILD).
"""
import os
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent
REPO = PACKAGE.parent
PACKAGE_DATA = PACKAGE / 'data'             # in a wheel only (setup.py build_py)
# a source checkout has its committed folders beside the package; an installed wheel has them as package data
CHECKOUT = (REPO / 'pyproject.toml').is_file() and (REPO / 'cells').is_dir()
DATA = REPO if CHECKOUT else PACKAGE_DATA

CELLS = DATA / 'cells'                      # hand CDL, one file per cell
DRIVER_CDL = CELLS / 'drivers'              # hand CDL of the driver blocks
BLOCKS = DATA / 'blocks'                    # committed demo block netlists
VIEWS = DATA / 'views'                      # committed LEF, Verilog, Liberty, datasheets
DATASHEETS = VIEWS / 'datasheets'
LEF = VIEWS / 'odslice.lef'
DRIVER_LEF = VIEWS / 'odslice_drivers.lef'      # the pad output-driver blocks (CLASS BLOCK)
VERILOG = VIEWS / 'odslice.v'
LAYOUT_PATHS = VIEWS / 'layout_paths.json'
README = REPO / 'README.md'

BENCHES = PACKAGE / 'benches'               # jinja2 SPICE benches
TCL = PACKAGE / 'tcl'                       # Magic and OpenROAD Tcl

# Everything generated goes under BUILD (git-ignored); ODSLICE_BUILD moves it (e.g. to a scratch disk).
BUILD = Path(os.environ.get('ODSLICE_BUILD') or (REPO / 'build' if CHECKOUT else Path.cwd() / 'build'))
REPORTS = REPO / 'reports' if CHECKOUT else BUILD / 'reports'   # committed short reports (checkout only)
UNMET = REPORTS / 'unmet.md'
GDS = BUILD / 'gds'                         # one GDS per cell
PEX = BUILD / 'pex'                         # extracted netlists
VERIFY = BUILD / 'verify'                   # DRC / LVS run folders
LOGS = BUILD / 'logs'                       # run times and machine load (never committed)
ORFS = BUILD / 'orfs'                       # OpenROAD-flow-scripts: the generated platform and design runs
ORFS_PLATFORM = ORFS / 'platform'          # `odslice orfs-platform` writes here unless --out is given

def liberty(corner):
    """The committed Liberty file of a corner."""
    return VIEWS / f'odslice_{corner}.lib'


def cell_gds(name):
    return GDS / f'{name}.gds'


def driver_liberty(corner):
    """The committed Liberty file of the driver blocks at a corner."""
    return VIEWS / f'odslice_drivers_{corner}.lib'
