* endcap: isolation ring closure and substrate tie at a row end
* Written by icdualrail from the cell's circuit.
.SUBCKT endcap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
