# LSUP_X4

Function: Y = A
Sizing: lv inverter 0.4/0.8 on VDD, HV pull-downs 4 x 0.75, latch PFETs 0.30, output X1 then X4 from the other latch node. Devices: sg13_lv_nmos / sg13_lv_pmos on the 1.2 V core VDD (2, outside ThickGateOx, the PFET in an NWell island tied to VDD) and sg13_hv_nmos / sg13_hv_pmos at 3.3 V (20) in cells/LSUP_X4.cdl. Level shifter, low to high: A on VDD (0..1.2 V), Y on VDDIO.

Footprint: 19 x 5.88 um = 38 sites of odslice_hvSite; area 111.72 um2.
Layout picture: build/pictures/LSUP_X4.png (made by `Library('odslice').cell('LSUP_X4').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 13.9 / 13.9 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y | 698 / 546 | 62 / 58 | 42.61 |
| ss_125 | A -> Y | 1202 / 1073 | 95 / 92 | 675.2 |
| ff_m40 | A -> Y | 488 / 330 | 45 / 41 | 71.23 |
| ss_150 (informative) | A -> Y | 1241 / 1075 | 100 / 97 | 2502 |

Level-shifter corners (reports/levelshifters.md; extracted netlist, A 0..VDD, delay A 50 % -> Y 50 %; DCD = Y high time - 5 ns at 100 MHz; VDD min: lowest core VDD that still switches within 20 ns):

| corner | VDD / VDDIO (V) | function (100 MHz) | delay rise / fall (ps) | DCD (ps) | VDD min (V) |
|---|---|---|---|---|---|
| tt_27 | 1.2 / 3.3 | ok | 692 / 553 | -139 | 0.856 |
| ss_125 | 1.08 / 3 | ok | 1214 / 1102 | -111 | 0.854 |
| ff_m40 | 1.32 / 3.6 | ok | 475 / 327 | -148 | 0.807 |
| ss_150 | 1.08 / 3 | ok | 1255 / 1105 | -150 | 0.835 |
| sf_27 | 1.2 / 3.3 | ok | 710 / 614 | -96 | 0.905 |
| fs_27 | 1.2 / 3.3 | ok | 692 / 516 | -177 | 0.806 |
| sf_125 | 1.08 / 3 | ok | 1061 / 984 | -76 | 0.835 |
| fs_m40 | 1.32 / 3.6 | ok | 554 / 379 | -176 | 0.82 |
| tt_27_v1.08_io3.6 | 1.08 / 3.6 | ok | 803 / 845 | 42 | 0.863 |
| tt_27_v1.32_io3 | 1.32 / 3 | ok | 698 / 450 | -248 | 0.846 |
| ss_125_v1.08_io3.6 | 1.08 / 3.6 | ok | 1223 / 1260 | 37 | 0.872 |
| ss_125_v1.32_io3 | 1.32 / 3 | ok | 1002 / 631 | -371 | 0.852 |
| ff_m40_v1.08_io3.6 | 1.08 / 3.6 | ok | 546 / 524 | -22 | 0.808 |
| ff_m40_v1.32_io3 | 1.32 / 3 | ok | 525 / 328 | -198 | 0.795 |
| sf_125_v1.08_io3.6 | 1.08 / 3.6 | ok | 1133 / 1175 | 43 | 0.863 |
| sf_125_v1.32_io3 | 1.32 / 3 | ok | 852 / 553 | -299 | 0.833 |
| fs_m40_v1.08_io3.6 | 1.08 / 3.6 | ok | 628 / 605 | -24 | 0.826 |
| fs_m40_v1.32_io3 | 1.32 / 3 | ok | 616 / 383 | -233 | 0.814 |

Power sequencing, VDD 0 V with VDDIO on (A = 0): output level and static VDDIO current after power-up (at 5 us and 10 us), output after VDD power-down, largest output over a VDD ramp with VDDIO on (no enable: Y follows A):

| corner | Y power-up 5 / 10 us (V) | I VDDIO 5 / 10 us (nA) | Y after power-down (V) | VDD ramp max Y (V) |
|---|---|---|---|---|
| tt_27 | 3.3 / 0 | 0.0104 / 0.0049 | 3.3 | 3.3 |
| ss_125 | 3 / 0 | 0.1217 / 0.1129 | 3 | 3 |
| ff_m40 | 3.6 / 0 | 0.0109 / 0.0066 | 3.6 | 3.6 |
| ss_150 | 3 / 0 | 0.4253 / 0.4235 | 3 | 3 |

Netlist characterized: extracted netlist build/pex/LSUP_X4.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
