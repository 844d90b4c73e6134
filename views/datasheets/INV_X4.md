# INV_X4

Function: Y = !A
Sizing: 4 parallel X1 devices. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (8 in cells/INV_X4.cdl).

Footprint: 5 x 5.88 um = 10 sites of odslice_hvSite; area 29.4 um2.
Layout picture: build/pictures/INV_X4.png (made by `Library('odslice').cell('INV_X4').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 31 / 31 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y | 63 / 53 | 48 / 42 | 4.496 |
| ss_125 | A -> Y | 83 / 74 | 62 / 49 | 289.5 |
| ff_m40 | A -> Y | 52 / 41 | 39 / 37 | 25.44 |
| ss_150 (informative) | A -> Y | 85 / 76 | 64 / 50 | 1175 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| fall | 57.3 | 1.65 | 2040 | 46 | 68 | 0.68 |
| rise | 59.3 | 1.65 | 1836 | 53 | 74 | 0.72 |

Netlist characterized: extracted netlist build/pex/INV_X4.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
