* cpl_fa_x1: CPL full adder, S = A ^ B ^ CI, CO = AB + A CI + B CI, output inverters, weak cross-coupled pMOS keepers, drive 1
* Written by icdualrail from the cell's circuit.
.SUBCKT cpl_fa_x1 A A_N B B_N CI CI_N S S_N CO CO_N VBN VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CI:I CI_N:I S:O S_N:O CO:O CO_N:O VBN:B VDD:B VSS:B
MN0 ps CI_N x VBN sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN1 ps CI xn VBN sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN2 psn CI_N xn VBN sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN3 psn CI x VBN sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN4 S psn VSS VBN sg13_lv_nmos m=1 w=1u l=0.13u ng=1
MN5 S_N ps VSS VBN sg13_lv_nmos m=1 w=1u l=0.13u ng=1
MN6 x B_N A VBN sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN7 x B A_N VBN sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN8 xn B_N A_N VBN sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN9 xn B A VBN sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN10 and B A VBN sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN11 and B_N VSS VBN sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN12 or B B VBN sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN13 or B_N A VBN sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN14 nand B A_N VBN sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN15 nand B_N B_N VBN sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN16 nor B VSS VBN sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN17 nor B_N A_N VBN sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN18 pco CI or VBN sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN19 pco CI_N and VBN sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN20 pcon CI nor VBN sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN21 pcon CI_N nand VBN sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MN22 CO pcon VSS VBN sg13_lv_nmos m=1 w=1u l=0.13u ng=1
MN23 CO_N pco VSS VBN sg13_lv_nmos m=1 w=1u l=0.13u ng=1
MP0 S psn VDD VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
MP1 S_N ps VDD VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
MP2 ps psn VDD VDD sg13_lv_pmos m=1 w=0.35u l=0.13u ng=1
MP3 psn ps VDD VDD sg13_lv_pmos m=1 w=0.35u l=0.13u ng=1
MP4 CO pcon VDD VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
MP5 CO_N pco VDD VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
MP6 pco pcon VDD VDD sg13_lv_pmos m=1 w=0.35u l=0.13u ng=1
MP7 pcon pco VDD VDD sg13_lv_pmos m=1 w=0.35u l=0.13u ng=1
.ENDS
