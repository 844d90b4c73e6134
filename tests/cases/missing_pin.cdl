* test case: a CDL without the VDDIO pin
.SUBCKT INV_X1 A Y VSS VDD
MN0 Y A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
.ENDS
