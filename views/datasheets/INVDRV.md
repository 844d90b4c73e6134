# INVDRV

odslice INVDRV: CMOS push-pull pad output stage, driven by the predriver (PREDRV_X1: PG, NG).
hand-written schematic; LVS compares build/drivers/INVDRV.gds against it.
PMOS pull-up W=40u total (ng=8 fingers of 5u) L=0.40u (Gat.a4); NMOS pull-down W=20u total
(ng=4 fingers of 5u) L=0.45u (Gat.a3); sg13_hv devices at 3.3 V. w is the total width (IHP convention,
w/ng per finger); the kit LVS sums the extracted fingers and compares total W and L.
Layout: NMOS in a p+ substrate-tie ring (VSS), PMOS in an n+ NWell-tie ring (VDDIO).

Pins: PG NG PAD VDDIO VSS. Hard block 11.54 x 19.86 um (build/drivers/INVDRV.gds, odslice/layout/drivers.py); kit DRC and LVS in tests/test_drivers.py.

Measured (reports/drivers.md, extracted netlists):

| driver | corner | VOL (V) | VOH (V) | swing (V) | I(VDDIO) (mA) | delay (ns) | eye at 25 / 50 / 100 / 200 / 400 / 800 / 1600 Mb/s | max rate (Mb/s) | S |
|---|---|---|---|---|---|---|---|---|---|
| INVDRV | tt_27 | 1.192 | 2.008 | 0.816 | 3.54 | 0.70 | 1.00 / 1.00 / 1.00 / 1.00 / 0.95 / 0.57 / 0.00 | 400 | 1.586 |
| INVDRV | ss_125 | 1.340 | 1.857 | 0.517 | 2.02 | 0.90 | 1.00 / 1.00 / 1.00 / 0.99 / 0.82 / 0.27 / -0.08 | 400 | 1.757 |
