# MUX2_X1

Function: Y = (A&!S)|(B&S)
Sizing: S inverter, AOI22 X1 network, output inverter X1. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (12 in cells/MUX2_X1.cdl).

Footprint: 7 x 5.88 um = 14 sites of odslice_hvSite; area 41.16 um2.
Layout picture: build/pictures/MUX2_X1.png (made by `Library('odslice').cell('MUX2_X1').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 7.74 / 7.74 |
| B | input | 8.11 / 8.11 |
| S | input | 14.5 / 14.5 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y when !B&!S | 197 / 198 | 102 / 88 | 3.907 |
| tt_27 | A -> Y when B&!S | 212 / 251 | 107 / 99 | 3.907 |
| tt_27 | A -> Y | 212 / 251 | 107 / 99 | 3.907 |
| tt_27 | B -> Y when !A&S | 257 / 229 | 107 / 95 | 3.907 |
| tt_27 | B -> Y when A&S | 247 / 271 | 110 / 99 | 3.907 |
| tt_27 | B -> Y | 257 / 271 | 110 / 99 | 3.907 |
| tt_27 | S -> Y when !A&B | 227 / 260 | 106 / 99 | 3.907 |
| tt_27 | S -> Y when A&!B | 266 / 293 | 102 / 99 | 3.907 |
| tt_27 | S -> Y | 266 / 293 | 106 / 99 | 3.907 |
| ss_125 | A -> Y when !B&!S | 289 / 285 | 159 / 132 | 305.3 |
| ss_125 | A -> Y when B&!S | 312 / 369 | 166 / 148 | 305.3 |
| ss_125 | A -> Y | 312 / 369 | 166 / 148 | 305.3 |
| ss_125 | B -> Y when !A&S | 379 / 338 | 165 / 143 | 305.3 |
| ss_125 | B -> Y when A&S | 364 / 407 | 172 / 149 | 305.3 |
| ss_125 | B -> Y | 379 / 407 | 172 / 149 | 305.3 |
| ss_125 | S -> Y when !A&B | 341 / 388 | 165 / 148 | 305.3 |
| ss_125 | S -> Y when A&!B | 388 / 436 | 159 / 149 | 305.3 |
| ss_125 | S -> Y | 388 / 436 | 165 / 149 | 305.3 |
| ff_m40 | A -> Y when !B&!S | 146 / 151 | 71 / 66 | 21.34 |
| ff_m40 | A -> Y when B&!S | 158 / 187 | 74 / 73 | 21.34 |
| ff_m40 | A -> Y | 158 / 187 | 74 / 73 | 21.34 |
| ff_m40 | B -> Y when !A&S | 192 / 169 | 74 / 70 | 21.34 |
| ff_m40 | B -> Y when A&S | 184 / 196 | 76 / 74 | 21.34 |
| ff_m40 | B -> Y | 192 / 196 | 76 / 74 | 21.34 |
| ff_m40 | S -> Y when !A&B | 166 / 189 | 74 / 73 | 21.34 |
| ff_m40 | S -> Y when A&!B | 199 / 214 | 71 / 74 | 21.34 |
| ff_m40 | S -> Y | 199 / 214 | 74 / 74 | 21.34 |
| ss_150 (informative) | A -> Y when !B&!S | 303 / 295 | 166 / 138 | 1287 |
| ss_150 (informative) | A -> Y when B&!S | 326 / 384 | 174 / 156 | 1287 |
| ss_150 (informative) | A -> Y | 326 / 384 | 174 / 156 | 1287 |
| ss_150 (informative) | B -> Y when !A&S | 399 / 352 | 173 / 150 | 1287 |
| ss_150 (informative) | B -> Y when A&S | 382 / 423 | 180 / 156 | 1287 |
| ss_150 (informative) | B -> Y | 399 / 423 | 180 / 156 | 1287 |
| ss_150 (informative) | S -> Y when !A&B | 358 / 404 | 172 / 156 | 1287 |
| ss_150 (informative) | S -> Y when A&!B | 405 / 454 | 166 / 156 | 1287 |
| ss_150 (informative) | S -> Y | 405 / 454 | 172 / 156 | 1287 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| rise | 53.9 | 1.65 | 463 | 192 | 309 | 0.62 |
| fall | 53.4 | 1.65 | 513 | 171 | 294 | 0.58 |

Netlist characterized: extracted netlist build/pex/MUX2_X1.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
