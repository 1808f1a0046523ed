* dcvsl_maj3_x1: static DCVSL, Y = C&(A|B)|A&B, drive 1
* Written by icdualrail from the cell's circuit.
.SUBCKT dcvsl_maj3_x1 A A_N B B_N C C_N Y Y_N VBN VDD VSS
*.PININFO A:I A_N:I B:I B_N:I C:I C_N:I Y:O Y_N:O VBN:B VDD:B VSS:B
MN0 Y_N C n1 VBN sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN1 n1 A VSS VBN sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN2 n1 B VSS VBN sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN3 Y_N A n2 VBN sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN4 n2 B VSS VBN sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN5 Y C_N n3 VBN sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN6 n3 A_N VSS VBN sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN7 n3 B_N VSS VBN sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN8 Y A_N n4 VBN sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN9 n4 B_N VSS VBN sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MP0 Y Y_N VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
MP1 Y_N Y VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
.ENDS
