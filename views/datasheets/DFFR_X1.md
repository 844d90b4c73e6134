# DFFR_X1

Function: Q <= D at the rising edge of CK, Q = 0 while RN = 0
Sizing: master-slave as DFF_X1; RN sets both latches through unclocked paths. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (28 in cells/DFFR_X1.cdl).

Footprint: 20 x 5.88 um = 40 sites of odslice_hvSite; area 117.6 um2.
Layout picture: build/pictures/DFFR_X1.png (made by `Library('odslice').cell('DFFR_X1').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| D | input | 4.16 / 7.22 |
| CK | input | 7.26 / 7.42 |
| RN | input | 8 / 8 |
| Q | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at clock slew 0.1 ns, load 15 fF; constraints: the largest entry of each table (ns):

| corner | clock -> Q rise / fall (ps) | setup r / f | hold r / f | recovery / removal | min pulse (ns) |
|---|---|---|---|---|---|
| tt_27 | 495 / 369 | 0.396 / 0.414 | -0.133 / 0.147 | 0.382 / -0.166 | CK high 0.236; CK low 0.236; RN low 0.128 |
| ss_125 | 737 / 541 | 0.581 / 0.496 | -0.142 / 0.237 | 0.528 / -0.187 | CK high 0.356; CK low 0.379; RN low 0.195 |
| ff_m40 | 364 / 276 | 0.324 / 0.352 | -0.091 / 0.102 | 0.390 / -0.114 | CK high 0.174; CK low 0.163; RN low 0.093 |
| ss_150 (informative) | 774 / 564 | 0.616 / 0.496 | -0.146 / 0.251 | 0.566 / -0.196 | CK high 0.382; CK low 0.399; RN low 0.201 |

Netlist characterized: extracted netlist build/pex/DFFR_X1.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
