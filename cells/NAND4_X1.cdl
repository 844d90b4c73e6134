* odslice NAND4_X1: Y = !(A&B&C&D), drive X1
* hand-written schematic; LVS compares the layout against it.
* X1 devices: NFET W=1.0u L=0.45u (Gat.a3), PFET W=2.0u L=0.4u (Gat.a4), sg13_hv at 3.3 V.
.SUBCKT NAND4_X1 A B C D Y VSS VDDIO VDD
*.PININFO A:I B:I C:I D:I Y:O VSS:B VDDIO:B VDD:B
MN0 Y A n1 VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN1 n1 B n2 VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN2 n2 C n3 VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN3 n3 D VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP0 Y A VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP1 Y B VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP2 Y C VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP3 Y D VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
.ENDS
