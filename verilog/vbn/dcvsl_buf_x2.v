// dcvsl_buf_x2: static DCVSL, Y = A, drive 2
// Written by icdualrail from the cell's circuit and the typical Liberty.
// Each delay is the Liberty entry at an input slew of 0.0966 ns and the second-smallest load.
`timescale 1ns / 1ps
module dcvsl_buf_x2 (A, A_N, Y, Y_N);
  input A;
  input A_N;
  output Y;
  output Y_N;
  assign Y = A;
  assign Y_N = ~(A);
  specify
    (A => Y) = (0.095938, 0.049439);
    (A_N => Y) = (0.095938, 0.049439);
    (A => Y_N) = (0.095067, 0.049198);
    (A_N => Y_N) = (0.095067, 0.049198);
  endspecify
endmodule
