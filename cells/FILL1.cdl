* odslice FILL1: filler, 1 site(s): rails, wells and implants only (no devices)
* hand-written schematic; LVS compares the layout against it.
.SUBCKT FILL1 VSS VDDIO VDD
*.PININFO VSS:B VDDIO:B VDD:B
.ENDS
