"""The NLDM grid every table is measured on, and the slew thresholds."""

# NLDM grid for pad-side nets: input slew 20-80 % (ns) x output load (pF)
SLEWS = (0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0)
# loads reach just beyond the largest max_capacitance of any output at any corner (BUF_X4 at ff_m40: its
# transition at input slew 2 ns reaches max_transition 2 ns at about 2.2 pF), as the limits require
LOADS = (0.002, 0.005, 0.015, 0.04, 0.1, 0.25, 0.5, 1.0, 2.5)
GRID_CAP = (3, 3)         # grid point (slew 0.2 ns, load 0.04 pF) that gives the nominal input capacitance
SLEW_LO, SLEW_HI = 0.2, 0.8   # slew thresholds (fraction of the swing)
