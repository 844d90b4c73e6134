"""The independent check bench: one arc at one (slew, load) with a PWL input and a generous fixed window, written
without the grid bench's template, to re-measure what the Liberty tables claim."""
from pathlib import Path

from ...errors import OdsliceError
from ...tech.corners import corner
from ..grid import SLEW_HI, SLEW_LO
from ...verify.ngspice import meas, render, run_ngspice
from ..netlists import bench_head
from ..arcs import arcs


def resim(cell, corner_name, slew, load, workroot, arc=None):
    """Re-simulate one arc (default: the cell's first) in its side-input state with the independent PWL bench
    (verify.j2) at one (slew ns, load pF); returns (arc, {cell_rise, cell_fall, rise_transition, fall_transition}
    in ns)."""
    c = corner(corner_name)
    arc = arc or arcs(cell)[0]
    ramp = slew / (SLEW_HI - SLEW_LO)
    settle = 8.0 + 200.0 * load  # generous fixed window, independent of the grid benches
    t0, t1 = 0.2, 0.2 + ramp + settle
    stop = t1 + ramp + settle
    deck = render('verify.j2', **bench_head(cell, c, 'independent check bench'), pin=arc.pin, side=dict(arc.side),
                   out=arc.out, out1=arc.out1, out2=arc.out2, t0=t0, t1=t1, ramp=ramp, load=load, stop=stop,
                   step=stop / 4000)
    state = ''.join(f'{p}{v}' for p, v in arc.side)
    workdir = Path(workroot) / f'{cell}_{arc.key}_{state}_verify'
    found = meas(run_ngspice(deck, workdir), workdir)
    got = {}
    for key in ('din', 'dback', 'sin', 'sback'):
        if key not in found:
            raise OdsliceError(f'{cell}: measurement {key} missing in {workdir}/bench.log')
        got[key] = found[key] * 1e9
    o1, o2 = arc.out1, arc.out2
    return arc, {f'cell_{o1}': got['din'], f'cell_{o2}': got['dback'],
                 f'{o1}_transition': got['sin'], f'{o2}_transition': got['sback']}
