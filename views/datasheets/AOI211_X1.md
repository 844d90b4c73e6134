# AOI211_X1

Function: Y = !((A1&A2)|B|C)
Sizing: X1 network. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (8 in cells/AOI211_X1.cdl).

Footprint: 5 x 5.88 um = 10 sites of odslice_hvSite; area 29.4 um2.
Layout picture: build/pictures/AOI211_X1.png (made by `Library('odslice').cell('AOI211_X1').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A1 | input | 7.91 / 7.91 |
| A2 | input | 8.01 / 7.98 |
| B | input | 7.65 / 7.65 |
| C | input | 7.33 / 7.33 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A1 -> Y | 255 / 149 | 323 / 142 | 1.672 |
| tt_27 | A2 -> Y | 279 / 150 | 355 / 142 | 1.672 |
| tt_27 | B -> Y when !A1&!A2&!C | 262 / 138 | 304 / 117 | 1.672 |
| tt_27 | B -> Y when !A1&A2&!C | 292 / 124 | 324 / 107 | 1.672 |
| tt_27 | B -> Y when A1&!A2&!C | 324 / 127 | 356 / 119 | 1.672 |
| tt_27 | B -> Y | 324 / 138 | 356 / 119 | 1.672 |
| tt_27 | C -> Y when !A1&!A2&!B | 273 / 145 | 304 / 130 | 1.672 |
| tt_27 | C -> Y when !A1&A2&!B | 304 / 128 | 324 / 120 | 1.672 |
| tt_27 | C -> Y when A1&!A2&!B | 336 / 132 | 356 / 133 | 1.672 |
| tt_27 | C -> Y | 336 / 145 | 356 / 133 | 1.672 |
| ss_125 | A1 -> Y | 386 / 218 | 511 / 220 | 177.1 |
| ss_125 | A2 -> Y | 423 / 225 | 558 / 220 | 177.1 |
| ss_125 | B -> Y when !A1&!A2&!C | 398 / 189 | 478 / 168 | 177.1 |
| ss_125 | B -> Y when !A1&A2&!C | 448 / 169 | 511 / 154 | 177.1 |
| ss_125 | B -> Y when A1&!A2&!C | 498 / 172 | 558 / 170 | 177.1 |
| ss_125 | B -> Y | 498 / 189 | 558 / 170 | 177.1 |
| ss_125 | C -> Y when !A1&!A2&!B | 416 / 198 | 478 / 188 | 177.1 |
| ss_125 | C -> Y when !A1&A2&!B | 466 / 174 | 511 / 173 | 177.1 |
| ss_125 | C -> Y when A1&!A2&!B | 515 / 178 | 558 / 191 | 177.1 |
| ss_125 | C -> Y | 515 / 198 | 558 / 191 | 177.1 |
| ff_m40 | A1 -> Y | 180 / 112 | 215 / 104 | 12.13 |
| ff_m40 | A2 -> Y | 197 / 111 | 239 / 104 | 12.13 |
| ff_m40 | B -> Y when !A1&!A2&!C | 183 / 110 | 204 / 93 | 12.13 |
| ff_m40 | B -> Y when !A1&A2&!C | 201 / 98 | 216 / 86 | 12.13 |
| ff_m40 | B -> Y when A1&!A2&!C | 222 / 102 | 240 / 96 | 12.13 |
| ff_m40 | B -> Y | 222 / 110 | 240 / 96 | 12.13 |
| ff_m40 | C -> Y when !A1&!A2&!B | 189 / 115 | 205 / 104 | 12.13 |
| ff_m40 | C -> Y when !A1&A2&!B | 208 / 102 | 216 / 96 | 12.13 |
| ff_m40 | C -> Y when A1&!A2&!B | 230 / 107 | 239 / 107 | 12.13 |
| ff_m40 | C -> Y | 230 / 115 | 239 / 107 | 12.13 |
| ss_150 (informative) | A1 -> Y | 398 / 230 | 530 / 235 | 861.8 |
| ss_150 (informative) | A2 -> Y | 437 / 238 | 579 / 235 | 861.8 |
| ss_150 (informative) | B -> Y when !A1&!A2&!C | 411 / 196 | 497 / 177 | 861.8 |
| ss_150 (informative) | B -> Y when !A1&A2&!C | 463 / 176 | 531 / 162 | 861.8 |
| ss_150 (informative) | B -> Y when A1&!A2&!C | 514 / 179 | 580 / 180 | 861.8 |
| ss_150 (informative) | B -> Y | 514 / 196 | 580 / 180 | 861.8 |
| ss_150 (informative) | C -> Y when !A1&!A2&!B | 430 / 206 | 497 / 199 | 861.8 |
| ss_150 (informative) | C -> Y when !A1&A2&!B | 482 / 181 | 530 / 183 | 861.8 |
| ss_150 (informative) | C -> Y when A1&!A2&!B | 533 / 185 | 580 / 202 | 861.8 |
| ss_150 (informative) | C -> Y | 533 / 206 | 580 / 202 | 861.8 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| fall | 53.9 | 1.65 | 333 | 267 | 306 | 0.87 |
| rise | 56.7 | 1.65 | 162 | 577 | 602 | 0.96 |

Netlist characterized: extracted netlist build/pex/AOI211_X1.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
