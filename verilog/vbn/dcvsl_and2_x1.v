// dcvsl_and2_x1: static DCVSL, Y = A&B, drive 1
// Written by icdualrail from the cell's circuit and the typical Liberty.
// Each delay is the Liberty entry at an input slew of 0.0966 ns and the second-smallest load.
`timescale 1ns / 1ps
module dcvsl_and2_x1 (A, A_N, B, B_N, Y, Y_N);
  input A;
  input A_N;
  input B;
  input B_N;
  output Y;
  output Y_N;
  assign Y = A & B;
  assign Y_N = ~(A & B);
  specify
    (A => Y) = (0.161788, 0.058107);
    (A_N => Y) = (0.161788, 0.058107);
    (B => Y) = (0.158114, 0.057727);
    (B_N => Y) = (0.158114, 0.057727);
    (A => Y_N) = (0.122045, 0.075704);
    (A_N => Y_N) = (0.122045, 0.075704);
    (B => Y_N) = (0.134238, 0.073356);
    (B_N => Y_N) = (0.134238, 0.073356);
  endspecify
endmodule
