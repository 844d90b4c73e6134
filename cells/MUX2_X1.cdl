* odslice MUX2_X1: Y = S ? B : A (kit sg13g2_mux2: A0 = A, A1 = B, S, X = Y)
* hand-written schematic; LVS compares the layout against it.
* X1 devices: NFET W=1.0u L=0.45u (Gat.a3), PFET W=2.0u L=0.4u (Gat.a4), sg13_hv at 3.3 V.
* sb = !S; nx = !((A&sb)|(B&S)) (AOI22); Y = !nx.
.SUBCKT MUX2_X1 A B S Y VSS VDDIO VDD
*.PININFO A:I B:I S:I Y:O VSS:B VDDIO:B VDD:B
MN0 sb S VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP0 sb S VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN1 nx A n1 VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN2 n1 sb VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN3 nx B n2 VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN4 n2 S VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP1 nx A p1 VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP2 nx sb p1 VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP3 p1 B VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP4 p1 S VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN5 Y nx VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP5 Y nx VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
.ENDS
