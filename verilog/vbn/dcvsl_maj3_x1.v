// dcvsl_maj3_x1: static DCVSL, Y = A&(B|C)|B&C, drive 1
// Written by icdualrail from the cell's circuit.
`timescale 1ns / 1ps
module dcvsl_maj3_x1 (A, A_N, B, B_N, C, C_N, Y, Y_N);
  input A;
  input A_N;
  input B;
  input B_N;
  input C;
  input C_N;
  output Y;
  output Y_N;
  assign Y = A & (B | C) | B & C;
  assign Y_N = ~(A & (B | C) | B & C);
endmodule
