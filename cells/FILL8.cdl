* odslice FILL8: filler, 8 site(s): rails, wells and implants only (no devices)
* hand-written schematic; LVS compares the layout against it.
.SUBCKT FILL8 VSS VDDIO VDD
*.PININFO VSS:B VDDIO:B VDD:B
.ENDS
