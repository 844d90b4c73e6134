"""Where things are: the repository's committed folders (cells, views, reports, blocks) and the build folder.
The one module that knows them; every other module asks here."""
import os
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent
REPO = PACKAGE.parent

CELLS = REPO / 'cells'                      # hand CDL, one file per cell
DRIVER_CDL = CELLS / 'drivers'              # hand CDL of the driver blocks
BLOCKS = REPO / 'blocks'                    # committed demo block netlists
VIEWS = REPO / 'views'                      # committed LEF, Verilog, Liberty, datasheets
DATASHEETS = VIEWS / 'datasheets'
LEF = VIEWS / 'odslice.lef'
DRIVER_LEF = VIEWS / 'odslice_drivers.lef'      # the pad output-driver blocks (CLASS BLOCK)
VERILOG = VIEWS / 'odslice.v'
LAYOUT_PATHS = VIEWS / 'layout_paths.json'
REPORTS = REPO / 'reports'                  # committed short reports
UNMET = REPORTS / 'unmet.md'
README = REPO / 'README.md'

BENCHES = PACKAGE / 'benches'               # jinja2 SPICE benches
TCL = PACKAGE / 'tcl'                       # Magic and OpenROAD Tcl

# Everything generated goes under BUILD (git-ignored); ODSLICE_BUILD moves it (e.g. to a scratch disk).
BUILD = Path(os.environ.get('ODSLICE_BUILD') or REPO / 'build')
GDS = BUILD / 'gds'                         # one GDS per cell
PEX = BUILD / 'pex'                         # extracted netlists
VERIFY = BUILD / 'verify'                   # DRC / LVS run folders
LOGS = BUILD / 'logs'                       # run times and machine load (never committed)


def liberty(corner):
    """The committed Liberty file of a corner."""
    return VIEWS / f'odslice_{corner}.lib'


def cell_gds(name):
    return GDS / f'{name}.gds'


def driver_liberty(corner):
    """The committed Liberty file of the driver blocks at a corner."""
    return VIEWS / f'odslice_drivers_{corner}.lib'
