# XOR2_X1

Function: Y = (A&!B)|(!A&B)
Sizing: NOR2 X1 + AOI21 X1 network. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (10 in cells/XOR2_X1.cdl).

Footprint: 6 x 5.88 um = 12 sites of odslice_hvSite; area 35.28 um2.
Layout picture: build/pictures/XOR2_X1.png (made by `Library('odslice').cell('XOR2_X1').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 10.8 / 10.9 |
| B | input | 12.3 / 12.3 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y when !B | 268 / 250 | 228 / 130 | 2.645 |
| tt_27 | A -> Y when B | 184 / 143 | 203 / 137 | 2.645 |
| tt_27 | A -> Y | 268 / 250 | 228 / 137 | 2.645 |
| tt_27 | B -> Y when !A | 269 / 260 | 204 / 129 | 2.645 |
| tt_27 | B -> Y when A | 206 / 147 | 227 / 137 | 2.645 |
| tt_27 | B -> Y | 269 / 260 | 227 / 137 | 2.645 |
| ss_125 | A -> Y when !B | 400 / 364 | 355 / 190 | 241.3 |
| ss_125 | A -> Y when B | 273 / 210 | 321 / 213 | 241.3 |
| ss_125 | A -> Y | 400 / 364 | 355 / 213 | 241.3 |
| ss_125 | B -> Y when !A | 397 / 385 | 322 / 190 | 241.3 |
| ss_125 | B -> Y when A | 305 / 221 | 355 / 213 | 241.3 |
| ss_125 | B -> Y | 397 / 385 | 355 / 213 | 241.3 |
| ff_m40 | A -> Y when !B | 190 / 190 | 154 / 98 | 13.32 |
| ff_m40 | A -> Y when B | 134 / 108 | 136 / 102 | 13.32 |
| ff_m40 | A -> Y | 190 / 190 | 154 / 102 | 13.32 |
| ff_m40 | B -> Y when !A | 193 / 192 | 137 / 98 | 13.32 |
| ff_m40 | B -> Y when A | 148 / 109 | 154 / 101 | 13.32 |
| ff_m40 | B -> Y | 193 / 192 | 154 / 101 | 13.32 |
| ss_150 (informative) | A -> Y when !B | 413 / 378 | 369 / 201 | 1055 |
| ss_150 (informative) | A -> Y when B | 281 / 221 | 333 / 227 | 1055 |
| ss_150 (informative) | A -> Y | 413 / 378 | 369 / 227 | 1055 |
| ss_150 (informative) | B -> Y when !A | 411 / 400 | 334 / 200 | 1055 |
| ss_150 (informative) | B -> Y when A | 314 / 233 | 368 / 227 | 1055 |
| ss_150 (informative) | B -> Y | 411 / 400 | 368 / 227 | 1055 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| rise | 62.4 | 1.65 | 239 | 430 | 486 | 0.89 |
| fall | 0.0 | 1.65 | 514 | 0 | 344 | 0.00 |

Netlist characterized: extracted netlist build/pex/XOR2_X1.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
