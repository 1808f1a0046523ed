* inv_x1: static CMOS inverter, drive 1
* Written by icdualrail from the cell's circuit.
.SUBCKT inv_x1 A Y VBN VDD VSS
*.PININFO A:I Y:O VBN:B VDD:B VSS:B
MN0 Y A VSS VBN sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.2u l=0.13u ng=1
.ENDS
