* odslice TAP: well and substrate tie: NWell tie to VDDIO, substrate tie to VSS (no devices)
* hand-written schematic; LVS compares the layout against it.
.SUBCKT TAP VSS VDDIO VDD
*.PININFO VSS:B VDDIO:B VDD:B
.ENDS
