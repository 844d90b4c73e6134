# INVDRV_X4

odslice INVDRV_X4: CMOS push-pull pad output stage, driven by the predriver (PREDRV_X4: PG, NG).
hand-written schematic; LVS compares build/drivers/INVDRV_X4.gds against it.
PMOS pull-up W=160u total (ng=16 fingers of 10u) L=0.40u (Gat.a4); NMOS pull-down W=80u total
(ng=8 fingers of 10u) L=0.45u (Gat.a3); sg13_hv devices at 3.3 V. w is the total width (IHP convention,
w/ng per finger); the kit LVS sums the extracted fingers and compares total W and L.
Layout: NMOS in a p+ substrate-tie ring (VSS), PMOS in an n+ NWell-tie ring (VDDIO).

Pins: PG NG PAD VDDIO VSS. Hard block 18.74 x 29.86 um (build/drivers/INVDRV_X4.gds, odslice/layout/drivers.py); kit DRC and LVS in tests/test_drivers.py.

Measured (reports/drivers.md, extracted netlists):

| driver | corner | VOL (V) | VOH (V) | swing (V) | I(VDDIO) (mA) | delay (ns) | 10-90 % edge (ns) | eye (Mb/s: eye/swing) | max rate (Mb/s) | first closed (Mb/s) | S |
|---|---|---|---|---|---|---|---|---|---|---|---|
| INVDRV_X4 | tt_27 | 0.518 | 2.592 | 2.075 | 9.76 | 0.69 | 1.24 | 50: 1.000 / 566: 0.930 / 800: 0.752 / 1131: 0.382 | 800 | 1131 | 1.169 |
| INVDRV_X4 | ss_125 | 0.718 | 2.262 | 1.544 | 6.28 | 0.89 | 1.80 | 50: 1.000 / 400: 0.891 / 566: 0.667 / 800: 0.338 | 566 | 800 | 1.323 |
