# INVDRV_X8

odslice INVDRV_X8: CMOS push-pull pad output stage, driven by the predriver (PREDRV_X4: PG, NG).
hand-written schematic; LVS compares build/drivers/INVDRV_X8.gds against it.
PMOS pull-up W=320u total (ng=32 fingers of 10u) L=0.40u (Gat.a4); NMOS pull-down W=160u total
(ng=16 fingers of 10u) L=0.45u (Gat.a3); sg13_hv devices at 3.3 V. w is the total width (IHP convention,
w/ng per finger); the kit LVS sums the extracted fingers and compares total W and L.
Layout: NMOS in a p+ substrate-tie ring (VSS), PMOS in an n+ NWell-tie ring (VDDIO).

Pins: PG NG PAD VDDIO VSS. Hard block 33.14 x 29.86 um (build/drivers/INVDRV_X8.gds, odslice/layout/drivers.py); kit DRC and LVS in tests/test_drivers.py.

Measured (reports/drivers.md, extracted netlists):

| driver | corner | VOL (V) | VOH (V) | swing (V) | I(VDDIO) (mA) | delay (ns) | 10-90 % edge (ns) | eye (Mb/s: eye/swing) | max rate (Mb/s) | first closed (Mb/s) | S |
|---|---|---|---|---|---|---|---|---|---|---|---|
| INVDRV_X8 | tt_27 | 0.299 | 2.867 | 2.568 | 12.69 | 0.68 | 0.99 | 50: 1.000 / 800: 0.885 / 1131: 0.542 | 800 | 1131 | 1.078 |
| INVDRV_X8 | ss_125 | 0.422 | 2.513 | 2.091 | 8.92 | 0.89 | 1.52 | 50: 1.000 / 400: 0.946 / 566: 0.799 / 800: 0.437 | 566 | 800 | 1.123 |
