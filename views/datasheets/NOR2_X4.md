# NOR2_X4

Function: Y = !(A|B)
Sizing: four X1 networks in parallel. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (16 in cells/NOR2_X4.cdl).

Footprint: 9 x 5.88 um = 18 sites of odslice_hvSite; area 52.92 um2.
Layout picture: build/pictures/NOR2_X4.png (made by `Library('odslice').cell('NOR2_X4').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 36 / 36 |
| B | input | 31.9 / 31.9 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y | 102 / 63 | 91 / 45 | 4.692 |
| tt_27 | B -> Y | 108 / 76 | 91 / 58 | 4.692 |
| ss_125 | A -> Y | 142 / 87 | 137 / 54 | 403.7 |
| ss_125 | B -> Y | 158 / 100 | 138 / 73 | 403.7 |
| ff_m40 | A -> Y | 81 / 48 | 66 / 41 | 26.57 |
| ff_m40 | B -> Y | 81 / 60 | 65 / 52 | 26.57 |
| ss_150 (informative) | A -> Y | 146 / 90 | 142 / 56 | 1768 |
| ss_150 (informative) | B -> Y | 162 / 104 | 143 / 77 | 1768 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| fall | 60.0 | 1.65 | 2057 | 48 | 76 | 0.63 |
| rise | 68.9 | 1.65 | 964 | 118 | 146 | 0.81 |

Netlist characterized: extracted netlist build/pex/NOR2_X4.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
