# INV_X1

Function: Y = !A
Sizing: 1 parallel X1 devices. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (2 in cells/INV_X1.cdl).

Footprint: 2 x 5.88 um = 4 sites of odslice_hvSite; area 11.76 um2.
Layout picture: build/pictures/INV_X1.png (made by `Library('odslice').cell('INV_X1').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 7.62 / 7.62 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y | 107 / 95 | 95 / 80 | 1.125 |
| ss_125 | A -> Y | 146 / 127 | 144 / 110 | 72.63 |
| ff_m40 | A -> Y | 85 / 76 | 69 / 66 | 6.361 |
| ss_150 (informative) | A -> Y | 150 / 132 | 149 / 116 | 295 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| fall | 51.8 | 1.65 | 514 | 166 | 189 | 0.88 |
| rise | 52.2 | 1.65 | 463 | 186 | 208 | 0.89 |

Netlist characterized: extracted netlist build/pex/INV_X1.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
