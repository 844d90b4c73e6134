# DFF_X1

Function: Q <= D at the rising edge of CK
Sizing: master-slave, clocked inverters and keepers, two local clock inverters. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (24 in cells/DFF_X1.cdl).

Footprint: 14 x 5.88 um = 28 sites of odslice_hvSite; area 82.32 um2.
Layout picture: build/pictures/DFF_X1.png (made by `Library('odslice').cell('DFF_X1').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| D | input | 4.2 / 7.34 |
| CK | input | 7.45 / 7.6 |
| Q | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at clock slew 0.1 ns, load 15 fF; constraints: the largest entry of each table (ns):

| corner | clock -> Q rise / fall (ps) | setup r / f | hold r / f | recovery / removal | min pulse (ns) |
|---|---|---|---|---|---|
| tt_27 | 432 / 349 | 0.214 / 0.461 | -0.061 / 0.152 | - / - | CK high 0.189; CK low 0.192 |
| ss_125 | 634 / 508 | 0.373 / 0.513 | -0.034 / 0.242 | - / - | CK high 0.274; CK low 0.300 |
| ff_m40 | 320 / 264 | 0.159 / 0.422 | -0.052 / 0.102 | - / - | CK high 0.142; CK low 0.134 |
| ss_150 (informative) | 664 / 530 | 0.399 / 0.516 | -0.029 / 0.260 | - / - | CK high 0.288; CK low 0.315 |

Netlist characterized: extracted netlist build/pex/DFF_X1.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
