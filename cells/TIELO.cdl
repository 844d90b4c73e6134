* odslice TIELO: Y = 0: PFET diode holds net0 high, NFET ties Y to VSS (no gate on a supply)
* hand-written schematic; LVS compares the layout against it.
* X1 devices: NFET W=1.0u L=0.45u (Gat.a3), PFET W=2.0u L=0.4u (Gat.a4), sg13_hv at 3.3 V.
.SUBCKT TIELO Y VSS VDDIO VDD
*.PININFO  Y:O VSS:B VDDIO:B VDD:B
MP0 net0 net0 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN0 Y net0 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
.ENDS
