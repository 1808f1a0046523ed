* dcvsl_buf_x1: static DCVSL, Y = A, drive 1
* Written by icdualrail from the cell's circuit.
.SUBCKT dcvsl_buf_x1 A A_N Y Y_N VBN VDD VSS
*.PININFO A:I A_N:I Y:O Y_N:O VBN:B VDD:B VSS:B
MN0 Y_N A VSS VBN sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN1 Y A_N VSS VBN sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MP0 Y Y_N VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
MP1 Y_N Y VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
.ENDS
