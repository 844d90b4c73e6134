# FILL2

Function: none (fill cell)
Sizing: 2 site(s). Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (0 in cells/FILL2.cdl).

Footprint: 1 x 5.88 um = 2 sites of odslice_hvSite; area 5.88 um2.
Layout picture: build/pictures/FILL2.png (made by `Library('odslice').cell('FILL2').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Netlist characterized: no devices. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
