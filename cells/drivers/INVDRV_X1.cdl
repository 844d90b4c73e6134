* odslice INVDRV_X1: CMOS push-pull pad output stage, driven by the predriver (PREDRV_X1: PG, NG).
* hand-written schematic; LVS compares build/drivers/INVDRV_X1.gds against it.
* PMOS pull-up W=40u total (ng=8 fingers of 5u) L=0.40u (Gat.a4); NMOS pull-down W=20u total
* (ng=4 fingers of 5u) L=0.45u (Gat.a3); sg13_hv devices at 3.3 V. w is the total width (IHP convention,
* w/ng per finger); the kit LVS sums the extracted fingers and compares total W and L.
* Layout: NMOS in a p+ substrate-tie ring (VSS), PMOS in an n+ NWell-tie ring (VDDIO).
.SUBCKT INVDRV_X1 PG NG PAD VDDIO VSS
*.PININFO PG:I NG:I PAD:O VDDIO:B VSS:B
MP0 PAD PG VDDIO VDDIO sg13_hv_pmos w=40u l=0.40u ng=8 m=1
MN0 PAD NG VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4 m=1
.ENDS
