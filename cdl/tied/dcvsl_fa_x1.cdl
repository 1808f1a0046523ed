* dcvsl_fa_x1: static DCVSL full adder, S = A ^ B ^ CI, CO = AB + A CI + B CI, drive 1
* Written by icdualrail from the cell's circuit.
.SUBCKT dcvsl_fa_x1 A A_N B B_N CI CI_N S S_N CO CO_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CI:I CI_N:I S:O S_N:O CO:O CO_N:O VDD:B VSS:B
MN0 CO_N CI n1 VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN1 n1 A VSS VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN2 n1 B VSS VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN3 CO_N A n2 VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN4 n2 B VSS VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN5 CO CI_N n3 VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN6 n3 A_N VSS VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN7 n3 B_N VSS VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN8 CO A_N n4 VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN9 n4 B_N VSS VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN10 n5 B VSS VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN11 n6 B_N VSS VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN12 n7 A n5 VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN13 n8 A_N n5 VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN14 n8 A n6 VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN15 n7 A_N n6 VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN16 S_N CI n7 VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN17 S CI_N n7 VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN18 S CI n8 VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MN19 S_N CI_N n8 VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1
MP0 CO CO_N VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
MP1 CO_N CO VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
MP2 S S_N VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
MP3 S_N S VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
.ENDS
