"""Timing arcs of a cell: one per (input, output) pair where the output depends on the input, with the side-input
state that sensitizes it."""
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


def cell_outputs(cell):
    """Logic outputs in CDL order."""
    fns = catalog.outputs(cell)
    return [p for p in cdl.parse(catalog.cdl_path(cell), cell).pins if p in fns]


def arcs(cell):
    """One arc per (input, output) pair where the output depends on the input, outputs in CDL order:
    the first side-input state in which the output follows the pin."""
    pins = cell_inputs(cell)
    out = []
    for o in cell_outputs(cell):
        table = truth_table(cell, o)
        for k, pin in enumerate(pins):
            others = pins[:k] + pins[k + 1:]
            for side in itertools.product((0, 1), repeat=len(others)):
                lo = table[side[:k] + (0,) + side[k:]]
                hi = table[side[:k] + (1,) + side[k:]]
                if lo != hi:
                    out.append(Arc(pin, 'positive_unate' if hi else 'negative_unate', tuple(zip(others, side)), o))
                    break
    for pin in pins:
        if not any(a.pin == pin for a in out):
            raise OdsliceError(f'{cell}: no output depends on {pin}; check the function in odslice/library/catalog.py')
    return out
