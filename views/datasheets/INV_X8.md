# INV_X8

Function: Y = !A
Sizing: 8 parallel X1 devices. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (16 in cells/INV_X8.cdl).

Footprint: 9 x 5.88 um = 18 sites of odslice_hvSite; area 52.92 um2.
Layout picture: build/pictures/INV_X8.png (made by `Library('odslice').cell('INV_X8').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 61.4 / 61.4 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y | 53 / 44 | 39 / 34 | 9.005 |
| ss_125 | A -> Y | 68 / 61 | 50 / 40 | 576.9 |
| ff_m40 | A -> Y | 45 / 33 | 32 / 30 | 50.94 |
| ss_150 (informative) | A -> Y | 70 / 64 | 51 / 41 | 2338 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| fall | 63.7 | 1.65 | 4103 | 26 | 47 | 0.55 |
| rise | 67.8 | 1.65 | 3706 | 30 | 50 | 0.60 |

Netlist characterized: extracted netlist build/pex/INV_X8.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
