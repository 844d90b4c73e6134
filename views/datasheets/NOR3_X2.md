# NOR3_X2

Function: Y = !(A|B|C)
Sizing: two X1 networks in parallel. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (12 in cells/NOR3_X2.cdl).

Footprint: 7 x 5.88 um = 14 sites of odslice_hvSite; area 41.16 um2.
Layout picture: build/pictures/NOR3_X2.png (made by `Library('odslice').cell('NOR3_X2').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 17.8 / 17.8 |
| B | input | 16 / 16 |
| C | input | 15.3 / 15.3 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y | 173 / 83 | 205 / 60 | 2.186 |
| tt_27 | B -> Y | 201 / 94 | 207 / 73 | 2.186 |
| tt_27 | C -> Y | 216 / 99 | 207 / 86 | 2.186 |
| ss_125 | A -> Y | 256 / 110 | 326 / 79 | 225 |
| ss_125 | B -> Y | 306 / 127 | 327 / 100 | 225 |
| ss_125 | C -> Y | 327 / 132 | 327 / 118 | 225 |
| ff_m40 | A -> Y | 127 / 64 | 138 / 52 | 13.54 |
| ff_m40 | B -> Y | 142 / 76 | 140 / 62 | 13.54 |
| ff_m40 | C -> Y | 150 / 80 | 139 / 73 | 13.54 |
| ss_150 (informative) | A -> Y | 264 / 114 | 338 / 83 | 1043 |
| ss_150 (informative) | B -> Y | 317 / 132 | 339 / 105 | 1043 |
| ss_150 (informative) | C -> Y | 338 / 136 | 339 / 125 | 1043 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| fall | 55.8 | 1.65 | 1027 | 90 | 120 | 0.75 |
| rise | 62.6 | 1.65 | 325 | 318 | 342 | 0.93 |

Netlist characterized: extracted netlist build/pex/NOR3_X2.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
