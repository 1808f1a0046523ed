// dcvsl_buf_x1: static DCVSL, Y = A, drive 1
// Written by icdualrail from the cell's circuit.
`timescale 1ns / 1ps
module dcvsl_buf_x1 (A, A_N, Y, Y_N);
  input A;
  input A_N;
  output Y;
  output Y_N;
  assign Y = A;
  assign Y_N = ~(A);
endmodule
