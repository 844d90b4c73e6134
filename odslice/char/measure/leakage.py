"""Leakage: one operating point per input state, VDDIO and VDD power (and, for a cell with a diode on an input, the
input source's power), in one ngspice run per cell."""
import itertools
from pathlib import Path

from ...errors import OdsliceError
from ...library.function import cell_inputs
from ...paths import BUILD
from ...tech.corners import corner
from ...verify.ngspice import records, render, run
from ..netlists import bench_head


def sim_leakage(cell, corner_name, workroot=None):
    """({when: leakage pW}, sims run), one operating point per input state."""
    c = corner(corner_name)
    pins = cell_inputs(cell)
    states = [dict(zip(pins, s)) for s in itertools.product((0, 1), repeat=len(pins))]
    workdir = Path(workroot or BUILD / 'char' / corner_name) / f'{cell}_leak'
    # no KLU here: at ff_m40 KLU converged NAND4_X2 (A=1, B=C=D=0) to an operating point drawing 0.69 uA from
    # VDDIO (the default solver: 0.8 fA); operating points are cheap, KLU only pays off in transients
    head = dict(bench_head(cell, c, 'leakage bench'), klu=False)
    deck = render('leak.j2', **head, inputs=pins, states=states)
    stdout, ran = run(deck, workdir, reuse=True)
    rows = records(stdout, 'LEAK', workdir)
    out = {}
    for k, st in enumerate(states):
        if k not in rows:
            raise OdsliceError(f'{cell} leakage state {st} at {corner_name}: no operating point; see {workdir}/bench.log')
        i_io, i_core = rows[k][:2]
        # a diode on an input (the antenna cell) leaks from the input source: its power counts too
        i_in = rows[k][2:2 + len(pins)] if head['diodes'] else []
        out[when(st)] = 0.0 - (c['vddio'] * i_io + c['vdd'] * i_core +
                          sum(v * c['vddio'] * i for v, i in zip(st.values(), i_in))) * 1e12
    return out, len(states) if ran else 0


def when(state):
    return '&'.join(p if v else f'!{p}' for p, v in state.items()) or '1'
