* odslice FILL4: filler, 4 site(s): rails, wells and implants only (no devices)
* hand-written schematic; LVS compares the layout against it.
.SUBCKT FILL4 VSS VDDIO VDD
*.PININFO VSS:B VDDIO:B VDD:B
.ENDS
