// dcvsl_xor2_x1: static DCVSL, Y = A&!B|!A&B, drive 1
// Written by icdualrail from the cell's circuit and the typical Liberty.
// Each delay is the Liberty entry at the second-smallest input slew and the second-smallest load.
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
  specify
    (A => Y) = (0.180703, 0.091202);
    (B => Y) = (0.306918, 0.122693);
    (A => Y_N) = (0.192823, 0.090644);
    (B => Y_N) = (0.314135, 0.127651);
  endspecify
endmodule
