* odslice XOR2_X1: Y = A ^ B
* hand-written schematic; LVS compares the layout against it.
* X1 devices: NFET W=1.0u L=0.45u (Gat.a3), PFET W=2.0u L=0.4u (Gat.a4), sg13_hv at 3.3 V.
* nr = !(A|B) (NOR2); Y = !((A&B)|nr) (AOI21).
.SUBCKT XOR2_X1 A B Y VSS VDDIO VDD
*.PININFO A:I B:I Y:O VSS:B VDDIO:B VDD:B
MN0 nr A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN1 nr B VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP0 nr A p0 VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP1 p0 B VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN2 Y A n1 VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN3 n1 B VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN4 Y nr VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP2 Y A p1 VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP3 Y B p1 VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP4 p1 nr VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
.ENDS
