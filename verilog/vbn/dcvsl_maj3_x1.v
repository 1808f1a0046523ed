// dcvsl_maj3_x1: static DCVSL, Y = A&(B|C)|B&C, drive 1
// Written by icdualrail from the cell's circuit and the typical Liberty.
// Each delay is the Liberty entry at the second-smallest input slew and the second-smallest load.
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
  specify
    (A => Y) = (0.266288, 0.121079);
    (A_N => Y) = (0.266288, 0.121079);
    (B => Y) = (0.308828, 0.127434);
    (B_N => Y) = (0.308828, 0.127434);
    (C => Y) = (0.276557, 0.120659);
    (C_N => Y) = (0.276557, 0.120659);
    (A => Y_N) = (0.266294, 0.114647);
    (A_N => Y_N) = (0.266294, 0.114647);
    (B => Y_N) = (0.300878, 0.123072);
    (B_N => Y_N) = (0.300878, 0.123072);
    (C => Y_N) = (0.278058, 0.118253);
    (C_N => Y_N) = (0.278058, 0.118253);
  endspecify
endmodule
