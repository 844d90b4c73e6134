# DLATCH_X1

Function: latch, Q = D while G = 1
Sizing: clocked inverter in, clocked keeper, one local clock inverter. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (12 in cells/DLATCH_X1.cdl).

Footprint: 7 x 5.88 um = 14 sites of odslice_hvSite; area 41.16 um2.
Layout picture: build/pictures/DLATCH_X1.png (made by `Library('odslice').cell('DLATCH_X1').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| D | input | 4.22 / 7.45 |
| G | input | 15.2 / 13.6 |
| Q | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at clock slew 0.1 ns, load 15 fF; constraints: the largest entry of each table (ns):

| corner | clock -> Q rise / fall (ps) | setup r / f | hold r / f | recovery / removal | min pulse (ns) |
|---|---|---|---|---|---|
| tt_27 | 221 / 307 | 1.236 / 0.484 | -0.164 / -0.011 | - / - | G high 0.131 |
| ss_125 | 326 / 455 | 1.344 / 0.546 | -0.247 / -0.115 | - / - | G high 0.198 |
| ff_m40 | 162 / 226 | 1.150 / 0.443 | -0.121 / 0.034 | - / - | G high 0.096 |
| ss_150 (informative) | 341 / 474 | 1.358 / 0.551 | -0.262 / -0.137 | - / - | G high 0.209 |

Netlist characterized: extracted netlist build/pex/DLATCH_X1.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
