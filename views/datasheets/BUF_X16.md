# BUF_X16

Function: Y = A
Sizing: stage 1 X4, stage 2 X16. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (40 in cells/BUF_X16.cdl).

Footprint: 21 x 5.88 um = 42 sites of odslice_hvSite; area 123.48 um2.
Layout picture: build/pictures/BUF_X16.png (made by `Library('odslice').cell('BUF_X16').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 29.4 / 29.4 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y | 170 / 185 | 40 / 41 | 22.52 |
| ss_125 | A -> Y | 228 / 263 | 57 / 61 | 1442 |
| ff_m40 | A -> Y | 138 / 142 | 30 / 30 | 127.3 |
| ss_150 (informative) | A -> Y | 236 / 273 | 61 / 64 | 5846 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| rise | 122.1 | 1.65 | 7291 | 28 | 164 | 0.17 |
| fall | 120.4 | 1.65 | 8112 | 24 | 174 | 0.14 |

Netlist characterized: extracted netlist build/pex/BUF_X16.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
