# NAND3_X2

Function: Y = !(A&B&C)
Sizing: two X1 networks in parallel. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (12 in cells/NAND3_X2.cdl).

Footprint: 7 x 5.88 um = 14 sites of odslice_hvSite; area 41.16 um2.
Layout picture: build/pictures/NAND3_X2.png (made by `Library('odslice').cell('NAND3_X2').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 17.1 / 17.1 |
| B | input | 16.2 / 16.2 |
| C | input | 16 / 15.9 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y | 93 / 130 | 73 / 131 | 1.707 |
| tt_27 | B -> Y | 101 / 138 | 84 / 132 | 1.707 |
| tt_27 | C -> Y | 109 / 142 | 96 / 131 | 1.707 |
| ss_125 | A -> Y | 125 / 197 | 108 / 210 | 112.4 |
| ss_125 | B -> Y | 138 / 214 | 124 / 210 | 112.4 |
| ss_125 | C -> Y | 148 / 225 | 142 / 210 | 112.4 |
| ff_m40 | A -> Y | 73 / 98 | 56 / 95 | 9.543 |
| ff_m40 | B -> Y | 80 / 100 | 64 / 96 | 9.543 |
| ff_m40 | C -> Y | 86 / 100 | 73 / 94 | 9.543 |
| ss_150 (informative) | A -> Y | 128 / 210 | 112 / 225 | 456 |
| ss_150 (informative) | B -> Y | 141 / 228 | 129 / 226 | 456 |
| ss_150 (informative) | C -> Y | 151 / 239 | 148 / 226 | 456 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| fall | 60.4 | 1.65 | 494 | 202 | 237 | 0.85 |
| rise | 57.9 | 1.65 | 923 | 104 | 133 | 0.78 |

Netlist characterized: extracted netlist build/pex/NAND3_X2.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
