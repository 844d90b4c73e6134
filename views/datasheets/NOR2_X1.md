# NOR2_X1

Function: Y = !(A|B)
Sizing: X1 network. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (4 in cells/NOR2_X1.cdl).

Footprint: 3 x 5.88 um = 6 sites of odslice_hvSite; area 17.64 um2.
Layout picture: build/pictures/NOR2_X1.png (made by `Library('odslice').cell('NOR2_X1').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 7.92 / 7.92 |
| B | input | 7.52 / 7.52 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y | 178 / 102 | 194 / 84 | 1.177 |
| tt_27 | B -> Y | 186 / 113 | 194 / 98 | 1.177 |
| ss_125 | A -> Y | 263 / 138 | 306 / 118 | 101.3 |
| ss_125 | B -> Y | 281 / 153 | 306 / 139 | 101.3 |
| ff_m40 | A -> Y | 130 / 81 | 130 / 69 | 6.644 |
| ff_m40 | B -> Y | 132 / 91 | 131 / 80 | 6.644 |
| ss_150 (informative) | A -> Y | 271 / 143 | 317 / 124 | 444.1 |
| ss_150 (informative) | B -> Y | 290 / 159 | 317 / 146 | 444.1 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| fall | 52.3 | 1.65 | 514 | 168 | 196 | 0.86 |
| rise | 54.4 | 1.65 | 241 | 373 | 403 | 0.93 |

Netlist characterized: extracted netlist build/pex/NOR2_X1.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
