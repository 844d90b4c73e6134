* NAND2_X1 whose B input was tied inside instead of being a pin: builds, passes DRC and LVS against itself
.SUBCKT NAND2_X1 A Y VSS VDDIO VDD
*.PININFO A:I Y:O VSS:B VDDIO:B VDD:B
MN0 Y A n1 VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN1 n1 VDDIO VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP0 Y A VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
.ENDS
