# LSUP_X4

Function: Y = A
Sizing: lv inverter 0.5/1.0 on VDD, HV pull-downs 4 x 0.75, latch PFETs 0.30, output X1 then X4 from the other latch node. Devices: sg13_lv_nmos / sg13_lv_pmos on the 1.2 V core VDD (2, outside ThickGateOx, the PFET in an NWell island tied to VDD) and sg13_hv_nmos / sg13_hv_pmos at 3.3 V (20) in cells/LSUP_X4.cdl. Level shifter, low to high: A on VDD (0..1.2 V), Y on VDDIO.

Footprint: 19 x 5.88 um = 38 sites of odslice_hvSite; area 111.72 um2.
Layout picture: build/pictures/LSUP_X4.png (made by `Library('odslice').cell('LSUP_X4').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 14.1 / 14.1 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y | 699 / 528 | 62 / 57 | 50.77 |
| ss_125 | A -> Y | 1205 / 1043 | 94 / 92 | 727.7 |
| ff_m40 | A -> Y | 489 / 318 | 45 / 41 | 79.94 |
| ss_150 (informative) | A -> Y | 1243 / 1045 | 100 / 96 | 2666 |

Level-shifter corners (reports/levelshifters.md; extracted netlist, A 0..VDD, delay A 50 % -> Y 50 %; DCD = Y high time - 5 ns at 100 MHz; VDD min: lowest core VDD that still switches within 20 ns):

| corner | VDD / VDDIO (V) | function (100 MHz) | delay rise / fall (ps) | DCD (ps) | VDD min (V) |
|---|---|---|---|---|---|
| tt_27 | 1.2 / 3.3 | ok | 694 / 534 | -160 | 0.856 |
| ss_125 | 1.08 / 3 | ok | 1218 / 1072 | -146 | 0.854 |
| ff_m40 | 1.32 / 3.6 | ok | 476 / 316 | -160 | 0.807 |
| ss_150 | 1.08 / 3 | ok | 1259 / 1075 | -184 | 0.835 |
| sf_27 | 1.2 / 3.3 | ok | 713 / 596 | -116 | 0.905 |
| fs_27 | 1.2 / 3.3 | ok | 695 / 496 | -199 | 0.806 |
| sf_125 | 1.08 / 3 | ok | 1065 / 963 | -102 | 0.835 |
| fs_m40 | 1.32 / 3.6 | ok | 556 / 364 | -192 | 0.82 |
| tt_27_v1.08_io3.6 | 1.08 / 3.6 | ok | 806 / 819 | 13 | 0.863 |
| tt_27_v1.32_io3 | 1.32 / 3 | ok | 700 / 435 | -265 | 0.846 |
| ss_125_v1.08_io3.6 | 1.08 / 3.6 | ok | 1228 / 1228 | 1 | 0.872 |
| ss_125_v1.32_io3 | 1.32 / 3 | ok | 1006 / 613 | -393 | 0.859 |
| ff_m40_v1.08_io3.6 | 1.08 / 3.6 | ok | 548 / 506 | -42 | 0.808 |
| ff_m40_v1.32_io3 | 1.32 / 3 | ok | 527 / 317 | -210 | 0.795 |
| sf_125_v1.08_io3.6 | 1.08 / 3.6 | ok | 1139 / 1153 | 14 | 0.863 |
| sf_125_v1.32_io3 | 1.32 / 3 | ok | 855 / 539 | -316 | 0.833 |
| fs_m40_v1.08_io3.6 | 1.08 / 3.6 | ok | 630 / 578 | -52 | 0.826 |
| fs_m40_v1.32_io3 | 1.32 / 3 | ok | 619 / 369 | -249 | 0.814 |

Power sequencing, VDD 0 V with VDDIO on (A = 0): output level and static VDDIO current after power-up (at 5 us and 10 us), output after VDD power-down, largest output over a VDD ramp with VDDIO on (no enable: Y follows A):

| corner | Y power-up 5 / 10 us (V) | I VDDIO 5 / 10 us (nA) | Y after power-down (V) | VDD ramp max Y (V) |
|---|---|---|---|---|
| tt_27 | 3.3 / 0 | 0.01 / 0.0046 | 3.3 | 3.3 |
| ss_125 | 3 / 0 | 0.1187 / 0.1123 | 3 | 3 |
| ff_m40 | 3.6 / 0 | 0.0107 / 0.0065 | 3.6 | 3.6 |
| ss_150 | 3 / 0 | 0.4241 / 0.4235 | 3 | 3 |

Netlist characterized: extracted netlist build/pex/LSUP_X4.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
