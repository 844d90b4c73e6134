* odslice DFFR_X1: rising-edge D flip-flop with asynchronous active-low reset RN (RN = 0: Q = 0)
* hand-written schematic; LVS compares the layout against it.
* X1 devices: NFET W=1.0u L=0.45u (Gat.a3), PFET W=2.0u L=0.4u (Gat.a4), sg13_hv at 3.3 V.
* as DFF_X1, with the reset acting on both latches through unclocked paths: m1 (the master's stored node) and s1
* (the slave's) each have a PFET gated by RN straight from VDDIO (MP7, MP13), and each latch's two pull-down stacks
* (clocked input and clocked keeper) share a foot NFET gated by RN (MN7: nr_m, MN13: nr_s). RN = 0: m1 = 1 and
* s1 = 1 with no path to VSS whatever CK does, so m2 = 0 and Q = 0 and no clock edge can move them; RN = 1: the feet
* conduct and the cell is DFF_X1. Clocked stacks: clock device next to the output node, RN foot next to VSS.
.SUBCKT DFFR_X1 D CK RN Q VSS VDDIO VDD
*.PININFO D:I CK:I RN:I Q:O VSS:B VDDIO:B VDD:B
MN0 cb CK VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP0 cb CK VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN1 c cb VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP1 c cb VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN2 m1 cb cn_mi VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN3 cn_mi D nr_m VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP2 m1 c cp_mi VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP3 cp_mi D VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN4 m2 m1 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP4 m2 m1 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN5 m1 c cn_mk VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN6 cn_mk m2 nr_m VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN7 nr_m RN VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP5 m1 cb cp_mk VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP6 cp_mk m2 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP7 m1 RN VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN8 s1 c cn_si VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN9 cn_si m2 nr_s VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP8 s1 cb cp_si VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP9 cp_si m2 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN10 Q s1 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP10 Q s1 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN11 s1 cb cn_sk VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN12 cn_sk Q nr_s VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN13 nr_s RN VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP11 s1 c cp_sk VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP12 cp_sk Q VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP13 s1 RN VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
.ENDS
