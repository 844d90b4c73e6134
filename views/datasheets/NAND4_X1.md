# NAND4_X1

Function: Y = !(A&B&C&D)
Sizing: X1 network. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (8 in cells/NAND4_X1.cdl).

Footprint: 5 x 5.88 um = 10 sites of odslice_hvSite; area 29.4 um2.
Layout picture: build/pictures/NAND4_X1.png (made by `Library('odslice').cell('NAND4_X1').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 7.83 / 7.83 |
| B | input | 7.65 / 7.62 |
| C | input | 7.63 / 7.6 |
| D | input | 7.48 / 7.45 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y | 122 / 220 | 110 / 269 | 0.5963 |
| tt_27 | B -> Y | 131 / 236 | 121 / 269 | 0.5963 |
| tt_27 | C -> Y | 138 / 248 | 133 / 269 | 0.5963 |
| tt_27 | D -> Y | 142 / 255 | 143 / 269 | 0.5963 |
| ss_125 | A -> Y | 170 / 350 | 172 / 437 | 39.22 |
| ss_125 | B -> Y | 183 / 381 | 189 / 437 | 39.22 |
| ss_125 | C -> Y | 194 / 403 | 205 / 437 | 39.22 |
| ss_125 | D -> Y | 201 / 415 | 221 / 437 | 39.22 |
| ff_m40 | A -> Y | 94 / 156 | 78 / 185 | 3.189 |
| ff_m40 | B -> Y | 100 / 165 | 87 / 186 | 3.189 |
| ff_m40 | C -> Y | 105 / 170 | 95 / 186 | 3.189 |
| ff_m40 | D -> Y | 108 / 174 | 102 / 186 | 3.189 |
| ss_150 (informative) | A -> Y | 174 / 374 | 178 / 471 | 158.8 |
| ss_150 (informative) | B -> Y | 188 / 407 | 196 / 471 | 158.8 |
| ss_150 (informative) | C -> Y | 199 / 432 | 213 / 471 | 158.8 |
| ss_150 (informative) | D -> Y | 206 / 444 | 230 / 471 | 158.8 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| fall | 56.5 | 1.65 | 197 | 473 | 505 | 0.94 |
| rise | 54.0 | 1.65 | 463 | 192 | 223 | 0.86 |

Netlist characterized: extracted netlist build/pex/NAND4_X1.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
