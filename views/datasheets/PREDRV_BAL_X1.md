# PREDRV_BAL_X1

Function: PG = !(A&OE); NG = !(A|!OE)
Sizing: balanced (no skew) reference: NAND2 Wn 1.0 series / Wp 1.5, NOR2 Wn 0.35 / Wp 2.0 series. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (10 in cells/PREDRV_BAL_X1.cdl).

Footprint: 7 x 5.88 um = 14 sites of odslice_hvSite; area 41.16 um2.
Layout picture: build/pictures/PREDRV_BAL_X1.png (made by `Library('odslice').cell('PREDRV_BAL_X1').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| A | input | 15.1 / 15.1 |
| OE | input | 11 / 11 |
| PG | output |  |
| NG | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Timing at input slew 0.1 ns (20-80 %), load 15 fF, delay at 50 %:

| corner | arc | delay rise / fall (ps) | slew rise / fall (ps) | leakage (pW) |
|---|---|---|---|---|
| tt_27 | A -> PG | 137 / 134 | 127 / 132 | 2.598 |
| tt_27 | OE -> PG | 147 / 134 | 143 / 132 | 2.598 |
| tt_27 | A -> NG | 169 / 218 | 187 / 212 | 2.598 |
| tt_27 | OE -> NG | 250 / 345 | 188 / 256 | 2.598 |
| ss_125 | A -> PG | 194 / 196 | 200 / 204 | 195.3 |
| ss_125 | OE -> PG | 208 / 201 | 223 / 204 | 195.3 |
| ss_125 | A -> NG | 249 / 307 | 295 / 311 | 195.3 |
| ss_125 | OE -> NG | 366 / 493 | 296 / 372 | 195.3 |
| ff_m40 | A -> PG | 105 / 102 | 89 / 99 | 14.63 |
| ff_m40 | OE -> PG | 112 / 99 | 101 / 98 | 14.63 |
| ff_m40 | A -> NG | 122 / 168 | 127 / 158 | 14.63 |
| ff_m40 | OE -> NG | 180 / 263 | 126 / 193 | 14.63 |
| ss_150 (informative) | A -> PG | 200 / 206 | 208 / 217 | 826 |
| ss_150 (informative) | OE -> PG | 214 / 212 | 232 / 218 | 826 |
| ss_150 (informative) | A -> NG | 256 / 318 | 306 / 325 | 826 |
| ss_150 (informative) | OE -> NG | 379 / 511 | 307 / 391 | 826 |

C*dV/Iavg (Yuan eq. 1.10) at tt_27, 50 fF load, fast input: C = load + output node, dV = VDDIO/2, Iavg = output current averaged over the first half swing:

| edge | C (fF) | dV (V) | Iavg (uA) | estimate (ps) | simulated, extracted (ps) | ratio |
|---|---|---|---|---|---|---|
| fall | 54.5 | 1.65 | 333 | 270 | 293 | 0.92 |
| rise | 56.1 | 1.65 | 354 | 262 | 279 | 0.94 |

Netlist characterized: extracted netlist build/pex/PREDRV_BAL_X1.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
