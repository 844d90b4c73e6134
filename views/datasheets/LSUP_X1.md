# LSUP_X1

Function: Y = A
Sizing: lv inverter 0.4/0.8 on VDD, HV pull-downs 4 x 0.75, latch PFETs 0.30, output X1. Devices: sg13_lv_nmos / sg13_lv_pmos on the 1.2 V core VDD (2, outside ThickGateOx, the PFET in an NWell island tied to VDD) and sg13_hv_nmos / sg13_hv_pmos at 3.3 V (12) in cells/LSUP_X1.cdl. Level shifter, low to high: A on VDD (0..1.2 V), Y on VDDIO.

Footprint: 14 x 5.88 um = 28 sites of odslice_hvSite; area 82.32 um2.
Layout picture: build/pictures/LSUP_X1.png (made by `Library('odslice').cell('LSUP_X1').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 14.4 / 14.4 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y | 356 / 661 | 129 / 141 | 38.12 |
| ss_125 | A -> Y | 751 / 1185 | 258 / 216 | 386.8 |
| ff_m40 | A -> Y | 209 / 438 | 76 / 104 | 45.78 |
| ss_150 (informative) | A -> Y | 748 / 1213 | 266 / 229 | 1333 |

Level-shifter corners (reports/levelshifters.md; extracted netlist, A 0..VDD, delay A 50 % -> Y 50 %; DCD = Y high time - 5 ns at 100 MHz; VDD min: lowest core VDD that still switches within 20 ns):

| corner | VDD / VDDIO (V) | function (100 MHz) | delay rise / fall (ps) | DCD (ps) | VDD min (V) |
|---|---|---|---|---|---|
| tt_27 | 1.2 / 3.3 | ok | 296 / 614 | 317 | 0.856 |
| ss_125 | 1.08 / 3 | ok | 671 / 1126 | 455 | 0.854 |
| ff_m40 | 1.32 / 3.6 | ok | 161 / 399 | 238 | 0.807 |
| ss_150 | 1.08 / 3 | ok | 668 / 1153 | 485 | 0.835 |
| sf_27 | 1.2 / 3.3 | ok | 355 / 634 | 279 | 0.905 |
| fs_27 | 1.2 / 3.3 | ok | 258 / 610 | 352 | 0.806 |
| sf_125 | 1.08 / 3 | ok | 626 / 966 | 340 | 0.835 |
| fs_m40 | 1.32 / 3.6 | ok | 177 / 474 | 297 | 0.82 |
| tt_27_v1.08_io3.6 | 1.08 / 3.6 | ok | 543 / 781 | 238 | 0.863 |
| tt_27_v1.32_io3 | 1.32 / 3 | ok | 211 / 584 | 372 | 0.846 |
| ss_125_v1.08_io3.6 | 1.08 / 3.6 | ok | 852 / 1183 | 331 | 0.872 |
| ss_125_v1.32_io3 | 1.32 / 3 | ok | 306 / 846 | 540 | 0.859 |
| ff_m40_v1.08_io3.6 | 1.08 / 3.6 | ok | 307 / 512 | 204 | 0.808 |
| ff_m40_v1.32_io3 | 1.32 / 3 | ok | 149 / 430 | 281 | 0.795 |
| sf_125_v1.08_io3.6 | 1.08 / 3.6 | ok | 838 / 1085 | 247 | 0.863 |
| sf_125_v1.32_io3 | 1.32 / 3 | ok | 278 / 709 | 430 | 0.833 |
| fs_m40_v1.08_io3.6 | 1.08 / 3.6 | ok | 334 / 608 | 275 | 0.826 |
| fs_m40_v1.32_io3 | 1.32 / 3 | ok | 167 / 514 | 346 | 0.814 |

Power sequencing, VDD 0 V with VDDIO on (A = 0): output level and static VDDIO current after power-up (at 5 us and 10 us), output after VDD power-down, largest output over a VDD ramp with VDDIO on (no enable: Y follows A):

| corner | Y power-up 5 / 10 us (V) | I VDDIO 5 / 10 us (nA) | Y after power-down (V) | VDD ramp max Y (V) |
|---|---|---|---|---|
| tt_27 | 0 / 0 | 0.0022 / 0.0015 | 3.3 | 3.3 |
| ss_125 | 0 / 0 | 0.078 / 0.0773 | 3 | 3 |
| ff_m40 | 0 / 0 | 0.0048 / 0.0042 | 3.6 | 3.6 |
| ss_150 | 0 / 0 | 0.3022 / 0.3021 | 3 | 3 |

Netlist characterized: extracted netlist build/pex/LSUP_X1.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
