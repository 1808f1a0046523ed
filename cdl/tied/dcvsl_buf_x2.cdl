* dcvsl_buf_x2: static DCVSL, Y = A, drive 2
* Written by icdualrail from the cell's circuit.
.SUBCKT dcvsl_buf_x2 A A_N Y Y_N VDD VSS
*.PININFO A:I A_N:I Y:O Y_N:O VDD:B VSS:B
MN0 Y_N A VSS VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN1 Y_N A VSS VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN2 Y A_N VSS VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN3 Y A_N VSS VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MP0 Y Y_N VDD VDD sg13_lv_pmos m=1 w=1.2u l=0.13u ng=1
MP1 Y_N Y VDD VDD sg13_lv_pmos m=1 w=1.2u l=0.13u ng=1
.ENDS
