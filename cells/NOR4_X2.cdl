* odslice NOR4_X2: Y = !(A|B|C|D), drive X2 (two X1 networks in parallel)
* hand-written schematic; LVS compares the layout against it.
* X1 devices: NFET W=1.0u L=0.45u (Gat.a3), PFET W=2.0u L=0.4u (Gat.a4), sg13_hv at 3.3 V.
.SUBCKT NOR4_X2 A B C D Y VSS VDDIO VDD
*.PININFO A:I B:I C:I D:I Y:O VSS:B VDDIO:B VDD:B
MN0 Y A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN1 Y B VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN2 Y C VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN3 Y D VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP0 Y A p1 VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP1 p1 B p2 VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP2 p2 C p3 VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP3 p3 D VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN4 Y A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN5 Y B VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN6 Y C VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN7 Y D VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP4 Y A p1_1 VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP5 p1_1 B p2_1 VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP6 p2_1 C p3_1 VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP7 p3_1 D VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
.ENDS
