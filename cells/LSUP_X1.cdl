* odslice LSUP_X1: level shifter up, Y = A; A on the 1.2 V core domain VDD, Y on VDDIO (3.3 V). Drive X1.
* Core side (1.2 V, thin oxide, outside ThickGateOx, PMOS in its own NWell tied to VDD):
*   input inverter MNI/MPI sg13_lv W 0.4/0.8 L 0.13: it only drives the four AB pull-down gates (~3 um of HV gate).
*   (0.5/1.0 before: the PFET's NWell island then left no room for the VDDIO NWell strip along the top edge that
*   rows need; schematic LSUP_X1 ss_125 tf 876 -> 898 ps, tr 572 -> 570 ps.)
* VDDIO side (sg13_hv under ThickGateOx): cross-coupled latch. Pull-downs 4 x 0.75 = 3.0 um L 0.45 per side, gate
*   driven at only VDD (1.08 V at ss): they must overpower the cross-coupled PFETs, which are minimum W 0.30 L 0.40
*   (`python -m odslice.lsbench --sweep`, ss_125 at VDD 1.08 / VDDIO 3.6: Wpd 2.0 -> 3.0 cuts tr/tf 1191/1366 ->
*   702/907 ps; PFET W 0.5 instead of 0.3 makes it 3368/5454 ps through contention; PFET L 0.8 speeds the rise
*   but slows the fall, and Wpd 4.0 only trades the same way).
* Output: X1 inverter from X (Wn 1.0, Wp 2.0); X is the node the A pull-downs discharge.
* With VDD off (A = AB = 0) both pull-downs are off: the latch keeps or picks a state, Y is not defined (use LSUP_EN_X1).
* hand-written schematic; LVS compares the layout against it.
.SUBCKT LSUP_X1 A Y VSS VDDIO VDD
*.PININFO A:I Y:O VSS:B VDDIO:B VDD:B
MNI AB A VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MPI AB A VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN1A X A VSS VSS sg13_hv_nmos w=0.75u l=0.45u ng=1 m=1
MN1B X A VSS VSS sg13_hv_nmos w=0.75u l=0.45u ng=1 m=1
MN1C X A VSS VSS sg13_hv_nmos w=0.75u l=0.45u ng=1 m=1
MN1D X A VSS VSS sg13_hv_nmos w=0.75u l=0.45u ng=1 m=1
MN2A XB AB VSS VSS sg13_hv_nmos w=0.75u l=0.45u ng=1 m=1
MN2B XB AB VSS VSS sg13_hv_nmos w=0.75u l=0.45u ng=1 m=1
MN2C XB AB VSS VSS sg13_hv_nmos w=0.75u l=0.45u ng=1 m=1
MN2D XB AB VSS VSS sg13_hv_nmos w=0.75u l=0.45u ng=1 m=1
MP1 X XB VDDIO VDDIO sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MP2 XB X VDDIO VDDIO sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MN3 Y X VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP3 Y X VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
.ENDS
