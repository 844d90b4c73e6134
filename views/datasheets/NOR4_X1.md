# NOR4_X1

Function: Y = !(A|B|C|D)
Sizing: X1 network. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (8 in cells/NOR4_X1.cdl).

Footprint: 5 x 5.88 um = 10 sites of odslice_hvSite; area 29.4 um2.
Layout picture: build/pictures/NOR4_X1.png (made by `Library('odslice').cell('NOR4_X1').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 7.78 / 7.78 |
| B | input | 7.6 / 7.6 |
| C | input | 7.62 / 7.62 |
| D | input | 7.48 / 7.48 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y | 311 / 109 | 441 / 90 | 0.9918 |
| tt_27 | B -> Y | 365 / 123 | 442 / 104 | 0.9918 |
| tt_27 | C -> Y | 401 / 129 | 442 / 118 | 0.9918 |
| tt_27 | D -> Y | 413 / 130 | 442 / 128 | 0.9918 |
| ss_125 | A -> Y | 476 / 148 | 698 / 129 | 115.7 |
| ss_125 | B -> Y | 567 / 167 | 700 / 150 | 115.7 |
| ss_125 | C -> Y | 623 / 176 | 701 / 171 | 115.7 |
| ss_125 | D -> Y | 644 / 176 | 700 / 184 | 115.7 |
| ff_m40 | A -> Y | 218 / 87 | 293 / 73 | 6.827 |
| ff_m40 | B -> Y | 249 / 98 | 295 / 84 | 6.827 |
| ff_m40 | C -> Y | 272 / 103 | 295 / 95 | 6.827 |
| ff_m40 | D -> Y | 282 / 104 | 295 / 103 | 6.827 |
| ss_150 (informative) | A -> Y | 492 / 153 | 725 / 136 | 559.3 |
| ss_150 (informative) | B -> Y | 587 / 174 | 727 / 158 | 559.3 |
| ss_150 (informative) | C -> Y | 645 / 184 | 727 / 181 | 559.3 |
| ss_150 (informative) | D -> Y | 667 / 183 | 727 / 196 | 559.3 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| fall | 53.1 | 1.65 | 514 | 171 | 201 | 0.85 |
| rise | 57.6 | 1.65 | 123 | 773 | 775 | 1.00 |

Netlist characterized: extracted netlist build/pex/NOR4_X1.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
