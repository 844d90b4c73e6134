"""The Liberty groups of sequential cells: ff / latch state, clock-to-Q and clear arcs, setup/hold and
recovery/removal constraint tables, minimum pulse widths, clock pin capacitance and clock internal power.
Written in the same fixed layout as the combinational cells (byte-stable), from char.measure.sequential results."""
from .grid import LOADS, SLEWS
from .measure.sequential import BISECT_STEPS, CONSTRAINT_LOAD, CONSTRAINT_SLEWS, PUSH_OUT, roles


def templates(fmt):
    """Library-level templates the sequential groups use."""
    idx = lambda ax: ', '.join(fmt(x) for x in ax)  # noqa: E731
    return (f'  lu_table_template (constraint_2x2) {{\n    variable_1 : constrained_pin_transition;\n'
            f'    variable_2 : related_pin_transition;\n    index_1 ("{idx(CONSTRAINT_SLEWS)}");\n'
            f'    index_2 ("{idx(CONSTRAINT_SLEWS)}");\n  }}\n'
            f'  power_lut_template (energy_in_7) {{\n    variable_1 : input_transition_time;\n'
            f'    index_1 ("{idx(SLEWS)}");\n  }}\n')


def header_note():
    return (f'   Sequential cells: setup, hold, recovery and removal are the smallest separations (50 % to 50 %) at\n'
            f'   which the intended value is captured with clock-to-Q at most {PUSH_OUT:.0%} above its value at a\n'
            f'   generous separation and held to the end of the case (latch setup: D-to-Q instead of clock-to-Q),\n'
            f'   found by bisection ({BISECT_STEPS} halvings) with {fmt_load(CONSTRAINT_LOAD)} pF on Q; minimum pulse\n'
            f'   widths: the narrowest pulse (10 ps edges) after which Q holds the intended value. Clock-to-Q with a\n'
            f'   0.1 ns data slew. Leakage of sequential cells: operating point per input state (the stored\n'
            f'   value is the one the operating point settles to).\n')


def fmt_load(x):
    return f'{x:g}'


def _constraint(kind, tmpl_vals, fmt, ind):
    rows = [', '.join(fmt(tmpl_vals[(sd, sc)]) for sc in CONSTRAINT_SLEWS) for sd in CONSTRAINT_SLEWS]
    body = ', \\\n'.join(f'{ind}  "{r}"' for r in rows)
    return f'{ind}{kind} (constraint_2x2) {{\n{ind}  values ( \\\n{body} \\\n{ind}  );\n{ind}}}\n'


def _energy_1d(kind, grid, key, fmt, ind):
    """A 1-D input-power table over the clock slews, at the smallest load of the grid."""
    vals = ', '.join(fmt(grid[(s, LOADS[0])][key]) for s in SLEWS)
    return f'{ind}{kind} (energy_in_7) {{\n{ind}  values ("{vals}");\n{ind}}}\n'


def _cap(ind, cap_r, cap_f, rng_r, rng_f, fmt):
    return (f'{ind}capacitance : {fmt((cap_r + cap_f) / 2)};\n{ind}rise_capacitance : {fmt(cap_r)};\n'
            f'{ind}rise_capacitance_range ({fmt(min(rng_r))}, {fmt(max(rng_r))});\n'
            f'{ind}fall_capacitance : {fmt(cap_f)};\n'
            f'{ind}fall_capacitance_range ({fmt(min(rng_f))}, {fmt(max(rng_f))});\n')


def max_capacitance(grids, max_transition):
    """The load at which the slowest output transition (any arc, rise or fall, at the largest input slew) reaches
    max_transition, interpolated linearly between the loads that bracket it; the last load if it never does."""
    worst = [max(g[(SLEWS[-1], ld)][k] for g in grids for k in ('rise_transition', 'fall_transition')
                 if k in g[(SLEWS[-1], ld)]) for ld in LOADS]
    for k in range(1, len(LOADS)):
        if worst[k] >= max_transition:
            a, b = worst[k - 1], worst[k]
            return LOADS[k - 1] + (LOADS[k] - LOADS[k - 1]) * (max_transition - a) / (b - a)
    return LOADS[-1]


def cell_groups(cell, res, fmt, table, grid_cap, max_transition, templates_=('delay', 'energy')):
    """The text after a sequential cell's leakage: state group, pins, arcs. res keys: c2q, constraints, mpw,
    clear (ff with clear), data (latch), dcap (ff). templates_: the library's (delay, energy) table templates."""
    r = roles(cell)
    ck, d, clr, q = r['clock'], r['data'], r['clear'], r['out']
    latch = r['type'] == 'latch'
    c2q, cons, mpw = res['c2q'], res['constraints'], res['mpw']
    nom = (SLEWS[grid_cap[0]], LOADS[grid_cap[1]])
    s = ''
    if latch:
        s += f'    latch (IQ, IQN) {{\n      enable : "{ck}";\n      data_in : "{d}";\n    }}\n'
    else:
        s += f'    ff (IQ, IQN) {{\n      next_state : "{d}";\n      clocked_on : "{ck}";\n'
        if clr:
            s += f'      clear : "!{clr}";\n'
        s += '    }\n'
    edge = 'falling' if latch else 'rising'
    # data pin
    if latch:
        g = res['data']
        cr, cf = g[nom]['cap_rise'], g[nom]['cap_fall']
        rr, rf = [x['cap_rise'] for x in g.values()], [x['cap_fall'] for x in g.values()]
    else:
        cr, cf = res['dcap']
        rr, rf = [cr], [cf]
    s += f'    pin ({d}) {{\n      direction : input;\n      related_power_pin : VDDIO;\n      related_ground_pin : VSS;\n'
    s += f'      max_transition : {fmt(SLEWS[-1])};\n' + _cap('      ', cr, cf, rr, rf, fmt)
    for kind, lib in (('setup', f'setup_{edge}'), ('hold', f'hold_{edge}')):
        s += f'      timing () {{\n        related_pin : "{ck}";\n        timing_type : {lib};\n'
        s += _constraint('rise_constraint', cons[f'{kind}_r'], fmt, '        ')
        s += _constraint('fall_constraint', cons[f'{kind}_f'], fmt, '        ')
        s += '      }\n'
    s += '    }\n'
    # clock / enable pin
    light = [c2q[(sl, LOADS[0])] for sl in SLEWS]  # the clock-only part of the bench runs at the lightest load
    crs = [x['cap_rise'] for x in light]
    cfs = [x['cap_fall'] for x in light]
    ck_nom = c2q[(nom[0], LOADS[0])]
    s += (f'    pin ({ck}) {{\n      direction : input;\n      clock : true;\n      related_power_pin : VDDIO;\n'
          f'      related_ground_pin : VSS;\n      max_transition : {fmt(SLEWS[-1])};\n')
    s += _cap('      ', ck_nom['cap_rise'], ck_nom['cap_fall'], crs, cfs, fmt)
    s += f'      min_pulse_width_high : {fmt(mpw["clock_high"])};\n'
    if 'clock_low' in mpw:
        s += f'      min_pulse_width_low : {fmt(mpw["clock_low"])};\n'
    s += '      internal_power () {\n        related_pg_pin : VDDIO;\n'
    s += _energy_1d('rise_power', c2q, 'clk_rise_power', fmt, '        ')
    s += _energy_1d('fall_power', c2q, 'clk_fall_power', fmt, '        ')
    s += '      }\n    }\n'
    # clear pin
    if clr:
        g = res['clear']
        rf = [x['cap_fall'] for x in g.values()]
        s += (f'    pin ({clr}) {{\n      direction : input;\n      related_power_pin : VDDIO;\n'
              f'      related_ground_pin : VSS;\n      max_transition : {fmt(SLEWS[-1])};\n')
        s += _cap('      ', g[nom]['cap_fall'], g[nom]['cap_fall'], rf, rf, fmt)
        s += f'      min_pulse_width_low : {fmt(mpw["clear_low"])};\n'
        for kind in ('recovery', 'removal'):
            s += f'      timing () {{\n        related_pin : "{ck}";\n        timing_type : {kind}_rising;\n'
            s += _constraint('rise_constraint', cons[kind], fmt, '        ')
            s += '      }\n'
        s += '    }\n'
    # output
    arcs_out = [c2q] + ([res['data']] if latch else []) + ([res['clear']] if clr else [])
    s += (f'    pin ({q}) {{\n      direction : output;\n      function : "IQ";\n      related_power_pin : VDDIO;\n'
          f'      related_ground_pin : VSS;\n'
          f'      max_capacitance : {fmt(max_capacitance(arcs_out, max_transition))};\n'
          f'      max_transition : {fmt(max_transition)};\n')
    s += (f'      timing () {{\n        related_pin : "{ck}";\n        timing_sense : non_unate;\n'
          f'        timing_type : rising_edge;\n')
    for kind in ('cell_rise', 'rise_transition', 'cell_fall', 'fall_transition'):
        s += table(kind, templates_[0], c2q, '        ')
    s += '      }\n'
    if latch:
        s += (f'      timing () {{\n        related_pin : "{d}";\n        timing_sense : positive_unate;\n'
              f'        timing_type : combinational;\n')
        for kind in ('cell_rise', 'rise_transition', 'cell_fall', 'fall_transition'):
            s += table(kind, templates_[0], res['data'], '        ')
        s += '      }\n'
    if clr:
        s += (f'      timing () {{\n        related_pin : "{clr}";\n        timing_sense : positive_unate;\n'
              f'        timing_type : clear;\n')
        for kind in ('cell_fall', 'fall_transition'):
            s += table(kind, templates_[0], res['clear'], '        ')
        s += '      }\n'
    s += f'      internal_power () {{\n        related_pin : "{ck}";\n        related_pg_pin : VDDIO;\n'
    for kind in ('rise_power', 'fall_power'):
        s += table(kind, templates_[1], c2q, '        ')
    s += '      }\n    }\n  }\n'
    return s
