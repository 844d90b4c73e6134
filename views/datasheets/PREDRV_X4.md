# PREDRV_X4

Function: PG = !(A&OE); NG = !(A|!OE)
Sizing: four PREDRV_X1 networks in parallel; for an output pair Wp 160 / Wn 80 um. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (36 in cells/PREDRV_X4.cdl).

Footprint: 21 x 5.88 um = 42 sites of odslice_hvSite; area 123.48 um2.
Layout picture: build/pictures/PREDRV_X4.png (made by `Library('odslice').cell('PREDRV_X4').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 56.8 / 56.8 |
| OE | input | 43.3 / 43.3 |
| PG | output |  |
| NG | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> PG | 67 / 124 | 54 / 107 | 8.23 |
| tt_27 | OE -> PG | 74 / 128 | 59 / 106 | 8.23 |
| tt_27 | A -> NG | 149 / 54 | 143 / 45 | 8.23 |
| tt_27 | OE -> NG | 270 / 184 | 148 / 64 | 8.23 |
| ss_125 | A -> PG | 89 / 178 | 71 / 165 | 588.6 |
| ss_125 | OE -> PG | 97 / 191 | 79 / 165 | 588.6 |
| ss_125 | A -> NG | 218 / 77 | 229 / 53 | 588.6 |
| ss_125 | OE -> NG | 392 / 265 | 234 / 95 | 588.6 |
| ff_m40 | A -> PG | 51 / 97 | 45 / 79 | 45.13 |
| ff_m40 | OE -> PG | 57 / 97 | 50 / 79 | 45.13 |
| ff_m40 | A -> NG | 113 / 38 | 97 / 41 | 45.13 |
| ff_m40 | OE -> NG | 200 / 140 | 99 / 48 | 45.13 |
| ss_150 (informative) | A -> PG | 90 / 187 | 73 / 176 | 2446 |
| ss_150 (informative) | OE -> PG | 99 / 201 | 81 / 176 | 2446 |
| ss_150 (informative) | A -> NG | 225 / 80 | 238 / 55 | 2446 |
| ss_150 (informative) | OE -> NG | 406 / 274 | 244 / 100 | 2446 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| fall | 61.4 | 1.65 | 662 | 153 | 203 | 0.76 |
| rise | 78.5 | 1.65 | 1853 | 70 | 77 | 0.91 |

Netlist characterized: extracted netlist build/pex/PREDRV_X4.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
