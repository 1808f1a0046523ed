* bias_tap: body and reference feed from the Metal3 stripes
* Written by icdualrail from the cell's circuit.
.SUBCKT bias_tap VBN VREF VDD VSS
*.PININFO VBN:B VREF:B VDD:B VSS:B
.ENDS
