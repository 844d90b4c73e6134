# NAND4_X2

Function: Y = !(A&B&C&D)
Sizing: two X1 networks in parallel. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (16 in cells/NAND4_X2.cdl).

Footprint: 9 x 5.88 um = 18 sites of odslice_hvSite; area 52.92 um2.
Layout picture: build/pictures/NAND4_X2.png (made by `Library('odslice').cell('NAND4_X2').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 15.4 / 15.4 |
| B | input | 16.9 / 16.9 |
| C | input | 16.5 / 16.4 |
| D | input | 15.1 / 15 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y | 96 / 158 | 77 / 185 | 1.152 |
| tt_27 | B -> Y | 107 / 177 | 88 / 187 | 1.152 |
| tt_27 | C -> Y | 114 / 194 | 100 / 187 | 1.152 |
| tt_27 | D -> Y | 116 / 199 | 110 / 187 | 1.152 |
| ss_125 | A -> Y | 130 / 247 | 115 / 302 | 78.02 |
| ss_125 | B -> Y | 146 / 284 | 132 / 303 | 78.02 |
| ss_125 | C -> Y | 157 / 314 | 152 / 303 | 78.02 |
| ss_125 | D -> Y | 160 / 322 | 167 / 303 | 78.02 |
| ff_m40 | A -> Y | 76 / 115 | 58 / 130 | 6.353 |
| ff_m40 | B -> Y | 84 / 125 | 66 / 132 | 6.353 |
| ff_m40 | C -> Y | 89 / 134 | 75 / 131 | 6.353 |
| ff_m40 | D -> Y | 91 / 136 | 82 / 130 | 6.353 |
| ss_150 (informative) | A -> Y | 133 / 264 | 120 / 326 | 316.3 |
| ss_150 (informative) | B -> Y | 150 / 304 | 137 / 326 | 316.3 |
| ss_150 (informative) | C -> Y | 161 / 336 | 158 / 326 | 316.3 |
| ss_150 (informative) | D -> Y | 164 / 344 | 173 / 326 | 316.3 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| fall | 63.3 | 1.65 | 392 | 266 | 297 | 0.90 |
| rise | 59.2 | 1.65 | 924 | 106 | 135 | 0.79 |

Netlist characterized: extracted netlist build/pex/NAND4_X2.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
