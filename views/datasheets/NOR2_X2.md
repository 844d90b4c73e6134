# NOR2_X2

Function: Y = !(A|B)
Sizing: two X1 networks in parallel. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (8 in cells/NOR2_X2.cdl).

Footprint: 5 x 5.88 um = 10 sites of odslice_hvSite; area 29.4 um2.
Layout picture: build/pictures/NOR2_X2.png (made by `Library('odslice').cell('NOR2_X2').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 17.5 / 17.5 |
| B | input | 14.8 / 14.8 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y | 129 / 79 | 124 / 57 | 2.352 |
| tt_27 | B -> Y | 135 / 89 | 125 / 71 | 2.352 |
| ss_125 | A -> Y | 186 / 105 | 196 / 74 | 202.6 |
| ss_125 | B -> Y | 200 / 118 | 196 / 95 | 202.6 |
| ff_m40 | A -> Y | 99 / 61 | 87 / 51 | 13.29 |
| ff_m40 | B -> Y | 99 / 71 | 88 / 61 | 13.29 |
| ss_150 (informative) | A -> Y | 191 / 109 | 203 / 78 | 887.9 |
| ss_150 (informative) | B -> Y | 206 / 123 | 203 / 100 | 887.9 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| fall | 55.1 | 1.65 | 1027 | 89 | 117 | 0.75 |
| rise | 59.3 | 1.65 | 479 | 204 | 236 | 0.87 |

Netlist characterized: extracted netlist build/pex/NOR2_X2.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
