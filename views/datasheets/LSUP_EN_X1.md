# LSUP_EN_X1

Function: Y = A&EN
Sizing: lv inverter 0.4/0.8 on VDD, HV pull-downs 4 x 0.75, latch PFETs 0.30, output NOR2(X, !EN): EN = 0 holds Y = 0 (also with VDD off). Devices: sg13_lv_nmos / sg13_lv_pmos on the 1.2 V core VDD (2, outside ThickGateOx, the PFET in an NWell island tied to VDD) and sg13_hv_nmos / sg13_hv_pmos at 3.3 V (16) in cells/LSUP_EN_X1.cdl. Level shifter, low to high: A on VDD (0..1.2 V), EN and Y on VDDIO.

Footprint: 17 x 5.88 um = 34 sites of odslice_hvSite; area 99.96 um2.
Layout picture: build/pictures/LSUP_EN_X1.png (made by `Library('odslice').cell('LSUP_EN_X1').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 14.4 / 14.4 |
| EN | input | 7.68 / 7.68 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y | 421 / 683 | 208 / 162 | 39.29 |
| tt_27 | EN -> Y | 222 / 167 | 193 / 83 | 39.29 |
| ss_125 | A -> Y | 837 / 1219 | 363 / 245 | 488 |
| ss_125 | EN -> Y | 331 / 232 | 304 / 123 | 488 |
| ff_m40 | A -> Y | 257 / 453 | 134 / 122 | 52.43 |
| ff_m40 | EN -> Y | 158 / 131 | 129 / 63 | 52.43 |
| ss_150 (informative) | A -> Y | 838 / 1248 | 376 / 260 | 1777 |
| ss_150 (informative) | EN -> Y | 342 / 241 | 316 / 129 | 1777 |

Level-shifter corners (reports/levelshifters.md; extracted netlist, A 0..VDD, delay A 50 % -> Y 50 %; DCD = Y high time - 5 ns at 100 MHz; VDD min: lowest core VDD that still switches within 20 ns):

| corner | VDD / VDDIO (V) | function (100 MHz) | delay rise / fall (ps) | DCD (ps) | VDD min (V) |
|---|---|---|---|---|---|
| tt_27 | 1.2 / 3.3 | ok | 347 / 637 | 290 | 0.856 |
| ss_125 | 1.08 / 3 | ok | 741 / 1162 | 421 | 0.854 |
| ff_m40 | 1.32 / 3.6 | ok | 199 / 415 | 216 | 0.807 |
| ss_150 | 1.08 / 3 | ok | 741 / 1190 | 450 | 0.835 |
| sf_27 | 1.2 / 3.3 | ok | 399 / 658 | 259 | 0.905 |
| fs_27 | 1.2 / 3.3 | ok | 317 / 632 | 315 | 0.806 |
| sf_125 | 1.08 / 3 | ok | 684 / 998 | 315 | 0.835 |
| fs_m40 | 1.32 / 3.6 | ok | 229 / 491 | 262 | 0.82 |
| tt_27_v1.08_io3.6 | 1.08 / 3.6 | ok | 589 / 801 | 212 | 0.863 |
| tt_27_v1.32_io3 | 1.32 / 3 | ok | 277 / 610 | 333 | 0.846 |
| ss_125_v1.08_io3.6 | 1.08 / 3.6 | ok | 918 / 1209 | 292 | 0.872 |
| ss_125_v1.32_io3 | 1.32 / 3 | ok | 395 / 882 | 488 | 0.859 |
| ff_m40_v1.08_io3.6 | 1.08 / 3.6 | ok | 342 / 527 | 186 | 0.808 |
| ff_m40_v1.32_io3 | 1.32 / 3 | ok | 200 / 450 | 249 | 0.795 |
| sf_125_v1.08_io3.6 | 1.08 / 3.6 | ok | 891 / 1109 | 218 | 0.863 |
| sf_125_v1.32_io3 | 1.32 / 3 | ok | 346 / 741 | 396 | 0.833 |
| fs_m40_v1.08_io3.6 | 1.08 / 3.6 | ok | 377 / 625 | 248 | 0.826 |
| fs_m40_v1.32_io3 | 1.32 / 3 | ok | 237 / 536 | 299 | 0.814 |

Power sequencing, VDD 0 V with VDDIO on (A = 0, EN = 0): output level and static VDDIO current after power-up (at 5 us and 10 us), output after VDD power-down, largest output over a VDD ramp with VDDIO on and EN = 0:

| corner | Y power-up 5 / 10 us (V) | I VDDIO 5 / 10 us (nA) | Y after power-down (V) | VDD ramp max Y (V) |
|---|---|---|---|---|
| tt_27 | 0 / 0 | 0.0021 / 0.0015 | 0 | 0 |
| ss_125 | 0 / 0 | 0.0695 / 0.0697 | 0 | 0 |
| ff_m40 | 0 / 0 | 0.0048 / 0.0042 | 0 | 0 |
| ss_150 | 0 / 0 | 0.2757 / 0.2766 | 0 | 0 |

Netlist characterized: extracted netlist build/pex/LSUP_EN_X1.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
