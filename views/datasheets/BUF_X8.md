# BUF_X8

Function: Y = A
Sizing: stage 1 X2, stage 2 X8. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (20 in cells/BUF_X8.cdl).

Footprint: 11 x 5.88 um = 22 sites of odslice_hvSite; area 64.68 um2.
Layout picture: build/pictures/BUF_X8.png (made by `Library('odslice').cell('BUF_X8').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 14.8 / 14.8 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y | 175 / 190 | 44 / 46 | 11.25 |
| ss_125 | A -> Y | 236 / 272 | 65 / 68 | 721.1 |
| ff_m40 | A -> Y | 141 / 146 | 34 / 33 | 63.68 |
| ss_150 (informative) | A -> Y | 245 / 282 | 69 / 71 | 2923 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| rise | 84.8 | 1.65 | 3701 | 38 | 178 | 0.21 |
| fall | 84.3 | 1.65 | 4099 | 34 | 189 | 0.18 |

Netlist characterized: extracted netlist build/pex/BUF_X8.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
