"""The IHP SG13G2 kit: where it is (PDK_ROOT) and the kit files odslice reads. The one module that knows kit paths."""
import functools
import os
import platform
import shutil
from pathlib import Path

from .. import toolrun
from ..errors import OdsliceError

IO_LEF = 'libs.ref/sg13g2_io/lef/sg13g2_io.lef'
IO_GDS = 'libs.ref/sg13g2_io/gds/sg13g2_io.gds'
IO_SPICE = 'libs.ref/sg13g2_io/spice/sg13g2_io.spi'   # schematics of the IO cells (sg13g2_LevelUp)
STDCELL_GDS = 'libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds'
STDCELL_LIB_TYP = 'libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib'
TECH_LEF = 'libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef'
KLAYOUT_MAP = 'libs.tech/klayout/tech/sg13g2.map'
KLAYOUT_LYP = 'libs.tech/klayout/tech/sg13g2.lyp'
KLAYOUT_PY = 'libs.tech/klayout'
DRC_RUNNER = 'libs.tech/klayout/tech/drc/run_drc.py'
LVS_RUNNER = 'libs.tech/klayout/tech/lvs/run_lvs.py'
RULE_JSON = ('libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json',   # PCells
             'libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json')     # DRC deck
MOS_HV = 'libs.tech/ngspice/models/cornerMOShv.lib'
DIODES = 'libs.tech/ngspice/models/diodes.lib'   # dantenna (the antenna diode) as a subcircuit
MOS_LV = 'libs.tech/ngspice/models/cornerMOSlv.lib'
RES = 'libs.tech/ngspice/models/cornerRES.lib'
OSDI_PSP = 'libs.tech/ngspice/osdi/psp103.osdi'
OSDI_R3 = 'libs.tech/ngspice/osdi/r3_cmc.osdi'
MAGICRC = 'libs.tech/magic/ihp-sg13g2.magicrc'
NETGEN_SETUP = 'libs.tech/netgen/ihp-sg13g2_setup.tcl'


def kit_root():
    """$PDK_ROOT/ihp-sg13g2, or an OdsliceError saying how to set it."""
    root = os.environ.get('PDK_ROOT')
    if not root:
        raise OdsliceError('PDK_ROOT is not set: export PDK_ROOT=/opt/pdk (the folder that holds ihp-sg13g2)')
    kit = Path(root) / 'ihp-sg13g2'
    if not kit.is_dir():
        raise OdsliceError(f'{kit} does not exist: set PDK_ROOT to the folder that holds ihp-sg13g2')
    return kit


def kit_file(rel):
    path = kit_root() / rel
    if not path.is_file():
        raise OdsliceError(f'kit file missing: {path}; check the IHP SG13G2 installation under PDK_ROOT')
    return path


def runner_python():
    """The Python with klayout that runs the kit's run_drc.py / run_lvs.py ($PYTHON_EXE)."""
    exe = os.environ.get('PYTHON_EXE', '/opt/eda/bin/python')
    if not Path(exe).is_file() or not os.access(exe, os.X_OK):
        raise OdsliceError(f'the kit runners need a Python with klayout (PYTHON_EXE={exe} is not an executable); '
                           'set PYTHON_EXE to /opt/eda/bin/python')
    return exe


def tool_env():
    """Environment for kit tools and benches: PDK=ihp-sg13g2 (the machine default may name another kit)."""
    return dict(os.environ, PDK='ihp-sg13g2', PDK_ROOT=str(kit_root().parent))


@functools.lru_cache(maxsize=1)
def reproducible_prefix():
    """Command prefix that runs a tool without address-space randomisation (`setarch ARCH -R`).

    Two tools are not reproducible run to run under ASLR: lclayout 0.0.18 breaks ties by iterating sets whose
    order follows hash(), and some keys hold None, whose hash in Python 3.11 is its address; Magic 8.3 sums
    extracted capacitances in an order that follows pointer hashes, so a coupling cap moves in its last digit
    (measured: BUF_X8 and DFFR_X1 gave two different netlists over five runs, and a Liberty value one count
    off). Without randomisation both give one result per input, also from another folder or environment.
    Returns [] when setarch is not usable here (then runs may differ; tests/verify/test_pex.py says so)."""
    exe = shutil.which('setarch')
    if not exe:
        return []
    cmd = [exe, platform.machine(), '-R']
    # no wall-clock limit: a probe timed out on a slow or loaded machine would drop -R and so change the output;
    # a hang guard firing or a missing prlimit is an error (OdsliceError), never a quiet run without -R
    ok = toolrun.run(cmd + ['true'], 'probe').returncode == 0
    return cmd if ok else []
