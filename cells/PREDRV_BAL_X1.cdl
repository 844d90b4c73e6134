* odslice PREDRV_BAL_X1: tri-state predriver. PG = !(A & OE) drives the output PFET gate,
*   NG = !(A | !OE) drives the output NFET gate; OE = 0 gives PG = 1, NG = 0: both output devices off.
* Reference for the crowbar report only: the same gates sized without skew
*   (NAND2 Wn 1.0 series / Wp 1.5; NOR2 Wn 0.35 / Wp 2.0 series), about equal rise and fall.
* hand-written schematic; LVS compares the layout against it.
.SUBCKT PREDRV_BAL_X1 A OE PG NG VSS VDDIO VDD
*.PININFO A:I OE:I PG:O NG:O VSS:B VDDIO:B VDD:B
MN0 OE_N OE VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1 m=1
MN1 PG A n1 VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN2 n1 OE VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN3 NG A VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1 m=1
MN4 NG OE_N VSS VSS sg13_hv_nmos w=0.35u l=0.45u ng=1 m=1
MP0 OE_N OE VDDIO VDDIO sg13_hv_pmos w=1.00u l=0.40u ng=1 m=1
MP1 PG A VDDIO VDDIO sg13_hv_pmos w=1.50u l=0.40u ng=1 m=1
MP2 PG OE VDDIO VDDIO sg13_hv_pmos w=1.50u l=0.40u ng=1 m=1
MP3 NG A p1 VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP4 p1 OE_N VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
.ENDS
