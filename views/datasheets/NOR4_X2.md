# NOR4_X2

Function: Y = !(A|B|C|D)
Sizing: two X1 networks in parallel. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (16 in cells/NOR4_X2.cdl).

Footprint: 9 x 5.88 um = 18 sites of odslice_hvSite; area 52.92 um2.
Layout picture: build/pictures/NOR4_X2.png (made by `Library('odslice').cell('NOR4_X2').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 15.2 / 15.2 |
| B | input | 16.6 / 16.6 |
| C | input | 17.1 / 17.1 |
| D | input | 14.7 / 14.7 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y | 212 / 85 | 304 / 64 | 71.72 |
| tt_27 | B -> Y | 269 / 100 | 312 / 77 | 71.72 |
| tt_27 | C -> Y | 313 / 106 | 312 / 91 | 71.72 |
| tt_27 | D -> Y | 318 / 103 | 312 / 99 | 71.72 |
| ss_125 | A -> Y | 316 / 114 | 483 / 86 | 230.1 |
| ss_125 | B -> Y | 415 / 135 | 492 / 106 | 230.1 |
| ss_125 | C -> Y | 485 / 143 | 492 / 128 | 230.1 |
| ss_125 | D -> Y | 496 / 137 | 493 / 137 | 230.1 |
| ff_m40 | A -> Y | 154 / 67 | 202 / 55 | -6.063e+04 |
| ff_m40 | B -> Y | 186 / 81 | 210 / 65 | -6.063e+04 |
| ff_m40 | C -> Y | 215 / 86 | 210 / 75 | -6.063e+04 |
| ff_m40 | D -> Y | 220 / 85 | 209 / 83 | -6.063e+04 |
| ss_150 (informative) | A -> Y | 326 / 117 | 502 / 90 | 1112 |
| ss_150 (informative) | B -> Y | 429 / 140 | 511 / 112 | 1112 |
| ss_150 (informative) | C -> Y | 503 / 148 | 512 / 135 | 1112 |
| ss_150 (informative) | D -> Y | 514 / 142 | 512 / 145 | 1112 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| fall | 56.5 | 1.65 | 1025 | 91 | 122 | 0.75 |
| rise | 66.3 | 1.65 | 245 | 446 | 440 | 1.02 |

Netlist characterized: extracted netlist build/pex/NOR4_X2.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
