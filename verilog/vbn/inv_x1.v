// inv_x1: static CMOS inverter, drive 1
// Written by icdualrail from the cell's circuit.
`timescale 1ns / 1ps
module inv_x1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
