# NAND3_X1

Function: Y = !(A&B&C)
Sizing: X1 network. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (6 in cells/NAND3_X1.cdl).

Footprint: 4 x 5.88 um = 8 sites of odslice_hvSite; area 23.52 um2.
Layout picture: build/pictures/NAND3_X1.png (made by `Library('odslice').cell('NAND3_X1').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 7.84 / 7.84 |
| B | input | 7.66 / 7.63 |
| C | input | 7.4 / 7.37 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y | 116 / 174 | 104 / 192 | 0.8577 |
| tt_27 | B -> Y | 125 / 182 | 115 / 192 | 0.8577 |
| tt_27 | C -> Y | 131 / 186 | 126 / 192 | 0.8577 |
| ss_125 | A -> Y | 162 / 267 | 160 / 307 | 56.21 |
| ss_125 | B -> Y | 174 / 286 | 177 / 307 | 56.21 |
| ss_125 | C -> Y | 184 / 296 | 193 / 307 | 56.21 |
| ff_m40 | A -> Y | 90 / 128 | 75 / 136 | 4.779 |
| ff_m40 | B -> Y | 96 / 131 | 83 / 136 | 4.779 |
| ff_m40 | C -> Y | 101 / 131 | 91 / 136 | 4.779 |
| ss_150 (informative) | A -> Y | 166 / 284 | 166 / 330 | 228 |
| ss_150 (informative) | B -> Y | 179 / 304 | 183 / 330 | 228 |
| ss_150 (informative) | C -> Y | 188 / 315 | 201 / 330 | 228 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| fall | 54.7 | 1.65 | 248 | 364 | 396 | 0.92 |
| rise | 53.3 | 1.65 | 463 | 190 | 218 | 0.87 |

Netlist characterized: extracted netlist build/pex/NAND3_X1.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
