* DFFR_X1 as committed before the reset acted on both latches through unclocked paths: RN only through the
* clocked keepers (NAND2 of m2/Q and RN), so a CK edge while RN is low lets the master's value race into the slave
* and pulses Q. Kept as the damaged copy the clear cases of the sequence test must fail (tests/verify/test_clear.py).
.SUBCKT DFFR_X1 D CK RN Q VSS VDDIO VDD
*.PININFO D:I CK:I RN:I Q:O VSS:B VDDIO:B VDD:B
MN0 cb CK VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP0 cb CK VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN1 c cb VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP1 c cb VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN2 m1 cb cn_mi VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN3 cn_mi D VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP2 m1 c cp_mi VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP3 cp_mi D VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN4 m2 m1 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP4 m2 m1 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN5 m1 c cn_mk VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN6 cn_mk m2 cm_mk VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN7 cm_mk RN VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP5 m1 cb cp_mk VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP6 cp_mk m2 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP7 cp_mk RN VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN8 s1 c cn_si VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN9 cn_si m2 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP8 s1 cb cp_si VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP9 cp_si m2 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN10 Q s1 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP10 Q s1 VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MN11 s1 cb cn_sk VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN12 cn_sk Q cm_sk VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN13 cm_sk RN VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP11 s1 c cp_sk VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP12 cp_sk Q VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
MP13 cp_sk RN VDDIO VDDIO sg13_hv_pmos w=2.00u l=0.40u ng=1 m=1
.ENDS
