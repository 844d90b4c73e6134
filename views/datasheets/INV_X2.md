# INV_X2

Function: Y = !A
Sizing: 2 parallel X1 devices. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (4 in cells/INV_X2.cdl).

Footprint: 3 x 5.88 um = 6 sites of odslice_hvSite; area 17.64 um2.
Layout picture: build/pictures/INV_X2.png (made by `Library('odslice').cell('INV_X2').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 15.6 / 15.6 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y | 81 / 70 | 63 / 55 | 2.25 |
| ss_125 | A -> Y | 106 / 94 | 89 / 69 | 145.3 |
| ff_m40 | A -> Y | 65 / 55 | 50 / 49 | 12.72 |
| ss_150 (informative) | A -> Y | 108 / 97 | 92 / 72 | 590.1 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| fall | 53.9 | 1.65 | 1022 | 87 | 110 | 0.79 |
| rise | 54.9 | 1.65 | 920 | 98 | 120 | 0.82 |

Netlist characterized: extracted netlist build/pex/INV_X2.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
