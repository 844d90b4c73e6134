# BUF_X4

Function: Y = A
Sizing: stage 1 X2, stage 2 X4. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (12 in cells/BUF_X4.cdl).

Footprint: 7 x 5.88 um = 14 sites of odslice_hvSite; area 41.16 um2.
Layout picture: build/pictures/BUF_X4.png (made by `Library('odslice').cell('BUF_X4').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 14.7 / 14.7 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y | 132 / 144 | 42 / 39 | 6.71 |
| ss_125 | A -> Y | 180 / 200 | 63 / 58 | 432.6 |
| ff_m40 | A -> Y | 105 / 114 | 30 / 29 | 38.16 |
| ss_150 (informative) | A -> Y | 187 / 207 | 65 / 61 | 1754 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| rise | 63.0 | 1.65 | 1840 | 56 | 148 | 0.38 |
| fall | 62.9 | 1.65 | 2045 | 51 | 154 | 0.33 |

Netlist characterized: extracted netlist build/pex/BUF_X4.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
