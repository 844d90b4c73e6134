# INVDRV_X1

odslice INVDRV_X1: CMOS push-pull pad output stage, driven by the predriver (PREDRV_X1: PG, NG).
hand-written schematic; LVS compares build/drivers/INVDRV_X1.gds against it.
PMOS pull-up W=40u total (ng=8 fingers of 5u) L=0.40u (Gat.a4); NMOS pull-down W=20u total
(ng=4 fingers of 5u) L=0.45u (Gat.a3); sg13_hv devices at 3.3 V. w is the total width (IHP convention,
w/ng per finger); the kit LVS sums the extracted fingers and compares total W and L.
Layout: NMOS in a p+ substrate-tie ring (VSS), PMOS in an n+ NWell-tie ring (VDDIO).

Pins: PG NG PAD VDDIO VSS. Hard block 11.54 x 19.86 um (build/drivers/INVDRV_X1.gds, odslice/layout/drivers.py); kit DRC and LVS in tests/test_drivers.py.

Measured (reports/drivers.md, extracted netlists):

| driver | corner | VOL (V) | VOH (V) | swing (V) | I(VDDIO) (mA) | delay (ns) | 10-90 % edge (ns) | eye (Mb/s: eye/swing) | max rate (Mb/s) | first closed (Mb/s) | S |
|---|---|---|---|---|---|---|---|---|---|---|---|
| INVDRV_X1 | tt_27 | 1.192 | 2.008 | 0.816 | 3.69 | 0.70 | 1.59 | 50: 1.000 / 400: 0.949 / 566: 0.825 / 800: 0.573 | 566 | 800 | 1.586 |
| INVDRV_X1 | ss_125 | 1.340 | 1.857 | 0.517 | 2.11 | 0.89 | 2.16 | 50: 1.000 / 283: 0.943 / 400: 0.817 / 566: 0.559 | 400 | 566 | 1.757 |
