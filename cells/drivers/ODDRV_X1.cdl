* odslice ODDRV_X1: open-drain pad output, NMOS pull-down only.
* hand-written schematic; LVS compares build/drivers/ODDRV_X1.gds against it.
* The pull-up is off-chip: 1 kohm from PAD to VDDIO (3.3 V) on the board (not part of this netlist).
* NMOS W=20u total (ng=4 fingers of 5u) L=0.45u (Gat.a3), sg13_hv at 3.3 V; w is the total width
* (IHP convention, w/ng per finger). Layout: NMOS in a p+ substrate-tie ring (VSS).
.SUBCKT ODDRV_X1 NG PAD VSS
*.PININFO NG:I PAD:O VSS:B
MN0 PAD NG VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4 m=1
.ENDS
