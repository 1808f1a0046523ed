* dcvsl_and2_x1: static DCVSL, Y = A&B, drive 1
* Written by icdualrail from the cell's circuit.
.SUBCKT dcvsl_and2_x1 A A_N B B_N Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O VDD:B VSS:B
MN0 Y_N A n1 VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN2 Y A_N VSS VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN3 Y B_N VSS VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MP0 Y Y_N VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
MP1 Y_N Y VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
.ENDS
