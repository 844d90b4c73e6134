* odslice OAI21_X1: Y = !((A1|A2)&B), drive X1
* hand-written schematic; LVS compares the layout against it.
* X1 devices: NFET W=1.0u L=0.45u (Gat.a3), PFET W=2.0u L=0.4u (Gat.a4), sg13_hv at 3.3 V.
.SUBCKT OAI21_X1 A1 A2 B Y VSS VDDIO VDD
*.PININFO A1:I A2:I B:I Y:O VSS:B VDDIO:B VDD:B
MN0 Y A1 n1 VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN1 Y A2 n1 VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN2 n1 B VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP0 Y A1 p1 VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP1 p1 A2 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP2 Y B VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
.ENDS
