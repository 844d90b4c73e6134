# NAND2_X1

Function: Y = !(A&B)
Sizing: X1 network. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (4 in cells/NAND2_X1.cdl).

Footprint: 3 x 5.88 um = 6 sites of odslice_hvSite; area 17.64 um2.
Layout picture: build/pictures/NAND2_X1.png (made by `Library('odslice').cell('NAND2_X1').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 7.84 / 7.84 |
| B | input | 7.51 / 7.48 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y | 113 / 136 | 101 / 133 | 1.12 |
| tt_27 | B -> Y | 121 / 136 | 112 / 133 | 1.12 |
| ss_125 | A -> Y | 157 / 199 | 156 / 206 | 73.19 |
| ss_125 | B -> Y | 168 / 205 | 172 / 206 | 73.19 |
| ff_m40 | A -> Y | 88 / 104 | 73 / 99 | 6.363 |
| ff_m40 | B -> Y | 94 / 101 | 81 / 98 | 6.363 |
| ss_150 (informative) | A -> Y | 161 / 210 | 161 / 220 | 297.6 |
| ss_150 (informative) | B -> Y | 173 / 217 | 179 / 220 | 297.6 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| fall | 53.6 | 1.65 | 333 | 265 | 295 | 0.90 |
| rise | 52.9 | 1.65 | 463 | 188 | 215 | 0.88 |

Netlist characterized: extracted netlist build/pex/NAND2_X1.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
