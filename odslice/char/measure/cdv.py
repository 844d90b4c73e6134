"""C*dV/Iavg: the hand estimate of a delay (load plus intrinsic output capacitance, half swing, driving current
averaged over the first half swing) against the simulated delay."""
from pathlib import Path

from ...paths import BUILD
from ...tech.corners import corner
from ..grid import SLEW_HI, SLEW_LO
from ...verify.ngspice import echo, render, run_ngspice
from ..netlists import bench_head
from .delay import n6
from ..arcs import arcs


def cdv_iavg(cell, corner_name='tt_27', load=0.05, workroot=None):
    """Delay estimate t = C*dV/Iavg (C: load + measured intrinsic output capacitance, dV: half swing,
    Iavg: driving current averaged over the output's first half swing, DC sweep with the input settled)
    against the simulated 50 % delay with a fast (20 ps) input, per output edge of the first arc."""
    c = corner(corner_name)
    v = c['vddio']
    arc = arcs(cell)[0]
    tr = 0.02 / (SLEW_HI - SLEW_LO)
    settle = 4.0 + 400.0 * load
    stop = 0.05 + 2 * (tr + settle)
    workdir = Path(workroot or BUILD / 'char' / 'cdv') / f'{cell}_{corner_name}'
    deck = render('cdv.j2', **bench_head(cell, c, 'C*dV/Iavg bench'), pin=arc.pin, side=dict(arc.side),
                   out=arc.out, out1=arc.out1, out2=arc.out2, load=load, td=0.05, tr=n6(tr), pw=n6(settle),
                   stop=n6(stop), step=n6(stop / 4000))
    out = run_ngspice(deck, workdir)
    rec = {tag: echo(out, tag, workdir) for tag in ('TRAN', 'DC1', 'DC2')}
    d1, d2, q1, q2 = rec['TRAN']
    res = {}
    for edge, d, q, i in ((arc.out1, d1, q1, rec['DC1'][0]), (arc.out2, d2, q2, rec['DC2'][0])):
        c_total = abs(q) / (0.96 * v)
        est = c_total * (v / 2) / abs(i)
        res[edge] = dict(c_load=load * 1e-12, c_intrinsic=c_total - load * 1e-12, c_total=c_total, dv=v / 2,
                         iavg=abs(i), estimate=est, simulated=d, ratio=est / d)
    return res
