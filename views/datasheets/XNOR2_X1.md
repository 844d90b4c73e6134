# XNOR2_X1

Function: Y = (A&B)|(!A&!B)
Sizing: NAND2 X1 + OAI21 X1 network. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (10 in cells/XNOR2_X1.cdl).

Footprint: 6 x 5.88 um = 12 sites of odslice_hvSite; area 35.28 um2.
Layout picture: build/pictures/XNOR2_X1.png (made by `Library('odslice').cell('XNOR2_X1').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 14.7 / 14.8 |
| B | input | 15 / 15 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y when !B | 189 / 144 | 202 / 138 | 2.95 |
| tt_27 | A -> Y when B | 213 / 222 | 134 / 165 | 2.95 |
| tt_27 | A -> Y | 213 / 222 | 202 / 165 | 2.95 |
| tt_27 | B -> Y when !A | 197 / 164 | 202 / 163 | 2.95 |
| tt_27 | B -> Y when A | 215 / 225 | 133 / 139 | 2.95 |
| tt_27 | B -> Y | 215 / 225 | 202 / 163 | 2.95 |
| ss_125 | A -> Y when !B | 281 / 212 | 319 / 215 | 220.4 |
| ss_125 | A -> Y when B | 313 / 323 | 205 / 254 | 220.4 |
| ss_125 | A -> Y | 313 / 323 | 319 / 254 | 220.4 |
| ss_125 | B -> Y when !A | 297 / 240 | 319 / 251 | 220.4 |
| ss_125 | B -> Y when A | 322 / 328 | 204 / 217 | 220.4 |
| ss_125 | B -> Y | 322 / 328 | 319 / 251 | 220.4 |
| ff_m40 | A -> Y when !B | 137 / 109 | 136 / 102 | 16.2 |
| ff_m40 | A -> Y when B | 158 / 169 | 94 / 120 | 16.2 |
| ff_m40 | A -> Y | 158 / 169 | 136 / 120 | 16.2 |
| ff_m40 | B -> Y when !A | 139 / 124 | 136 / 121 | 16.2 |
| ff_m40 | B -> Y when A | 156 / 170 | 93 / 100 | 16.2 |
| ff_m40 | B -> Y | 156 / 170 | 136 / 121 | 16.2 |
| ss_150 (informative) | A -> Y when !B | 290 / 223 | 331 / 229 | 920.2 |
| ss_150 (informative) | A -> Y when B | 327 / 338 | 214 / 271 | 920.2 |
| ss_150 (informative) | A -> Y | 327 / 338 | 331 / 271 | 920.2 |
| ss_150 (informative) | B -> Y when !A | 307 / 254 | 331 / 269 | 920.2 |
| ss_150 (informative) | B -> Y when A | 336 / 343 | 213 / 231 | 920.2 |
| ss_150 (informative) | B -> Y | 336 / 343 | 331 / 269 | 920.2 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| fall | 53.7 | 1.65 | 333 | 266 | 303 | 0.88 |
| rise | 54.8 | 1.65 | 241 | 376 | 416 | 0.90 |

Netlist characterized: extracted netlist build/pex/XNOR2_X1.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
