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
    (A => Y) = (0.192699, 0.079158);
    (A_N => Y) = (0.192699, 0.079158);
    (B => Y) = (0.176243, 0.076675);
    (B_N => Y) = (0.176243, 0.076675);
    (C => Y) = (0.172524, 0.077997);
    (C_N => Y) = (0.172524, 0.077997);
    (A => Y_N) = (0.191099, 0.077498);
    (A_N => Y_N) = (0.191099, 0.077498);
    (B => Y_N) = (0.176802, 0.076095);
    (B_N => Y_N) = (0.176802, 0.076095);
    (C => Y_N) = (0.172296, 0.076535);
    (C_N => Y_N) = (0.172296, 0.076535);
  endspecify
endmodule
