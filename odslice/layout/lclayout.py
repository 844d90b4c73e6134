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
import os
import re
import sys
from pathlib import Path

from .. import toolrun
from ..errors import OdsliceError
from ..library import catalog
from ..library.cdl import parse
from ..tech import TECH_FILE, template
from ..tech.kit import reproducible_prefix
from ..tech.layers import DBU, LAYERS, RULES, nm, write_gds
from .draw import CellDrawing, frame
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


def run(cell, outdir, placer=None):
    """Run lclayout on CELL to its end; returns OUTDIR/CELL.gds or raises LclayoutFailed(cell, reason).

    No time limit decides anything here: lclayout runs through toolrun.run under the 'lclayout' CPU-time hang guard
    only (toolrun.GUARDS, 10x the worst CPU time measured over the library). When the guard fires the run ends with
    toolrun.HangGuard, an error of the build and never LclayoutFailed: a verdict that followed the machine's speed
    would make the cell's layout path, and every view, follow it too. Which cells lclayout is not asked to draw
    (it fails or needs far too long on them) is the catalog's measured choice ('layout' entries, build._plan)."""
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)  # lclayout needs it to exist
    net = write_netlist(cell, outdir)
    gds = outdir / f'{cell}.gds'
    if gds.exists():
        gds.unlink()
    log = outdir / f'{cell}.log'
    cmd = reproducible_prefix() + [str(lclayout_exe()), '--output-dir', str(outdir), '--tech', str(TECH_FILE),
                                   '--netlist', str(net), '--cell', cell]
    if placer:
        cmd += ['--placer', placer]
    head = f'# {" ".join(cmd)}\n'
    try:
        proc = toolrun.run(cmd, 'lclayout', cwd=outdir, env={**os.environ, 'PYTHONHASHSEED': '0'}, label=cell)
    except toolrun.HangGuard as err:
        log.write_text(head + f'# {err}\n')
        raise
    text = proc.stdout + proc.stderr
    # the exit code only: lclayout's CPU time is in BUILD/logs/tool_cpu.tsv (toolrun), its wall time nowhere
    log.write_text(head + text + f'\n# exit code {proc.returncode}\n')
    if proc.returncode != 0:
        raise LclayoutFailed(cell, _reason(text, proc.returncode))
    if not gds.exists():
        raise LclayoutFailed(cell, f'missing output: lclayout exited 0 but wrote no {gds.name}')
    return gds


# ---------------------------------------------------------------------------------------------- post-pass
KEEP_LAYERS = ('Activ', 'GatPoly', 'Cont', 'Metal1', 'Via1', 'Metal2')  # lclayout geometry we keep


class PostpassFailed(LclayoutFailed):
    """The raw lclayout cell cannot be turned into an odslice cell (wrong box, missing pin label)."""


def _pin_stripe(at, other, t, rules, h, w, dbu):
    """A vertical pin_width x pin_length Metal2 stripe through AT (the pad centre) (centred on it if possible,
    else the nearest shift that still covers the pin's Via1) that keeps Mn.b to every other Metal2 shape
    and Mn.b/2 to the cell edges; None if no position fits (the pad then stays the pin)."""
    import klayout.db as kdb
    nm = lambda v: int(round(v / dbu))  # noqa: E731
    pw, pl, sp = nm(t['pin_width']), nm(t['pin_length']), nm(rules['Mn.b'])
    cx, cy = at.x, at.y  # lclayout's label: the centre of the pin's Via1 pad
    x0, x1 = cx - pw // 2, cx + pw - pw // 2
    keep_out = other.sized(sp - 1)  # boxes grow square: stricter than the Euclidean Mn.b check
    if x0 < sp // 2 or x1 > w - sp // 2:
        return None
    va = nm(rules['V1.a'])
    lo, hi = cy + va // 2 - pl, cy - va // 2  # bottoms that keep the pin's Via1 under the stripe
    grid = 5
    centred = cy - pl // 2
    # every stripe position on a 5 nm grid, nearest to centred first
    for y0 in sorted(range(lo - lo % grid + grid, hi + 1, grid), key=lambda y: (abs(y - centred), y)):
        box = kdb.Box(x0, y0, x1, y0 + pl)
        if box.bottom < sp // 2 or box.top > h - sp // 2:
            continue
        if keep_out.interacting(kdb.Region(box)).is_empty():
            return box
    return None


def postpass(raw_gds, cell, out_gds, skip=()):
    """Turn lclayout's raw CELL into an odslice cell in OUT_GDS (klayout.db).

    Keeps lclayout's Activ, GatPoly, Cont, Metal1, Via1, Metal2 (texts removed); drops its wells,
    implants, pins and labels; draws exactly odslice's frame (layout.draw.frame: prBoundary =
    lclayout's abutment box, DigiBnd, Metal1 rails VSS/VDDIO merged with lclayout's rails, Metal3 VDD,
    ThickGateOx, NWell and pSD); signal pins are Metal2 + Metal2.pin + Metal2.text at the pin's centre,
    the 0.38 um pad grown into a pin_width x pin_length vertical stripe where Mn.b allows.
    skip: frame/pin steps to leave out (tests only: 'ThickGateOx', 'stripes'). Returns a dict:
    {'gds', 'width', 'stripes': [pins with stripe], 'pads': [pins left as pads]}."""
    import klayout.db as kdb

    t = template()
    rules = RULES
    raw = kdb.Layout()
    raw.read(str(raw_gds))
    tops = raw.top_cells()
    if len(tops) != 1:
        raise PostpassFailed(cell, f'raw GDS has {len(tops)} top cells')
    src = tops[0]
    dbu = raw.dbu
    if abs(dbu - DBU) > 1e-12:
        raise PostpassFailed(cell, f'raw GDS dbu {dbu} != {DBU}')
    box = kdb.Region(src.begin_shapes_rec(raw.layer(*LAYERS['prBoundary']))).bbox()
    h = nm(t['row_height'])
    if box.empty() or box.left != 0 or box.bottom != 0 or box.height() != h:
        raise PostpassFailed(cell, f'abutment box {box} is not (0,0)..(w,{h})')
    w = box.width()
    # pin label positions from lclayout's Metal2 labels
    labels = {}
    it = src.begin_shapes_rec(raw.layer(*LAYERS['Metal2.text']))
    while not it.at_end():
        sh = it.shape()
        if sh.is_text():
            labels.setdefault(sh.text_string, it.trans() * sh.text.trans.disp.to_p())
        it.next()
    sub = parse(catalog.cdl_path(cell), expect_name=cell)
    signals = list(sub.inputs) + list(sub.outputs)
    missing = [p for p in signals if p not in labels]
    if missing:
        raise PostpassFailed(cell, f'no lclayout Metal2 label for pin(s) {", ".join(missing)}')

    ly = kdb.Layout()
    ly.dbu = DBU
    top = ly.create_cell(cell)
    for name in KEEP_LAYERS:
        reg = kdb.Region(src.begin_shapes_rec(raw.layer(*LAYERS[name])))  # polygons only: texts dropped
        top.shapes(ly.layer(*LAYERS[name])).insert(reg)
    c = CellDrawing.over(ly, top)
    if 'ThickGateOx' in skip:
        saved = c.box
        c.box = lambda layer, *a: None if layer == 'ThickGateOx' else saved(layer, *a)  # noqa: E731
        frame(c, w * dbu, t)
        c.box = saved
    else:
        frame(c, w * dbu, t)
    # signal pins: the Metal2 polygon under lclayout's label, grown into a stripe where it fits
    m2 = kdb.Region(top.shapes(ly.layer(*LAYERS['Metal2']))).merged()
    stripes, pads = [], []
    for pin in signals:
        p = labels[pin]
        probe = kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
        hit = m2.interacting(probe)
        if hit.is_empty():
            raise PostpassFailed(cell, f'pin {pin}: lclayout label at {p} is on no Metal2')
        pad = hit.bbox()
        stripe = None if 'stripes' in skip else _pin_stripe(p, m2 - hit, t, rules, h, w, dbu)
        shape = hit.dup()
        if stripe is not None:
            shape = (shape + kdb.Region(stripe)).merged()
            m2 = ((m2 - hit) + shape).merged()  # later pins keep Mn.b to this stripe
            stripes.append(pin)
            centre = stripe.center()
        else:
            pads.append(pin)
            c0 = pad.center()
            inside = not hit.interacting(kdb.Region(kdb.Box(c0.x - 1, c0.y - 1, c0.x + 1, c0.y + 1))).is_empty()
            centre = c0 if inside else p  # a pad off a wire: its bbox centre may miss the metal
        top.shapes(ly.layer(*LAYERS['Metal2'])).insert(shape)
        top.shapes(ly.layer(*LAYERS['Metal2.pin'])).insert(shape)
        top.shapes(ly.layer(*LAYERS['Metal2.text'])).insert(kdb.Text(pin, kdb.Trans(centre.x, centre.y)))
    c.merge()
    out_gds = write_gds(ly, out_gds)
    return dict(gds=out_gds, width=round(w * dbu, 3), stripes=stripes, pads=pads)
