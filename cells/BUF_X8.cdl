* odslice BUF_X8: Y = A, drive X8: first stage X2, output stage X8
* hand-written schematic; LVS compares the layout against it.
* X1 devices: NFET W=1.0u L=0.45u (Gat.a3), PFET W=2.0u L=0.4u (Gat.a4), sg13_hv at 3.3 V.
.SUBCKT BUF_X8 A Y VSS VDDIO VDD
*.PININFO A:I Y:O VSS:B VDDIO:B VDD:B
MN0 n0 A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN1 n0 A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN2 Y n0 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN3 Y n0 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN4 Y n0 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN5 Y n0 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN6 Y n0 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN7 Y n0 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN8 Y n0 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN9 Y n0 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP0 n0 A VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP1 n0 A VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP2 Y n0 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP3 Y n0 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP4 Y n0 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP5 Y n0 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP6 Y n0 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP7 Y n0 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP8 Y n0 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP9 Y n0 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
.ENDS
