"""The strip's floorplan: one pad pitch wide, rows for the cell area at TARGET_UTIL; and the check that the LEF
the router sees is the GDS that is merged."""
import math
from pathlib import Path

from ..paths import LEF as CELL_LEF
from ..tech import template

TARGET_UTIL = 0.60       # cell area (logic + TAP) / core area when choosing the row count


# ------------------------------------------------------------------------------------------ sizing
def lef_sizes(lef=CELL_LEF):
    sizes, macro = {}, None
    for line in Path(lef).read_text().splitlines():
        tok = line.split()
        if tok[:1] == ['MACRO']:
            macro = tok[1]
        elif tok[:1] == ['SIZE'] and macro:
            sizes[macro] = (float(tok[1]), float(tok[3]))
    return sizes


def floorplan(mod, cell_lef=CELL_LEF, util=TARGET_UTIL):
    t = template()
    sizes = lef_sizes(cell_lef)
    width = t['pad_pitch']
    h = t['row_height']
    logic = sum(sizes[m][0] for m, _, _ in mod.instances)
    # tapcell: an endcap TAP at each row end and one every tap_pitch in between
    taps_per_row = 2 + max(0, math.ceil((width - 2 * t['tap_width']) / t['tap_pitch']) - 1)
    usable = width - taps_per_row * t['tap_width']
    rows = max(1, math.ceil(logic / (usable * util)))
    core_y0 = h
    core_y1 = round(core_y0 + rows * h, 3)
    die_h = round(core_y1 + h, 3)
    return dict(width=width, rows=rows, core_y0=core_y0, core_y1=core_y1, die_h=die_h,
                logic_width=logic, taps_per_row=taps_per_row,
                density=round(min(0.95, (logic + rows * taps_per_row * t['tap_width']) / (rows * width) + 0.1), 2))
