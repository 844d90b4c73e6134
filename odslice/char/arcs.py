"""Timing arcs of a cell. An Arc is one input -> output path in one sensitizing state of the other inputs; a
Timing groups every sensitizing state of one (input, output) pair. The Liberty writes a `when` arc per state and
an unconditional arc that is the worst case of them (non_unate where the states' senses differ, as the kit's
sg13g2 Liberty does for xor2); a pair with one sensitizing state is one unconditional arc."""
import itertools
from dataclasses import dataclass

from ..errors import OdsliceError
from ..library import catalog, cdl
from ..library.function import cell_inputs, truth_table


@dataclass(frozen=True)
class Arc:
    pin: str
    sense: str   # 'negative_unate' or 'positive_unate'
    side: tuple  # ((pin, 0/1), ...) in CDL order
    out: str = 'Y'

    @property
    def out1(self):  # output edge when the input rises
        return 'fall' if self.sense == 'negative_unate' else 'rise'

    @property
    def out2(self):
        return 'rise' if self.sense == 'negative_unate' else 'fall'

    @property
    def key(self):  # job / directory name: the pin for Y, PIN_OUT for other outputs
        return self.pin if self.out == 'Y' else f'{self.pin}_{self.out}'

    @property
    def when(self):
        """The side-input state as a Liberty boolean ('A1&!A2'; '1' with no side inputs)."""
        return '&'.join(p if v else f'!{p}' for p, v in self.side) or '1'

    @property
    def sdf_cond(self):
        return ' && '.join(f"{p} == 1'b{v}" for p, v in self.side)


@dataclass(frozen=True)
class Timing:
    """Every sensitizing state of one (input, output) pair, in side-state order (CDL order, 0 before 1)."""
    pin: str
    out: str
    states: tuple  # (Arc, ...)

    @property
    def key(self):
        return self.states[0].key

    @property
    def sense(self):
        """The unconditional arc's timing_sense: the common sense of the states, else non_unate."""
        senses = {a.sense for a in self.states}
        return senses.pop() if len(senses) == 1 else 'non_unate'

    @property
    def conditional(self):
        """True when the pair has more than one sensitizing state (then `when` arcs are written)."""
        return len(self.states) > 1


def cell_outputs(cell):
    """Logic outputs in CDL order."""
    fns = catalog.outputs(cell)
    return [p for p in cdl.parse(catalog.cdl_path(cell), cell).pins if p in fns]


def timings(cell):
    """One Timing per (input, output) pair where the output depends on the input, outputs in CDL order, then
    inputs in CDL order; each with every side-input state in which the output follows (or inverts) the pin."""
    pins = cell_inputs(cell)
    out = []
    for o in cell_outputs(cell):
        table = truth_table(cell, o)
        for k, pin in enumerate(pins):
            others = pins[:k] + pins[k + 1:]
            states = []
            for side in itertools.product((0, 1), repeat=len(others)):
                lo = table[side[:k] + (0,) + side[k:]]
                hi = table[side[:k] + (1,) + side[k:]]
                if lo != hi:
                    states.append(Arc(pin, 'positive_unate' if hi else 'negative_unate', tuple(zip(others, side)), o))
            if states:
                out.append(Timing(pin, o, tuple(states)))
    for pin in pins:
        if not any(t.pin == pin for t in out):
            raise OdsliceError(f'{cell}: no output depends on {pin}; check the function in odslice/library/catalog.py')
    return out


def states(cell):
    """Every (input, output, sensitizing state) arc of a cell, in timings() order."""
    return [a for t in timings(cell) for a in t.states]


def arcs(cell):
    """One arc per (input, output) pair: its first sensitizing state (CDL order, 0 before 1)."""
    return [t.states[0] for t in timings(cell)]
