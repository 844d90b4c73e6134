# OAI22_X1

Function: Y = !((A1|A2)&(B1|B2))
Sizing: X1 network. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (8 in cells/OAI22_X1.cdl).

Footprint: 5 x 5.88 um = 10 sites of odslice_hvSite; area 29.4 um2.
Layout picture: build/pictures/OAI22_X1.png (made by `Library('odslice').cell('OAI22_X1').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A1 | input | 7.88 / 7.88 |
| A2 | input | 7.92 / 7.92 |
| B1 | input | 7.49 / 7.46 |
| B2 | input | 7.54 / 7.51 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A1 -> Y when !A2&!B1&B2 | 193 / 173 | 247 / 166 | 1.727 |
| tt_27 | A1 -> Y when !A2&B1&!B2 | 189 / 146 | 206 / 142 | 1.727 |
| tt_27 | A1 -> Y when !A2&B1&B2 | 187 / 124 | 206 / 111 | 1.727 |
| tt_27 | A1 -> Y | 193 / 173 | 247 / 166 | 1.727 |
| tt_27 | A2 -> Y when !A1&!B1&B2 | 202 / 192 | 246 / 188 | 1.727 |
| tt_27 | A2 -> Y when !A1&B1&!B2 | 199 / 165 | 206 / 166 | 1.727 |
| tt_27 | A2 -> Y when !A1&B1&B2 | 197 / 139 | 206 / 129 | 1.727 |
| tt_27 | A2 -> Y | 202 / 192 | 246 / 188 | 1.727 |
| tt_27 | B1 -> Y when !A1&A2&!B2 | 222 / 183 | 284 / 166 | 1.727 |
| tt_27 | B1 -> Y when A1&!A2&!B2 | 218 / 156 | 243 / 142 | 1.727 |
| tt_27 | B1 -> Y when A1&A2&!B2 | 233 / 135 | 257 / 118 | 1.727 |
| tt_27 | B1 -> Y | 233 / 183 | 284 / 166 | 1.727 |
| tt_27 | B2 -> Y when !A1&A2&!B1 | 232 / 203 | 284 / 188 | 1.727 |
| tt_27 | B2 -> Y when A1&!A2&!B1 | 228 / 177 | 243 / 166 | 1.727 |
| tt_27 | B2 -> Y when A1&A2&!B1 | 243 / 150 | 257 / 136 | 1.727 |
| tt_27 | B2 -> Y | 243 / 203 | 284 / 188 | 1.727 |
| ss_125 | A1 -> Y when !A2&!B1&B2 | 285 / 255 | 386 / 256 | 150.9 |
| ss_125 | A1 -> Y when !A2&B1&!B2 | 281 / 214 | 326 / 221 | 150.9 |
| ss_125 | A1 -> Y when !A2&B1&B2 | 279 / 177 | 326 / 169 | 150.9 |
| ss_125 | A1 -> Y | 285 / 255 | 386 / 256 | 150.9 |
| ss_125 | A2 -> Y when !A1&!B1&B2 | 305 / 284 | 386 / 289 | 150.9 |
| ss_125 | A2 -> Y when !A1&B1&!B2 | 301 / 244 | 326 / 256 | 150.9 |
| ss_125 | A2 -> Y when !A1&B1&B2 | 299 / 199 | 326 / 196 | 150.9 |
| ss_125 | A2 -> Y | 305 / 284 | 386 / 289 | 150.9 |
| ss_125 | B1 -> Y when !A1&A2&!B2 | 331 / 276 | 442 / 256 | 150.9 |
| ss_125 | B1 -> Y when A1&!A2&!B2 | 326 / 235 | 380 / 221 | 150.9 |
| ss_125 | B1 -> Y when A1&A2&!B2 | 348 / 197 | 400 / 180 | 150.9 |
| ss_125 | B1 -> Y | 348 / 276 | 442 / 256 | 150.9 |
| ss_125 | B2 -> Y when !A1&A2&!B1 | 351 / 307 | 442 / 289 | 150.9 |
| ss_125 | B2 -> Y when A1&!A2&!B1 | 346 / 266 | 380 / 256 | 150.9 |
| ss_125 | B2 -> Y when A1&A2&!B1 | 369 / 220 | 400 / 207 | 150.9 |
| ss_125 | B2 -> Y | 369 / 307 | 442 / 289 | 150.9 |
| ff_m40 | A1 -> Y when !A2&!B1&B2 | 140 / 130 | 167 / 122 | 9.961 |
| ff_m40 | A1 -> Y when !A2&B1&!B2 | 137 / 110 | 138 / 105 | 9.961 |
| ff_m40 | A1 -> Y when !A2&B1&B2 | 136 / 96 | 138 / 86 | 9.961 |
| ff_m40 | A1 -> Y | 140 / 130 | 167 / 122 | 9.961 |
| ff_m40 | A2 -> Y when !A1&!B1&B2 | 143 / 144 | 167 / 139 | 9.961 |
| ff_m40 | A2 -> Y when !A1&B1&!B2 | 140 / 125 | 138 / 122 | 9.961 |
| ff_m40 | A2 -> Y when !A1&B1&B2 | 139 / 108 | 138 / 99 | 9.961 |
| ff_m40 | A2 -> Y | 143 / 144 | 167 / 139 | 9.961 |
| ff_m40 | B1 -> Y when !A1&A2&!B2 | 160 / 135 | 193 / 122 | 9.961 |
| ff_m40 | B1 -> Y when A1&!A2&!B2 | 156 / 115 | 164 / 104 | 9.961 |
| ff_m40 | B1 -> Y when A1&A2&!B2 | 166 / 103 | 175 / 91 | 9.961 |
| ff_m40 | B1 -> Y | 166 / 135 | 193 / 122 | 9.961 |
| ff_m40 | B2 -> Y when !A1&A2&!B1 | 164 / 150 | 194 / 139 | 9.961 |
| ff_m40 | B2 -> Y when A1&!A2&!B1 | 160 / 130 | 164 / 123 | 9.961 |
| ff_m40 | B2 -> Y when A1&A2&!B1 | 170 / 114 | 175 / 104 | 9.961 |
| ff_m40 | B2 -> Y | 170 / 150 | 194 / 139 | 9.961 |
| ss_150 (informative) | A1 -> Y when !A2&!B1&B2 | 294 / 269 | 402 / 274 | 663.1 |
| ss_150 (informative) | A1 -> Y when !A2&B1&!B2 | 290 / 225 | 338 / 236 | 663.1 |
| ss_150 (informative) | A1 -> Y when !A2&B1&B2 | 287 / 185 | 338 / 180 | 663.1 |
| ss_150 (informative) | A1 -> Y | 294 / 269 | 402 / 274 | 663.1 |
| ss_150 (informative) | A2 -> Y when !A1&!B1&B2 | 316 / 301 | 402 / 310 | 663.1 |
| ss_150 (informative) | A2 -> Y when !A1&B1&!B2 | 311 / 257 | 338 / 274 | 663.1 |
| ss_150 (informative) | A2 -> Y when !A1&B1&B2 | 308 / 209 | 338 / 208 | 663.1 |
| ss_150 (informative) | A2 -> Y | 316 / 301 | 402 / 310 | 663.1 |
| ss_150 (informative) | B1 -> Y when !A1&A2&!B2 | 342 / 292 | 459 / 274 | 663.1 |
| ss_150 (informative) | B1 -> Y when A1&!A2&!B2 | 336 / 248 | 395 / 236 | 663.1 |
| ss_150 (informative) | B1 -> Y when A1&A2&!B2 | 359 / 207 | 415 / 192 | 663.1 |
| ss_150 (informative) | B1 -> Y | 359 / 292 | 459 / 274 | 663.1 |
| ss_150 (informative) | B2 -> Y when !A1&A2&!B1 | 363 / 324 | 459 / 310 | 663.1 |
| ss_150 (informative) | B2 -> Y when A1&!A2&!B1 | 358 / 281 | 395 / 274 | 663.1 |
| ss_150 (informative) | B2 -> Y when A1&A2&!B1 | 381 / 232 | 415 / 221 | 663.1 |
| ss_150 (informative) | B2 -> Y | 381 / 324 | 459 / 310 | 663.1 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| fall | 57.9 | 1.65 | 331 | 289 | 334 | 0.87 |
| rise | 57.4 | 1.65 | 241 | 393 | 420 | 0.94 |

Netlist characterized: extracted netlist build/pex/OAI22_X1.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
