# NOR3_X1

Function: Y = !(A|B|C)
Sizing: X1 network. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (6 in cells/NOR3_X1.cdl).

Footprint: 4 x 5.88 um = 8 sites of odslice_hvSite; area 23.52 um2.
Layout picture: build/pictures/NOR3_X1.png (made by `Library('odslice').cell('NOR3_X1').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 7.92 / 7.92 |
| B | input | 7.65 / 7.65 |
| C | input | 7.33 / 7.33 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y | 242 / 105 | 304 / 85 | 1.093 |
| tt_27 | B -> Y | 273 / 117 | 305 / 100 | 1.093 |
| tt_27 | C -> Y | 287 / 122 | 305 / 113 | 1.093 |
| ss_125 | A -> Y | 367 / 142 | 481 / 121 | 112.5 |
| ss_125 | B -> Y | 420 / 160 | 481 / 142 | 112.5 |
| ss_125 | C -> Y | 439 / 166 | 481 / 162 | 112.5 |
| ff_m40 | A -> Y | 172 / 84 | 202 / 70 | 6.769 |
| ff_m40 | B -> Y | 189 / 94 | 203 / 81 | 6.769 |
| ff_m40 | C -> Y | 196 / 98 | 203 / 92 | 6.769 |
| ss_150 (informative) | A -> Y | 378 / 147 | 499 / 127 | 521.5 |
| ss_150 (informative) | B -> Y | 434 / 166 | 500 / 150 | 521.5 |
| ss_150 (informative) | C -> Y | 454 / 172 | 499 / 171 | 521.5 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| fall | 52.7 | 1.65 | 514 | 169 | 198 | 0.86 |
| rise | 55.7 | 1.65 | 163 | 565 | 588 | 0.96 |

Netlist characterized: extracted netlist build/pex/NOR3_X1.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
