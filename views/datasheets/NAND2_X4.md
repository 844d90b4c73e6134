# NAND2_X4

Function: Y = !(A&B)
Sizing: four X1 networks in parallel. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (16 in cells/NAND2_X4.cdl).

Footprint: 9 x 5.88 um = 18 sites of odslice_hvSite; area 52.92 um2.
Layout picture: build/pictures/NAND2_X4.png (made by `Library('odslice').cell('NAND2_X4').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 36.4 / 36.4 |
| B | input | 32.7 / 32.6 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y | 74 / 84 | 54 / 66 | 4.499 |
| tt_27 | B -> Y | 83 / 82 | 64 / 65 | 4.499 |
| ss_125 | A -> Y | 97 / 116 | 73 / 93 | 290.8 |
| ss_125 | B -> Y | 108 / 120 | 89 / 93 | 290.8 |
| ff_m40 | A -> Y | 58 / 64 | 44 / 55 | 25.49 |
| ff_m40 | B -> Y | 66 / 61 | 52 / 52 | 25.49 |
| ss_150 (informative) | A -> Y | 100 / 122 | 75 / 99 | 1180 |
| ss_150 (informative) | B -> Y | 111 / 126 | 92 / 99 | 1180 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| fall | 64.5 | 1.65 | 1333 | 80 | 113 | 0.71 |
| rise | 65.1 | 1.65 | 1859 | 58 | 84 | 0.69 |

Netlist characterized: extracted netlist build/pex/NAND2_X4.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
