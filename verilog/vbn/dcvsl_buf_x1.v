// dcvsl_buf_x1: static DCVSL, Y = A, drive 1
// Written by icdualrail from the cell's circuit and the typical Liberty.
// Each delay is the Liberty entry at an input slew of 0.0966 ns and the second-smallest load.
`timescale 1ns / 1ps
module dcvsl_buf_x1 (A, A_N, Y, Y_N);
  input A;
  input A_N;
  output Y;
  output Y_N;
  assign Y = A;
  assign Y_N = ~(A);
  specify
    (A => Y) = (0.118304, 0.056195);
    (A_N => Y) = (0.118304, 0.056195);
    (A => Y_N) = (0.119015, 0.056326);
    (A_N => Y_N) = (0.119015, 0.056326);
  endspecify
endmodule
