"""Parasitic (RC) extraction with Magic: build/gds/CELL.gds -> build/pex/CELL.spice.

Magic runs odslice/tcl/pex.tcl with the kit magicrc in build/pex/work/CELL/ (extract do resistance, extract all;
then, on the .ext with its coupling capacitances sorted, ext2sim, extresist all, ext2spice lvs + extresist on,
cthresh/rthresh 0), after making every CDL pin label a port (Magic
makes ports only from labels on rectangular pin shapes), and also writes a device-only
netlist CELL_lvs.spice of the same extraction for netgen.

Post-processing of Magic's netlist (see `postprocess`):
  * `.subckt CELL` gets the pins of the hand CDL in the CDL order (Magic orders them by its own port list);
    the pin sets must be equal.
  * Logic cells have no taps: Magic leaves the NWell (`node ... nw` in CELL.ext, named w_X_Y) and the
    DigiBnd substrate region (`substrate "dw_X_Y#" ... digisub`) as floating internal nets. In a row they are
    tied by the TAP cells, so every such net (and Magic's global substrate node 0 used by the
    capacitances to substrate) is renamed to its supply: NWell -> VDDIO, substrate -> VSS. Resistors and
    capacitors that become shorted by this (well-resistance meshes) are dropped. The header of the
    netlist names the nets tied. A well net that also touches a device drain/source/gate is an error.
  * Devices stay X instances of the kit's subcircuits sg13_hv_nmos / sg13_hv_pmos (Magic writes
    `Xn d g s b sg13_hv_nmos ad= pd= as= ps= w= l=`), as ngspice needs with cornerMOShv.lib, and of the kit's
    diode subcircuit dantenna (`Xn anode cathode dantenna l= w=`, diodes.lib: area w*l, perimeter 2(w+l)). A
    dantenna's anode is the substrate (Magic's global `sub!`, written `sub`, or a DigiBnd region): tied to VSS.

Diode-only cells (ANTENNA_X1: diodes and no MOS in the CDL) are extracted without the resistance steps
(`extract do resistance`, `extresist all`; ODSLICE_NO_RESIST in pex.tcl), C and devices only:
  * Magic 8.3's resistance extraction cannot read a one-terminal device: ResReadDevice (resis/ResReadExt.c)
    parses every .ext `device` line as a FET (substrate, gate, source, drain) and, for the diode's
    `device dsubckt dantenna ... "A" 0 0 "sub!" 0 0`, looks up the attribute token "0" as the gate node and passes
    a NULL node to ResNodeAddDevice: segfault (exit 139) inside `extract all` (gdb backtrace, December 2026),
    whatever the diode's layout (also with DigiBnd removed).
  * There is nothing for it to compute: extresist splits a net into resistors between the terminals of MOS
    devices (gate, source, drain points) and the ports. A diode cell's only signal net A has one port and one
    device, a diode whose junction is the whole Activ: no terminal-to-terminal path, no transistor input to
    delay. The series resistance of the pin-to-diode path (Metal2 pin, Via1, Metal1 strap, two contacts:
    order 10 ohm) with the diode's ~0.5 fF gives a time constant of order 1e-14 s, below every figure the Liberty
    carries. The capacitances (to the substrate, rails and wells) are extracted as for every other cell.
  Every cell with a transistor keeps the full RC flow; `resistance_extracted(sub)` is the one place that decides.

`compare_devices` checks transistor count, type, W and L, and diode model, W, L, area and perimeter, against
cells/CELL.cdl; `lvs` runs netgen with the kit setup on the device-only netlist (requires "Circuits match
uniquely." and no "Property errors"; the kit setup compares dantenna w and l).
"""
import argparse
import re
import shutil
import sys
import tempfile
import time
from collections import Counter
from pathlib import Path

from .. import parallel, toolrun
from ..errors import OdsliceError
from ..library import catalog, cdl
from ..library.cdl import DIODE_MODELS
from ..paths import GDS as GDS_DIR, PEX as PEX_DIR, TCL as TCL_DIR
from ..tech import kit_file, tool_env
from ..tech.kit import MAGICRC, NETGEN_SETUP, reproducible_prefix

WORK = PEX_DIR / 'work'
TCL = TCL_DIR / 'pex.tcl'
SUPPLY_OF = {'n': 'VSS', 'p': 'VDDIO'}
MODELS = cdl.MODELS  # sg13_hv_* and (level shifters' core stage) sg13_lv_*
RES_MODELS = ('rppd', 'rhigh', 'rsil')  # kit poly resistors: X a b substrate MODEL w= l= (driver blocks)


class PexError(OdsliceError):
    pass


def magicrc():
    return kit_file(MAGICRC)


def _tool(name):
    exe = shutil.which(name)
    if not exe:
        raise PexError(f'{name} not found on PATH (needed for extraction)')
    return exe


# ----------------------------------------------------------------------------------------- netlist text

def _lines(text):
    """SPICE lines with '+' continuations joined."""
    out = []
    for raw in text.splitlines():
        if raw.startswith('+') and out:
            out[-1] += ' ' + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def base_node(node):
    """Magic's net of a node: 'Y.t2' / 'Y.n0' -> 'Y', 'w_0_504#' -> 'w_0_504'."""
    return re.sub(r'\.[tn]\d+$', '', node).rstrip('#')


def read_subckt(text, where='the extracted netlist'):
    """(name, ports, elements) of the netlist's one .subckt; elements: list of token lists (X, R, C, ...).
    A flat cell extracts to one .subckt; Magic writes a hierarchical layout's child cells first and the top last, so
    several are an error, never the first (a child) read as the cell. where: the file, for the message."""
    heads, elems, inside = [], [], False
    for line in _lines(text):
        tok = line.split()
        if not tok or tok[0].startswith('*'):
            continue
        if tok[0].lower() == '.subckt':
            heads.append(tok)
            inside = True
        elif tok[0].lower() == '.ends':
            inside = False
        elif inside:
            elems.append(tok)
    if not heads:
        raise PexError(f'no .subckt in {where}')
    if len(heads) > 1:
        raise PexError(f'{len(heads)} .subckt in {where} ({", ".join(h[1] for h in heads)}), expected one: '
                       'a flat cell')
    return heads[0][1], heads[0][2:], elems


def devices(elems):
    """[(name, d, g, s, b, kind, w_um, l_um)] of the MOS X instances."""
    out = []
    for tok in elems:
        if tok[0][0] in 'xXmM' and len(tok) > 5 and tok[5] in MODELS:
            p = {k.lower(): v for k, v in (t.split('=', 1) for t in tok[6:] if '=' in t)}
            w, l = (cdl.um_value(p[k], tok[0]) for k in ('w', 'l'))
            out.append((tok[0], tok[1], tok[2], tok[3], tok[4], MODELS[tok[5]], w, l))
    return out


def diodes(elems):
    """[(name, anode, cathode, model, w_um, l_um)] of the kit diode X instances."""
    out = []
    for tok in elems:
        if tok[0][0] in 'xXdD' and len(tok) > 3 and tok[3] in DIODE_MODELS:
            p = {k.lower(): v for k, v in (t.split('=', 1) for t in tok[4:] if '=' in t)}
            if 'w' not in p or 'l' not in p:
                raise PexError(f'diode {tok[0]} without w= and l=: {" ".join(tok)}')
            w, l = (cdl.um_value(p[k], tok[0]) for k in ('w', 'l'))
            out.append((tok[0], tok[1], tok[2], tok[3], w, l))
    return out


def resistance_extracted(sub):
    """False only for a diode-only cell (diodes and no MOS in the CDL): no extresist there (module doc)."""
    return not (sub.diodes and not sub.devices)


def _net_name(tok):
    """Magic's .ext node name as ext2spice writes it: quotes off, trailing '#' off, a global's '!' off."""
    return tok.strip('"').rstrip('#').rstrip('!')


def well_nets(ext_path):
    """{net: supply} for the NWell nodes (-> VDDIO) and the substrate node and DigiBnd substrate regions
    (-> VSS) in Magic's CELL.ext."""
    out = {}
    for line in Path(ext_path).read_text().splitlines():
        tok = line.split()
        if len(tok) > 6 and tok[0] == 'node' and tok[6] == 'nw':
            out[_net_name(tok[1])] = 'VDDIO'
        elif len(tok) > 6 and tok[0] == 'node' and tok[6] == 'digisub':
            out[_net_name(tok[1])] = 'VSS'
        elif len(tok) > 1 and tok[0] == 'substrate':
            out[_net_name(tok[1])] = 'VSS'
    return out


def postprocess(text, cell, pins, wells, devices_only=False, gds=None, resist=True):
    """Magic's ext2spice output -> .subckt CELL PINS (CDL order) with floating wells tied (see module doc).
    devices_only: drop R and C (the netgen input); gds: the extracted file named in the header (default
    build/gds/CELL.gds); resist: whether resistance extraction ran (named in the header).
    Returns (netlist text, {net: supply tied})."""
    name, ports, elems = read_subckt(text)
    if name != cell:
        raise PexError(f'extracted .subckt is {name}, expected {cell}')
    if set(ports) != set(pins):
        raise PexError(f'{cell}: extracted ports {ports} differ from the CDL pins {pins}: '
                       'check the pin labels in the layout')
    devs = devices(elems)
    dios = diodes(elems)
    # nets that are bulk of a device and not ports, plus Magic's well / substrate nets
    tie = {}
    for net, sup in wells.items():
        if net not in ports:
            tie[net] = sup
    for d in devs:
        b = base_node(d[4])
        if b not in ports and b not in tie:
            tie[b] = SUPPLY_OF[d[5]]
    for d in devs:
        for term in d[1:4]:
            if base_node(term) in tie:
                raise PexError(f'{cell}: well/substrate net {base_node(term)} also touches {d[0]} d/g/s; '
                               'not tying it to a supply')
        b = base_node(d[4])
        if b in tie and tie[b] != SUPPLY_OF[d[5]]:
            raise PexError(f'{cell}: bulk net {b} of {d[0]} ({d[5]}MOS) would be tied to {tie[b]}')
    for d in dios:  # dantenna: anode = substrate (-> VSS), cathode = a signal net, never a well
        if base_node(d[2]) in tie:
            raise PexError(f'{cell}: cathode of diode {d[0]} is the well/substrate net {base_node(d[2])}')
        a = base_node(d[1])
        if tie.get(a, a) != 'VSS':
            raise PexError(f'{cell}: anode of diode {d[0]} is {a}, not the substrate / VSS')

    def ren(node):
        if node == '0':
            return 'VSS'
        return tie.get(base_node(node), node)

    body = []
    for tok in elems:
        head = tok[0][0].upper()
        if head in 'XM' and len(tok) > 5 and tok[5] in MODELS:
            body.append(' '.join(['X' + tok[0].lstrip('xXmM')] + [ren(n) for n in tok[1:5]] + tok[5:]))
        elif head in 'XD' and len(tok) > 3 and tok[3] in DIODE_MODELS:
            body.append(' '.join(['X' + tok[0].lstrip('xXdD')] + [ren(n) for n in tok[1:3]] + tok[3:]))
        elif head == 'X' and len(tok) > 4 and tok[4] in RES_MODELS:
            body.append(' '.join([tok[0]] + [ren(n) for n in tok[1:4]] + tok[4:]))
        elif head in 'RC' and len(tok) >= 4:
            if devices_only:
                continue
            a, b = ren(tok[1]), ren(tok[2])
            if a == b:
                continue
            body.append(' '.join([tok[0], a, b] + tok[3:]))
        else:
            raise PexError(f'{cell}: unexpected element in the extracted netlist: {" ".join(tok)}')
    body = canonical(body)
    used = sorted(tie.items())
    head = [f'* {cell}: Magic RC extraction of {gds or f"build/gds/{cell}.gds"} (odslice/verify/pex.py, odslice/tcl/pex.tcl)',
            f'* pins in the order of cells/{cell}.cdl; devices are X calls of the kit sg13_hv_*'
            + (' / sg13_lv_*' if any('_lv_' in ln for ln in body) else '') + ' subcircuits'
            + (' and diode subcircuits' if dios else ''),
            '* floating well/substrate nets tied here (no taps in the cell; TAP cells tie them in a row): '
            + (', '.join(f'{n} -> {s}' for n, s in used) or 'none'),
            "* Magic's global substrate node 0 (capacitance to substrate) -> VSS"]
    if not resist:
        head.append('* no resistance extraction: a diode-only cell (odslice/verify/pex.py says why); C and devices')
    head.append(f'.subckt {cell} {" ".join(pins)}')
    return '\n'.join(head + body + ['.ends', '']), dict(tie)


def canonical(lines):
    """Element lines in a fixed order (devices, R, C; each sorted by nodes and values) and renamed X0.., R0..,
    C0..: Magic writes the same network in a run-dependent order, which moved Liberty values in the 4th digit."""
    out = []
    for kind in 'XRC':
        rest = []
        for ln in lines:
            tok = ln.split()
            if tok[0][0].upper() == kind:
                # R and C are symmetric: write their two nodes in sorted order as well
                rest.append(' '.join(tok[1:] if kind == 'X' else sorted(tok[1:3]) + tok[3:]))
        rest.sort()
        out += [f'{kind}{k} {r}' for k, r in enumerate(rest)]
    if len(out) != len(lines):
        raise PexError('unexpected element kinds in the extracted netlist: ' + ', '.join(
            sorted({ln.split()[0] for ln in lines if ln[0].upper() not in 'XRC'})))
    return out


# ------------------------------------------------------------------------------------------- extraction

def sort_ext_caps(text):
    """A Magic .ext with its `cap` lines (coupling capacitances between two nodes) in sorted order, in the place of
    the first one. Magic writes them in an order that follows heap addresses, and extresist sums them in file
    order, so a node capacitance moved in its last printed digit from one machine to another (measured: the kernel
    release string that Tcl keeps changed BUF_X8's and DFFR_X1's netlists, and a Liberty value moved)."""
    lines = text.splitlines(keepends=True)
    caps = [ln for ln in lines if ln.startswith('cap ')]
    if not caps:
        return text
    first = next(k for k, ln in enumerate(lines) if ln.startswith('cap '))
    rest = [ln for ln in lines if not ln.startswith('cap ')]
    return ''.join(rest[:first] + sorted(caps) + rest[first:])


def run_magic(gds, top, workdir, pins=(), resist=True):
    """Run odslice/tcl/pex.tcl on gds/top; returns (raw RC netlist path, lvs netlist, .ext) in workdir.

    Two Magic runs: `extract all`, then (after `sort_ext_caps` on every .ext) ext2sim, extresist and ext2spice
    from the sorted .ext, so that no sum depends on the order of Magic's heap. Magic also runs without address
    randomisation (reproducible_prefix), in a scratch folder of fixed name length, on copies with fixed names,
    with an environment that holds only what it needs (measured: one longer variable changed BUF_X8's netlist
    before the .ext was sorted); its results are moved to workdir.
    resist=False: no resistance extraction (diode-only cells only; see the module doc)."""
    workdir = Path(workdir)
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    magic = _tool('magic')
    scratch = Path(tempfile.mkdtemp(prefix='odslice-magic-', dir='/tmp'))  # '/tmp/odslice-magic-' + 8 characters
    log = []
    try:
        shutil.copyfile(gds, scratch / 'in.gds')
        shutil.copyfile(TCL, scratch / 'pex.tcl')
        env = {'PATH': f'{Path(magic).parent}:/usr/bin:/bin', 'HOME': str(scratch), 'PDK': 'ihp-sg13g2',  # no HOME: Magic segfaults
               'PDK_ROOT': tool_env()['PDK_ROOT'], 'ODSLICE_GDS': 'in.gds', 'ODSLICE_CELL': top,
               'ODSLICE_PINS': ' '.join(pins)}
        if not resist:
            env['ODSLICE_NO_RESIST'] = '1'
        cmd = reproducible_prefix() + [magic, '-dnull', '-noconsole', '-rcfile', str(magicrc()), 'pex.tcl']
        for phase in ('extract', 'netlist'):
            res = toolrun.run(cmd, 'magic', cwd=scratch, env=dict(env, ODSLICE_PHASE=phase),
                              label=f'magic {phase} {top}')
            log.append(f'=== magic, phase {phase} (exit {res.returncode})\n{res.stdout}{res.stderr}')
            if res.returncode != 0:
                break
            if phase == 'extract':
                for ext in scratch.glob('*.ext'):
                    ext.write_text(sort_ext_caps(ext.read_text()))
        for f in scratch.iterdir():
            if f.name not in ('in.gds', 'pex.tcl'):
                shutil.move(str(f), workdir / f.name)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    (workdir / 'magic.log').write_text(''.join(log))
    out = workdir / f'{top}.spice', workdir / f'{top}_lvs.spice', workdir / f'{top}.ext'
    if res.returncode != 0 or not all(p.is_file() for p in out):
        raise PexError(f'magic failed on {gds} (exit {res.returncode}); see {workdir}/magic.log')
    return out


def extract(cell, gds=None):
    """Extract build/gds/CELL.gds (or gds) -> build/pex/CELL.spice; returns the path.
    Raises PexError when the pins differ from the CDL or the devices differ from the CDL (count/type/W/L)."""
    catalog.entry(cell)
    gds = Path(gds or GDS_DIR / f'{cell}.gds')
    if not gds.is_file():
        raise PexError(f'{gds} missing: run `odslice build {cell}` (or `odslice build --all`) first')
    sub = cdl.parse(catalog.cdl_path(cell), cell)
    work = WORK / cell
    resist = resistance_extracted(sub)
    raw, raw_lvs, ext = run_magic(gds, cell, work, sub.pins, resist=resist)
    wells = well_nets(ext)
    text, tied = postprocess(raw.read_text(), cell, sub.pins, wells, resist=resist)
    lvs_text, _ = postprocess(raw_lvs.read_text(), cell, sub.pins, wells, devices_only=True)
    (work / f'{cell}_lvs_tied.spice').write_text(lvs_text)
    elems = read_subckt(text)[2]
    problems = compare_devices(sub, devices(elems), diodes(elems))
    if problems:
        raise PexError(f'{cell}: extracted devices differ from cells/{cell}.cdl: ' + '; '.join(problems))
    out = PEX_DIR / f'{cell}.spice'
    PEX_DIR.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def compare_devices(sub, devs, dios=()):
    """Differences between the CDL devices and the extracted ones as (type, W, L) multisets, plus bulks; and
    between the CDL diodes and the extracted ones (dios, from `diodes`) as (model, W, L, area, perimeter)
    multisets, plus the anode on VSS. Area and perimeter are the kit's (diodes.lib: w*l, 2(w+l)), compared
    after rounding to 1e-3 um2 / um like W and L."""
    want = Counter((d.kind, round(d.w, 3), round(d.l, 3)) for d in sub.devices)
    got = Counter((d[5], round(d[6], 3), round(d[7], 3)) for d in devs)
    probs = []
    if want != got:
        miss, extra = want - got, got - want
        probs.append(f'{len(sub.devices)} devices in the CDL, {len(devs)} extracted; missing {dict(miss)}, '
                     f'extra {dict(extra)} (type, W um, L um)')
    # bulks: the supply of the device type, or the bulk the CDL gives a device of that (type, W, L) (the level
    # shifters' thin-oxide PFET sits in an NWell island on VDD)
    allowed = {}
    for d in sub.devices:
        allowed.setdefault((d.kind, round(d.w, 3), round(d.l, 3)), set()).add(d.b)
    for d in devs:
        ok = allowed.get((d[5], round(d[6], 3), round(d[7], 3)), {SUPPLY_OF[d[5]]})
        if base_node(d[4]) not in ok:
            probs.append(f'{d[0]} bulk is {d[4]}, expected {" or ".join(sorted(ok))}')
    key = lambda model, w, l: (model, round(w, 3), round(l, 3), round(w * l, 3), round(2 * (w + l), 3))  # noqa: E731
    want = Counter(key(d.model, d.w, d.l) for d in sub.diodes)
    got = Counter(key(d[3], d[4], d[5]) for d in dios)
    if want != got:
        miss, extra = want - got, got - want
        probs.append(f'{len(sub.diodes)} diodes in the CDL, {len(dios)} extracted; missing {dict(miss)}, '
                     f'extra {dict(extra)} (model, W um, L um, area um2, perimeter um)')
    for d in dios:
        if base_node(d[1]) != 'VSS':
            probs.append(f'{d[0]} anode is {d[1]}, expected VSS (substrate)')
    return probs


def reference_spice(cell, path):
    """The hand CDL as a netgen reference (.spice, X instances)."""
    sub = cdl.parse(catalog.cdl_path(cell), cell)
    lines = [f'.subckt {cell} {" ".join(sub.pins)}']
    lines += [f'X{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} w={d.w:g}u l={d.l:g}u' for d in sub.devices]
    lines += [f'X{d.name} {d.anode} {d.cathode} {d.model} w={d.w:g}u l={d.l:g}u' for d in sub.diodes]
    Path(path).write_text('\n'.join(lines + ['.ends', '']))
    return Path(path)


def lvs(cell):
    """netgen LVS of the extracted (device-only, wells tied) netlist against the CDL: (ok, message)."""
    work = WORK / cell
    lay = work / f'{cell}_lvs_tied.spice'
    if not lay.is_file():
        raise PexError(f'{lay} missing: extract {cell} first')
    ref = reference_spice(cell, work / f'{cell}_ref.spice')
    sub = cdl.parse(catalog.cdl_path(cell), cell)
    if not sub.devices and not sub.diodes:
        # netgen refuses empty circuits ("has no elements ... Not checked"): pins and zero devices suffice
        elems = read_subckt(lay.read_text(), lay)[2]
        n = len(devices(elems)) + len(diodes(elems))
        return n == 0, ('no devices in the CDL nor the layout, pins equal (netgen skipped)' if n == 0
                        else f'{n} devices extracted from a cell without devices')
    setup = kit_file(NETGEN_SETUP)
    out = work / 'netgen.out'
    res = toolrun.run([_tool('netgen'), '-batch', 'lvs', f'{lay} {cell}', f'{ref} {cell}', str(setup), str(out)],
                      'netgen', cwd=work, label=f'netgen {cell}')
    log = res.stdout + res.stderr
    (work / 'netgen.log').write_text(log)
    report = out.read_text() if out.is_file() else ''
    both = log + report
    if 'Circuits match uniquely.' in both and 'Property errors' not in both:
        return True, 'netgen: circuits match uniquely'
    why = 'property errors' if 'Property errors' in both else 'no unique match'
    return False, f'netgen: {why}; see {out}'


# ------------------------------------------------------------------------------------------- batch

def _job(cell):
    t0 = time.time()
    path = extract(cell)
    ok, msg = lvs(cell)
    elems = read_subckt(path.read_text(), path)[2]
    n = len(devices(elems)) + len(diodes(elems))
    return cell, ok, msg, n, time.time() - t0


def extract_all(jobs=0, cells=None, quiet=False):
    """Extract every catalog cell (or cells) in parallel; prints 'k of n' lines with elapsed time.
    Returns {cell: (ok, message)}; ok needs the extraction, the device comparison and netgen LVS."""
    cells = sorted(cells or catalog.CELLS)
    res = {}
    show = lambda r: (f'ok ({r[4]:.1f} s) {r[3]} devices match the CDL, {r[2]}' if r[1]  # noqa: E731
                      else f'FAIL ({r[4]:.1f} s) {r[2]}')
    for c, r, err in parallel.run(_job, cells, jobs, 'pex ', None if quiet else parallel.say, show):
        if err:
            res[c] = (False, str(err))
        else:
            res[c] = (r[1], f'{r[3]} devices match the CDL, {r[2]}' if r[1] else r[2])
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(prog='python -m odslice.verify.pex', description='Magic RC extraction -> build/pex')
    ap.add_argument('cells', nargs='*')
    ap.add_argument('--jobs', type=int, default=0)
    args = ap.parse_args(argv)
    t0 = time.time()
    res = extract_all(args.jobs, args.cells or None)
    bad = [c for c, (ok, _) in res.items() if not ok]
    print(f'[pex] {len(res) - len(bad)} of {len(res)} cells extracted and matched in {time.time() - t0:.1f} s'
          + (f'; FAILED: {" ".join(bad)}' if bad else ''))
    return 1 if bad else 0


if __name__ == '__main__':
    sys.exit(main())
