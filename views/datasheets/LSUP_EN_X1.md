# LSUP_EN_X1

Function: Y = A&EN
Sizing: lv inverter 0.5/1.0 on VDD, HV pull-downs 4 x 0.75, latch PFETs 0.30, output NOR2(X, !EN): EN = 0 holds Y = 0 (also with VDD off). Devices: sg13_lv_nmos / sg13_lv_pmos on the 1.2 V core VDD (2, outside ThickGateOx, the PFET in an NWell island tied to VDD) and sg13_hv_nmos / sg13_hv_pmos at 3.3 V (16) in cells/LSUP_EN_X1.cdl. Level shifter, low to high: A on VDD (0..1.2 V), EN and Y on VDDIO.

Footprint: 17 x 5.88 um = 34 sites of odslice_hvSite; area 99.96 um2.
Layout picture: build/pictures/LSUP_EN_X1.png (made by `Library('odslice').cell('LSUP_EN_X1').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 14.8 / 14.8 |
| EN | input | 7.68 / 7.68 |
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> Y | 421 / 665 | 208 / 162 | 47.46 |
| tt_27 | EN -> Y | 222 / 167 | 193 / 83 | 47.46 |
| ss_125 | A -> Y | 841 / 1188 | 364 / 244 | 540.5 |
| ss_125 | EN -> Y | 331 / 232 | 304 / 123 | 540.5 |
| ff_m40 | A -> Y | 257 / 442 | 134 / 122 | 61.14 |
| ff_m40 | EN -> Y | 158 / 131 | 129 / 63 | 61.14 |
| ss_150 (informative) | A -> Y | 841 / 1218 | 376 / 259 | 1941 |
| ss_150 (informative) | EN -> Y | 342 / 241 | 315 / 129 | 1941 |

Level-shifter corners (reports/levelshifters.md; extracted netlist, A 0..VDD, delay A 50 % -> Y 50 %; DCD = Y high time - 5 ns at 100 MHz; VDD min: lowest core VDD that still switches within 20 ns):

| corner | VDD / VDDIO (V) | function (100 MHz) | delay rise / fall (ps) | DCD (ps) | VDD min (V) |
|---|---|---|---|---|---|
| tt_27 | 1.2 / 3.3 | ok | 348 / 619 | 271 | 0.856 |
| ss_125 | 1.08 / 3 | ok | 746 / 1131 | 386 | 0.844 |
| ff_m40 | 1.32 / 3.6 | ok | 199 / 405 | 206 | 0.807 |
| ss_150 | 1.08 / 3 | ok | 745 / 1161 | 416 | 0.835 |
| sf_27 | 1.2 / 3.3 | ok | 402 / 641 | 239 | 0.905 |
| fs_27 | 1.2 / 3.3 | ok | 318 / 614 | 296 | 0.806 |
| sf_125 | 1.08 / 3 | ok | 690 / 976 | 287 | 0.835 |
| fs_m40 | 1.32 / 3.6 | ok | 229 / 478 | 249 | 0.82 |
| tt_27_v1.08_io3.6 | 1.08 / 3.6 | ok | 594 / 775 | 181 | 0.863 |
| tt_27_v1.32_io3 | 1.32 / 3 | ok | 278 / 597 | 319 | 0.846 |
| ss_125_v1.08_io3.6 | 1.08 / 3.6 | ok | 924 / 1176 | 252 | 0.872 |
| ss_125_v1.32_io3 | 1.32 / 3 | ok | 396 / 866 | 470 | 0.859 |
| ff_m40_v1.08_io3.6 | 1.08 / 3.6 | ok | 344 / 510 | 166 | 0.808 |
| ff_m40_v1.32_io3 | 1.32 / 3 | ok | 201 / 440 | 240 | 0.795 |
| sf_125_v1.08_io3.6 | 1.08 / 3.6 | ok | 900 / 1084 | 185 | 0.863 |
| sf_125_v1.32_io3 | 1.32 / 3 | ok | 347 / 728 | 382 | 0.833 |
| fs_m40_v1.08_io3.6 | 1.08 / 3.6 | ok | 379 / 600 | 221 | 0.826 |
| fs_m40_v1.32_io3 | 1.32 / 3 | ok | 237 / 524 | 287 | 0.814 |

Power sequencing, VDD 0 V with VDDIO on (A = 0, EN = 0): output level and static VDDIO current after power-up (at 5 us and 10 us), output after VDD power-down, largest output over a VDD ramp with VDDIO on and EN = 0:

| corner | Y power-up 5 / 10 us (V) | I VDDIO 5 / 10 us (nA) | Y after power-down (V) | VDD ramp max Y (V) |
|---|---|---|---|---|
| tt_27 | 0 / 0 | 0.0022 / 0.0015 | 0 | 0 |
| ss_125 | 0 / 0 | 0.0693 / 0.0696 | 0 | 0 |
| ff_m40 | 0 / 0 | 0.0048 / 0.0042 | 0 | 0 |
| ss_150 | 0 / 0 | 0.2756 / 0.2766 | 0 | 0 |

Netlist characterized: extracted netlist build/pex/LSUP_EN_X1.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
