# DFFR_X1

Function: Q <= D at the rising edge of CK, Q = 0 while RN = 0
Sizing: master-slave as DFF_X1, keepers are clocked NAND2 with RN. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (28 in cells/DFFR_X1.cdl).

Footprint: 20 x 5.88 um = 40 sites of odslice_hvSite; area 117.6 um2.
Layout picture: build/pictures/DFFR_X1.png (made by `Library('odslice').cell('DFFR_X1').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| D | input | 4.15 / 7.23 |
| CK | input | 7.27 / 7.42 |
| RN | input | 7.84 / 7.84 |
| Q | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at clock slew 0.1 ns, load 15 fF; constraints: the largest entry of each table (ns):

| corner | clock -> Q rise / fall (ps) | setup r / f | hold r / f | recovery / removal | min pulse (ns) |
|---|---|---|---|---|---|
| tt_27 | 452 / 369 | 0.223 / 0.461 | -0.056 / 0.170 | -0.268 / 0.775 | CK high 0.198; CK low 0.201; RN low 0.212 |
| ss_125 | 665 / 538 | 0.382 / 0.513 | -0.029 / 0.274 | -0.388 / 0.971 | CK high 0.291; CK low 0.318; RN low 0.321 |
| ff_m40 | 335 / 277 | 0.159 / 0.422 | -0.052 / 0.116 | -0.203 / 0.665 | CK high 0.151; CK low 0.139; RN low 0.148 |
| ss_150 (informative) | 695 / 561 | 0.408 / 0.513 | -0.025 / 0.287 | -0.404 / 0.995 | CK high 0.309; CK low 0.332; RN low 0.329 |

Netlist characterized: extracted netlist build/pex/DFFR_X1.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
