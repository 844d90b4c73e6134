* odslice BUF_X16: Y = A, drive X16: first stage X4, output stage X16
* hand-written schematic; LVS compares the layout against it.
* X1 devices: NFET W=1.0u L=0.45u (Gat.a3), PFET W=2.0u L=0.4u (Gat.a4), sg13_hv at 3.3 V.
.SUBCKT BUF_X16 A Y VSS VDDIO VDD
*.PININFO A:I Y:O VSS:B VDDIO:B VDD:B
MN0 n0 A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN1 n0 A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN2 n0 A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN3 n0 A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN4 Y n0 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN5 Y n0 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN6 Y n0 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN7 Y n0 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN8 Y n0 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN9 Y n0 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN10 Y n0 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN11 Y n0 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN12 Y n0 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN13 Y n0 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN14 Y n0 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN15 Y n0 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN16 Y n0 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN17 Y n0 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN18 Y n0 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN19 Y n0 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP0 n0 A VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP1 n0 A VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP2 n0 A VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP3 n0 A VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP4 Y n0 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP5 Y n0 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP6 Y n0 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP7 Y n0 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP8 Y n0 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP9 Y n0 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP10 Y n0 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP11 Y n0 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP12 Y n0 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP13 Y n0 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP14 Y n0 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP15 Y n0 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP16 Y n0 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP17 Y n0 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP18 Y n0 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP19 Y n0 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
.ENDS
