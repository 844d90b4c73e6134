# FILL4

Function: none (fill cell)
Sizing: 4 site(s). Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (0 in cells/FILL4.cdl).

Footprint: 2 x 5.88 um = 4 sites of odslice_hvSite; area 11.76 um2.
Layout picture: build/pictures/FILL4.png (made by `Library('odslice').cell('FILL4').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Netlist characterized: no devices. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
