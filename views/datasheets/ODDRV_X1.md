# ODDRV_X1

odslice ODDRV_X1: open-drain pad output, NMOS pull-down only.
hand-written schematic; LVS compares build/drivers/ODDRV_X1.gds against it.
The pull-up is off-chip: 1 kohm from PAD to VDDIO (3.3 V) on the board (not part of this netlist).
NMOS W=20u total (ng=4 fingers of 5u) L=0.45u (Gat.a3), sg13_hv at 3.3 V; w is the total width
(IHP convention, w/ng per finger). Layout: NMOS in a p+ substrate-tie ring (VSS).

Pins: NG PAD VSS. Hard block 7.90 x 9.46 um (build/drivers/ODDRV_X1.gds, odslice/layout/drivers.py); kit DRC and LVS in tests/test_drivers.py.

Measured (reports/drivers.md, extracted netlists):

| driver | corner | VOL (V) | VOH (V) | swing (V) | I(VDDIO) (mA) | delay (ns) | 10-90 % edge (ns) | eye (Mb/s: eye/swing) | max rate (Mb/s) | first closed (Mb/s) | S |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ODDRV_X1 | tt_27 | 0.242 | 3.300 | 3.058 | 1.59 | 2.73 | 11.01 | 50: 0.981 / 71: 0.936 / 100: 0.856 / 141: 0.743 / 200: 0.623 / 283: 0.484 | 200 | 283 | 1.038 |
| ODDRV_X1 | ss_125 | 0.335 | 3.000 | 2.665 | 1.36 | 3.20 | 11.01 | 50: 0.980 / 71: 0.936 / 100: 0.855 / 141: 0.742 / 200: 0.587 | 141 | 200 | 1.092 |
