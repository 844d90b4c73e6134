"""Input capacitance of a pin without timing arcs (the antenna diode): small-signal capacitance at DC levels from 0
to VDDIO; the charge a full swing moves, Q = integral C dV, gives the nominal C = Q / VDDIO, and the levels give the
range. One ngspice run per pin and corner (a transient ramp on the bare diode takes sub-ps steps: AC instead)."""
from pathlib import Path

from ...errors import OdsliceError
from ...library.function import cell_inputs
from ...paths import BUILD
from ...tech.corners import corner
from ...verify.ngspice import records, render, run
from ..netlists import bench_head

LEVELS = 11          # DC levels 0 .. VDDIO
FREQ_HZ = 1e6        # far below any RC corner of the cell


def sim_pincap(cell, corner_name, workroot=None):
    """({pin: dict(cap, cap_min, cap_max) pF}, sims run)."""
    c = corner(corner_name)
    v = c['vddio']
    biases = [round(v * k / (LEVELS - 1), 6) for k in range(LEVELS)]
    out, sims = {}, 0
    for pin in cell_inputs(cell):
        workdir = Path(workroot or BUILD / 'char' / corner_name) / f'{cell}_pincap_{pin}'
        deck = render('pincap.j2', **bench_head(cell, c, f'pin capacitance bench {pin}'), pin=pin, biases=biases,
                      freq=f'{FREQ_HZ:g}')
        stdout, ran = run(deck, workdir, reuse=True)
        rows = records(stdout, 'CAP', workdir)
        if sorted(rows) != list(range(LEVELS)):
            raise OdsliceError(f'{cell} pin {pin} capacitance at {corner_name}: {len(rows)} of {LEVELS} levels; '
                               f'see {workdir}/bench.log')
        cs = [rows[k][0] * 1e12 for k in range(LEVELS)]
        q = sum((a + b) / 2 for a, b in zip(cs, cs[1:])) / (LEVELS - 1)   # trapezoid: Q / V
        out[pin] = dict(cap=q, cap_min=min(cs), cap_max=max(cs))
        sims += LEVELS if ran else 0
    return out, sims
