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
    if (~B & B_N) (A => Y) = (0.119573, 0.065172);
    if (B & ~B_N) (A => Y) = (0.120594, 0.064017);
    if (~B & B_N) (A_N => Y) = (0.119573, 0.065172);
    if (B & ~B_N) (A_N => Y) = (0.120594, 0.064017);
    if (~A & A_N) (B => Y) = (0.185663, 0.075767);
    if (A & ~A_N) (B => Y) = (0.185056, 0.076897);
    if (~A & A_N) (B_N => Y) = (0.185663, 0.075767);
    if (A & ~A_N) (B_N => Y) = (0.185056, 0.076897);
    if (~B & B_N) (A => Y_N) = (0.127659, 0.064052);
    if (B & ~B_N) (A => Y_N) = (0.121498, 0.063927);
    if (~B & B_N) (A_N => Y_N) = (0.127659, 0.064052);
    if (B & ~B_N) (A_N => Y_N) = (0.121498, 0.063927);
    if (~A & A_N) (B => Y_N) = (0.18201, 0.076352);
    if (A & ~A_N) (B => Y_N) = (0.18949, 0.076191);
    if (~A & A_N) (B_N => Y_N) = (0.18201, 0.076352);
    if (A & ~A_N) (B_N => Y_N) = (0.18949, 0.076191);
  endspecify
endmodule
