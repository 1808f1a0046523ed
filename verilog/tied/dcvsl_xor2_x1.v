// dcvsl_xor2_x1: static DCVSL, Y = A&!B|!A&B, drive 1
// Written by icdualrail from the cell's circuit and the typical Liberty.
// Each delay is the Liberty entry at an input slew of 0.0966 ns and the second-smallest load.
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
    if (~B & B_N) (A => Y) = (0.120694, 0.065231);
    if (B & ~B_N) (A => Y) = (0.12626, 0.064169);
    if (~B & B_N) (A_N => Y) = (0.120694, 0.065231);
    if (B & ~B_N) (A_N => Y) = (0.12626, 0.064169);
    if (~A & A_N) (B => Y) = (0.184346, 0.076184);
    if (A & ~A_N) (B => Y) = (0.186677, 0.077109);
    if (~A & A_N) (B_N => Y) = (0.184346, 0.076184);
    if (A & ~A_N) (B_N => Y) = (0.186677, 0.077109);
    if (~B & B_N) (A => Y_N) = (0.126714, 0.064308);
    if (B & ~B_N) (A => Y_N) = (0.120652, 0.06547);
    if (~B & B_N) (A_N => Y_N) = (0.126714, 0.064308);
    if (B & ~B_N) (A_N => Y_N) = (0.120652, 0.06547);
    if (~A & A_N) (B => Y_N) = (0.184943, 0.077631);
    if (A & ~A_N) (B => Y_N) = (0.185804, 0.07616);
    if (~A & A_N) (B_N => Y_N) = (0.184943, 0.077631);
    if (A & ~A_N) (B_N => Y_N) = (0.185804, 0.07616);
  endspecify
endmodule
