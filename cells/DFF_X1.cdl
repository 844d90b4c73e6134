* odslice DFF_X1: rising-edge D flip-flop, Q = D at CK rising
* hand-written schematic; LVS compares the layout against it.
* X1 devices: NFET W=1.0u L=0.45u (Gat.a3), PFET W=2.0u L=0.4u (Gat.a4), sg13_hv at 3.3 V.
* static master-slave: cb = !CK, c = !cb; master clocked inverter D -> m1 (on while CK = 0), m2 = !m1,
* master keeper m2 -> m1 (on while CK = 1); slave clocked inverter m2 -> s1 (on while CK = 1), Q = !s1,
* slave keeper Q -> s1 (on while CK = 0). Clocked inverters: clock devices next to the output node.
.SUBCKT DFF_X1 D CK Q VSS VDDIO VDD
*.PININFO D:I CK:I Q:O VSS:B VDDIO:B VDD:B
MN0 cb CK VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP0 cb CK VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN1 c cb VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP1 c cb VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN2 m1 cb cn_mi VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN3 cn_mi D VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP2 m1 c cp_mi VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP3 cp_mi D VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN4 m2 m1 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP4 m2 m1 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN5 m1 c cn_mk VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN6 cn_mk m2 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP5 m1 cb cp_mk VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP6 cp_mk m2 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN7 s1 c cn_si VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN8 cn_si m2 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP7 s1 cb cp_si VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP8 cp_si m2 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN9 Q s1 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP9 Q s1 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN10 s1 cb cn_sk VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN11 cn_sk Q VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP10 s1 c cp_sk VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP11 cp_sk Q VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
.ENDS
