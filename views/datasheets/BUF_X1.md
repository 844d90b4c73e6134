# BUF_X1

Function: Y = A
Sizing: stage 1 X1, stage 2 X1. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (4 in cells/BUF_X1.cdl).

Footprint: 3 x 5.88 um = 6 sites of odslice_hvSite; area 17.64 um2.
Layout picture: build/pictures/BUF_X1.png (made by `Library('odslice').cell('BUF_X1').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 7.43 / 7.43 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y | 151 / 159 | 94 / 80 | 2.25 |
| ss_125 | A -> Y | 217 / 221 | 147 / 117 | 145.3 |
| ff_m40 | A -> Y | 113 / 125 | 65 / 60 | 12.72 |
| ss_150 (informative) | A -> Y | 225 / 229 | 152 / 123 | 590.1 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| rise | 52.7 | 1.65 | 463 | 188 | 259 | 0.72 |
| fall | 52.5 | 1.65 | 514 | 169 | 248 | 0.68 |

Netlist characterized: extracted netlist build/pex/BUF_X1.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
