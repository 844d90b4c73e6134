# PREDRV_X8

Function: PG = !(A&OE); NG = !(A|!OE)
Sizing: eight PREDRV_X1 networks in parallel; for an output pair Wp 320 / Wn 160 um. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (68 in cells/PREDRV_X8.cdl).

Footprint: 37 x 5.88 um = 74 sites of odslice_hvSite; area 217.56 um2.
Layout picture: build/pictures/PREDRV_X8.png (made by `Library('odslice').cell('PREDRV_X8').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 115 / 115 |
| OE | input | 85.4 / 85.3 |
| PG | output |  |
| NG | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> PG | 59 / 108 | 48 / 84 | 16.23 |
| tt_27 | OE -> PG | 67 / 111 | 53 / 84 | 16.23 |
| tt_27 | A -> NG | 126 / 46 | 108 / 39 | 16.23 |
| tt_27 | OE -> NG | 242 / 175 | 114 / 56 | 16.23 |
| ss_125 | A -> PG | 79 / 151 | 60 / 127 | 1160 |
| ss_125 | OE -> PG | 88 / 163 | 67 / 127 | 1160 |
| ss_125 | A -> NG | 179 / 67 | 174 / 45 | 1160 |
| ss_125 | OE -> NG | 347 / 250 | 181 / 83 | 1160 |
| ff_m40 | A -> PG | 45 / 86 | 40 / 63 | 90.25 |
| ff_m40 | OE -> PG | 52 / 85 | 45 / 63 | 90.25 |
| ff_m40 | A -> NG | 99 / 31 | 76 / 35 | 90.25 |
| ff_m40 | OE -> NG | 182 / 134 | 77 / 43 | 90.25 |
| ss_150 (informative) | A -> PG | 80 / 159 | 61 / 136 | 4826 |
| ss_150 (informative) | OE -> PG | 90 / 171 | 69 / 136 | 4826 |
| ss_150 (informative) | A -> NG | 184 / 70 | 181 / 46 | 4826 |
| ss_150 (informative) | OE -> NG | 360 / 259 | 189 / 88 | 4826 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| fall | 73.9 | 1.65 | 1319 | 92 | 141 | 0.66 |
| rise | 105.0 | 1.65 | 3652 | 47 | 56 | 0.84 |

Netlist characterized: extracted netlist build/pex/PREDRV_X8.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
