// dcvsl_xor2_x1: static DCVSL, Y = A&!B|!A&B, drive 1
// Written by icdualrail from the cell's circuit.
`timescale 1ns / 1ps
module dcvsl_xor2_x1 (A, A_N, B, B_N, Y, Y_N);
  input A;
  input A_N;
  input B;
  input B_N;
  output Y;
  output Y_N;
  assign Y = A & ~B | ~A & B;
  assign Y_N = ~(A & ~B | ~A & B);
endmodule
