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
    if (~B & B_N) (A => Y) = (0.180689, 0.091028);
    if (B & ~B_N) (A => Y) = (0.170434, 0.084502);
    if (~B & B_N) (A_N => Y) = (0.180689, 0.091028);
    if (B & ~B_N) (A_N => Y) = (0.170434, 0.084502);
    if (~A & A_N) (B => Y) = (0.301304, 0.12292);
    if (A & ~A_N) (B => Y) = (0.30757, 0.12089);
    if (~A & A_N) (B_N => Y) = (0.301304, 0.12292);
    if (A & ~A_N) (B_N => Y) = (0.30757, 0.12089);
    if (~B & B_N) (A => Y_N) = (0.191933, 0.090642);
    if (B & ~B_N) (A => Y_N) = (0.156158, 0.087586);
    if (~B & B_N) (A_N => Y_N) = (0.191933, 0.090642);
    if (B & ~B_N) (A_N => Y_N) = (0.156158, 0.087586);
    if (~A & A_N) (B => Y_N) = (0.294939, 0.122662);
    if (A & ~A_N) (B => Y_N) = (0.314174, 0.127989);
    if (~A & A_N) (B_N => Y_N) = (0.294939, 0.122662);
    if (A & ~A_N) (B_N => Y_N) = (0.314174, 0.127989);
  endspecify
endmodule
