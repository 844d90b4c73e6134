# AOI22_X1

Function: Y = !((A1&A2)|(B1&B2))
Sizing: X1 network. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (8 in cells/AOI22_X1.cdl).

Footprint: 5 x 5.88 um = 10 sites of odslice_hvSite; area 29.4 um2.
Layout picture: build/pictures/AOI22_X1.png (made by `Library('odslice').cell('AOI22_X1').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A1 | input | 7.9 / 7.9 |
| A2 | input | 8.01 / 7.98 |
| B1 | input | 7.39 / 7.39 |
| B2 | input | 7.57 / 7.54 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A1 -> Y when A2&!B1&!B2 | 152 / 143 | 155 / 139 | 1.556 |
| tt_27 | A1 -> Y when A2&!B1&B2 | 188 / 145 | 209 / 139 | 1.556 |
| tt_27 | A1 -> Y when A2&B1&!B2 | 210 / 151 | 232 / 158 | 1.556 |
| tt_27 | A1 -> Y | 210 / 151 | 232 / 158 | 1.556 |
| tt_27 | A2 -> Y when A1&!B1&!B2 | 164 / 145 | 171 / 140 | 1.556 |
| tt_27 | A2 -> Y when A1&!B1&B2 | 205 / 147 | 232 / 140 | 1.556 |
| tt_27 | A2 -> Y when A1&B1&!B2 | 226 / 153 | 253 / 159 | 1.556 |
| tt_27 | A2 -> Y | 226 / 153 | 253 / 159 | 1.556 |
| tt_27 | B1 -> Y when !A1&!A2&B2 | 179 / 196 | 176 / 191 | 1.556 |
| tt_27 | B1 -> Y when !A1&A2&B2 | 209 / 174 | 209 / 174 | 1.556 |
| tt_27 | B1 -> Y when A1&!A2&B2 | 231 / 181 | 232 / 193 | 1.556 |
| tt_27 | B1 -> Y | 231 / 196 | 232 / 193 | 1.556 |
| tt_27 | B2 -> Y when !A1&!A2&B1 | 192 / 199 | 192 / 191 | 1.556 |
| tt_27 | B2 -> Y when !A1&A2&B1 | 227 / 176 | 232 / 174 | 1.556 |
| tt_27 | B2 -> Y when A1&!A2&B1 | 248 / 183 | 253 / 193 | 1.556 |
| tt_27 | B2 -> Y | 248 / 199 | 253 / 193 | 1.556 |
| ss_125 | A1 -> Y when A2&!B1&!B2 | 220 / 211 | 243 / 217 | 134.6 |
| ss_125 | A1 -> Y when A2&!B1&B2 | 278 / 213 | 330 / 217 | 134.6 |
| ss_125 | A1 -> Y when A2&B1&!B2 | 312 / 219 | 362 / 245 | 134.6 |
| ss_125 | A1 -> Y | 312 / 219 | 362 / 245 | 134.6 |
| ss_125 | A2 -> Y when A1&!B1&!B2 | 239 / 218 | 267 / 217 | 134.6 |
| ss_125 | A2 -> Y when A1&!B1&B2 | 304 / 221 | 362 / 217 | 134.6 |
| ss_125 | A2 -> Y when A1&B1&!B2 | 336 / 227 | 394 / 245 | 134.6 |
| ss_125 | A2 -> Y | 336 / 227 | 394 / 245 | 134.6 |
| ss_125 | B1 -> Y when !A1&!A2&B2 | 265 / 292 | 277 / 293 | 134.6 |
| ss_125 | B1 -> Y when !A1&A2&B2 | 316 / 258 | 330 / 270 | 134.6 |
| ss_125 | B1 -> Y when A1&!A2&B2 | 349 / 266 | 362 / 298 | 134.6 |
| ss_125 | B1 -> Y | 349 / 292 | 362 / 298 | 134.6 |
| ss_125 | B2 -> Y when !A1&!A2&B1 | 285 / 301 | 301 / 293 | 134.6 |
| ss_125 | B2 -> Y when !A1&A2&B1 | 342 / 267 | 362 / 270 | 134.6 |
| ss_125 | B2 -> Y when A1&!A2&B1 | 374 / 275 | 394 / 298 | 134.6 |
| ss_125 | B2 -> Y | 374 / 301 | 394 / 298 | 134.6 |
| ff_m40 | A1 -> Y when A2&!B1&!B2 | 114 / 109 | 106 / 103 | 8.494 |
| ff_m40 | A1 -> Y when A2&!B1&B2 | 136 / 110 | 140 / 103 | 8.494 |
| ff_m40 | A1 -> Y when A2&B1&!B2 | 151 / 115 | 156 / 118 | 8.494 |
| ff_m40 | A1 -> Y | 151 / 115 | 156 / 118 | 8.494 |
| ff_m40 | A2 -> Y when A1&!B1&!B2 | 122 / 107 | 118 / 103 | 8.494 |
| ff_m40 | A2 -> Y when A1&!B1&B2 | 148 / 108 | 157 / 103 | 8.494 |
| ff_m40 | A2 -> Y when A1&B1&!B2 | 162 / 114 | 172 / 117 | 8.494 |
| ff_m40 | A2 -> Y | 162 / 114 | 172 / 117 | 8.494 |
| ff_m40 | B1 -> Y when !A1&!A2&B2 | 129 / 148 | 120 / 140 | 8.494 |
| ff_m40 | B1 -> Y when !A1&A2&B2 | 147 / 130 | 141 / 128 | 8.494 |
| ff_m40 | B1 -> Y when A1&!A2&B2 | 162 / 137 | 157 / 143 | 8.494 |
| ff_m40 | B1 -> Y | 162 / 148 | 157 / 143 | 8.494 |
| ff_m40 | B2 -> Y when !A1&!A2&B1 | 138 / 147 | 132 / 141 | 8.494 |
| ff_m40 | B2 -> Y when !A1&A2&B1 | 159 / 130 | 157 / 128 | 8.494 |
| ff_m40 | B2 -> Y when A1&!A2&B1 | 174 / 136 | 172 / 143 | 8.494 |
| ff_m40 | B2 -> Y | 174 / 147 | 172 / 143 | 8.494 |
| ss_150 (informative) | A1 -> Y when A2&!B1&!B2 | 227 / 222 | 252 / 232 | 584.4 |
| ss_150 (informative) | A1 -> Y when A2&!B1&B2 | 286 / 225 | 342 / 232 | 584.4 |
| ss_150 (informative) | A1 -> Y when A2&B1&!B2 | 321 / 231 | 376 / 261 | 584.4 |
| ss_150 (informative) | A1 -> Y | 321 / 231 | 376 / 261 | 584.4 |
| ss_150 (informative) | A2 -> Y when A1&!B1&!B2 | 246 / 230 | 277 / 232 | 584.4 |
| ss_150 (informative) | A2 -> Y when A1&!B1&B2 | 313 / 233 | 376 / 232 | 584.4 |
| ss_150 (informative) | A2 -> Y when A1&B1&!B2 | 346 / 239 | 409 / 262 | 584.4 |
| ss_150 (informative) | A2 -> Y | 346 / 239 | 409 / 262 | 584.4 |
| ss_150 (informative) | B1 -> Y when !A1&!A2&B2 | 274 / 309 | 287 / 314 | 584.4 |
| ss_150 (informative) | B1 -> Y when !A1&A2&B2 | 326 / 273 | 342 / 288 | 584.4 |
| ss_150 (informative) | B1 -> Y when A1&!A2&B2 | 361 / 282 | 376 / 319 | 584.4 |
| ss_150 (informative) | B1 -> Y | 361 / 309 | 376 / 319 | 584.4 |
| ss_150 (informative) | B2 -> Y when !A1&!A2&B1 | 294 / 318 | 312 / 314 | 584.4 |
| ss_150 (informative) | B2 -> Y when !A1&A2&B1 | 353 / 282 | 376 / 289 | 584.4 |
| ss_150 (informative) | B2 -> Y when A1&!A2&B1 | 387 / 291 | 409 / 319 | 584.4 |
| ss_150 (informative) | B2 -> Y | 387 / 318 | 409 / 319 | 584.4 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| fall | 53.6 | 1.65 | 333 | 266 | 303 | 0.88 |
| rise | 55.5 | 1.65 | 319 | 287 | 315 | 0.91 |

Netlist characterized: extracted netlist build/pex/AOI22_X1.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
