* odslice DLATCH_X1: latch, transparent while G = 1 (Q = D), holds while G = 0
* hand-written schematic; LVS compares the layout against it.
* X1 devices: NFET W=1.0u L=0.45u (Gat.a3), PFET W=2.0u L=0.4u (Gat.a4), sg13_hv at 3.3 V.
* static: gn = !G; clocked inverter D -> l1 (on while G = 1); Q = !l1; clocked keeper Q -> l1 (on while G = 0).
* clocked inverters: clock devices next to the output node.
.SUBCKT DLATCH_X1 D G Q VSS VDDIO VDD
*.PININFO D:I G:I Q:O VSS:B VDDIO:B VDD:B
MN0 gn G VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP0 gn G VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN1 l1 G cn_in VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN2 cn_in D VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP1 l1 gn cp_in VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP2 cp_in D VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN3 Q l1 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP3 Q l1 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN4 l1 gn cn_fb VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN5 cn_fb Q VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP4 l1 G cp_fb VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP5 cp_fb Q VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
.ENDS
