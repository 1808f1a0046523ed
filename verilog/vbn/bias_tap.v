// bias_tap: body and reference feed from the Metal3 stripes
// Written by icdualrail from the cell's circuit.
`timescale 1ns / 1ps
module bias_tap (VREF);
  inout VREF;
endmodule
