"""lclayout (LibreCell 0.0.18) as one path of the layout flow.

run(cell, outdir) writes an lclayout-readable SPICE netlist for the cell, runs the lclayout console
script of this Python environment with odslice/tech/sg13g2_tech.py as its tech file and returns the
raw GDS. The raw GDS is not sign-off material: lclayout cannot draw ThickGateOx, the HV pSD/NWell
enclosures, taps under the rails or DigiBnd; a klayout.db post-pass has to add those.

Netlist conversion (the real CDL with sg13_hv_* models stays the LVS reference):
  * models sg13_hv_nmos/sg13_hv_pmos -> nmos/pmos (lclayout takes the channel type from the first
    letter of the model name);
  * VDDIO -> VDD and the core VDD pin is dropped: lclayout accepts exactly one supply net and only
    knows the names vdd/vcc/vpwr, so its upper rail is labelled VDD but carries VDDIO. The core VDD
    (a Metal3 stripe across the row) is not lclayout's business.
"""
import re
import subprocess
import sys
import time
from pathlib import Path

from . import catalog
from .cdl import parse
from .errors import OdsliceError

TECH_FILE = Path(__file__).resolve().parent / 'tech' / 'sg13g2_tech.py'
MODEL_MAP = {'sg13_hv_nmos': 'nmos', 'sg13_hv_pmos': 'pmos'}
SUPPLY_MAP = {'VDDIO': 'VDD'}


class LclayoutFailed(OdsliceError):
    """lclayout produced no layout for a cell; .reason is one line."""

    def __init__(self, cell, reason):
        self.cell = cell
        self.reason = reason
        super().__init__(f'lclayout failed on {cell}: {reason}')


def lclayout_exe():
    """The lclayout console script next to this interpreter (the venv's one)."""
    exe = Path(sys.executable).parent / 'lclayout'
    if not exe.exists():
        raise OdsliceError(f'{exe} not found: pip install lclayout==0.0.18 "klayout<0.30" in this environment')
    return exe


def _net(n):
    return SUPPLY_MAP.get(n, n)


def write_netlist(cell, outdir):
    """Write OUTDIR/CELL.sp (lclayout dialect) from cells/CELL.cdl; returns the path."""
    sub = parse(catalog.cdl_path(cell), expect_name=cell)
    if not sub.devices:
        raise LclayoutFailed(cell, 'cell has no devices (nothing for lclayout to place)')
    pins = []
    for p in sub.pins:
        if p == 'VDD':
            continue  # core supply: no device connects to it
        if _net(p) not in pins:
            pins.append(_net(p))
    lines = [f'* {cell}: converted from {sub.path} for lclayout (models nmos/pmos, VDDIO -> VDD)',
             f'.SUBCKT {cell} {" ".join(pins)}']
    for d in sub.devices:
        lines.append(f'{d.name} {_net(d.d)} {_net(d.g)} {_net(d.s)} {_net(d.b)} {MODEL_MAP[d.model]} '
                     f'w={d.w:.3f}u l={d.l:.3f}u')
    lines += ['.ENDS', '']
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    path = outdir / f'{cell}.sp'
    path.write_text('\n'.join(lines))
    return path


def _reason(text, rc):
    """One-line reason from lclayout's output: the exception of a traceback, else its last ERROR line."""
    lines = [l.strip() for l in text.splitlines() if l.strip()]
    if any(l.startswith('Traceback') for l in lines):
        exc = next((l for l in reversed(lines) if re.match(r'^[A-Za-z_.]*(Error|Exception)\b', l)), '')
        if exc.startswith('AssertionError'):
            msg = exc.split(':', 1)[1].strip() if ':' in exc else '(no message)'
            return f'assertion in lclayout (router/placer): {msg}'[:200]
        if exc:
            return exc[:200]
    errors = [l.split('ERROR:', 1)[1].strip() for l in lines if 'ERROR:' in l]
    if errors:  # e.g. 'LVS check failed!' after 'Netlists don't match'
        return errors[-1][:200]
    return f'exit code {rc}' + (f': {lines[-1][:160]}' if lines else '')


def run(cell, outdir, timeout=60, placer=None):
    """Run lclayout on CELL; returns OUTDIR/CELL.gds or raises LclayoutFailed(cell, reason)."""
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)  # lclayout needs it to exist
    net = write_netlist(cell, outdir)
    gds = outdir / f'{cell}.gds'
    if gds.exists():
        gds.unlink()
    log = outdir / f'{cell}.log'
    cmd = [str(lclayout_exe()), '--output-dir', str(outdir), '--tech', str(TECH_FILE),
           '--netlist', str(net), '--cell', cell]
    if placer:
        cmd += ['--placer', placer]
    t0 = time.monotonic()
    try:
        proc = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout, cwd=outdir)
    except subprocess.TimeoutExpired:
        log.write_text(f'TIMEOUT after {timeout} s\n')
        raise LclayoutFailed(cell, f'timeout after {timeout:g} s') from None
    text = proc.stdout + proc.stderr
    log.write_text(text + f'\n# exit code {proc.returncode}, {time.monotonic() - t0:.1f} s\n')
    if proc.returncode != 0:
        raise LclayoutFailed(cell, _reason(text, proc.returncode))
    if not gds.exists():
        raise LclayoutFailed(cell, f'missing output: lclayout exited 0 but wrote no {gds.name}')
    return gds
