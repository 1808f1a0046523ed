* dcvsl_xor2_x1: static DCVSL, Y = A&!B|!A&B, drive 1
* Written by icdualrail from the cell's circuit.
.SUBCKT dcvsl_xor2_x1 A A_N B B_N Y Y_N VBN VDD VSS
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O VBN:B VDD:B VSS:B
MN0 n1 B VSS VBN sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN1 n2 B_N VSS VBN sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN2 Y A n1 VBN sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN3 Y_N A_N n1 VBN sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN4 Y_N A n2 VBN sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN5 Y A_N n2 VBN sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MP0 Y Y_N VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
MP1 Y_N Y VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
.ENDS
