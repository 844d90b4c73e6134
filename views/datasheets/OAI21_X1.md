# OAI21_X1

Function: Y = !((A1|A2)&B)
Sizing: X1 network. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (6 in cells/OAI21_X1.cdl).

Footprint: 4 x 5.88 um = 8 sites of odslice_hvSite; area 23.52 um2.
Layout picture: build/pictures/OAI21_X1.png (made by `Library('odslice').cell('OAI21_X1').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A1 | input | 7.86 / 7.86 |
| A2 | input | 7.92 / 7.92 |
| B | input | 7.52 / 7.49 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A1 -> Y | 187 / 145 | 204 / 140 | 1.403 |
| tt_27 | A2 -> Y | 197 / 164 | 204 / 162 | 1.403 |
| tt_27 | B -> Y when !A1&A2 | 129 / 172 | 142 / 162 | 1.403 |
| tt_27 | B -> Y when A1&!A2 | 128 / 146 | 120 / 140 | 1.403 |
| tt_27 | B -> Y when A1&A2 | 135 / 127 | 127 / 116 | 1.403 |
| tt_27 | B -> Y | 135 / 172 | 142 / 162 | 1.403 |
| ss_125 | A1 -> Y | 278 / 213 | 322 / 218 | 104.4 |
| ss_125 | A2 -> Y | 298 / 242 | 322 / 251 | 104.4 |
| ss_125 | B -> Y when !A1&A2 | 181 / 260 | 218 / 251 | 104.4 |
| ss_125 | B -> Y when A1&!A2 | 179 / 220 | 185 / 218 | 104.4 |
| ss_125 | B -> Y when A1&A2 | 190 / 185 | 195 / 176 | 104.4 |
| ss_125 | B -> Y | 190 / 260 | 218 / 251 | 104.4 |
| ff_m40 | A1 -> Y | 136 / 109 | 136 / 103 | 8.092 |
| ff_m40 | A2 -> Y | 139 / 124 | 137 / 120 | 8.092 |
| ff_m40 | B -> Y when !A1&A2 | 100 / 127 | 102 / 120 | 8.092 |
| ff_m40 | B -> Y when A1&!A2 | 98 / 108 | 86 / 103 | 8.092 |
| ff_m40 | B -> Y when A1&A2 | 104 / 98 | 91 / 90 | 8.092 |
| ff_m40 | B -> Y | 104 / 127 | 102 / 120 | 8.092 |
| ss_150 (informative) | A1 -> Y | 287 / 224 | 334 / 232 | 441.6 |
| ss_150 (informative) | A2 -> Y | 308 / 256 | 334 / 269 | 441.6 |
| ss_150 (informative) | B -> Y when !A1&A2 | 186 / 275 | 226 / 269 | 441.6 |
| ss_150 (informative) | B -> Y when A1&!A2 | 184 / 232 | 192 / 232 | 441.6 |
| ss_150 (informative) | B -> Y when A1&A2 | 195 / 195 | 203 / 187 | 441.6 |
| ss_150 (informative) | B -> Y | 195 / 275 | 226 / 269 | 441.6 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| fall | 54.2 | 1.65 | 331 | 270 | 305 | 0.89 |
| rise | 54.7 | 1.65 | 241 | 375 | 413 | 0.91 |

Netlist characterized: extracted netlist build/pex/OAI21_X1.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
