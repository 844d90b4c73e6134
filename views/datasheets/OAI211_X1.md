# OAI211_X1

Function: Y = !((A1|A2)&B&C)
Sizing: X1 network. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (8 in cells/OAI211_X1.cdl).

Footprint: 5 x 5.88 um = 10 sites of odslice_hvSite; area 29.4 um2.
Layout picture: build/pictures/OAI211_X1.png (made by `Library('odslice').cell('OAI211_X1').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A1 | input | 7.88 / 7.88 |
| A2 | input | 7.9 / 7.9 |
| B | input | 7.66 / 7.63 |
| C | input | 7.39 / 7.36 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A1 -> Y | 193 / 185 | 209 / 203 | 1.128 |
| tt_27 | A2 -> Y | 203 / 212 | 209 / 234 | 1.128 |
| tt_27 | B -> Y when !A1&A2&C | 133 / 231 | 144 / 234 | 1.128 |
| tt_27 | B -> Y when A1&!A2&C | 131 / 194 | 122 / 203 | 1.128 |
| tt_27 | B -> Y when A1&A2&C | 139 / 175 | 130 / 185 | 1.128 |
| tt_27 | B -> Y | 139 / 231 | 144 / 234 | 1.128 |
| tt_27 | C -> Y when !A1&A2&B | 139 / 235 | 156 / 234 | 1.128 |
| tt_27 | C -> Y when A1&!A2&B | 137 / 198 | 134 / 203 | 1.128 |
| tt_27 | C -> Y when A1&A2&B | 146 / 177 | 141 / 185 | 1.128 |
| tt_27 | C -> Y | 146 / 235 | 156 / 234 | 1.128 |
| ss_125 | A1 -> Y | 287 / 285 | 330 / 325 | 80.37 |
| ss_125 | A2 -> Y | 307 / 328 | 330 / 373 | 80.37 |
| ss_125 | B -> Y when !A1&A2&C | 186 / 364 | 222 / 373 | 80.37 |
| ss_125 | B -> Y when A1&!A2&C | 184 / 306 | 190 / 325 | 80.37 |
| ss_125 | B -> Y when A1&A2&C | 196 / 270 | 200 / 292 | 80.37 |
| ss_125 | B -> Y | 196 / 364 | 222 / 373 | 80.37 |
| ss_125 | C -> Y when !A1&A2&B | 195 / 372 | 239 / 373 | 80.37 |
| ss_125 | C -> Y when A1&!A2&B | 193 / 314 | 206 / 325 | 80.37 |
| ss_125 | C -> Y when A1&A2&B | 206 / 278 | 216 / 292 | 80.37 |
| ss_125 | C -> Y | 206 / 372 | 239 / 373 | 80.37 |
| ff_m40 | A1 -> Y | 139 / 135 | 140 / 143 | 334.1 |
| ff_m40 | A2 -> Y | 143 / 154 | 140 / 166 | 334.1 |
| ff_m40 | B -> Y when !A1&A2&C | 102 / 165 | 103 / 166 | 334.1 |
| ff_m40 | B -> Y when A1&!A2&C | 100 / 139 | 88 / 144 | 334.1 |
| ff_m40 | B -> Y when A1&A2&C | 106 / 128 | 92 / 134 | 334.1 |
| ff_m40 | B -> Y | 106 / 165 | 103 / 166 | 334.1 |
| ff_m40 | C -> Y when !A1&A2&B | 107 / 165 | 112 / 166 | 334.1 |
| ff_m40 | C -> Y when A1&!A2&B | 105 / 139 | 96 / 143 | 334.1 |
| ff_m40 | C -> Y when A1&A2&B | 111 / 126 | 101 / 133 | 334.1 |
| ff_m40 | C -> Y | 111 / 165 | 112 / 166 | 334.1 |
| ss_150 (informative) | A1 -> Y | 296 / 302 | 343 / 349 | 335.1 |
| ss_150 (informative) | A2 -> Y | 317 / 349 | 343 / 401 | 335.1 |
| ss_150 (informative) | B -> Y when !A1&A2&C | 192 / 388 | 231 / 401 | 335.1 |
| ss_150 (informative) | B -> Y when A1&!A2&C | 189 / 325 | 197 / 349 | 335.1 |
| ss_150 (informative) | B -> Y when A1&A2&C | 201 / 287 | 207 / 313 | 335.1 |
| ss_150 (informative) | B -> Y | 201 / 388 | 231 / 401 | 335.1 |
| ss_150 (informative) | C -> Y when !A1&A2&B | 201 / 397 | 249 / 401 | 335.1 |
| ss_150 (informative) | C -> Y when A1&!A2&B | 198 / 334 | 214 / 348 | 335.1 |
| ss_150 (informative) | C -> Y when A1&A2&B | 211 / 296 | 224 / 313 | 335.1 |
| ss_150 (informative) | C -> Y | 211 / 397 | 249 / 401 | 335.1 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| fall | 55.3 | 1.65 | 247 | 370 | 407 | 0.91 |
| rise | 55.0 | 1.65 | 241 | 377 | 417 | 0.90 |

Netlist characterized: extracted netlist build/pex/OAI211_X1.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
