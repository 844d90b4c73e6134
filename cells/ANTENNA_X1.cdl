* odslice ANTENNA_X1: antenna diode for the router (repair_antennas): an N+/pwell diode from A to VSS
* hand-written schematic; LVS compares the layout against it.
* dantenna: the kit's N+ Activ / pwell antenna diode (LVS deck diode_extraction.lvs, ngspice diodes.lib), under the
* Recog.diode marker (99/31), outside ThickGateOx; w along x, l along y of the drawn Activ.
.SUBCKT ANTENNA_X1 A VSS VDDIO VDD
*.PININFO A:I VSS:B VDDIO:B VDD:B
DD0 VSS A dantenna w=0.60u l=0.76u a=0.456p p=2.72u
.ENDS
