* odslice FILL2: filler, 2 site(s): rails, wells and implants only (no devices)
* hand-written schematic; LVS compares the layout against it.
.SUBCKT FILL2 VSS VDDIO VDD
*.PININFO VSS:B VDDIO:B VDD:B
.ENDS
