# TIEHI

Function: Y = 1
Sizing: NFET diode + PFET pull-up. Devices: sg13_hv_nmos / sg13_hv_pmos at 3.3 V (2 in cells/TIEHI.cdl).

Footprint: 2 x 5.88 um = 4 sites of odslice_hvSite; area 11.76 um2.
Layout picture: build/pictures/TIEHI.png (made by `Library('odslice').cell('TIEHI').datasheet()`).

| pin | direction | C rise / fall (fF), tt_27 |
|---|---|---|
| Y | output |  |
| VSS | supply |  |
| VDDIO | supply |  |
| VDD | supply |  |

Netlist characterized: extracted netlist build/pex/TIEHI.spice. Liberty: views/odslice_{tt_27,ss_125,ff_m40,ss_150}.lib.
