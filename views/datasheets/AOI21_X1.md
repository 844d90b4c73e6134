# AOI21_X1

Function: Y = !((A1&A2)|B)
Sizing: X1 network. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (6 in cells/AOI21_X1.cdl).

Footprint: 4 x 5.88 um = 8 sites of odslice_hvSite; area 23.52 um2.
Layout picture: build/pictures/AOI21_X1.png (made by `Library('odslice').cell('AOI21_X1').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A1 | input | 7.91 / 7.91 |
| A2 | input | 8.01 / 7.99 |
| B | input | 7.52 / 7.52 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A1 -> Y | 188 / 144 | 206 / 138 | 1.592 |
| tt_27 | A2 -> Y | 204 / 146 | 227 / 138 | 1.592 |
| tt_27 | B -> Y when !A1&!A2 | 171 / 134 | 172 / 115 | 1.592 |
| tt_27 | B -> Y when !A1&A2 | 199 / 119 | 206 / 105 | 1.592 |
| tt_27 | B -> Y when A1&!A2 | 220 / 123 | 227 / 117 | 1.592 |
| tt_27 | B -> Y | 220 / 134 | 227 / 117 | 1.592 |
| ss_125 | A1 -> Y | 278 / 212 | 325 / 215 | 144.8 |
| ss_125 | A2 -> Y | 303 / 219 | 356 / 215 | 144.8 |
| ss_125 | B -> Y when !A1&!A2 | 254 / 182 | 271 / 164 | 144.8 |
| ss_125 | B -> Y when !A1&A2 | 301 / 162 | 325 / 150 | 144.8 |
| ss_125 | B -> Y when A1&!A2 | 334 / 166 | 356 / 167 | 144.8 |
| ss_125 | B -> Y | 334 / 182 | 356 / 167 | 144.8 |
| ff_m40 | A1 -> Y | 136 / 109 | 138 / 102 | 10.22 |
| ff_m40 | A2 -> Y | 147 / 108 | 153 / 102 | 10.22 |
| ff_m40 | B -> Y when !A1&!A2 | 124 / 107 | 118 / 92 | 10.22 |
| ff_m40 | B -> Y when !A1&A2 | 141 / 95 | 139 / 85 | 10.22 |
| ff_m40 | B -> Y when A1&!A2 | 155 / 99 | 154 / 95 | 10.22 |
| ff_m40 | B -> Y | 155 / 107 | 154 / 95 | 10.22 |
| ss_150 (informative) | A1 -> Y | 287 / 223 | 337 / 229 | 667.8 |
| ss_150 (informative) | A2 -> Y | 312 / 231 | 369 / 229 | 667.8 |
| ss_150 (informative) | B -> Y when !A1&!A2 | 262 / 190 | 281 / 174 | 667.8 |
| ss_150 (informative) | B -> Y when !A1&A2 | 311 / 169 | 337 / 158 | 667.8 |
| ss_150 (informative) | B -> Y when A1&!A2 | 345 / 172 | 369 / 176 | 667.8 |
| ss_150 (informative) | B -> Y | 345 / 190 | 369 / 176 | 667.8 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| fall | 53.6 | 1.65 | 333 | 265 | 303 | 0.88 |
| rise | 55.4 | 1.65 | 239 | 382 | 414 | 0.92 |

Netlist characterized: extracted netlist build/pex/AOI21_X1.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
