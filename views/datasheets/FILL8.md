# FILL8

Function: none (fill cell)
Sizing: 8 site(s). Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (0 in cells/FILL8.cdl).

Footprint: 4 x 5.88 um = 8 sites of odslice_hvSite; area 23.52 um2.
Layout picture: build/pictures/FILL8.png (made by `Library('odslice').cell('FILL8').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Netlist characterized: no devices. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
