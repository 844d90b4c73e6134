# ODDRV_X4

odslice ODDRV_X4: open-drain pad output, NMOS pull-down only (four times ODDRV_X1).
hand-written schematic; LVS compares build/drivers/ODDRV_X4.gds against it.
The pull-up is off-chip: 250 ohm from PAD to VDDIO (3.3 V) on the board (not part of this netlist).
NMOS W=80u total (ng=8 fingers of 10u) L=0.45u (Gat.a3), sg13_hv at 3.3 V; w is the total width
(IHP convention, w/ng per finger). Layout: NMOS in a p+ substrate-tie ring (VSS).

Pins: NG PAD VSS. Hard block 11.70 x 14.46 um (build/drivers/ODDRV_X4.gds, odslice/layout/drivers.py); kit DRC and LVS in tests/test_drivers.py.

Measured (reports/drivers.md, extracted netlists):

| driver | corner | VOL (V) | VOH (V) | swing (V) | I(VDDIO) (mA) | delay (ns) | 10-90 % edge (ns) | eye (Mb/s: eye/swing) | max rate (Mb/s) | first closed (Mb/s) | S |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ODDRV_X4 | tt_27 | 0.251 | 3.300 | 3.049 | 5.89 | 1.06 | 2.78 | 50: 1.000 / 283: 0.931 / 400: 0.842 / 566: 0.715 / 800: 0.426 | 566 | 800 | 1.038 |
| ODDRV_X4 | ss_125 | 0.340 | 3.000 | 2.660 | 5.07 | 1.38 | 2.79 | 50: 1.000 / 283: 0.921 / 400: 0.785 / 566: 0.393 | 400 | 566 | 1.091 |
