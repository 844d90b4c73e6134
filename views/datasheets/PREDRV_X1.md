# PREDRV_X1

Function: PG = !(A&OE); NG = !(A|!OE)
Sizing: pre-skewed: PG NAND2 Wp 2.0 / Wn 0.5 series, NG NOR2 Wn 1.0 / Wp 1.0 series; for an output pair Wp 40 / Wn 20 um. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (10 in cells/PREDRV_X1.cdl).

Footprint: 6 x 5.88 um = 12 sites of odslice_hvSite; area 35.28 um2.
Layout picture: build/pictures/PREDRV_X1.png (made by `Library('odslice').cell('PREDRV_X1').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 14.3 / 14.3 |
| OE | input | 11.5 / 11.4 |
| PG | output |  |
| NG | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> PG | 117 / 255 | 106 / 277 | 2.371 |
| tt_27 | OE -> PG | 119 / 253 | 114 / 277 | 2.371 |
| tt_27 | A -> NG | 302 / 97 | 362 / 85 | 2.371 |
| tt_27 | OE -> NG | 389 / 187 | 362 / 97 | 2.371 |
| ss_125 | A -> PG | 162 / 383 | 163 / 430 | 168 |
| ss_125 | OE -> PG | 165 / 384 | 173 / 430 | 168 |
| ss_125 | A -> NG | 466 / 131 | 578 / 116 | 168 |
| ss_125 | OE -> NG | 593 / 265 | 578 / 142 | 168 |
| ff_m40 | A -> PG | 90 / 189 | 78 / 199 | 12.89 |
| ff_m40 | OE -> PG | 92 / 185 | 83 / 199 | 12.89 |
| ff_m40 | A -> NG | 212 / 76 | 240 / 71 | 12.89 |
| ff_m40 | OE -> NG | 272 / 145 | 240 / 73 | 12.89 |
| ss_150 (informative) | A -> PG | 167 / 404 | 169 / 458 | 695.8 |
| ss_150 (informative) | OE -> PG | 169 / 405 | 180 / 458 | 695.8 |
| ss_150 (informative) | A -> NG | 482 / 135 | 601 / 122 | 695.8 |
| ss_150 (informative) | OE -> NG | 615 / 274 | 601 / 150 | 695.8 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| fall | 53.0 | 1.65 | 166 | 526 | 597 | 0.88 |
| rise | 58.2 | 1.65 | 463 | 207 | 218 | 0.95 |

Netlist characterized: extracted netlist build/pex/PREDRV_X1.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
