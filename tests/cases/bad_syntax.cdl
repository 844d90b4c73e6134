* test case: a CDL with a line that is not SPICE
.SUBCKT INV_X1 A Y VSS VDDIO VDD
MN0 Y A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
this is not a device
.ENDS
