* INV_X1 with a 0.13 um NFET: a thin-oxide length on an HV device (dead at 3.3 V); the parser must refuse it
.SUBCKT INV_X1 A Y VSS VDDIO VDD
*.PININFO A:I Y:O VSS:B VDDIO:B VDD:B
MN0 Y A VSS VSS sg13_hv_nmos w=1.00u l=0.13u ng=1 m=1
MP0 Y A VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
.ENDS
