* odslice PREDRV_X8: tri-state predriver, eight times PREDRV_X1: eight NAND2 and eight NOR2 networks in parallel,
*   one OE_N net from two parallel X2 inverters (Wn 1.0, Wp 2.0: the four X1 inverters of eight X1 networks,
*   two per gate column, so the cell stays 34 gate columns wide and fits between two TAPs at the tap pitch, LU.a).
*   PG = !(A & OE), NG = !(A | !OE); OE = 0: PG = 1, NG = 0.
* Pre-skew and device sizes per network as PREDRV_X1 (see there).
* Intended output pair: sg13_hv_pmos W=320u L=0.40u, sg13_hv_nmos W=160u L=0.45u (eight times X1: INVDRV_X8).
* hand-written schematic; LVS compares the layout against it.
.SUBCKT PREDRV_X8 A OE PG NG VSS VDDIO VDD
*.PININFO A:I OE:I PG:O NG:O VSS:B VDDIO:B VDD:B
MN0 OE_N OE VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN1 PG A n1 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1 m=1
MN2 n1 OE VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1 m=1
MN3 NG A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN4 NG OE_N VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP0 OE_N OE VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP1 PG A VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP2 PG OE VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP3 NG A p1 VDDIO sg13_hv_pmos w=1.00u l=0.40u ng=1 m=1
MP4 p1 OE_N VDDIO VDDIO sg13_hv_pmos w=1.00u l=0.40u ng=1 m=1
MN5 PG A n1_1 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1 m=1
MN6 n1_1 OE VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1 m=1
MN7 NG A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN8 NG OE_N VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP5 PG A VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP6 PG OE VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP7 NG A p1_1 VDDIO sg13_hv_pmos w=1.00u l=0.40u ng=1 m=1
MP8 p1_1 OE_N VDDIO VDDIO sg13_hv_pmos w=1.00u l=0.40u ng=1 m=1
MN9 PG A n1_2 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1 m=1
MN10 n1_2 OE VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1 m=1
MN11 NG A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN12 NG OE_N VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP9 PG A VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP10 PG OE VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP11 NG A p1_2 VDDIO sg13_hv_pmos w=1.00u l=0.40u ng=1 m=1
MP12 p1_2 OE_N VDDIO VDDIO sg13_hv_pmos w=1.00u l=0.40u ng=1 m=1
MN13 PG A n1_3 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1 m=1
MN14 n1_3 OE VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1 m=1
MN15 NG A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN16 NG OE_N VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP13 PG A VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP14 PG OE VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP15 NG A p1_3 VDDIO sg13_hv_pmos w=1.00u l=0.40u ng=1 m=1
MP16 p1_3 OE_N VDDIO VDDIO sg13_hv_pmos w=1.00u l=0.40u ng=1 m=1
MN17 OE_N OE VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN18 PG A n1_4 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1 m=1
MN19 n1_4 OE VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1 m=1
MN20 NG A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN21 NG OE_N VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP17 OE_N OE VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP18 PG A VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP19 PG OE VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP20 NG A p1_4 VDDIO sg13_hv_pmos w=1.00u l=0.40u ng=1 m=1
MP21 p1_4 OE_N VDDIO VDDIO sg13_hv_pmos w=1.00u l=0.40u ng=1 m=1
MN22 PG A n1_5 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1 m=1
MN23 n1_5 OE VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1 m=1
MN24 NG A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN25 NG OE_N VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP22 PG A VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP23 PG OE VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP24 NG A p1_5 VDDIO sg13_hv_pmos w=1.00u l=0.40u ng=1 m=1
MP25 p1_5 OE_N VDDIO VDDIO sg13_hv_pmos w=1.00u l=0.40u ng=1 m=1
MN26 PG A n1_6 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1 m=1
MN27 n1_6 OE VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1 m=1
MN28 NG A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN29 NG OE_N VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP26 PG A VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP27 PG OE VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP28 NG A p1_6 VDDIO sg13_hv_pmos w=1.00u l=0.40u ng=1 m=1
MP29 p1_6 OE_N VDDIO VDDIO sg13_hv_pmos w=1.00u l=0.40u ng=1 m=1
MN30 PG A n1_7 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1 m=1
MN31 n1_7 OE VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1 m=1
MN32 NG A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN33 NG OE_N VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP30 PG A VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP31 PG OE VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP32 NG A p1_7 VDDIO sg13_hv_pmos w=1.00u l=0.40u ng=1 m=1
MP33 p1_7 OE_N VDDIO VDDIO sg13_hv_pmos w=1.00u l=0.40u ng=1 m=1
.ENDS
