# ODDRV

odslice ODDRV: open-drain pad output, NMOS pull-down only.
hand-written schematic; LVS compares build/drivers/ODDRV.gds against it.
The pull-up is off-chip: 1 kohm from PAD to VDDIO (3.3 V) on the board (not part of this netlist).
NMOS W=20u total (ng=4 fingers of 5u) L=0.45u (Gat.a3), sg13_hv at 3.3 V; w is the total width
(IHP convention, w/ng per finger). Layout: NMOS in a p+ substrate-tie ring (VSS).

Pins: NG PAD VSS. Hard block 7.90 x 9.46 um (build/drivers/ODDRV.gds, odslice/layout/drivers.py); kit DRC and LVS in tests/test_drivers.py.

Measured (reports/drivers.md, extracted netlists):

| driver | corner | VOL (V) | VOH (V) | swing (V) | I(VDDIO) (mA) | delay (ns) | eye at 25 / 50 / 100 / 200 / 400 / 800 / 1600 Mb/s | max rate (Mb/s) | S |
|---|---|---|---|---|---|---|---|---|---|
| ODDRV | tt_27 | 0.242 | 3.300 | 3.058 | 1.65 | 2.67 | 1.00 / 0.98 / 0.86 / 0.62 / 0.26 / -0.30 / -0.60 | 200 | 1.038 |
| ODDRV | ss_125 | 0.335 | 3.000 | 2.665 | 1.41 | 3.16 | 1.00 / 0.98 / 0.86 / 0.58 / -0.07 / -0.55 / -0.63 | 100 | 1.092 |
