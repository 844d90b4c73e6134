* odslice LSUP_X4: level shifter up, Y = A; A on the 1.2 V core domain VDD, Y on VDDIO (3.3 V). Drive X4.
* Core side (1.2 V, thin oxide, outside ThickGateOx, PMOS in its own NWell tied to VDD):
*   input inverter MNI/MPI sg13_lv W 0.4/0.8 L 0.13: it only drives the four AB pull-down gates (~3 um of HV gate).
*   (0.5/1.0 before: the PFET's NWell island then left no room for the VDDIO NWell strip along the top edge that
*   rows need; schematic LSUP_X1 ss_125 tf 876 -> 898 ps, tr 572 -> 570 ps.)
* VDDIO side (sg13_hv under ThickGateOx): cross-coupled latch. Pull-downs 4 x 0.75 = 3.0 um L 0.45 per side, gate
*   driven at only VDD (1.08 V at ss): they must overpower the cross-coupled PFETs, which are minimum W 0.30 L 0.40
*   (`python -m odslice.lsbench --sweep`, ss_125 at VDD 1.08 / VDDIO 3.6: Wpd 2.0 -> 3.0 cuts tr/tf 1191/1366 ->
*   702/907 ps; PFET W 0.5 instead of 0.3 makes it 3368/5454 ps through contention; PFET L 0.8 speeds the rise
*   but slows the fall, and Wpd 4.0 only trades the same way).
* Output: two stages from XB (the node the AB pull-downs discharge, so XB follows A): n1 = !XB with an X1
*   inverter (Wn 1.0, Wp 2.0; keeps the latch node as lightly loaded as in LSUP_X1), then Y = !n1 with four X1
*   inverters in parallel (Wn 4 x 1.0, Wp 4 x 2.0). Driving an X4 stage straight from the latch node would put
*   12 um of gate on a node pulled up only by the 0.3 um PFET.
* With VDD off Y is not defined (use LSUP_EN_X1).
* hand-written schematic; LVS compares the layout against it.
.SUBCKT LSUP_X4 A Y VSS VDDIO VDD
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
MN3 n1 XB VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP3 n1 XB VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN4A Y n1 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN4B Y n1 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN4C Y n1 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN4D Y n1 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP4A Y n1 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP4B Y n1 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP4C Y n1 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP4D Y n1 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
.ENDS
