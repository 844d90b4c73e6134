# BUF_X2

Function: Y = A
Sizing: stage 1 X1, stage 2 X2. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (6 in cells/BUF_X2.cdl).

Footprint: 4 x 5.88 um = 8 sites of odslice_hvSite; area 23.52 um2.
Layout picture: build/pictures/BUF_X2.png (made by `Library('odslice').cell('BUF_X2').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 7.44 / 7.44 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y | 149 / 161 | 59 / 54 | 3.35 |
| ss_125 | A -> Y | 206 / 225 | 90 / 80 | 216.8 |
| ff_m40 | A -> Y | 117 / 126 | 42 / 40 | 19.07 |
| ss_150 (informative) | A -> Y | 214 / 233 | 94 / 84 | 879.6 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| rise | 56.0 | 1.65 | 926 | 100 | 195 | 0.51 |
| fall | 56.0 | 1.65 | 1026 | 90 | 198 | 0.45 |

Netlist characterized: extracted netlist build/pex/BUF_X2.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
