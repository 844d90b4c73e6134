# ANTENNA_X1

Function: none (antenna cell)
Sizing: one N+/pwell antenna diode (kit dantenna) from A to VSS. Devices: dantenna 0.6 x 0.76 um (A 0.456 um2, P 2.72 um) from A to VSS (cells/ANTENNA_X1.cdl); LEF ANTENNADIFFAREA of the pin: views/odslice.lef.

Footprint: 3 x 5.88 um = 6 sites of odslice_hvSite; area 17.64 um2.
Layout picture: build/pictures/ANTENNA_X1.png (made by `Library('odslice').cell('ANTENNA_X1').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 0.638 / 0.638 |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

| corner | leakage (pW), mean of the input states | reverse diode leakage, A = VDDIO (pW) |
|---|---|---|
| tt_27 | 797.1 | 1594 |
| ss_125 | 3202 | 6403 |
| ff_m40 | 181.8 | 363.5 |
| ss_150 (informative) | 4381 | 8762 |

Netlist characterized: extracted netlist build/pex/ANTENNA_X1.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
