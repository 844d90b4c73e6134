# Figures not yet met

One row per stated target that a measurement misses (or a deliverable not yet built). No release tag while a row
stands. Sources: reports/drivers.md (its Targets table), issue 18.

| figure | target | measured | how measured |
|---|---|---|---|
| CMLDRV tail current, ss_150 | 4.00 mA +/- 5 % (IREF 0.5 mA x 8, on-chip mirror) | 3.791 mA (-5.2 %); ss_125 3.824 mA, tt_27 3.990 mA, ff_m40 4.052 mA | driverbench.cml_bias: extracted CMLDRV (Magic RC), ideal 0.5 mA into IREF, settled I(VDDIO) - IREF, mos_ss + res_wcs at 150 C (informative corner); the mirror's Vds and channel-length mismatch (reference 1.57 V, tail node ~1.4 V) grows with temperature |
| INVDRV_X8 predriver matched | a PREDRV strength sized for INVDRV_X8's gates (P 320u / N 160u, twice PREDRV_X4's design load) so X8 is at least as fast as X4 | benched with PREDRV_X4 (no PREDRV_X8 exists): 10-90 % edge 2.74 ns, max rate 283 Mb/s at ss_125 against 1.80 ns / 566 Mb/s for INVDRV_X4 | reports/drivers.md, extracted netlists, PRBS5 eye on the sqrt(2) rate grid |
| crowbar report per predriver/driver pair | `odslice.char.crowbar` run on PREDRV_X1+INVDRV_X1, PREDRV_X4+INVDRV_X4, PREDRV_X4+INVDRV_X8 | not run (reports/crowbar.md covers the predrivers alone) | - |
| driver blocks placed in a pad-slice block | the driver LEF blocks beside the predriver strip, routed, DRC 0 and LVS match merged | not built (views/odslice_drivers.lef is ready for it) | - |
