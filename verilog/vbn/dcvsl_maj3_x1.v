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
    (A => Y) = (0.266277, 0.121043);
    (B => Y) = (0.308848, 0.127403);
    (C => Y) = (0.276541, 0.120582);
    (A => Y_N) = (0.266103, 0.114645);
    (B => Y_N) = (0.30088, 0.123058);
    (C => Y_N) = (0.278012, 0.118252);
  endspecify
endmodule
