# NAND2_X2

Function: Y = !(A&B)
Sizing: two X1 networks in parallel. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (8 in cells/NAND2_X2.cdl).

Footprint: 5 x 5.88 um = 10 sites of odslice_hvSite; area 29.4 um2.
Layout picture: build/pictures/NAND2_X2.png (made by `Library('odslice').cell('NAND2_X2').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 16.7 / 16.7 |
| B | input | 15.2 / 15.1 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y | 87 / 99 | 67 / 85 | 2.24 |
| tt_27 | B -> Y | 95 / 99 | 78 / 85 | 2.24 |
| ss_125 | A -> Y | 115 / 142 | 97 / 127 | 146 |
| ss_125 | B -> Y | 127 / 147 | 113 / 127 | 146 |
| ff_m40 | A -> Y | 68 / 77 | 52 / 67 | 12.72 |
| ff_m40 | B -> Y | 76 / 74 | 60 / 66 | 12.72 |
| ss_150 (informative) | A -> Y | 118 / 149 | 100 / 136 | 592.8 |
| ss_150 (informative) | B -> Y | 130 / 154 | 117 / 136 | 592.8 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| fall | 57.0 | 1.65 | 664 | 142 | 172 | 0.82 |
| rise | 56.3 | 1.65 | 926 | 100 | 126 | 0.79 |

Netlist characterized: extracted netlist build/pex/NAND2_X2.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
