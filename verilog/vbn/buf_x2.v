// buf_x2: static CMOS buffer, drive 2
// Written by icdualrail from the cell's circuit.
`timescale 1ns / 1ps
module buf_x2 (A, Y);
  input A;
  output Y;
  assign Y = A;
endmodule
