// dcvsl_maj3_x1: static DCVSL, Y = C&(A|B)|A&B, drive 1
// Written by icdualrail from the cell's circuit and the typical Liberty.
// Each delay is the Liberty entry at an input slew of 0.0966 ns and the second-smallest load.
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
  assign Y = C & (A | B) | A & B;
  assign Y_N = ~(C & (A | B) | A & B);
  specify
    (A => Y) = (0.191375, 0.079249);
    (A_N => Y) = (0.191375, 0.079249);
    (B => Y) = (0.180368, 0.077762);
    (B_N => Y) = (0.180368, 0.077762);
    (C => Y) = (0.178435, 0.079942);
    (C_N => Y) = (0.178435, 0.079942);
    (A => Y_N) = (0.191722, 0.077562);
    (A_N => Y_N) = (0.191722, 0.077562);
    (B => Y_N) = (0.178038, 0.07616);
    (B_N => Y_N) = (0.178038, 0.07616);
    (C => Y_N) = (0.178549, 0.077938);
    (C_N => Y_N) = (0.178549, 0.077938);
  endspecify
endmodule
