* odslice NAND2_X4: Y = !(A&B), drive X4 (four X1 networks in parallel)
* hand-written schematic; LVS compares the layout against it.
* X1 devices: NFET W=1.0u L=0.45u (Gat.a3), PFET W=2.0u L=0.4u (Gat.a4), sg13_hv at 3.3 V.
.SUBCKT NAND2_X4 A B Y VSS VDDIO VDD
*.PININFO A:I B:I Y:O VSS:B VDDIO:B VDD:B
MN0 Y A n1 VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN1 n1 B VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP0 Y A VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP1 Y B VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN2 Y A n1_1 VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN3 n1_1 B VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP2 Y A VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP3 Y B VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN4 Y A n1_2 VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN5 n1_2 B VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP4 Y A VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP5 Y B VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN6 Y A n1_3 VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN7 n1_3 B VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP6 Y A VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP7 Y B VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
.ENDS
